# Burst-mode gated-oscillator CDR receiver lane

This is the receiver lane for the upstream port of a passive-optical-network line terminal, built on SKY130 at 1.8 V. It recovers clock and data from bursts at 1.25 Gb/s with half-rate clocking, or at 625 Mb/s with full-rate clocking, selected by the `half` input. The technique is the dual bit-rate gated-oscillator clock recovery of Han and Choi (1.25/2.5-Gb/s Dual Bit-Rate Burst-Mode Clock Recovery Circuits in 0.18-um CMOS Technology, sections III and IV). Two gated oscillators restart at 0 or 180 degrees on every data edge, each tracks the other through a T/8 path while it is stopped, and a clock multiplexer selected by the data passes the running one. Both modes run the oscillators at 625 MHz. The biasing PLL of the original is replaced by a replica oscillator, a current-starved bias DAC and digital trims that the calibration logic sets by counting.

Every block is a hand-written SPICE subcircuit in `cells/`, with the reason for each device size beside it. `lane/rx_lane.spice` only instantiates them.

```
 far end -- FR4 -- QFN -- pad/ESD --+-- termination
                                    +-- input_amp -- diff_to_cmos --+-- data_delay ---------------+-- sampler (ck)  -- demux_1to4 (even) --+
                                    |                               |                             +-- sampler (ckb) -- demux_1to4 (odd)  --+-- q0..q7, wck
                                    |                               +-- gated_osc_pair -- clock_mux -- clock_buffer (ck, ckb) --+
                                    |                               +-- (d, db select clock_mux)        +-- word_divider (wck_even, wck_odd)
 iref_dac -- bias_dac -- ic_rep, ic_a, ic_b, ic_mux --> replica_osc, gated_osc_pair, clock_mux
 clk_rep, clk_a, clk_b -- count_divider (select, divide by 8) -- fdiv
```

## Results

Every figure below is from transistors (schematic netlists with junction areas and estimated wire loads), simulated in ngspice by the bench named in the last column with `signoff sim signoff/lane.toml BENCH --corner CORNER`. No layout is drawn yet, so no figure comes from an extracted layout, and the statistical model is not built yet. The lane picks its oscillator codes by a transistor search in place of the calibration logic, which is not built yet.

| Figure (row) | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| PRBS7 errors at 1.25 Gb/s, four bursts (prbs_typical, prbs_corners) | 0 | 0 | 0 | 0 | lane |
| PRBS7 bits compared in each burst (prbs_bits) | at least 127 | 150 | 150 | 150 | lane |
| Setup margin after seven identical bits (margin_setup) | at least 0.2 UI | 0.477 UI | 0.434 UI | 0.473 UI | lane |
| Hold margin after seven identical bits (margin_hold) | at least 0.2 UI | 0.464 UI | 0.455 UI | 0.437 UI | lane |
| Energy at 1.25 Gb/s (energy) | at most 40 pJ/bit | 5.74 pJ/bit | 5.97 pJ/bit | 6.13 pJ/bit | lane |
| PRBS7 errors at 625 Mb/s full rate, two bursts (prbs_full_rate) | 0 | 0 | 0 | 0 | lane_full |
| PRBS7 bits compared at 625 Mb/s (prbs_full_rate_bits) | at least 127 | 150 | 150 | 150 | lane_full |
| Smallest hand-over window, before and after the switch | none | 195 / 351 ps | 76 / 346 ps | 229 / 334 ps | lane |
| Smallest restart window | none | 434 ps | 300 ps | 527 ps | lane |
| Bits before lock, extra ck edges | none | 0, 0 | 0, 0 | 0, 0 | lane |
| Coarse code, trims of A and B | none | 29, 21, 21 | 102, 20, 20 | 11, 21, 21 | lane |
| Replica, A and B frequency error at those codes | none | -0.11, +0.01, +0.01 % | +0.04, +0.04, +0.04 % | -0.13, -0.03, -0.03 % | lane |
| Trim span of A and B from the replica's code | at least -5 / +11 % | -7.2 / +11.8 % | -3.7 / +4.2 % | -8.8 / +15.4 % | lane |

Each lane run sends an idle gap, a 1010 preamble and 150 bits of PRBS7 through the channel, in four bursts: two idle lengths half an oscillator period apart, each with the pattern and its inverse (the inverse behind a preamble one bit longer, so runs of seven ones and seven zeros are each sampled on both clock edges). The counts of bits are simulated bits, so they prove no low error rate. The oscillator codes and margins come from a single corner run each, with no mismatch samples. The trim span at slow misses the architecture's range, and the trim rows themselves wait for the trim bench (see `signoff/pending`).

The eye at the samplers' data pin at tt is in `doc/eye_tt.png`, and the channel's loss in `doc/channel_loss.png`.

## Using the project

You need the machine's `ngspice`, the SKY130 PDK under `$PDK_ROOT` and the `signoff` command, which the project needs as its sign-off tool. Python packages (numpy, scipy, scikit-rf, matplotlib, pytest) are installed by the Makefile into `.venv` from `requirements.txt`.

| Command | What it does |
|---|---|
| `make lane` | Runs the lane bench at `CORNER=tt` (or `slow`, `fast`) and prints its figures |
| `make signoff` | Installs the Python packages, runs the tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |

Only a `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss stands on `signoff/pending` with its reason. `bash .ci/run` is what CI runs on every landing, and it calls `make signoff`.

Other targets run one bench at one corner while you work: `make lane_full`, `make sampler`, `make demux`, all with `CORNER=...`, and `make channel`, which writes the channel netlist again from its description. The sampler and demux benches are not run by `signoff run`, because no row of the specification reads them, so run them by hand at each corner after a change to the sampling side.

## Files

| Folder | Contents |
|---|---|
| `cells/` | One block a file |
| `lane/` | `rx_lane.spice`, which instantiates the blocks |
| `channel/` | Channel description, its scikit-rf model, the ladder generator and the generated ladder |
| `benches/` | ngspice decks and the scripts that run them |
| `model/` | Measurements used by the benches |
| `tests/` | Tests of the measurements, the channel and the bench source |
| `signoff/` | Locked limits, the lane configuration and the pending list |
| `doc/` | Design review, design notes and plots |
