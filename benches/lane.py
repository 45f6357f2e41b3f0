"""Transistor lane bench"""

import argparse
import concurrent.futures as futures
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import codes, far_end, ngspice  # noqa: E402
from benches import sampler_setup_hold  # noqa: E402
from model import measure  # noqa: E402

PREAMBLE = 16
PRBS_BITS = 150
MIN_BITS = 127
OSC_HZ = 625e6


@dataclass(frozen=True)
class Mode:
    name: str
    bit_rate: float
    half: int
    osc_hz: float


MODES = {
    "half": Mode("half", 1.25e9, 1, OSC_HZ),
    "full": Mode("full", 625e6, 0, OSC_HZ),
}


@dataclass(frozen=True)
class Case:
    name: str
    idle_s: float
    preamble: int
    inverted: bool


def cases(mode):
    """Two idle lengths half an oscillator period apart, each with the pattern and its inverse."""
    idle = 20e-9
    half_period = 0.5 / mode.osc_hz
    return [
        Case("idle_short", idle, PREAMBLE, False),
        Case("idle_long", idle + half_period, PREAMBLE, False),
        Case("idle_short_inverted", idle, PREAMBLE + 1, True),
        Case("idle_long_inverted", idle + half_period, PREAMBLE + 1, True),
    ]


def log(text):
    print(text, flush=True)


def sent_bits(case):
    preamble = np.array([(index + 1) % 2 for index in range(case.preamble)], dtype=np.int8)
    prbs = measure.prbs7(PRBS_BITS)
    if case.inverted:
        prbs = 1 - prbs
    return preamble, prbs


LANE_PORTS = ("inp inn iref_amp iref_dac half freeze hold_a hold_b "
              "code0 code1 code2 code3 code4 code5 code6 "
              "trim_r0 trim_r1 trim_r2 trim_r3 trim_r4 trim_r5 "
              "trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5 "
              "trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5 "
              "sel0 sel1 q0 q1 q2 q3 q4 q5 q6 q7 wck fdiv vdd vss")

SAVED = ["q0", "q1", "q2", "q3", "q4", "q5", "q6", "q7", "wck", "ck", "ckb", "dd", "d",
         "clk_a", "clk_b", "select", "ring_a", "ring_b", "supply"]


def lane_deck(mode, found, vdd, burst):
    levels = {**codes.bus("code", codes.COARSE_BITS, found["coarse"]),
              **codes.bus("trim_r", codes.TRIM_BITS, codes.REPLICA_TRIM),
              **codes.bus("trim_a", codes.TRIM_BITS, found["trim_a"]),
              **codes.bus("trim_b", codes.TRIM_BITS, found["trim_b"]),
              "half": mode.half, "hold_a": 0, "hold_b": 0, "sel0": 0, "sel1": 0}
    ui = 1.0 / mode.bit_rate
    release = burst.first_edge_s - 4 * ui
    return "\n".join([
        f".include {ROOT / 'lane' / 'rx_lane.spice'}",
        f".include {ROOT / 'channel' / 'channel.spice'}",
        f"v_vdd vdd_source 0 {vdd}",
        "v_supply vdd_source vdd 0",
        codes.reference_sources(vdd),
        codes.level_sources(levels, vdd),
        "* freeze through the gap, released before the burst as the logic would",
        f"v_freeze freeze 0 pwl(0 {vdd} {release:.4e} {vdd} {release + 100e-12:.4e} 0)",
        burst.sources,
        "xchannel far_p far_n inp inn 0 channel",
        f"xlane {LANE_PORTS.replace('vss', '0')} rx_lane",
        "* A 20 ps step moved the margins at tt by 13 ps against a 5 ps step, so 10 ps is taken.",
        f".tran 10p {burst.stop_s:.4e} 0 10p",
    ])


def probe_names():
    return {"q0": "v(q0)", "q1": "v(q1)", "q2": "v(q2)", "q3": "v(q3)", "q4": "v(q4)",
            "q5": "v(q5)", "q6": "v(q6)", "q7": "v(q7)", "wck": "v(wck)",
            "ck": "v(xlane.ck)", "ckb": "v(xlane.ckb)", "dd": "v(xlane.dd)", "d": "v(xlane.d)",
            "clk_a": "v(xlane.clk_a)", "clk_b": "v(xlane.clk_b)", "select": "v(xlane.xmux.sa2)",
            "ring_a": "v(xlane.xosc.g1_a)", "ring_b": "v(xlane.xosc.g1_b)", "supply": "i(v_supply)"}


