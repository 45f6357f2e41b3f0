drift_a, attempt 3: low-threshold ring devices, then a MIM load that the slow corner can afford
================================================================================================

Row
---

drift_a (drift bench, at most 0.5 %). The four-unit ring without a load
gives 1.111 % at fast (``r4q``, attempt 2), and the adopted copies share
its ring. Attempt 2 met the row at
fast with a 6.1 fF MIM load a unit (0.234 %, ``r4c``), but that ring missed
range_high and trim_up at slow, and the 2.6 fF load that kept the range
(``r4h``) gave 0.636 %.

Cause
-----

The cause is given in attempts 1 and 2. The share of A's slowing by the
extraction allowance moves with supply and temperature because the
starved nodes' own capacitance is mostly gate and junction capacitance,
and a linear load on those nodes steadies it. The load raises the current
that 625 MHz needs, and at slow the ring then runs near its top speed, so
the coarse range and the trim span up are lost before the load is large
enough.

Change tried
------------

More speed at slow from the kit's low-threshold devices in the ring, so
that a heavier load fits. The variants are those of trim_step attempt 3,
written by ``build/work/ring5/variant.py`` on the ``r4s`` settings:

========  ==================================================================
Ring      Change, replica, A and B alike
========  ==================================================================
r5c       nmos of the starved stage switches and the ring end as
          ``sky130_fd_pr__nfet_01v8_lvt``, a 2.6 fF MIM capacitor a unit on
          each starved stage output, bias density x1.25
r5d       as r5c with 6.1 fF a unit and bias density x1.75
r5f       as r5c without the MIM load, with the pmos of the same devices as
          ``sky130_fd_pr__pfet_01v8_lvt`` at l = 0.35 um, bias density x1.75
========  ==================================================================

The drift bench sizes the allowance on each ring (attempt 2), so the
figures are comparable with the earlier ones. The copies keep the mirror
units of ``r4s`` (32 times); the adopted ``r4z`` copies have them at eight
times with the same current ratios.

Figures
-------

The drift bench at fast (``build/dev/ring5_<ring>.toml``):

==========================  ========  ====================  =======  =======  ============
Ring                        Load      A slowed, cold to     drift_a  drift_b  Replica
                            on A      hot                                     worst
==========================  ========  ====================  =======  =======  ============
r4q, no load (attempt 2)    2.08 fF   5.33 to 4.45 %        1.111 %  0.334 %  -0.303 %
r4h, 2.6 fF (attempt 2)     2.53 fF   5.16 to 4.50 %        0.636 %  0.252 %  n/r
r5c, 2.6 fF                 2.51 fF   5.17 to 4.48 %        0.980 %  0.103 %  0.220 %
r5d, 6.1 fF                 3.15 fF   5.04 to 4.54 %        0.443 %  0.256 %  -0.153 %
r5f, low-threshold pmos     3.30 fF   5.19 to 4.43 %        1.205 %  0.417 %  -0.285 %
==========================  ========  ====================  =======  =======  ============

Run folders: ``build/sim/ring5/r5c_drift_fast``, ``r5d_drift_fast`` and
``r5f_drift_fast``. The range bench at slow (trim_step attempt 3) gives
range_high 781.8 MHz and trim_up 11.24 % for ``r5c``, 733.32 MHz and
9.84 % for ``r5d``, and 796.48 MHz and 10.00 % for ``r5f``.

The 6.1 fF load on the low-threshold ring (``r5d``) meets the row at fast:
going down, A moves from +0.102 % to +0.385 % against the replica between
the cold and the hot stop, and going up from -0.054 % to -0.357 %, about a
third of the movement of the lighter loads. This ring keeps range_high at
slow (733.32 MHz, at least 722) where the same load without the
low-threshold nmos did not (``r4c``, 702.9 MHz), but its trim span up at
slow is 9.84 % (at least 11 %).

Two rings with a coarser trim weight (120 main units a trim unit instead
of 148) were run to win the span back, on the range bench at slow only:

======  ================  ==========  ==========  ========  ==========
Ring    Bias density      Low (MHz)   High (MHz)  Up        Step
======  ================  ==========  ==========  ========  ==========
r5h     x1.75             392.17      **688.34**  11.50 %   0.418 %
r5j     x2.16             446.46      739.93      11.48 %   0.416 %
======  ================  ==========  ==========  ========  ==========

``r5h`` keeps the main units' density, so its total current falls with the
main units and range_high is lost. ``r5j`` raises the density to give the
current of ``r5d`` back, and it meets every row of the range bench at slow
but the step (range_low, range_high, both spans and a headroom of
198.3 mV). Run folders are ``build/sim/ring5/r5h_range_slow`` and
``r5j_range_slow``. The drift bench was not run on either, because the
schedule ended first (runs on ``r5h`` were stopped unfinished).

The low-threshold nmos wins back the slow corner's range and span for the
2.6 fF load, but the slowing of A still moves by 0.69 % from cold to hot,
about as much as on ``r4h``, so the load that fits is the same light one as
before and does not steady the ratio. The bench's log for ``r5c`` shows
it directly: going down, A moves from -0.115 % to +0.760 % against the
replica between the cold and the hot stop, and going up from -0.026 % to
-0.873 %, a movement of about 0.86 % in each direction. Why ``r5c``
reads higher than ``r4h`` (0.636 %) with a similar movement of the
slowing was not traced.

The low-threshold pmos switches put the gate capacitance of a 0.35 um
device on every starved node, and the slowing still moves by 0.76 %, so
that capacitance does not steady the ratio. That ring also takes only 3
coarse steps across the drift instead of 10.

Decision
--------

Not met as a design. The low-threshold nmos gives the slow corner enough
speed for a 6.1 fF MIM load, and that ring meets this row at fast
(0.443 %, ``r5d``), but it misses trim_up at slow (9.84 %), and a coarser
trim that would restore the span makes trim_step, already missed, larger
still (0.416 % at slow for ``r5j``, against 0.357 % on ``r4s``). ``r5j``
is the candidate of this direction for this row, but its step at tt is
0.517 % (trim_step attempt 3). The drift bench must be run on it at every
corner, with the range bench at fast, before it could be weighed against
the larger step and the 2.16 times bias density. The adopted ring is left
as it is.
