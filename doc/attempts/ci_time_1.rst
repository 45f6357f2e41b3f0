ci_time, attempt 1: one deck a mode and a lighter model stage
=============================================================

Aim
---

A clean-clone ``bash .ci/run`` in about 30 minutes on 8 cores. Before this
attempt the last whole run took 68 minutes and was red, because a trim
sample waited in the project's ngspice slot queue behind the lane decks
past its minutes.

Change tried
------------

Commit 84a2bf6: one lane deck a mode and corner (two bursts at the
shortest gap, every bit of both compared), the lane benches running only
the model stages that the codes and the agreement need, with the deck
started as soon as the codes are known, the sampler's setup and hold in
one run, ripple on the model's codes, trim runs bounded by count, and the
other deck variants moved to the recorded ``make lane_sweep``. Commit
67b716a had already put the range bench into one ngspice process.

Figure
------

52 minutes (3103 s on this machine, clean clone at 0d23f48), and 2966 s
in CI at that landing. The spec rows cost about 300 CPU minutes, of which
the six lane decks take about 110.
