osc_a_trimmed, attempt 3: bias diodes at four times their units
=================================================================

Row
---

osc_a_trimmed (trim bench, five mismatch samples a corner, at most 0.5 %).
The cause is given in attempt 1: by the sensitivity estimate, the nmos bias
diode ``xnbd`` sets 2.74 % of the 3.37 % frequency sigma of one
oscillator, and the pmos bias diode ``xpbd`` 0.70 %.

Change tried
------------

In the replica, A and B, each bias diode (``xnbd_*`` and ``xpbd_*``) was
given four times its units (m=16 mult=16 of the same 0.15 um unit) and
four times its current, so that it sits at the same current density and
gate voltage as before and the starving units in the ring see the same
bias. The main source and main sink (``xnmain_*``, ``xpmain_*``) and every
trim branch (``xtn*``, ``xtp*``) were given four times their units of the
same w = 1 um, l = 2 um device (m=592 for the main ones), and their
steering switches and the always-on switches four times the width (w = 1.68
um), so each switch keeps its drop. The input diode, the pmos reference
and the ring are unchanged. The copies are written by
``build/work/osc_core3/bias4x.py`` into ``build/work/osc_core3/cells/``.

A first variant gave the main and trim sources four times the width (w = 4
um at l = 2 um) instead of four times the units. The ring then ran 24 %
slow at coarse code 0 and 10 % slow at code 127 (373.4 and 814.5 MHz
against 491.8 and 899.9 MHz at tt), because a 4 um device does not copy
the current of the 1 um reference diodes that set its gate, and the
error grows at low overdrive. That variant was dropped after its coarse
range (``build/work/osc_core3/width_variant/range_tt_command.log``).

Figures
-------

The range bench at tt gives the same figures as the committed cells within
0.03 %:

==============  ===========  =========
Row             Attempt 3    Committed
==============  ===========  =========
range_low       491.81 MHz   491.81 MHz
range_high      900.12 MHz   899.91 MHz
trim_down       7.60 %       7.59 %
trim_up         13.57 %      13.57 %
trim_step       0.410 %      0.411 %
bias_headroom   182.1 mV     182.1 mV
==============  ===========  =========

The headroom rows of the range bench copy each mirror device as one 1 um
unit at the measured terminal voltages, which still holds because the
unit is unchanged. The range bench was run at tt only.

The trim bench with five samples at tt and at fast gives, for each
sample, the untrimmed errors of A and B at the replica's trim code and the
trimmed error of A:

======  ======  ===========  ===========  =======  ===========  ===========
Corner  Sample  A untrimmed  B untrimmed  A - B    A trimmed    A - B before
======  ======  ===========  ===========  =======  ===========  ===========
tt      1       6.880 %      3.759 %      3.12 %   0.169 %      4.38 %
tt      2       3.738 %      0.400 %      3.34 %   0.154 %      5.16 %
tt      3       -4.257 %     0.247 %      -4.50 %  0.176 %      -2.73 %
tt      4       -3.583 %     0.417 %      -4.00 %  0.134 %      -5.58 %
tt      5       0.131 %      1.757 %      -1.63 %  0.215 %      -2.37 %
fast    1       10.104 %     5.454 %      4.65 %   1.884 %      6.56 %
fast    2       5.847 %      1.285 %      4.56 %   0.131 %      6.40 %
fast    3       -4.764 %     0.708 %      -5.47 %  0.065 %      -2.59 %
fast    4       -4.219 %     1.548 %      -5.77 %  0.066 %      -7.22 %
fast    5       -0.409 %     2.922 %      -3.33 %  0.055 %      -4.99 %
======  ======  ===========  ===========  =======  ===========  ===========

The last column is the committed cells on the same seeds
(``build/sim/trim/tt``, ``build/sim/trim/fast``). The signs of A - B
follow the committed draws, which suggests that every device but the bias
diodes keeps its draw. The spread of A - B over the five samples falls from 4.74 to 3.78 %
at tt and from 6.46 to 5.27 % at fast (standard deviation), and the sigma
of one oscillator, pooled from A against the replica, B against the
replica and A against B, falls from 4.33 to 3.13 % at tt and from 5.95 to
4.28 % at fast. That is a 28 % cut at both corners, close to the 31 % that
the sensitivity estimate gives for halving both diodes' share (3.37 to
2.31 %).

osc_a_trimmed is met at tt (largest 0.215 %, sample 5, against 2.565 %
before). At fast, sample 1 still misses with 1.884 % (6.673 % before):
A runs 10.1 % fast at the replica's trim code, beyond the fine trim's
7.16 % span down, so calibration ends at trim_a 0 with cal_timeout set.
The other four samples at fast read 0.131 % or less. The trim bench was
not run at slow.

The static supply current of the replica, A, B, the bias DAC and the count
divider at coarse code 32 and trim 21 (operating point, tt) rises from
1.60 mA to 4.19 mA, so the change costs 2.59 mA, about 3.7 pJ/bit at
1.25 Gb/s. Each diode already carries (148 + t) / 56 of its input
current, so four times that is most of the chain's bias current.

Run folders: ``build/sim/osc_core3/range_tt``, ``trim_tt``, ``trim_fast``,
``supply_tt`` and ``supply_committed_tt``.

Decision
--------

Not adopted on its own. The four-fold diodes cut the mismatch by the
share that the estimate predicts and meet the row at tt, but a draw with
A 10 % fast still runs past the span down at fast, and the 2.59 mA is a
quarter of the lane's 11 mA. By the sensitivity estimate, what
remains of the sigma is mostly the two-unit starving sinks in the ring,
which cannot take more units without loading the ring's source nodes
(attempt 1). Note that splitting a diode into more units of a smaller
width at the same current would lower the mismatch in simulation only,
because the kit scales mismatch by mult and not by gate area, so only the
larger gate area tried here is a real gain.
