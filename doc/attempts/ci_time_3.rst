ci_time, attempt 3: every bench computes its own stages, with the repeats inside each bench cut
================================================================================================

Change tried
------------

Commits 2fb931a and d337bb0, after the model stage cache of attempt 2 was
removed:

- models read with ``set skywaterpdk`` in every run's ``.spiceinit``,
  which halves the time ngspice spends copying the kit's binned models
  into the transistors (lane deck 51 to 22 CPU s);
- both clock paths of the model bench in one ngspice process (271 to
  207 CPU s at tt);
- the lane and ripple decks on the measured path, without the replica
  oscillator and count_divider, whose power the lane adds from a run of
  its own (lane decks 15 % and 21 % less CPU at tt, ripple 788 to 544
  CPU s, with timing within 0.17 ps and energy within 0.01 %);
- the drift bench's allowance search inside its middle sweep (448 to
  393 CPU s), and the trim step burst in one process (304 to 263 CPU s);
- the lane run-out measured per mode (12 and 14 ns instead of 16 ns).

Larger time steps were tried on the lane and the code search together
(design review R19): at 15 and 20 ps the decks took 32 % and 48 % fewer
time points, but against 5 ps the margins at slow moved by up to 11.8 and
9.4 ps, and at 20 ps the code search stopped at tt on an unsettled ring.
The step stays at 10 ps.

Figure
------

51 minutes (3070 s on this machine, clean clone at 0d958e1: spec rows
2296 s, four faults 673 s). The rows' benches took about 270 CPU minutes
over the three corners (lane 3377 and lane_full 3723 CPU s of ngspice,
trim 1901, ripple 1963, drift 1236 plus its Icarus tracks, trim step
burst 860, model about 1300, range about 700), with the machine loaded to
about eight runs throughout. Against attempt 2 the spec rows took 423 s
more and the faults 369 s more, because every bench and every fault now
computes the model stage itself; the cuts above took back part of it.

Why the aim is out of reach
---------------------------

The rows' coverage alone needs more CPU than 8 cores give in 30 minutes.
At three corners the lane and lane_full benches run two transistor decks
of 288 and 347 ns at a 10 ps step, the trim rows run five mismatch
samples each, and the faults rerun the model bench and the range bench at
every corner (design review R26). The decks are bound by their maximum
step, and no step above 10 ps keeps the margins.
