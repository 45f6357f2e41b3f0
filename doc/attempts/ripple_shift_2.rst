ripple_shift, attempt 2: linear load on the starved nodes
===========================================================

Row
---

ripple_shift (ripple bench, at most 0.1 UI). The committed cells give
0.143, 0.125 and 0.187 UI at tt, slow and fast, because the ring period
moves with the supply by more than the 0.8 % per 1 % of vdd of the supply
budget (attempt 1).

Cause
-----

With a linear load on a starved node the stage delay goes as C Vtrip / I.
Vtrip follows vdd and the starving current does not, so that part of the
period grows with the supply and should cancel part of the shortening that
the starving units' drain sensitivity and the unstarved stages give.

Change tried
------------

The MIM loads of drift_a attempt 2 on a ring of four units, and, to see
the trend, heavier loads with stronger switches on a ring of two units.
Each replica was run alone on an ideal input current with a 1 % supply step
(``build/work/ring4/ring.py``), the period read in the 6 ns after the step
(fast) and from 14 ns after it (settled). The ring without a load was then
run in the whole chain with ``benches/osc_supply.py``, which now finds the
coarse code nearest 625 MHz itself.

Figures
-------

Replica alone near 625 MHz, d ln T / d ln vdd:

=======================================  ==============  ==============  ==============
Ring                                     tt fast, sett.  slow            fast
=======================================  ==============  ==============  ==============
committed (attempt 1)                    -1.74, -1.08    -1.53, -1.03    -1.96, -1.48
4 units, 3.7 fF a unit                   -1.36, -1.28    -1.24, -1.18    -1.72, -1.72
4 units, 6.1 fF a unit                   -1.31, -1.25    -1.25, -1.17    -1.66, -1.66
=======================================  ==============  ==============  ==============

The slow figures of the loaded rings are read at 586 and 556 MHz, the top
of their current sweep. Heavier loads reach -0.6 to -0.8 %/% settled at tt
(19.8 fF a unit with switches four times as wide, at 230 to 480 MHz), but
those rings are far too slow for the coarse range.

The chain on the four-unit ring without a load (``benches/osc_supply.py``,
coarse code 31 at tt and 28 at fast): -1.201 %/% fast and -1.125 %/%
settled at tt, -1.554 and -1.553 %/% at fast, against -1.26 and -1.05 at
tt and -1.59 and -1.47 at fast for the committed chain.

Run folders: ``build/work/ring4/runs`` (ring alone),
``build/sim/ring4/r4q_supply_tt`` and ``r4q_supply_fast``.

Decision
--------

Not met. A load that fits the coarse range at slow takes about a fifth off
the fast figure at tt and a sixth at fast, not the half that the row needs,
and makes the settled figure worse. The ripple bench was not run on the
loaded rings. The adopted cells (four units without a load, osc_a_trimmed
attempt 4) give 0.180 UI at fast (``build/sim/ring4/r4z_ripple_fast``,
step_shift 0.178 UI), against 0.187 UI for the committed cells. A variant
with its mirror units at a quarter of the density gave 0.287 UI
(``build/sim/ring4/ripple_fast``), so the bias mirrors' density matters to
this row as well. The ripple bench was not run at tt or slow on the
adopted cells.
