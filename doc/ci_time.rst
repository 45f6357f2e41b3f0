CI time
=======

Every landing is checked by `bash .ci/run` on a clean clone with the locked limits beside it. The run must stay under 75 minutes on 8 cores, and the aim is 30 minutes. The table lists the clean-clone runs that were timed, newest first. Each ran the given command with an empty HOME and nothing else running on the machine, except where the table says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 22 40

   * - Commit
     - Time
     - Cores
     - Processor
     - What it held
   * - 41a24c4
     - 3967 s (66 min)
     - 8
     - AMD EPYC
     - A held gate turns tracking on at half rate, so each held run holds A and then B, each read over two periods, with a burst run in the trim bench and a sweep for each mode in the model bench. Lane rows 3196 s, lane faults 643 s, the drawn pair's configuration beside them
   * - 69e46be
     - 5190 s (87 min), failed
     - 8
     - AMD EPYC
     - Held runs of A and then B, each read over four periods. Lane rows 4241 s, lane faults 779 s. The pair's bench timed out after 10 minutes while its runs queued behind the lane's
   * - 00182f2
     - 2868 s (48 min)
     - 8
     - AMD EPYC
     - As ef3df5d with the case generator tidied, every lane figure the same. Lane rows 2255 s, lane faults 499 s
   * - ef3df5d
     - 2904 s (48 min)
     - 8
     - AMD EPYC
     - Seven-bit pair, retrim of A and B in the logic and the drift bench, oscillator frequency over four periods. Lane rows 2306 s, of which the drift bench took 756 to 1006 s a corner, lane faults 480 s
   * - 036767f
     - 1927 s (32 min)
     - 8
     - AMD EPYC
     - Lane on the drawn pair's extraction, crossed configuration and plots added
   * - db15da7
     - 1868 s (31 min)
     - 8
     - AMD EPYC
     - First lane on the drawn pair's extraction
   * - d0922d5
     - 1629 s (27 min)
     - 8
     - AMD EPYC
     - Schematic lane, redrawn pair beside it
   * - 1c53b2d
     - 1600 s (27 min)
     - 8
     - AMD EPYC
     - Schematic lane
   * - d3d5d94
     - 1444 s (24 min)
     - 8
     - AMD EPYC
     - Schematic lane
   * - 906334e
     - 1621 s (27 min)
     - 8
     - AMD EPYC
     - Schematic lane, first drawn pair beside it
   * - fe2d716
     - 1832 s (31 min)
     - 8
     - AMD EPYC
     - Schematic lane, with a layout job on up to two cores beside it
   * - 45c6437
     - 2923 s (49 min)
     - 8
     - not recorded
     - Lane rows 2291 s, lane faults 519 s, the drawn pair's configuration beside them in about 6 minutes
   * - e20250d
     - 3616 s (60 min)
     - 8
     - not recorded
     - Same lane benches as 45c6437, whose rows took 2857 s on that day's machine

The rows' benches need about 270 CPU minutes over three corners, of which the six lane decks at the 10 ps step take about 95. The faults rerun the model and range benches at every corner. The model stage (oscillator sweep and fit, the logic's codes, clock paths, sampler, supply sensitivity and noise) is computed by each bench that needs it at its own corner in its own run folder, and no result is kept between benches, so a fault that reruns the model bench computes every stage again. `make signoff` runs `signoff/gated_osc_pair.toml` in the background beside `signoff/lane.toml`, which keeps the drawn pair's checks out of the total. Why the aim of 30 minutes is out of reach at this coverage is in design review R26 and in doc/attempts/ci_time_1.rst to ci_time_3.rst.
