ci_time, attempt 2: one model stage a corner
============================================

Change tried
------------

Commit daac56f computed the model stage (oscillator sweep and fit, the
logic's codes, clock paths, sampler, supply sensitivity and noise) once a
corner into ``build/stage_cache``, keyed by the corner, the simulated
subcircuits and the sources, and read it from the model, lane, lane_full
and ripple benches.

Figure
------

38 minutes (2294 s on this machine, clean clone at f317aa6: spec rows
1873 s, four faults 304 s), and 2839 s in CI at that landing.

Why it was dropped
------------------

Benches must share no results and nothing may write a cache, because a
bench's figures must come from its own runs at its own corner. The cache
was removed in attempt 3, which brought the model stage back into every
bench that needs it.
