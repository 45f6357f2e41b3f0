#!/usr/bin/env python3
"""Demultiplexer capture at 1.25 Gb/s"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import measure  # noqa: E402
from spice import ngspice  # noqa: E402

HERE = Path(__file__).resolve().parent
PERIOD = 1.6e-9
UI = PERIOD / 2
EDGE = 60e-12
CLOCK_START = 0.4e-9
BITS = 96
START_EDGES = 2
FLUSH = 10e-9
MIN_BITS = 64
WORD_PERIOD = 4 * PERIOD

SKEW_NAMES = ["buffer_delay_rise", "buffer_delay_fall", "skew_rise", "skew_fall",
              "ck_slew_rise", "ckb_slew_rise", "data_delay_rise", "data_delay_fall", "copy_delay_rise", "copy_delay_fall",
              "current_buffer", "current_delay", "current_sample", "current_demux", "current_word"]
PHASES = {"even": ("xdemux_even", "wck_even"), "odd": ("xdemux_odd", "wck")}
SUPPLIES = ("vdd_buf", "vdd_sample", "vdd_demux", "vdd_word")


def clock_buffer_check():
    """Clock buffer delay and skew, and data_delay, with the lane loads."""
    log = ngspice.run("clockbuf_skew", (HERE / "clockbuf_skew.sp").read_text())
    values = ngspice.parse_measures(log, SKEW_NAMES)
    for name in SKEW_NAMES:
        if name.startswith("current"):
            print(f"{name}_ma = {-values[name] * 1e3:.3f}")
        else:
            print(f"{name}_ps = {values[name] * 1e12:.1f}")
    print(f"skew_max_ps = {max(abs(values['skew_rise']), abs(values['skew_fall'])) * 1e12:.1f}")
    return values


def pattern():
    """PRBS7 bits after seed 0x7F."""
    return measure.prbs7(BITS, seed_first=False)


def data_source(bits, first_edge, vdd):
    """PWL source for the pattern, one bit a UI, starting low."""
    points = [(0.0, 0.0)]
    level = 0
    for index, bit in enumerate(bits):
        if bit != level:
            start = first_edge + index * UI
            points += [(start, level * vdd), (start + EDGE, bit * vdd)]
            level = bit
    text = " ".join(f"{time:.6e} {value:.4g}" for time, value in points)
    return f"vdat dat_src 0 pwl({text})\n"


def vectors():
    names = ["ck", "ckb", "dd", "q_even", "q_odd", "wck_even", "wck"] + [f"q{k}" for k in range(8)]
    for instance, _ in PHASES.values():
        names += [f"{instance}.shift{k}" for k in range(4)] + [f"{instance}.wck_p"]
    return names


def start_state(state, vdd):
    """Initial conditions that put the word divider's counter in state 0..3."""
    count0, count1 = ((0, 0), (1, 0), (1, 1), (0, 1))[state]
    nodes = {"count1_n": 1 - count1}
    for bit, level in (("0", count0), ("1", count1)):
        nodes.update({f"j{bit}_m1": level, f"j{bit}_m2": 1 - level, f"j{bit}_s1": 1 - level,
                      f"count{bit}": level})
    return ".ic " + " ".join(f"v(xword.{node})={level * vdd:g}" for node, level in nodes.items()) + "\n"


