drift_a, attempt 2: kit capacitors on the starved nodes, with the allowance sized on each ring
================================================================================================

Row
---

drift_a (drift bench, at most 0.5 %). The committed cells give 0.275 %,
0.600 % and 0.956 % at tt, slow and fast. Attempt 1 found the cause, the
share of A's slowing by the extraction allowance moving with supply and
temperature because the starved nodes' own capacitance is mostly gate and
junction capacitance, and met the row at fast (0.234 %) in a trial copy
with ideal 5 fF capacitors and 1.4 times the bias current.

Bench change
------------

The drift bench loaded A with a fixed 0.54 fF on each of its seven ring
nodes, sized for the committed ring. It now sizes the load on the ring it
is given: a short search at the middle condition (1.80 V, 22.5 C) measures
A against B at equal codes on the bench's two locating runs, scales the
load in proportion and then by the secant, and stops when the slowing lies
within 0.25 % of 5 %, after at most five runs, failing plainly otherwise.
The bench prints the load (``a_load_ff``) and the number of runs. On every
ring below it took two runs.

Change tried
------------

A MIM capacitor (``sky130_fd_pr__cap_mim_m3_1``, from the node to vss) on
each of the four starved stage outputs of the replica, A and B, on a ring
of four units in parallel (attempt 4 of osc_a_trimmed), with the bias
density raised by the main and trim units together so that 625 MHz stays
inside the coarse range. The kit's model is a plain capacitor of 2 fF/um2
on the drawn size plus 0.15 um, with no parasitic to the substrate (read
back as 6.125 fF for 1.6 um by 1.6 um, and four times that with m=4), and
the plate is far smaller than the stage, so no wire load was added. The
copies are written by ``build/work/ring4/variant.py``.

Figures
-------

The drift bench at fast (``build/dev/ring4_<ring>.toml``):

================================  ========  ====================  =======  =======
Ring                              Load      A slowed, cold to     drift_a  drift_b
                                  on A      hot
================================  ========  ====================  =======  =======
committed, fixed allowance        0.54 fF   5.13 to 4.33 %        0.956 %  0.260 %
4 units, 6.1 fF a unit (r4c)      3.20 fF   5.04 to 4.56 %        0.234 %  0.088 %
4 units, 2.6 fF, m = 136 (r4h)    2.53 fF   5.16 to 4.50 %        0.636 %  0.252 %
4 units, no load (r4q)            2.08 fF   5.33 to 4.45 %        1.111 %  0.334 %
================================  ========  ====================  =======  =======

The 6.1 fF ring meets the row at fast, as attempt 1 found with ideal
capacitors. It fails the coarse range and the trim span at slow, though
(range_high 702.9 MHz against at least 722, trim_up 8.52 % against at
least 11 %, ``build/sim/ring4/r4c_range_slow``), because the load raises
the current that 625 MHz needs and the ring at slow then runs near its
speed limit (trim_step, attempt 2). The 2.6 fF ring keeps the range but
needs a trim weight of 136 for the span up at slow, and its larger trim
steps leave the replica up to 0.366 % off at the stops, so A reaches
0.636 %. Without a load the four-unit ring behaves as the committed one,
and with the allowance now a full 5 % at the middle condition instead of
4.66 %, A drifts 1.111 %.

The adopted cells (four units, eight-fold bias diodes and mirrors, no
load) give 1.169 % at fast (``build/sim/ring4/drift_fast_final``, A slowed
5.31 to 4.42 %, drift_b 0.129 %). The same ring with its mirror units at a
quarter of the density gave 1.096 % at fast (``drift_fast``) and 0.437 % at
slow (``r4y_drift_slow``, A slowed 5.17 to 4.48 %, drift_b 0.099 %),
against 0.956 and 0.600 % for the committed cells with their fixed load.
At slow the adopted cells give 0.676 % (``drift_slow_final``, A slowed 5.18
to 4.49 %, drift_b 0.171 %, replica up to 0.270 % off at the stops). The
drift bench was not run at tt on any four-unit ring.

Run folders: ``build/sim/ring4/r4c_drift_fast``, ``r4h_drift_fast``,
``r4q_drift_fast``, ``drift_fast``, ``r4y_drift_slow``,
``drift_fast_final`` and ``drift_slow_final``.

Decision
--------

Not met. A linear load large enough for this row costs the slow corner's
range and trim span, which are met rows of the specification, so the
adopted ring carries no load, and the row stays missed at slow (0.676 %)
and fast (1.169 %). The bench's
allowance now follows the ring, so the figure of any later ring is
comparable with these.