@dataclass(frozen=True)
class Burst:
    sources: str
    first_edge_s: float
    bit_times_s: np.ndarray
    edge_times_s: np.ndarray
    stop_s: float


CHANNEL_DELAY_S = 2e-9
TAIL_BITS = 24


def make_burst(mode, case, bits):
    """Far-end sources behind 50 ohm a side, and the nominal times of the burst."""
    ui = 1.0 / mode.bit_rate
    text, timed = far_end.pwl(mode.bit_rate, [int(bit) for bit in bits], case.idle_s)
    bit_times = np.array([time for time, _ in timed])
    changes = np.nonzero(np.diff(np.concatenate([[0], bits])))[0]
    sources = "\n".join([
        f"v_far_p source_p 0 {text.positive}",
        f"v_far_n source_n 0 {text.negative}",
        f"r_far_p source_p far_p {far_end.SOURCE_RESISTANCE}",
        f"r_far_n source_n far_n {far_end.SOURCE_RESISTANCE}",
    ])
    stop = bit_times[-1] + (TAIL_BITS + 1) * ui + CHANNEL_DELAY_S
    return Burst(sources, float(bit_times[0]), bit_times, bit_times[changes], float(stop))


def run_case(mode, case, found, vdd):
    _, _, root = ngspice.corner_files()
    folder = root / f"{mode.name}_{case.name}"
    preamble, prbs = sent_bits(case)
    bits = np.concatenate([preamble, prbs])
    burst = make_burst(mode, case, bits)
    table_path = folder / "lane.txt"
    probes = probe_names()
    control = ngspice.control_block(table_path.name, [probes[name] for name in SAVED])
    log(f"{mode.name} {case.name}: {bits.size} bits after {case.idle_s * 1e9:.2f} ns of idle")
    ngspice.run("lane", lane_deck(mode, found, vdd, burst) + "\n" + control, folder=folder)
    table = ngspice.read_table(table_path, SAVED)
    return evaluate(mode, case, table, bits, burst, vdd)


def received_stream(mode, table, vdd, after_s):
    time = table["time"]
    words = measure.sample_bits(time, table["wck"], [table[f"q{index}"] for index in range(8)],
                                vdd / 2, "fall", band=0.05 * vdd)
    falls = measure.crossings(time, table["wck"], vdd / 2, "fall")
    words = words[falls > after_s]
    if mode.half:
        return measure.lane_bits(words)
    return {"even_only": measure.lane_bits(words, "even_only")}


def evaluate(mode, case, table, bits, burst, vdd):
    ui = 1.0 / mode.bit_rate
    time = table["time"]
    level = vdd / 2
    result = {}

    # bit comparison after the preamble
    received = received_stream(mode, table, vdd, burst.first_edge_s)
    match = measure.compare_bits(received, bits[case.preamble:], MIN_BITS)
    result["errors"] = match.errors
    result["bits"] = match.bits

    # bits to lock, counted from the first bit of the burst
    whole = measure.compare_bits(received, bits, MIN_BITS)
    result["bits_to_lock"] = measure.bits_to_lock(received, bits, whole)

    # margins on runs of seven at the sampler pins
    data_crossings = measure.crossings(time, table["dd"], level, "both")
    clock_edges = measure.crossings(time, table["ck"], level, "rise")
    if mode.half:
        clock_edges = np.sort(np.concatenate([clock_edges, measure.crossings(time, table["ckb"], level, "rise")]))
    delay = measure.path_delay(data_crossings, burst.edge_times_s)
    bit_times = burst.bit_times_s + delay
    try:
        margins = measure.run_margins(data_crossings, clock_edges, bits, bit_times, ui,
                                      SETUP_HOLD["setup"], SETUP_HOLD["hold"])
        result["setup_ui"] = margins.setup_ui
        result["hold_ui"] = margins.hold_ui
    except measure.MeasureError as error:
        log(f"  no margin in {case.name}: {error}")

    # clock edges against bits over the burst at the sampler pins
    start = burst.bit_times_s[0] + delay
    stop = start + bits.size * ui
    edges = measure.crossings(time, table["ck"], level, "both" if mode.half else "rise")
    result["extra_edges"] = int(np.count_nonzero((edges > start) & (edges <= stop))) - bits.size

    # hand-over and restart windows, skipping the burst's first edges
    skip = burst.bit_times_s[0] + delay + 3 * ui
    if mode.half:
        selects = measure.crossings(time, table["select"], level, "both")
        selects = selects[(selects > skip) & (selects < stop)]
        clock_edges_ab = [measure.crossings(time, table[name], level, "both") for name in ("clk_a", "clk_b")]
        result["handover"] = measure.edge_gaps(selects, *clock_edges_ab)
        d_edges = {edge: measure.crossings(time, table["d"], level, edge) for edge in ("rise", "fall")}
        restart = [measure.edge_gaps(d_edges[edge][(d_edges[edge] > skip) & (d_edges[edge] < stop)],
                                     measure.crossings(time, table[ring], level, "both")).before_s
                   for edge, ring in (("rise", "ring_a"), ("fall", "ring_b"))]
        result["restart"] = min(restart)

    # energy over the compared bits
    first = burst.bit_times_s[case.preamble]
    last = burst.bit_times_s[-1]
    count = bits.size - case.preamble - 1
    result["energy"] = measure.energy_per_bit(time, table["supply"], vdd, first, last, count)
    log(f"  {case.name}: {match.errors} errors in {match.bits} bits, lock after "
        f"{result['bits_to_lock']} bits, margins {result.get('setup_ui', float('nan')):.3f} / "
        f"{result.get('hold_ui', float('nan')):.3f} UI, {result['energy'] * 1e12:.2f} pJ/bit")
    return result


