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

RESULTS_TABLE

## Using the project

You need the machine's `ngspice`, the SKY130 PDK under `$PDK_ROOT` and the `signoff` command, which the project needs as its sign-off tool. Python packages (numpy, scipy, scikit-rf, matplotlib, pytest) are installed by the Makefile into `.venv` from `requirements.txt`.

| Command | What it does |
|---|---|
| `make lane` | Runs the lane bench at `CORNER=tt` (or `slow`, `fast`) and prints its figures |
| `make signoff` | Installs the Python packages, runs the tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |

Only a `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss stands on `signoff/pending` with its reason. `bash .ci/run` is what CI runs on every landing, and it calls `make signoff`.

Other targets run one bench at one corner while you work: `make lane_full`, `make sampler`, `make demux`, all with `CORNER=...`, and `make channel`, which writes the channel netlist again from its description.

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
