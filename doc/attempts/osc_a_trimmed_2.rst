osc_a_trimmed, attempt 2: stacked starving units
=================================================

Row
---

osc_a_trimmed (trim bench, five mismatch samples a corner, at most 0.5 %).
The cause is given in attempt 1: the 0.15 um bias diodes and starving
sinks set 3.37 % of frequency sigma for one oscillator.

Change tried
------------

Every starving source and sink and both bias diodes of the replica made
of two equal 0.15 um devices in series (``build/work/osc_core2/stackvar.py``),
which doubles the gate area of each unit without moving its drain, so the
ring's source nodes keep their capacitance. The aim was to keep the
short-channel behaviour that holds the committed ring flat across corners.

Figures
-------

Replica alone at 37.5 uA (``build/work/osc_core2/ring.py``):

======  ========  ==================  ====================  ==================
Corner  f (MHz)   d ln f / d ln I     d ln T / d ln V, fast   same, settled
======  ========  ==================  ====================  ==================
tt      765.3     0.502               -1.40                 -0.95
slow    693.7     0.419               -1.37                 -1.06
fast    815.3     0.565               -1.50                 -0.86
======  ========  ==================  ====================  ==================

Against tt, slow runs at 0.906 and fast at 1.065, the same spread as the
0.3 um units of attempt 1. The mismatch of this variant was not run.

Run folders: ``build/work/osc_core2/ring_stack_tt_37.5``,
``ring_stack_slow_37.5``, ``ring_stack_fast_37.5``.

Decision
--------

Dropped. A stack of two short devices behaves like one device of twice
the length, so it moves with the corners as attempt 1 did. Any unit with
more gate area than the committed one either adds drain capacitance on
the ring's source nodes (wider) or loses saturation at slow (longer or
stacked), so the mismatch needs a change of the ring itself rather than
of the unit sizes.