SETUP_HOLD = {}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=sorted(MODES))
    args = parser.parse_args()
    mode = MODES[args.mode]
    vdd = ngspice.corner_vdd()

    # sampler aperture and codes side by side, the codes a transistor stand-in for the logic
    log("sampler setup and hold, and oscillator codes")
    with futures.ThreadPoolExecutor(max_workers=2) as pool:
        aperture = pool.submit(sampler_setup_hold.setup_hold)
        searched = pool.submit(codes.find_codes, mode.osc_hz, log)
        SETUP_HOLD.update(aperture.result())
        found = searched.result()
    log(f"codes: coarse {found['coarse']}, trim_a {found['trim_a']}, trim_b {found['trim_b']}")

    # burst runs two at a time, one ngspice thread each, because a lane run holds about 1.2 GB
    # full rate samples on one clock edge, so one case of each idle length and polarity serves
    chosen = cases(mode) if mode.half else cases(mode)[1:3]
    with futures.ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda case: run_case(mode, case, found, vdd), chosen))
    report(mode, found, results)


def report(mode, found, results):
    print(f"prbs_errors = {sum(result['errors'] for result in results)}")
    print(f"prbs_bits = {min(result['bits'] for result in results)}")
    print(f"extra_clock_edges = {max(abs(result['extra_edges']) for result in results)}")
    print(f"bits_to_lock = {max(result['bits_to_lock'] for result in results)}")
    setups = [result["setup_ui"] for result in results if "setup_ui" in result]
    holds = [result["hold_ui"] for result in results if "hold_ui" in result]
    if len(setups) == len(results) and len(holds) == len(results):
        print(f"margin_setup_ui = {min(setups):.4f}")
        print(f"margin_hold_ui = {min(holds):.4f}")
    if mode.half:
        print(f"handover_before_ps = {min(result['handover'].before_s for result in results) * 1e12:.1f}")
        print(f"handover_after_ps = {min(result['handover'].after_s for result in results) * 1e12:.1f}")
        print(f"restart_window_ps = {min(result['restart'] for result in results) * 1e12:.1f}")
    print(f"energy_pj_per_bit = {max(result['energy'] for result in results) * 1e12:.3f}")
    print(f"coarse_code = {found['coarse']}")
    print(f"trim_a_code = {found['trim_a']}")
    print(f"trim_b_code = {found['trim_b']}")
    for name in ("replica", "osc_a", "osc_b", "osc_a_untrimmed", "osc_b_untrimmed"):
        print(f"{name}_error_pct = {100 * (found[name + '_hz'] / mode.osc_hz - 1):.3f}")
    for side in ("a", "b"):
        down, up = found[f"span_{side}_pct"]
        print(f"trim_{side}_span_down_pct = {down:.2f}")
        print(f"trim_{side}_span_up_pct = {up:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
