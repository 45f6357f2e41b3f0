osc_a_trimmed, attempt 4: four rings in parallel
==================================================

Row
---

osc_a_trimmed (trim bench, five mismatch samples a corner, at most 0.5 %).
The committed cells give 6.673 % at fast sample 1, where A runs 14.6 %
fast against the replica at the replica's trim code, far past the fine
trim's 7.3 % span down. Attempt 3 cut the sigma of one oscillator by 28 %
with four-fold bias diodes and left 1.884 % at fast sample 1.

Cause
-----

The cause is given in attempts 1 and 3. One oscillator's frequency sigma
at equal codes is 3 to 4 %, mostly from the 0.15 um bias diodes and
starving units at low overdrive, and longer or wider units either move
with the corners or load the ring's tail nodes. Because the kit scales
mismatch by mult, a ring built of k equal units in parallel at k times the
current keeps every voltage and every share of the period of the single
ring and cuts each device's share of the sigma by the square root of k.

Change tried
------------

Every device of the ring, its bias and the pair's gate logic at four times
its m and mult, in the replica, A and B alike: starving units, stage
switches, gate stages, ring end, bias diodes, decoupling, the tracking
nands, the gate selects and the freeze and track logic. The clock tap, its
buffer and the wire loads stay single, which leaves the ring about 7 %
faster at equal input current, so the input diode was given 62 units
instead of 56 to put 625 MHz back on the same coarse code. The copies are
written by ``build/work/ring4/variant.py`` (variant ``r4q``).

Two further steps were run on the same ring: the mirror units (input
diode, main and trim units) at 16 times, with the input diode at 248 units
so that every mirror unit carries the same share of ic (``r4r``), and in
addition the bias diodes at eight times with the main and trim units at 32
times (``r4s``).

Figures
-------

The trim bench at fast, untrimmed errors of A and B at the replica's trim
code and the trimmed error of A:

======  ===========  ===========  ==========  ===========  ===========  ==========
Sample  Committed A  Committed B  Committed   r4q A        r4q B        r4q A
        untrimmed    untrimmed    A trimmed   untrimmed    untrimmed    trimmed
======  ===========  ===========  ==========  ===========  ===========  ==========
1       14.614 %     8.059 %      6.673 %     8.552 %      4.792 %      0.878 %
2       9.056 %      2.654 %      1.276 %     5.069 %      1.704 %      0.135 %
3       -2.490 %     0.104 %      0.080 %     -1.222 %     0.542 %      0.127 %
4       -8.489 %     -1.269 %     0.006 %     -4.027 %     0.194 %      0.160 %
5       1.444 %      6.436 %      0.005 %     0.882 %      3.776 %      0.170 %
======  ===========  ===========  ==========  ===========  ===========  ==========

The two further steps, on the same samples:

======  ===========  ===========  ==========  ===========  ===========  ==========
Sample  r4r A        r4r B        r4r A       r4s A        r4s B        r4s A
        untrimmed    untrimmed    trimmed     untrimmed    untrimmed    trimmed
======  ===========  ===========  ==========  ===========  ===========  ==========
1       8.147 %      4.656 %      0.511 %     6.635 %      3.455 %      0.170 %
2       5.097 %      1.549 %      0.144 %     4.021 %      1.292 %      0.137 %
3       -1.273 %     0.146 %      0.064 %     -1.654 %     0.751 %      0.021 %
4       -4.093 %     0.047 %      0.093 %     -3.254 %     0.571 %      0.001 %
5       0.903 %      3.660 %      0.132 %     0.544 %      3.268 %      0.152 %
======  ===========  ===========  ==========  ===========  ===========  ==========

With four units the untrimmed errors fall to 0.56 to 0.64 of the
committed ones, against the 0.5 that four units would give if every
device that sets the frequency were scaled. Sixteen-fold mirror units take
only 5 % more off sample 1 (8.552 to 8.147 %), so the input diode and
mirrors are a small share. Doubling the bias diodes again takes 19 % off
(8.147 to 6.635 %), which puts A of sample 1 inside the 7.3 % span down,
and every sample trims to 0.170 % or less. In sample 1 calibration ends
with trim_a at 3, so trim_limit is set: A has 3 codes left below it. The
replica stays within 0.121 % after lock in all five samples.

The range bench on the adopted cells (``build/sim/ring4/range_<corner>_final``)
gives the committed figures within 2 % (the trim spans within 0.2 % and
the steps within 0.004 %), and a larger bias headroom at slow:

======  ==========  ==========  ========  ========  ========  ==========
Corner  Low (MHz)   High (MHz)  Down      Up        Step      Headroom
======  ==========  ==========  ========  ========  ========  ==========
tt      496.5       904.9       7.53 %    13.50 %   0.407 %   182.1 mV
slow    484.9       820.1       6.64 %    11.39 %   0.359 %   198.2 mV
fast    509.8       927.5       7.33 %    13.31 %   0.408 %   159.7 mV
======  ==========  ==========  ========  ========  ========  ==========

The trim bench meets the row at every corner. The tt and slow runs were
made on the r4y and r4s copies, whose rings and bias diodes are the adopted
ones but whose mirror units differ (see below), and were not repeated on
the adopted r4z copies:

======  ============  ==============  ==============  ================  ==============
Corner  Copies        osc_a_trimmed   osc_b_trimmed   replica_locked    A untrimmed
======  ============  ==============  ==============  ================  ==============
tt      r4y           0.124 %         0.116 %         0.147 %           0.47 to 3.19 %
slow    r4s           0.138 %         0.158 %         0.177 %           -1.95 to 3.28 %
fast    r4s           0.170 %         0.130 %         0.121 %           -3.25 to 6.64 %
fast    r4z           0.134 %         0.161 %         0.174 %           0.20 to 4.72 %
======  ============  ==============  ==============  ================  ==============

Three things had to change around the four-unit ring before it could be
adopted, each found on the whole lane or on the trim step bench at slow:

* The four-unit gate logic loads d and db four times as heavily. On the
  r4s copies the lane (``build/sim/ring4/lane_slow``) stayed error-free,
  but d's duty-cycle error rose from 4.8 to 30.5 ps, the front end's delay
  by 84 ps, and the setup margin fell from 0.467 to 0.343 UI (hold
  0.423 UI). The pair now takes d and db through one crossed inverter each,
  sized to the single ring's load on them (``r4y``). The lane at slow
  (``r4y_lane_slow``) is then error-free with 0.496 UI setup and 0.375 UI
  hold, the front end back at 1141 ps and d's duty-cycle error at 3.4 ps,
  a hand-over window of 151 ps before and 375 ps after the select (200 and
  301 ps before), and 15.96 pJ/bit (6.24 before). The inverter puts about
  25 ps on the clock path that data_delay and clock_mux's delayed select
  do not copy, which is what the hold margin and the early hand-over
  window lose.
* With mirror units at 32 times, each trim branch's tail node carries 32
  times its former capacitance, and its swing at a steered code step
  kicks the bias lines eight times harder against four times the
  decoupling. trim_step_shift at slow rose to 0.119 UI (at most 0.025,
  ``r4y`` in ``trim_step_burst_slow``), and the ripple bench at fast gave
  0.287 UI against 0.187 (``ripple_fast``).
* The adopted copies (``r4z``) therefore keep every mirror unit at the
  single ring's density: input diode 62 units, bias diodes, main and trim
  units and decoupling at eight times. trim_step_shift at slow is then
  0.0152 UI (``r4z_trim_step_burst_slow``) and the ripple shift at fast
  0.180 UI (``r4z_ripple_fast``), and the trim bench at fast meets the row
  with the figures above (``r4z_trim_fast``).

The lane at slow on the adopted cells (``build/sim/ring4/lane_slow_final``,
through the project configuration) is error-free over 135 compared bits in
each burst, with 0.511 UI setup and 0.379 UI hold (0.467 and 0.417 UI on
the committed cells), a hand-over window of 138 ps before and 379 ps after
the select (200 and 301 ps), and 16.25 pJ/bit (6.24). The lane was not run
at tt or fast, nor lane_full at any corner, on the adopted cells.

Run folders: ``build/sim/ring4/r4q_trim_fast``, ``r4r_trim_fast``,
``r4s_trim_fast``, ``trim_slow``, ``r4y_trim_tt``, ``r4z_trim_fast``,
``r4s_range_<corner>``, ``range_slow_final``, ``lane_slow``,
``r4y_lane_slow`` and ``lane_slow_final``, and the committed cells'
``build/sim/trim/fast``.

Decision
--------

Adopted in ``cells/replica_osc.spice`` and ``cells/gated_osc_pair.spice``
(variant ``r4z``, written by ``build/work/ring4/finalize.py``). The row is
met at fast on these cells (0.134 %) and at tt and slow on copies with the
same ring and bias diodes but other mirror units (0.124 % on ``r4y``,
0.138 % on ``r4s``), the range rows and trim_step_shift stay met, for
about 10 pJ/bit more at slow. The hold margin at slow stays above the
specification's 0.2 UI but falls to 0.379 UI, and the hand-over window
before the select to 138 ps, because the data-input inverter delays the
clock path by about 25 ps that data_delay and clock_mux's delayed select do
not copy. One crossed inverter on d and db at the input of each of those
cells would restore the balance. They are not part of this change.
