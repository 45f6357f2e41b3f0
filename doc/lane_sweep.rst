Lane deck sweep
===============

This file is written by ``benches/lane_sweep.py`` from the runs of ``make lane_sweep``,
and is committed with its generator. Do not edit it by hand.

Each signoff lane deck raises idle at one edge of the window that the MAC may use,
28 bits after the end of a burst's last bit at half rate and 34 bits at full rate.
The sweep runs the other edge of each mode (34 bits at half rate, 28 bits at full
rate) on the same transistor lane, at the codes that the logic finds on the
oscillators fitted at the same corner. Each deck carries the pattern and its inverse
at the shortest gap of 48 bits, and every bit of both bursts is compared. The bit
counts are simulated bits, so they prove no low error rate.

Half rate
---------

.. list-table::
   :header-rows: 1

   * - Corner
     - Result
     - PRBS7 errors
     - Bits compared
     - Setup margin (UI)
     - Hold margin (UI)
     - Hand-over before (ps)
     - Hand-over after (ps)
     - Restart window (ps)
     - Extra ck edges
     - Clock stop margin (ns)
     - Last word margin (ns)
     - Model agreement (%)
     - Run folder
   * - tt
     - error-free
     - 0
     - 303
     - 0.460
     - 0.447
     - 294
     - 277
     - 412
     - 0
     - 0.36
     - 21.44
     - 5.0
     - ``build/sim/lane_sweep/lane_sweep_half/tt/spec/lane_sweep_half/tt``
   * - slow
     - error-free
     - 0
     - 303
     - 0.453
     - 0.454
     - 218
     - 301
     - 288
     - 0
     - 0.62
     - 21.35
     - 4.1
     - ``build/sim/lane_sweep/lane_sweep_half/slow/spec/lane_sweep_half/slow``
   * - fast
     - error-free
     - 0
     - 303
     - 0.439
     - 0.412
     - 326
     - 220
     - 476
     - 0
     - 0.11
     - 21.43
     - 9.2
     - ``build/sim/lane_sweep/lane_sweep_half/fast/spec/lane_sweep_half/fast``

Full rate
---------

.. list-table::
   :header-rows: 1

   * - Corner
     - Result
     - PRBS7 errors
     - Bits compared
     - Setup margin (UI)
     - Hold margin (UI)
     - Hand-over before (ps)
     - Hand-over after (ps)
     - Restart window (ps)
     - Extra ck edges
     - Clock stop margin (ns)
     - Last word margin (ns)
     - Model agreement (%)
     - Run folder
   * - tt
     - error-free
     - 0
     - 168
     - 0.487
     - 0.484
     - 457
     - 312
     - 2186
     - 0
     - 1.46
     - 38.96
     - 0.0
     - ``build/sim/lane_sweep/lane_sweep_full/tt/spec/lane_sweep_full/tt``
   * - slow
     - error-free
     - 0
     - 168
     - 0.469
     - 0.495
     - 448
     - 326
     - 2119
     - 0
     - 1.64
     - 38.82
     - 0.6
     - ``build/sim/lane_sweep/lane_sweep_full/slow/spec/lane_sweep_full/slow``
   * - fast
     - error-free
     - 0
     - 168
     - 0.529
     - 0.439
     - 429
     - 319
     - 2173
     - 0
     - 1.25
     - 38.94
     - 3.0
     - ``build/sim/lane_sweep/lane_sweep_full/fast/spec/lane_sweep_full/fast``
