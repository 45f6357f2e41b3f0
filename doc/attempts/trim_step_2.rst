trim_step, attempt 2: linear load, stronger switches and the current density
==============================================================================

Row
---

trim_step (range bench, at most 0.35 %). The committed ring gives 0.411 %
at tt, 0.357 % at slow and 0.409 % at fast, always from trim code 0 to 1.
The step from code t is d ln f / d ln I divided by 148 + t, so it needs an
exponent that varies by no more than about 10 % across corners (attempt 1).

Cause
-----

The replica was run alone on an ideal input current at three currents a
corner, with the current stepped by 5 % for the exponent
(``build/work/ring4/ring.py``, variants written by
``build/work/ring4/variant.py``). The exponent was read at 625 MHz by
interpolation. Three things set it:

* The exponent falls as the current per unit of device width rises, in
  every variant and at every corner. The committed replica reads 0.587 at
  20 uA and 0.368 at 112 uA at tt. A ring that needs more current for
  625 MHz therefore sits further down this curve, and the slow corner,
  which needs the most, loses the most.
* Wider starving units at the same current lower the exponent (0.527 at
  tt with the units twice as wide, 0.43 three times as wide, against 0.568
  with the committed width, in otherwise equal rings). The charge of the
  larger tail node reaches the output through the switch at each edge,
  and that part of the edge does not depend on the current.
* Wider stage switches and stronger gate stages raise the exponent at a
  given current (0.79 at tt and 0.75 at slow at 30 uA a unit, with switches
  and gate stages four times as strong and 19.8 fF a unit), but their gate
  capacitance slows the stage before them, so the ring needs more current
  for 625 MHz and the gain is lost there. With 9.2 fF a unit the same ring
  reaches only 568 MHz at tt and 499 MHz at slow at 80 uA a unit, where the
  exponent has fallen to 0.59 and 0.41.

A MIM capacitor on each starved stage output adds a linear load but raises
the current that 625 MHz needs, which is why the 8 fF trial of attempt 1
lifted the exponent so little. Whether the starving units leave saturation
within an edge was not probed directly. The fall of the exponent with
current at slow, where the headroom is smallest, is consistent with it.

Change tried
------------

A ring of four units in parallel (every device of the ring, its bias and
the pair's gate logic at four times its m and mult, tap and clock buffer
single), with and without a MIM capacitor (``sky130_fd_pr__cap_mim_m3_1``,
bottom plate on vss) on each of the four starved stage outputs. The bias
density was raised with the load by scaling the main and trim units
together, so that the trim stays binary. The whole chain was then run by
the range bench through ``build/dev/ring4_*.toml``.

Figures
-------

Replica alone at 625 MHz (k units in parallel, load per unit, switch width
factor; runs in ``build/work/ring4/runs``):

=============================================  =====  =====  =====
Ring                                           tt     slow   fast
=============================================  =====  =====  =====
committed (tt here, slow and fast attempt 1)    0.555  0.472  0.544
2 units, 9.2 fF, gate stages single            0.515  0.216  0.598
2 units, 9.2 fF, switches 2x, gates single     0.556  0.271  0.643
2 units, 3.7 fF, switches 2x                   0.598  0.470  n/r
4 units, 3.7 fF                                0.557  0.47   0.575
4 units, 6.1 fF                                0.547  0.46   0.594
=============================================  =====  =====  =====

The slow figures of the four-unit rings are read at 586 and 556 MHz, the
highest that their current sweep reached, and n/r marks a corner not run.

The range bench on the whole chain:

==========================  ======  =========  ==========  =======  ========
Ring, slow corner           Low     High       Trim up     Step     Run
==========================  ======  =========  ==========  =======  ========
committed                   482.5   813.3      11.30 %     0.357 %
4 units, 6.1 fF, x1.75      431.4   **702.9**  **8.52 %**  0.310 %  r4c
4 units, 2.6 fF, x1.25      446.5   756.0      **10.58 %** 0.346 %  r4f
4 units, 2.6 fF, m = 136    427.2   735.8      11.31 %     0.377 %  r4h
4 units, no load            485.2   820.2      11.38 %     0.357 %  r4q
==========================  ======  =========  ==========  =======  ========

The tt range of the 6.1 fF ring gives a step of 0.406 % (``r4c``). The ring
with four units and no load gives 0.404 % at tt, 0.357 % at slow and
0.392 % at fast. The adopted cells (the same ring with eight-fold bias
diodes and mirrors) give 0.407, 0.359 and 0.408 % at tt, slow and fast
(``build/sim/ring4/range_<corner>_final``). Other run folders are
``build/sim/ring4/<run>_range_<corner>``.

Decision
--------

Not met. Every load that steadies the exponent at tt costs it at slow,
where the trim span up has no room, and a lighter trim weight that wins
the span back makes the step larger. The four-unit ring without a load is
adopted for osc_a_trimmed, and leaves this row about as it was (0.407,
0.359 and 0.408 % at tt, slow and fast). A wider exponent range needs a ring whose speed at slow is far
above 625 MHz at the current it runs on, that is faster gate stages and
switches without the gate load that slows the stage before them.
