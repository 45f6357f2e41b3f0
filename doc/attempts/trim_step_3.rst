trim_step, attempt 3: low-threshold ring devices for speed at slow, then a MIM load
=====================================================================================

Row
---

trim_step (range bench, at most 0.35 %). The four-unit ring with
eight-fold bias diodes (``r4s``, whose ring the adopted ``r4z`` copies
share) gives 0.406 % at tt, 0.357 % at slow and 0.396 % at fast, and the
adopted copies 0.407, 0.359 and 0.408 %. The step from code t is d ln f /
d ln I divided by 148 + t, so the exponent must vary by no more than about
10 % across corners, and attempt 2 found that every load which steadies it
at tt costs the trim span up at slow, where the ring runs near its speed
limit.

Cause
-----

The exponent falls as the ring nears its top speed, because the share of
the period that the starving current does not set grows. At slow, 625 MHz
sits closer to that limit than at tt and fast, so the exponent there is the
lowest (0.475 for ``r4s`` at slow against about 0.6 at tt). A ring with far
more speed at slow, with the same stage before each switch, should sit
higher on its exponent curve at slow and leave room for a linear load.

Change tried
------------

Variants of the ``r4s`` ring, written by ``build/work/ring5/variant.py``
(the ring4 script extended with low-threshold options) from the
single-ring cells with the ``r4s`` settings, and reached through
``build/dev/ring5_<ring>.toml``:

========  ==================================================================
Ring      Change on top of ``r4s``, replica, A and B alike
========  ==================================================================
r5a       nmos of the four starved stage switches and of the ring end as
          ``sky130_fd_pr__nfet_01v8_lvt``, same size
r5b       r5a, and the pmos of the same devices as
          ``sky130_fd_pr__pfet_01v8_lvt`` at l = 0.35 um, same width
r5c       r5a with a MIM capacitor (``sky130_fd_pr__cap_mim_m3_1``, 1 um by
          1 um, 2.6 fF a unit) on each starved stage output, bias density
          x1.25 (main and trim units together)
r5d       r5a with a 1.6 um by 1.6 um MIM capacitor (6.1 fF a unit), bias
          density x1.75
r5f       r5b at bias density x1.75
r5h       r5d with a trim weight of 120 main units a trim unit instead of
          148
r5j       r5h at bias density x2.16, so that the current at trim code 21
          is within 3 % of that of r5d
========  ==================================================================

The gate stages already use low-threshold nmos. Their pmos and the pmos of
the stage switches stay standard in r5a, because the kit's low-threshold
pmos has no model under l = 0.35 um, and a switch 2.3 times longer loads
the stage before it. The tracking nands were given 32 units divided by the
density (26, 18 and 15) so that their current stays that of ``r4s``.

Figures
-------

Replica alone on an ideal input current (``build/work/ring5/ring.py``, runs
in ``build/work/ring5/runs``), d ln f / d ln I read at 625 MHz:

======  =====  =====  =====  ============================
Ring    tt     slow   fast   Top speed at slow, 160 uA
======  =====  =====  =====  ============================
r4s     n/r    0.475  n/r    1011 MHz
r5a     n/r    0.491  n/r    1078 MHz
r5b     0.551  0.433  n/r    831 MHz
r5c     0.567  0.475  0.558  n/r
r5d     0.557  0.426  0.586  n/r
======  =====  =====  =====  ============================

n/r marks a run not made. The range bench on the whole chain:

======  ======  =========  ==========  ========  ==========  ==========
Ring    Corner  Low (MHz)  High (MHz)  Down      Up          Step
======  ======  =========  ==========  ========  ==========  ==========
r4s     slow    493.2      828.1       6.63 %    11.39 %     0.357 %
r5a     slow    525.47     880.4       6.88 %    11.88 %     0.371 %
r5a     tt      545.01     982.58      7.60 %    13.74 %     0.406 %
r5a     fast    **573.39** 1026.2      7.38 %    13.28 %     0.420 %
r5c     slow    454.41     781.8       6.64 %    11.24 %     0.359 %
r5c     tt      494.31     914.29      7.84 %    13.96 %     0.423 %
r5c     fast    533.97     992.52      7.64 %    13.99 %     0.412 %
r5d     slow    438.68     733.32      6.11 %    **9.84 %**  0.335 %
r5h     slow    392.17     **688.34**  7.45 %    11.50 %     0.418 %
r5j     slow    446.46     739.93      7.44 %    11.48 %     0.416 %
r5j     tt      498.84     904.21      9.35 %    16.02 %     0.517 %
r5f     slow    510.19     796.48      6.08 %    **10.00 %** 0.331 %
r5f     tt      531.57     930.17      7.50 %    13.17 %     0.407 %
r5f     fast    **566.5**  1010        6.98 %    12.91 %     0.372 %
======  ======  =========  ==========  ========  ==========  ==========

Bold figures miss their rows (range_low at most 562.5 MHz, range_high at
least 722 MHz, trim_up at least 11 %). The ``r4s`` row is attempt 4 of
osc_a_trimmed. Bias headroom is 198.3 mV at slow, 182.2 mV at tt and
159.7 mV at fast on every ring. Run folders are
``build/sim/ring5/<ring>_range_<corner>``.

The low-threshold nmos gives the ring 6 to 7 % more speed at slow
(range_high 880.4 against 828.1 MHz) and lifts the exponent at slow a
little (0.491 against 0.475), but the steps at tt and fast stay at 0.406
and 0.420 %. Unloaded, the faster ring also puts range_low at fast above
its limit, and so does ``r5f``. With the 2.6 fF load (``r5c``) the range
and the span up hold at slow, where the same load without the
low-threshold devices lost the span (attempt 2, ``r4f``, 10.58 %), but the
exponent spread across corners is unchanged (0.475 to 0.567), and so is
the step. The heavier 6.1 fF load (``r5d``) and the low-threshold pmos
(``r5f``) each bring the step at slow under 0.35 % only by lowering the
exponent there, and the span up falls under 11 %. A trim weight of 120
wins the span back at slow (``r5j``, 11.48 %, with the density raised so
that range_high holds) at a step of 0.416 %, and at tt its step is 0.517 %
(span up 16.02 %, ``r5j_range_tt``).

Decision
--------

Not met. The low-threshold nmos buys speed at slow, and that speed pays
for a light MIM load (``r5c`` keeps range_high and trim_up at slow), but
it does not narrow the exponent's spread across corners, which is what the
row needs. A wider speed margin at slow alone cannot do it, because the
same change leaves the step at tt where it was and raises it at fast. The
adopted ring is left as it is.
