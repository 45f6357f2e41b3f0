osc_a_trimmed, attempt 1: longer starving units
================================================

Row
---

osc_a_trimmed (trim bench, five mismatch samples a corner, at most 0.5 %).
Calibration times out when A's untrimmed error against the replica runs
past the fine trim's span, and the fifteen samples of the trim bench put A
between -8.5 % and +14.6 %.

Cause
-----

A and B were compared device by device, with the names of A and B swapped
(a script over ``cells/gated_osc_pair.spice``). Every device, size, m, mult
and node matches, except that A's gate logic takes ``db`` where B's takes
``d``, which is the intended data polarity. The three outputs of the bias
DAC are identical, and the trim bench loads clk_a and clk_b equally. The
wider spread of A in the trim bench is therefore one draw of random
mismatch, not an asymmetry of the design. The trim bench draws the same
five seeds at every corner, so its fifteen samples are five draws. At tt
the untrimmed errors of A less those of B are 4.38, 5.16, -2.73, -5.58
and -2.37 %, a standard deviation of 4.7 %, and samples 1 and 5 show A
and B both fast, which is the replica's own share.

The frequency of one replica was then perturbed by a 10 mV gate offset on
each device in turn (tt, 37.5 uA, ``build/work/osc_core2/sens2.py``), and
each sensitivity was weighted by the kit's threshold sigma for that
device's area and mult. The sigma of one oscillator is 3.37 %, so A against
B or against the replica is about 4.8 %, which agrees with the 4.7 %
above. The nmos bias diode ``xnbd`` gives 2.74 %, the two-unit nmos
starving sinks 1.05 % each, the pmos bias diode 0.70 % and the five-unit
sinks 0.48 % each. Every one of them is a 0.15 um device at low
overdrive. The threshold sigmas are those written into the script from
the kit's mismatch parameters. They were not checked against a Monte
Carlo run of the kit here, but the agreement with the trim bench's draws
supports them.

Change tried
------------

Every starving source and sink and both bias diodes of the replica, A and
B (and the tracking paths' starving units) at l = 0.3 um with the same
width, so that the drain capacitance on the ring's source nodes stays as it
was (``build/work/osc_core2/cellvar.py``).

A first variant kept the units' width to length ratio (l = 0.5 um, widths
3.3 times larger). At tt and 37.5 uA the replica then ran at 1180.9 MHz
with d ln f / d ln I of 0.165 (``build/work/osc_core2/ring_r50_tt``): the
wide drains on the ring's source nodes share charge with the stage output
at each edge, so the starving current no longer sets the delay. That
variant was dropped at once.

Figures
-------

Sigma of one oscillator by the same sensitivity run: 1.50 % (``xnbd``
1.13 %, two-unit sinks 0.45 % each), against 3.37 %.

The ring runs 23 % faster at the same input current (779.5 MHz against
635.8 MHz at tt, 37.5 uA), so the input diode was widened from 56 to 84
units to bring it back. At 25 uA (the same as 84 units at 37.5 uA) the
replica alone gives:

======  ========  ==================  =================
Corner  f (MHz)   d ln f / d ln I     f against tt
======  ========  ==================  =================
tt      627.0     0.565               1.000
slow    572.8     0.494               0.914
fast    668.7     0.639               1.067
======  ========  ==================  =================

The committed ring gives 635.8, 633.4 and 636.5 MHz at the three corners
(within 0.5 %). With the longer units the corners spread by 15 %, so the
range bench at slow on the whole chain (``build/work/osc_core2/rng_l30x84_slow``,
stopped after its coarse search) gives 444.5 to 765.5 MHz and needs coarse
code 57 for 625 MHz. Scaled by
the committed ring's slow-cold to slow ratio (0.907), the top of the range
at slow and cold would fall to about 694 MHz, under the 722 MHz that the
range needs.

Run folders: ``build/work/osc_core2/sens_rep1_tt``, ``sens_l30_tt``,
``ring_l30_tt_25``, ``ring_l30_slow_25``, ``ring_l30_fast_25``,
``rng_l30x84_slow``.

Decision
--------

Dropped. The mismatch falls by more than half, but the 0.3 um units move
with the corners far more than the 0.15 um ones, which by the estimate
above breaks the coarse range at slow and cold, and which widens the spread of
d ln f / d ln I from 0.47 to 0.55 (committed) to 0.49 to 0.64, the
opposite of what the trim step needs.
