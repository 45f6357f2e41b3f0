Lane deck sweep
===============

This file is written by ``benches/lane_sweep.py`` from the runs of ``make lane_sweep``,
and is committed with its generator. Do not edit it by hand.

Each signoff lane deck holds idle at one edge of the window that the MAC may use,
14 bits after a burst at half rate and 20 bits at full rate. The sweep runs the
other edge of each mode on the same transistor lane, at the codes that the logic
finds on the oscillators fitted at the same corner. Each deck carries the pattern and
its inverse at the shortest gap, and every bit of both bursts is compared. The bit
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
     - Model agreement (%)
     - Run folder
   * - tt
     - error-free
     - 0
     - 303
     - 0.489
     - 0.439
     - 261
     - 274
     - 451
     - 0
     - 3.4
     - ``build/sim/lane_sweep/lane_sweep_half/tt/spec/lane_sweep_half/tt``
   * - slow
     - error-free
     - 0
     - 303
     - 0.467
     - 0.417
     - 200
     - 301
     - 354
     - 0
     - 3.6
     - ``build/sim/lane_sweep/lane_sweep_half/slow/spec/lane_sweep_half/slow``
   * - fast
     - error-free
     - 0
     - 303
     - 0.479
     - 0.430
     - 293
     - 227
     - 512
     - 0
     - 5.8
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
     - Model agreement (%)
     - Run folder
   * - tt
     - error-free
     - 0
     - 168
     - 0.494
     - 0.481
     - 456
     - 311
     - 2254
     - 0
     - 0.2
     - ``build/sim/lane_sweep/lane_sweep_full/tt/spec/lane_sweep_full/tt``
   * - slow
     - error-free
     - 0
     - 168
     - 0.468
     - 0.483
     - 448
     - 333
     - 2210
     - 0
     - 0.9
     - ``build/sim/lane_sweep/lane_sweep_full/slow/spec/lane_sweep_full/slow``
   * - fast
     - error-free
     - 0
     - 168
     - 0.524
     - 0.447
     - 443
     - 301
     - 2249
     - 0
     - 2.3
     - ``build/sim/lane_sweep/lane_sweep_full/fast/spec/lane_sweep_full/fast``
