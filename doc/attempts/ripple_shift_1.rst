ripple_shift, attempt 1: more decoupling of the pmos bias line
=================================================================

Row
---

ripple_shift (ripple bench, at most 0.1 UI). The ripple bench gave 0.125
to 0.187 UI over tt, slow and fast in the last full run (not rerun here),
because the ring period moves more with the supply than the 0.8 % per 1 %
of vdd of the supply budget.

Cause
-----

The whole chain of the range bench (bias DAC, replica, A, B and the count
divider) was run with a 1 % vdd step at the coarse code nearest 625 MHz
(``benches/osc_supply.py``, run folders ``build/work/osc_core2/supply_tt``,
``supply_slow`` and ``supply_fast``). The worst of the three oscillators
gives:

======  ====================  ==================
Corner  fast (%/%)            settled (%/%)
======  ====================  ==================
tt      -1.26                 -1.05
slow    -1.19                 -1.01
fast    -1.59                 -1.47
======  ====================  ==================

To find where this comes from, the replica alone was run on an ideal
input current with a 1 % vdd step
(``build/work/osc_core2/ring.py``). The period moves -1.74 %/% in the 6 ns
after the step and -1.08 %/% once settled at tt (-1.53 and -1.03 at slow,
-1.96 and -1.48 at fast). The contributions were separated by moving one
group of devices at a time to a second, clean supply:

* The unstarved gate and end stages on the clean supply leave -1.36 %/%
  fast and -0.69 %/% settled, so they give about -0.4 %/% of the total.
* The ring's stage transistors on the clean supply change nothing
  (-1.73 %/%).
* The bias section on the clean supply gives -5.4 %/%, and the starving
  sources on the clean supply give +3.1 %/%, so vbp must follow vdd closely
  and does.

Probing the bias lines during the step (``ring_probe_tt_37.5``) shows vbp
rising by 15.3 mV of the 18 mV step in the first 6 ns and by 17.8 mV once
settled, while vbn moves by less than 1 mV. The settled -0.7 %/% that is
left after the unstarved stages is therefore the starving units' own drain
sensitivity at 0.15 um, which the length changes of the osc_a_trimmed
attempts reduce (-0.85 to -0.95 %/% settled at tt) at the cost of the
coarse range across corners.

Change tried
------------

The pmos bias line's decoupling to vdd (``xdcp``) raised from 2 to 6 and to
20 units of 10 um by 10 um, and the pmos reference's (``xdcr``) from 1 to
4 units, on the replica.

Figures
-------

At tt, 37.5 uA, the replica alone:

==============================  ==============  =================
Decoupling                      fast (%/%)      settled (%/%)
==============================  ==============  =================
committed, xdcp 2 units         -1.74           -1.08
xdcp 6 units                    -1.69           -1.08
xdcp 6, xdcr 4 units            -1.66           -1.08
xdcp 20 units                   -1.43           -1.09
==============================  ==============  =================

The frequency and d ln f / d ln I do not move (635.8 MHz, 0.553).

Run folders: ``build/work/osc_core2/ring_dcp6_tt_37.5``,
``ring_dcpr6_tt_37.5``, ``ring_dcp20_tt_37.5``, ``ring_split_tt``,
``ring_biasx_tt_37.5``, ``ring_srcx_tt_37.5``, ``ring_ringx_tt_37.5``.

Decision
--------

Dropped. Even ten times the decoupling (2000 um2 of gate on each
oscillator) takes only 0.3 %/% off the fast figure and nothing off the
settled one, against the 0.6 to 0.7 %/% that the row needs. The ripple
bench was not run on these variants.
