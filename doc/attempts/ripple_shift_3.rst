ripple_shift, attempt 3: low-threshold stage switches
=======================================================

Row
---

ripple_shift (ripple bench, at most 0.1 UI). The ripple bench at fast
gives 0.2871 UI on the ``r4s`` copies (``build/sim/ring4/ripple_fast``)
and 0.180 UI on the adopted ``r4z`` copies, the same ring with every mirror
unit at eight times instead of 32 and buffered data inputs
(``build/sim/ring4/r4z_ripple_fast``, osc_a_trimmed attempt 4). The
chain moves -1.20 %/% fast and -1.13 %/% settled at tt and -1.55 %/% at
fast for a 1 % supply step (``r4q``, ripple_shift attempt 2), against the
0.8 %/% of the supply budget.

Cause
-----

Attempt 1 found that vbp follows vdd, so the starving current holds, and
that what is left is the unstarved stages and the starving units' own
drain sensitivity. Attempt 2 found that a linear load on the starved nodes
lowers the fast figure, but only as far as the coarse range at slow lets
the load grow. A stage switch passes the starved current with a drop that
depends on its gate drive, vdd less its threshold, so a lower threshold
should make the switch drop, and the period, less sensitive to vdd.

Change tried
------------

The variants of trim_step attempt 3, written by
``build/work/ring5/variant.py`` on the ``r4s`` settings (mirror units at 32
times), replica, A and B alike:

========  ==================================================================
Ring      Change
========  ==================================================================
r5a       nmos of the four starved stage switches and of the ring end as
          ``sky130_fd_pr__nfet_01v8_lvt``, same size
r5b       r5a, and the pmos of the same devices as
          ``sky130_fd_pr__pfet_01v8_lvt`` at l = 0.35 um (the kit's
          shortest), same width
r5c       r5a with a 2.6 fF MIM capacitor a unit on each starved stage
          output, bias density x1.25
r5f       r5b at bias density x1.75, so that 625 MHz falls inside the
          coarse range
r5g       r5f with d and db reaching the pair's gate logic through one
          inverter each (the ``dbuf`` option of ``build/work/ring4/variant.py``)
r5i       r5g on the ``r4z`` mirror units (eight times, input diode 62
          units), decoupling at four times as in ``r4s``
========  ==================================================================

Figures
-------

Replica alone near 625 MHz with a 1 % supply step
(``build/work/ring5/ring.py``), d ln T / d ln vdd in %/%, fast and settled:

======  ==============  ==============  ==============
Ring    tt              slow            fast
======  ==============  ==============  ==============
r4s     n/r             -1.48, -1.10    n/r
r5a     n/r             -1.31, -1.00    n/r
r5b     -0.79, -0.69    -0.92, -0.77    n/r
r5c     -1.32, -1.03    -1.45, -1.03    -1.45, -1.32
======  ==============  ==============  ==============

The chain (``benches/osc_supply.py``, which finds its coarse code):

==========================  ==============  ==============
Ring                        tt              fast
==========================  ==============  ==============
r4q (attempt 2)             -1.201, -1.125  -1.554, -1.553
r5c                         n/r             -1.367, -1.305
r5f                         -0.932, -0.708  -0.956, -0.901
==========================  ==============  ==============

The ripple bench at fast:

======  ==========  ==========  ========================================
Cells   shift       step_shift  Run folder
======  ==========  ==========  ========================================
r4s     0.2871 UI   0.2116 UI   ``build/sim/ring4/ripple_fast``
r4z     0.1796 UI   0.1781 UI   ``build/sim/ring4/r4z_ripple_fast``
r5f     0.2477 UI   0.1573 UI   ``build/sim/ring5/r5f_ripple_fast``
r5g     0.2556 UI   0.1557 UI   ``build/sim/ring5/r5g_ripple_fast``
r5i     0.1161 UI   0.1076 UI   ``build/sim/ring5/r5i_ripple_fast``
======  ==========  ==========  ========================================

Run folders: ``build/work/ring5/runs`` (ring alone),
``build/sim/ring5/r5f_supply_tt``, ``r5f_supply_fast`` and
``r5c_supply_fast``.

The low-threshold pmos switches are what help. The nmos alone takes about
0.17 %/% off the fast figure at slow, and the pmos at 0.35 um a further
0.4 %/%, which brings the ring alone to -0.79 %/% at tt. In the chain,
``r5f`` reads -0.93 and -0.96 %/% at tt and fast, about 0.6 %/% less than
``r4q`` at fast, while the MIM load of ``r5c`` takes only 0.19 %/% off.
Whether the pmos gain comes from the lower threshold or from the larger
gate capacitance of the 0.35 um device on each starved node was not
separated.

The ripple bench gains much less than the chain figure suggests (0.2871
to 0.2477 UI at fast against the ``r4s`` copies it was built on), so the
ring period is not the whole of the shift. The buffered data inputs
(``r5g``), which took ``r4z`` from 0.287 to 0.180 UI together with the
smaller mirror units, change little on this ring (0.2477 to 0.2556 UI),
which points at the 32-fold mirror units as the larger share of that gain. The
low-threshold pmos on the ``r4z`` mirror units (``r5i``) reads 0.1161 UI
against 0.1796 UI for the adopted copies, the lowest figure so far and
0.016 UI above the row, with the step shift at 0.1076 UI against 0.1781.
The range, trim and drift benches were not run on ``r5i``. It has the
ring of ``r5f``, so it is expected to share that ring's misses below,
which were measured on ``r5f`` only.

The cost is speed: the 0.35 um pmos loads the stage before it and
drives less, so the ring needs 1.75 times the bias density, its span up
at slow falls to 10.00 % (at least 11 %), its exponent falls with it
(trim_step attempt 3), and range_low at fast rises to 566.5 MHz (at most
562.5 MHz).

A supply for the ring that moves less than vdd, or a bias whose current
falls with vdd, was not tried in the time of this attempt. Note that the
ripple is at 78.125 MHz while the bias lines are decoupled for a settled
code change, so a bias correction would have to reach the starving units
within the ripple period, and that a source-follower rail would take a
threshold off the ring's supply at 1.71 V and slow, where the range has
the least room. Neither was simulated.

Decision
--------

Not met, but this is the nearest approach. The low-threshold pmos stage
switches on the adopted mirror units take the ripple shift at fast from
0.180 to 0.116 UI (``r5i``), and the chain to -0.93 %/% at tt and
-0.96 %/% at fast. The same ring misses trim_up at slow (10.00 %) and
range_low at fast (566.5 MHz) on ``r5f``, so it cannot be adopted as it
stands. The next step is to win back the slow corner's span (a coarser
trim weight, as ``r5j`` does for the MIM load, or wider 0.35 um switches,
which were not run) and to bring range_low at fast back under 562.5 MHz,
then to run the ripple bench at tt and slow and the range, trim and drift
benches on that ring. The adopted ring is left as it is.
