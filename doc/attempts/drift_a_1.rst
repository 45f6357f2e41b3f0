drift_a, attempt 1: linear load on the starved ring nodes
==========================================================

Row
---

drift_a (drift bench, at most 0.5 %). The drift bench gives 0.956 % at
fast (``build/sim/osc_core3/drift_fast``, rerun on the committed cells,
the same figure as before). The replica stays within 0.263 % and B within
0.260 % at every stop, so the loop itself holds.

Cause
-----

The drift bench's log shows that A's error is its ratio to the replica
moving with supply and temperature. At fast, A calibrated at 1.89 V and
-40 C sits 0.145 % below the replica, and once tracked to 1.71 V and 85 C
it sits 0.675 % above it. The bench's own figure of A against B at equal
codes, with 0.54 fF on each of A's seven ring nodes, is -5.13 % cold,
-4.66 % at the middle point and -4.33 % hot, which is the same 0.8 %
movement.

To see where it comes from, the chain was run at fast, coarse code 30 and
trim 21 at the three conditions of the drift bench, with the same 0.54 fF
on groups of A's nodes (``build/work/osc_core3/loadsplit.py``):

=================================  =======  =======  =======  ======
Load on A                          Cold     Middle   Hot      Spread
=================================  =======  =======  =======  ======
all seven ring nodes               -5.568   -5.014   -4.614   0.954
four starved stage outputs         -5.032   -4.489   -4.088   0.944
three unstarved nodes              -0.604   -0.573   -0.569   0.035
=================================  =======  =======  =======  ======

Figures are A against B in percent. Nearly all of the movement comes from
the load on the starved stage outputs (s1a_a, s1_a, s2a_a and s2_a), not
from the gate and end stages.

Two changes of the ring were then run on the same bench, each on the
replica, A and B alike:

* The end stage starved by five units on each side, as the second
  stage of each segment is, so that only the two gate stages are left
  unstarved. A against B with the load on all seven nodes reads -5.437,
  -4.894 and -4.554 %, a spread of 0.883 %, against 0.954 %. The share of
  the period that the starved current does not set is therefore not the
  cause.
* An ideal 5 fF or 10 fF capacitor on each of the four starved stage
  outputs, run at coarse codes 90 and 127 so that the slower ring stays
  near 600 MHz. The spread falls to 0.353 % (mean 3.33 %) and to 0.179 %
  (mean 2.58 %), that is 10.6 % and 6.9 % of the slowing, against 18.8 %
  for the committed ring.

A fixed capacitance thus slows the starved stages by a share that
follows the node's own capacitance. That capacitance is mostly gate and
junction capacitance, which moves with supply and temperature, and a
linear capacitance that dominates the node makes the share steady. The
wire capacitance that extraction adds is linear too, so the movement is
expected on silicon and is not an artefact of the bench.

Putting the allowance's load on the replica as well was not tried. The
drift case loads A alone so that A carries a large offset from the
replica, as a layout that differs from the replica's would, and the same
load on the replica would remove the offset that the case exists to test.

Change tried
------------

An ideal 5 fF capacitor on each starved stage output of the replica, A
and B (for this test only), and the input diode of each oscillator cut
from 56 to 40 units, so that every bias current is 1.4 times larger at
the same ic and the coarse codes that the drift bench locates on stay
above its floors. The capacitors are added by
``build/work/osc_core3/linearcap.py``, and the input diodes were edited in
its output, ``build/work/osc_core3/cells_cap_5f_i40``. With 0.54 fF on A this ring
reads -3.506, -3.313 and -3.156 % at coarse code 48, a spread of 0.350 %.
Because the same 0.54 fF now slows A by only 3.3 %, the drift bench was run
through ``build/work/osc_core3/drift_scaled.py``, which sets the bench's
load to 0.82 fF so that A is slowed as much as the committed ring is by
0.54 fF.

Figures
-------

The drift bench at fast:

=====================  =========  ==============  =======  =======
Cells                  Load on A  A slowed        drift_a  drift_b
=====================  =========  ==============  =======  =======
committed              0.54 fF    4.33 to 5.13 %  0.956 %  0.260 %
5 fF, 40-unit diode    0.82 fF    4.61 to 5.08 %  0.234 %  0.294 %
5 fF, 40-unit diode    0.54 fF    3.09 to 3.41 %  0.194 %  0.294 %
=====================  =========  ==============  =======  =======

The slowing is the bench's own a_load figure at its three conditions.
With the load resized, A's ratio to the replica moves by 0.19 % between
the extremes in the down direction, against 0.82 % for the committed
ring, and the replica stays within 0.233 %. drift_b is set by B's own
calibration residual (-0.156 % against the replica at the first stop) and
the replica's own error at the middle stop (-0.125 %), not by a ratio
drift.

The static supply current of the chain at coarse code 32 and trim 21 (tt)
rises from 1.60 to 1.97 mA (``build/sim/osc_core3/supply_cap5_i40_tt``).
At 625 MHz this ring needs a higher coarse code than the committed one
(61 against 30 at fast and cold), so its bias current in use is larger
still. That current was not measured. The range bench was not run on this
ring, so its coarse range and trim span, above all the top of the range at
slow and cold, are unknown. The drift bench was run at fast only.

Run folders: ``build/sim/osc_core3/drift_fast`` (committed),
``drift_cap5_i40_scaled_fast`` (0.82 fF), ``drift_cap5_i40_fast``
(0.54 fF), and ``loadsplit_fast``, ``loadsplit_end_fast``,
``loadsplit_cap_fast``, ``loadsplit_cap5_fast``, ``loadsplit_cap5_i40_fast``
and ``loadsplit_cap5_c48_fast`` for the node groups and ring variants.

Decision
--------

Not adopted yet, but the direction holds. A linear capacitance on the
starved nodes, common to the replica, A and B, brings drift_a from 0.956 %
to 0.234 % at fast with A slowed as much as before. To make it a design
change, the capacitors must be the kit's (with their own parasitics on the
ring nodes), the ring current must be raised so that the coarse range
holds at slow and cold, and the range, trim, drift and ripple benches must
be run at every corner. The extra bias current is the cost to weigh. Note
that the 0.54 fF of the drift bench is a fixed capacitance sized for the
committed ring, so on a ring with more node capacitance it slows A by less
than the 5 % of the allowance, and the bench's load would have to be
resized with the ring for its figure to stay comparable.