def main(argv):
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    vdd = ngspice.corner_vdd()
    state = None
    if argv:
        if len(argv) != 2 or argv[0] != "--state" or argv[1] not in ("0", "1", "2", "3"):
            raise SystemExit("usage: demux_capture.py [--state 0..3]")
        state = int(argv[1])
    half = vdd / 2

    # clock buffer check
    print(f"clock buffer check at {corner}", flush=True)
    skew = clock_buffer_check()
    buffer_delay = (skew["buffer_delay_rise"] + skew["buffer_delay_fall"]) / 2

    # pattern centred on the ck edges at the pins
    print(f"demux capture at {corner}: {BITS} PRBS7 bits at 1.25 Gb/s"
          + (f", word divider started in state {state}" if state is not None else ""), flush=True)
    sent = pattern()
    first_edge = CLOCK_START + START_EDGES * PERIOD + buffer_delay - UI / 2
    stop = first_edge + BITS * UI + FLUSH
    names = vectors()
    body = (f".param clock_start={CLOCK_START:.4e}\n" + (HERE / "demux_capture.sp").read_text()
            + data_source(sent, first_edge, vdd)
            + (start_state(state, vdd) if state is not None else "")
            + f".tran 2p {stop:.4e} 0 5p\n.control\nrun\n"
            + ngspice.save_command("waves.txt", [f"v({name})" for name in names]
                                   + [f"i({supply})" for supply in SUPPLIES])
            + ".endc\n")
    ngspice.run("demux_capture", body)
    table = ngspice.read_table(ngspice.corner_files()[2] / "demux_capture" / "waves.txt",
                               names + list(SUPPLIES))
    time = table["time"]
    print("simulation done", flush=True)

    # sampling instant against the bit centre at the pins
    clock_edges = measure.crossings(time, table["ck"], half, "both")
    data_edges = measure.crossings(time, table["dd"], half, "both")
    following = np.searchsorted(clock_edges, data_edges)
    following = following[following < clock_edges.size]
    offsets = clock_edges[following] - data_edges[:following.size] - UI / 2
    print(f"sample_offset_mean_ps = {offsets.mean() * 1e12:.1f}")
    print(f"sample_offset_spread_ps = {np.ptp(offsets) * 1e12:.1f}")

    # capture margin of each phase
    settled = CLOCK_START + START_EDGES * PERIOD
    for phase, (instance, _) in PHASES.items():
        capture = measure.crossings(time, table[f"{instance}.wck_p"], half, "rise")
        shifts = [measure.crossings(time, table[f"{instance}.shift{k}"], half, "both", required=0)
                  for k in range(4)]
        shifts = np.unique(np.concatenate(shifts))
        capture = capture[(capture > max(settled, shifts[0])) & (capture < shifts[-1])]
        gaps = measure.edge_gaps(capture, shifts)
        print(f"{phase}_capture_setup_ps = {gaps.before_s * 1e12:.1f}")
        print(f"{phase}_capture_hold_ps = {gaps.after_s * 1e12:.1f}")

    # sampler clock to q against the first shift stage, the hold race
    for phase, clock, edge in (("even", "ck", "rise"), ("odd", "ck", "fall")):
        edges = measure.crossings(time, table[clock], half, edge)
        changes = measure.crossings(time, table[f"q_{phase}"], half, "both")
        changes = changes[changes > edges[0]]
        delays = changes - edges[np.searchsorted(edges, changes) - 1]
        print(f"{phase}_sampler_clock_to_q_min_ps = {delays.min() * 1e12:.1f}")

    # word clock relation, wck_even to the next rising wck
    even_rise = measure.crossings(time, table["wck_even"], half, "rise")
    odd_rise = measure.crossings(time, table["wck"], half, "rise")
    even_rise = even_rise[even_rise > settled]
    later = odd_rise[np.searchsorted(odd_rise, even_rise[0])]
    print(f"wck_even_to_wck_odd_ps = {(later - even_rise[0]) * 1e12:.1f}")

    # read all eight bits at the falling edge of wck_odd
    read = measure.crossings(time, table["wck"], half, "fall")
    outputs = [table[f"q{k}"] for k in range(8)]
    changes = np.unique(np.concatenate([measure.crossings(time, output, half, "both", required=0)
                                        for output in outputs]))
    read = read[(read > settled + 2 * WORD_PERIOD) & (read < changes[-1])]
    gaps = measure.edge_gaps(read, changes)
    print(f"read_before_ps = {gaps.before_s * 1e12:.1f}")
    print(f"read_after_ps = {gaps.after_s * 1e12:.1f}")
    # judge only reads after start-up, where the first wck edges may meet outputs mid-swing
    begin = time >= settled + 1.5 * WORD_PERIOD
    words = measure.sample_bits(time[begin], table["wck"][begin],
                                [output[begin] for output in outputs], half, "fall", band=0.2 * vdd)
    all_reads = measure.crossings(time[begin], table["wck"][begin], half, "fall")
    words = words[all_reads > settled + 2 * WORD_PERIOD]
    match = measure.compare_bits(measure.lane_bits(words), sent, MIN_BITS)
    print(f"bits read in {match.which} order, offset {match.offset}")
    print(f"capture_bits = {match.bits}")
    print(f"capture_errors = {match.errors}")
    print(f"capture_even_first = {1 if match.which == 'even_first' else 0}")

    # supply currents over whole words
    start = settled + 2 * WORD_PERIOD
    for supply in SUPPLIES:
        inside = (time >= start) & (time <= start + 8 * WORD_PERIOD)
        current = -np.trapezoid(table[supply][inside], time[inside]) / (8 * WORD_PERIOD)
        print(f"current_{supply[4:]}_capture_ma = {current * 1e3:.3f}")

    passed = match.errors == 0 and match.bits >= MIN_BITS and match.which == "even_first"
    print("demux capture " + ("passed" if passed else "FAILED"), flush=True)
    return 0 if passed else 1


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"demux_capture failed: {error}", file=sys.stderr)
        sys.exit(1)
