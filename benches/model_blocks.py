"""Block benches of the lane model"""

import sys
import threading
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
# Put the root first even when PYTHONPATH holds it, because benches/model.py
# would otherwise hide the model package.
sys.path.insert(0, str(ROOT))

from benches import far_end, sampler_setup_hold, trim  # noqa: E402
from model import block_measure, clocking, jitter, measure, oscillator  # noqa: E402
from spice import ngspice  # noqa: E402
from spice.deck import (COUNT_DIVIDER_GATES, SOLVER, bias_load, level_sources,  # noqa: E402
                        reference_sources)

STEP_S = 10e-12
COARSE_BITS = oscillator.COARSE_BITS
TRIM_BITS = oscillator.TRIM_BITS
PARALLEL = 2

# replica record for the supply sensitivity: the ring's last four periods
# are measured and checked against each other, and the first period after
# start-up must fall before them down to 400 MHz
OSC_SETTLE_S = 1e-9
OSC_STOP_S = 14e-9

# supply sensitivity, half the 60 mVpp ripple either way
SUPPLY_STEP_V = 0.03


class BlockError(RuntimeError):
    pass


# ngspice CPU seconds by block, from the runs of this process
CPU_S = Counter()
CPU_LOCK = threading.Lock()


def simulate(block, name, body, folder):
    """Run one deck and add its CPU time to its block's tally."""
    usage = {}
    output = ngspice.run(name, body, folder=folder, usage=usage)
    with CPU_LOCK:
        CPU_S[block] += usage["cpu_s"]
    return output


def log(text):
    # one write a line, so that lines from the bench threads do not interleave
    sys.stdout.write(text + "\n")
    sys.stdout.flush()


# sources

def bus(prefix, width, value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < (1 << width):
        raise BlockError(f"{prefix} code {value!r} does not fit in {width} bits")
    return {f"{prefix}{bit}": (int(value) >> bit) & 1 for bit in range(width)}


def code_levels(coarse, trims):
    return {**bus("code", COARSE_BITS, coarse), **bus("trim_r", TRIM_BITS, trims["rep"]),
            **bus("trim_a", TRIM_BITS, trims["a"]), **bus("trim_b", TRIM_BITS, trims["b"])}


def step_source(pin, at, vdd, rising=True, edge=50e-12, resistance=1e3, wire="20f"):
    """A control pin that switches once, driven through a resistance with a real edge."""
    low, high = (0, vdd) if rising else (vdd, 0)
    ramp = edge / 0.6
    return "\n".join([
        f"v_{pin} {pin}_source 0 pwl(0 {low} {at * 1e12:.1f}p {low} {(at + ramp) * 1e12:.1f}p {high})",
        f"r_{pin} {pin}_source {pin} {resistance:g}",
        f"cw_{pin} {pin} 0 {wire}"])


TRIMS_A = " ".join(f"trim_a{bit}" for bit in range(TRIM_BITS))
TRIMS_B = " ".join(f"trim_b{bit}" for bit in range(TRIM_BITS))
TRIMS_R = " ".join(f"trim_r{bit}" for bit in range(TRIM_BITS))
CODES = " ".join(f"code{bit}" for bit in range(COARSE_BITS))


def run_tables(block, name, body, probes, stop_s, settings=({},)):
    """Run a transient at the 10 ps step once for each setting of the static sources.

    A setting maps source names to new DC values. The deck is read once and
    every transient starts from its own operating point, so a new code is
    settled from the start.
    """
    _, _, root = ngspice.corner_files()
    folder = root / name
    vectors = [f"v({probe})" for probe in probes]
    lines = [".control", "save " + " ".join(vectors)]
    for index, setting in enumerate(settings):
        lines += [f"alter @{source}[dc] = {value:.6g}" for source, value in setting.items()]
        lines.append(f"tran {STEP_S:.3g} {stop_s:.4e} 0 {STEP_S:.3g}")
        lines.append(ngspice.save_command(f"table{index}.txt", vectors).rstrip())
    lines += ["quit", ".endc"]
    simulate(block, name, body + "\n" + "\n".join(lines), folder)
    return [ngspice.read_table(folder / f"table{index}.txt", probes) for index in range(len(settings))]


# oscillator frequency

@dataclass(frozen=True)
class Sweep:
    fits: dict
    residual_pct: dict
    points: dict
    trim_coarse: int


# The calibration counts in the lane's mode, because in half-rate mode a held
# oscillator drives the other's tracking path as it does in a burst.
SWEEP_FOLDERS = {"half": "oscillators", "full": "oscillators_full"}


def oscillator_sweep(vdd, mode, log=log):
    """Fit of each oscillator to the trim bench's sweep in the mode's half level, in one ngspice process.

    Two locating coarse codes at the reference trim place the code nearest
    625 MHz, where three runs give every oscillator the trim bench's span
    trims, with the same circuit, loads and record lengths as each trim sample.
    """
    if mode not in SWEEP_FOLDERS:
        raise BlockError(f"mode must be one of {sorted(SWEEP_FOLDERS)}, not {mode!r}")
    header, netlist, root = ngspice.corner_files()
    name = SWEEP_FOLDERS[mode]
    folder = root / name
    log(f"oscillator sweep, {mode} rate: coarse codes " + ", ".join(map(str, trim.LOCATE)) + f" at trim {trim.MIDDLE}, "
        "then trims " + ", ".join(map(str, trim.SPAN_TRIMS)) + " near 625 MHz")
    state, usage = trim.staged_run(folder, name, header, netlist, vdd, ["plan"], half=int(mode == "half"))
    with CPU_LOCK:
        CPU_S["oscillators"] += usage["cpu_s"]

    runs = trim.runs_of(state, "locate") + trim.runs_of(state, "span")
    found = {run.name: trim.read_run(folder, run) for run in runs}
    for run in runs:
        log(f"  coarse {run.coarse:3d}, trims {run.trims['rep']}/{run.trims['a']}/{run.trims['b']}: "
            + ", ".join(f"{name} {found[run.name][name] / 1e6:.2f} MHz" for name in oscillator.OSCILLATORS))
    fits, residual, _ = trim.fit_all(state, folder)
    return Sweep(fits, residual, trim.points_of(runs, found), state["center"])


# front end and clock path

BIT_RATES = {"half": 1.25e9, "full": 625e6}
PAD_CAPACITANCE = "200f"
IDLE_LEAD_BITS = 4
FREEZE_DELAY_S = 1e-9
START_S = 1e-9
TAIL_S = 2e-9

# Runs of seven ones and zeros, each starting on an even and an odd bit at
# half rate, behind a short 1010 preamble. Full rate samples on one edge.
PATTERNS = {
    "half": "1010" "1111111" "0000000" "11" "0000000" "1111111" "01",
    "full": "10" "1111111" "0000000" "1",
}


def pattern_bits(mode):
    return np.array([int(bit) for bit in PATTERNS[mode]], dtype=np.int8)


def far_end_line(mode, bits):
    """Far-end PWL of the pattern, the start of each bit and the deck's stop time (s)."""
    ui = 1.0 / BIT_RATES[mode]
    first = START_S + IDLE_LEAD_BITS * ui
    pwl, timed = far_end.pwl(BIT_RATES[mode], [int(bit) for bit in bits], first)
    return pwl, timed, timed[-1][0] + ui + TAIL_S


def pwl_points(text):
    """(time, level) pairs of a pwl(...) source text, times in ps as far_end writes them."""
    inner = text.strip()
    if not inner.startswith("pwl(") or not inner.endswith(")"):
        raise BlockError(f"not a pwl source: {text[:40]!r}")
    words = inner[4:-1].replace("+", " ").split()
    if not words or len(words) % 2:
        raise BlockError(f"pwl source with {len(words)} numbers")
    points = []
    for time, level in zip(words[::2], words[1::2]):
        if not time.endswith("p"):
            raise BlockError(f"pwl time {time!r} is not in ps")
        try:
            points.append((float(time[:-1]) * 1e-12, float(level)))
        except ValueError as error:
            raise BlockError(f"unreadable pwl point {time} {level}") from error
    if any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])):
        raise BlockError("pwl times do not rise")
    return points


def mode_alters(mode, bits, codes, vdd):
    """Control lines that turn a clock path deck of another mode into this mode's, at this mode's codes."""
    pwl, _, _ = far_end_line(mode, bits)
    trims = {"rep": codes["trim_r"], "a": codes["trim_a"], "b": codes["trim_b"]}
    lines = [f"alter @v_half[dc] = {vdd if mode == 'half' else 0}"]
    lines += [f"alter @v_{pin}[dc] = {vdd if level else 0}"
              for pin, level in code_levels(codes["coarse"], trims).items()]
    for source, text in (("v_far_p", pwl.positive), ("v_far_n", pwl.negative)):
        values = " ".join(f"{time:.6e} {level:.6g}" for time, level in pwl_points(text))
        lines.append(f"alter @{source}[pwl] = [ {values} ]")
    return lines


def clock_path_deck(mode, codes, bits, vdd):
    """Far end, front end, oscillators, clock path and samplers as the lane connects them.

    The far end drives the pads through 50 ohm a side and the pad
    capacitance, with no channel: the model adds the channel from S21.
    """
    pwl, timed, stop = far_end_line(mode, bits)
    trims = {"rep": codes["trim_r"], "a": codes["trim_a"], "b": codes["trim_b"]}
    levels = {**code_levels(codes["coarse"], trims), "half": 1 if mode == "half" else 0,
              "hold_a": 0, "hold_b": 0}
    body = "\n".join([
        SOLVER,
        f"v_vdd vdd 0 {vdd}",
        reference_sources(("iref_dac", "iref_amp")),
        level_sources(levels, vdd),
        step_source("freeze", START_S + FREEZE_DELAY_S, vdd, rising=False, edge=100e-12,
                    resistance=1e3, wire="60f"),
        f"v_far_p source_p 0 {pwl.positive}",
        f"v_far_n source_n 0 {pwl.negative}",
        f"r_far_p source_p inp {far_end.SOURCE_RESISTANCE:g}",
        f"r_far_n source_n inn {far_end.SOURCE_RESISTANCE:g}",
        f"c_pad_p inp 0 {PAD_CAPACITANCE} $ pad and ESD, part of the bench channel model",
        f"c_pad_n inn 0 {PAD_CAPACITANCE} $ pad and ESD, part of the bench channel model",
        "xterm inp inn 0 termination",
        "xamp inp inn amp_p amp_n iref_amp vdd 0 input_amp",
        "xconv amp_p amp_n d db vdd 0 diff_to_cmos",
        "xdelay d db dd vdd 0 data_delay",
        f"xdac iref_dac {CODES} ic_rep ic_a ic_b ic_mux vdd 0 bias_dac",
        bias_load("ic_rep"),
        f"xosc d db half freeze hold_a hold_b ic_a ic_b {TRIMS_A} {TRIMS_B} clk_a clk_b vdd 0 gated_osc_pair",
        "xmux clk_a clk_b d db half ic_mux ck_rec vdd 0 clock_mux",
        "xbuf ck_rec ck ckb vdd 0 clock_buffer",
        "xsample_even dd ck ckb q_even vdd 0 sampler",
        "xsample_odd dd ckb ck q_odd vdd 0 sampler",
        "xdemux_even q_even ck ckb wck_even q0 q1 q2 q3 vdd 0 demux_1to4",
        "xdemux_odd q_odd ckb ck wck q4 q5 q6 q7 vdd 0 demux_1to4",
        "xword ck ckb wck_even wck vdd 0 word_divider",
        *COUNT_DIVIDER_GATES,
        "cw_amp_p amp_p 0 4f $ 20 um",
        "cw_amp_n amp_n 0 4f $ 20 um",
        "cw_d d 0 30f $ 150 um",
        "cw_db db 0 30f $ 150 um",
        "cw_dd dd 0 20f $ 100 um",
        "cw_ic_a ic_a 0 40f $ 200 um",
        "cw_ic_b ic_b 0 40f $ 200 um",
        "cw_ic_mux ic_mux 0 40f $ 200 um",
        "cw_clk_a clk_a 0 20f $ 100 um",
        "cw_clk_b clk_b 0 20f $ 100 um",
        "cw_ck_rec ck_rec 0 6f $ 30 um",
        "cw_ck ck 0 40f $ 200 um",
        "cw_ckb ckb 0 40f $ 200 um",
        "cw_q_even q_even 0 10f $ 50 um",
        "cw_q_odd q_odd 0 10f $ 50 um",
        "cw_wck_even wck_even 0 20f $ 100 um",
        "cw_wck wck 0 60f $ 300 um",
    ] + [f"cw_q{index} q{index} 0 60f $ 300 um" for index in range(8)])
    return body, np.array([time for time, _ in timed]), stop


@dataclass(frozen=True)
class ClockPathResult:
    clock: clocking.ClockPath
    figures: dict


CLOCK_PROBES = ("inp", "inn", "d", "dd", "ck", "ckb")


def clock_paths(modes, codes, vdd, log=log):
    """Clock path of each mode at its codes (codes[mode]), one transient after another in one ngspice process.

    The decks of the two modes differ only in the half pin, the codes and the
    far-end sources, so the first mode's deck is read once and each later
    mode alters them, which saves reading the kit's models again (about 15
    CPU seconds). The altered PWL times are rounded to six digits, which moved
    the full-rate clock edges by at most 0.005 ps against a run of its own.
    """
    modes = tuple(modes)
    if not modes or len(set(modes)) != len(modes) or any(mode not in BIT_RATES for mode in modes):
        raise BlockError(f"modes must be distinct ones of {sorted(BIT_RATES)}, not {modes!r}")
    missing = [mode for mode in modes if mode not in codes]
    if missing:
        raise BlockError(f"no codes for the {', '.join(missing)} rate")
    name = f"clock_path_{modes[0]}" if len(modes) == 1 else "clock_paths"
    _, _, root = ngspice.corner_files()
    folder = root / name
    vectors = [f"v({probe})" for probe in CLOCK_PROBES]
    # run each mode in turn, later ones altered from the first
    body = None
    runs = {}
    lines = [".control", "save " + " ".join(vectors)]
    for index, mode in enumerate(modes):
        bits = pattern_bits(mode)
        text, bit_times, stop = clock_path_deck(mode, codes[mode], bits, vdd)
        if body is None:
            body = text
        else:
            lines += mode_alters(mode, bits, codes[mode], vdd)
        log(f"clock path, {mode} rate: {bits.size} bits, {stop * 1e9:.1f} ns")
        lines.append(f"tran {STEP_S:.3g} {stop:.4e} 0 {STEP_S:.3g}")
        lines.append(ngspice.save_command(f"table{index}.txt", vectors).rstrip())
        runs[mode] = (bits, bit_times)
    lines += ["quit", ".endc"]
    simulate(name, name, body + "\n" + "\n".join(lines), folder)

    # measure each mode's table
    results = {}
    for index, (mode, (bits, bit_times)) in enumerate(runs.items()):
        table = ngspice.read_table(folder / f"table{index}.txt", list(CLOCK_PROBES))
        results[mode] = clock_path_result(mode, table, bits, bit_times, vdd, log)
    return results


def clock_path(mode, codes, vdd, log=log):
    """Front-end delays and the sampling clock against the data at the sampler pins."""
    return clock_paths((mode,), {mode: codes}, vdd, log)[mode]


def clock_path_result(mode, table, bits, bit_times, vdd, log=log):
    """Delays and the sampling clock of one mode from its clock path table."""
    ui = 1.0 / BIT_RATES[mode]
    time = table["time"]
    level = vdd / 2

    # find the crossings at the pads, at d and at the sampler's D pin
    pads = measure.signed_crossings(time, table["inp"] - table["inn"], 0.0)
    d_pin = measure.signed_crossings(time, table["d"], level)
    dd_pin = measure.signed_crossings(time, table["dd"], level)
    front_end = block_measure.matched_delays(*pads, *dd_pin)
    to_d = block_measure.matched_delays(*pads, *d_pin)

    # fit the sampling edges of each run of seven
    clocks = {"ck": measure.crossings(time, table["ck"], level, "rise")}
    if mode == "half":
        clocks["ckb"] = measure.crossings(time, table["ckb"], level, "rise")
    changes = np.nonzero(np.diff(np.concatenate([[0], bits])))[0]
    delay = measure.path_delay(dd_pin[0], bit_times[changes])
    first, odd, steps = {}, {}, {}
    for start_bit, count in runs_of(bits, 7):
        polarity = "one" if bits[start_bit] else "zero"
        nominal = bit_times[start_bit] + delay
        start = dd_pin[0][np.argmin(np.abs(dd_pin[0] - nominal))]
        name, intercept, step, odd_offset = block_measure.run_clock(start, count, clocks, ui)
        key = (polarity, 0 if name == "ck" else 1)
        first[key], odd[key], steps[key] = intercept, odd_offset, step
        log(f"  run of {polarity}s from bit {start_bit}: first edge on {name} {intercept * 1e12:.1f} ps "
            f"after the data, step {step * 1e12:.1f} ps, odd edges {odd_offset * 1e12:+.1f} ps")
    clock = clocking.ClockPath(mode, first, odd, front_end)

    figures = {
        "front_end_delay_ps": 1e12 * (front_end["one"] + front_end["zero"]) / 2,
        "d_dcd_ps": 1e12 * (to_d["one"] - to_d["zero"]),
        "dd_dcd_ps": 1e12 * (front_end["one"] - front_end["zero"]),
        "data_delay_ps": 1e12 * ((front_end["one"] - to_d["one"]) + (front_end["zero"] - to_d["zero"])) / 2,
        "skew_ps": 1e12 * (np.mean(list(first.values())) - ui / 2),
        "clock_dcd_ps": 1e12 * max(abs(value) for value in odd.values()),
        "step_one_ps": 1e12 * np.mean([value for key, value in steps.items() if key[0] == "one"]),
        "step_zero_ps": 1e12 * np.mean([value for key, value in steps.items() if key[0] == "zero"]),
    }
    return ClockPathResult(clock, figures)


def runs_of(bits, length):
    """(first bit, length) of every run of exactly length bits with a transition on both sides."""
    changes = np.nonzero(np.diff(bits))[0] + 1
    return [(int(start), length) for start, end in zip(changes[:-1], changes[1:]) if end - start == length]


# sampler aperture

def sampler_aperture(log=log):
    """Setup and hold (s) at the sampler pins for each captured polarity, by the sampler bench."""
    usage = {}
    found = sampler_setup_hold.setup_hold(log, usage)
    with CPU_LOCK:
        CPU_S["sampler"] += usage["cpu_s"]
    return found


# supply sensitivity

def replica_deck(coarse, vdd):
    """Replica on the bias DAC at the reference trim, into the count divider."""
    trims = {name: oscillator.REPLICA_TRIM for name in oscillator.OSCILLATORS}
    levels = {**code_levels(coarse, trims), "sel0": 0, "sel1": 0}
    return "\n".join([
        f"v_vdd vdd 0 {vdd}",
        reference_sources(("iref_dac",)),
        level_sources(levels, vdd),
        f"xdac iref_dac {CODES} ic_rep ic_a ic_b ic_mux vdd 0 bias_dac",
        f"xrep ic_rep {TRIMS_R} clk_rep vdd 0 replica_osc",
        "xcount clk_rep 0 0 sel0 sel1 fdiv vdd 0 count_divider",
        bias_load("ic_a"), bias_load("ic_b"), bias_load("ic_mux"),
        "cw_ic_rep ic_rep 0 40f $ 200 um",
        "cw_clk_rep clk_rep 0 20f $ 100 um",
        "cw_fdiv fdiv 0 60f $ 300 um",
    ])


def supply_sensitivity(coarse, vdd, log=log):
    """Relative period change per volt of the replica's supply, positive when the period falls as vdd rises."""
    supplies = (vdd - SUPPLY_STEP_V, vdd + SUPPLY_STEP_V)
    tables = run_tables("supply", "supply", replica_deck(coarse, supplies[0]), ["clk_rep"], OSC_STOP_S,
                        [{"v_vdd": supply} for supply in supplies])
    found = []
    for table in tables:
        keep = table["time"] >= OSC_SETTLE_S
        found.append(block_measure.settled_frequency(table["time"][keep], table["clk_rep"][keep],
                                                     vdd / 2))
    low, high = found
    sensitivity = block_measure.period_sensitivity(1 / low, 1 / high, supplies[1] - supplies[0])
    log(f"supply: replica {low / 1e6:.2f} MHz at {supplies[0]:.3f} V, {high / 1e6:.2f} MHz at "
        f"{supplies[1]:.3f} V, {100 * sensitivity:.1f} % of period per volt")
    return sensitivity


# random jitter

NOISE_BAND_HZ = (1e8, 1e10)


def stage_lines(netlist_text):
    """Devices of the replica's first one-unit starved stage, taken from the corner's netlist."""
    inside, lines = False, []
    for line in netlist_text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "replica_osc"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and words[0].lower().startswith("xs1a_r_"):
            lines.append(line)
    if len(lines) != 4:
        raise BlockError(f"replica_osc in the netlist has {len(lines)} devices of stage s1a_r, not 4")
    return lines


def stage_copy(lines):
    """The stage's devices with its bias nets tied to the replica's own, its input and output brought out."""
    names = {"s1a_r": "stage_out", "g1_r": "stage_in", "s1a_r_tp": "stage_tp",
             "s1a_r_tn": "stage_tn", "vbp_r": "xrep.vbp_r", "vbn_r": "xrep.vbn_r",
             "vdd": "vdd", "vss": "0"}
    copied = []
    for line in lines:
        words = line.split()
        nodes = words[1:5]
        if any(node not in names for node in nodes):
            raise BlockError(f"unexpected net in the replica's stage: {line}")
        copied.append(" ".join(["x_copy_" + words[0][1:]] + [names[node] for node in nodes] + words[5:]))
    return copied


def noise_deck(coarse, trim, vdd, lines, state):
    """One starved stage on the replica's bias, its output held at mid-supply through an ammeter.

    state "fall" drives the input high, so the NMOS side discharges the
    output; "rise" drives it low. The sense node reads the output current at
    1 V/A through a noiseless controlled source.
    """
    trims = {name: trim for name in oscillator.OSCILLATORS}
    levels = {**code_levels(coarse, trims), "sel0": 0, "sel1": 0}
    level = vdd if state == "fall" else 0.0
    return "\n".join([
        f"v_vdd vdd 0 {vdd}",
        reference_sources(("iref_dac",)),
        level_sources(levels, vdd),
        f"xdac iref_dac {CODES} ic_rep ic_a ic_b ic_mux vdd 0 bias_dac",
        f"xrep ic_rep {TRIMS_R} clk_rep vdd 0 replica_osc",
        bias_load("ic_a"), bias_load("ic_b"), bias_load("ic_mux"),
        "cw_clk_rep clk_rep 0 20f",
        f"v_in stage_in 0 dc {level} ac 1",
        *stage_copy(lines),
        f"v_mid mid 0 {vdd / 2}",
        "v_meter stage_out mid 0",
        "h_sense sense 0 v_meter 1",
        ".control",
        "op",
        "print i(v_meter)",
        f"noise v(sense) v_in dec 20 {NOISE_BAND_HZ[0]:g} {NOISE_BAND_HZ[1]:g}",
        "setplot noise1",
        ngspice.save_command("noise.txt", ["onoise_spectrum"]).rstrip(),
        "quit",
        ".endc",
    ])


def period_jitter(coarse, trim, vdd, period, log=log):
    """Period jitter (s rms) of the ring from .noise runs of one stage in both switching states."""
    _, netlist, root = ngspice.corner_files()
    lines = stage_lines(Path(netlist).read_text())
    squares = []
    for state in ("fall", "rise"):
        folder = root / f"noise_{state}"
        output = simulate("noise", f"noise_{state}", noise_deck(coarse, trim, vdd, lines, state), folder)
        current = block_measure.printed_value(output, "i(v_meter)")
        table = ngspice.read_table(folder / "noise.txt", ["onoise_spectrum"])
        density = block_measure.band_density(table["time"], table["onoise_spectrum"], *NOISE_BAND_HZ)
        squares.append(jitter.period_jitter(density, abs(current), period) ** 2)
        log(f"  stage {state} edge: {abs(current) * 1e6:.1f} uA, current noise "
            f"{np.sqrt(density) * 1e12:.2f} pA/rtHz")
    # rising and falling edges alternate in every stage
    sigma = float(np.sqrt(np.mean(squares)))
    log(f"random jitter: {sigma * 1e15:.0f} fs rms a period")
    return sigma
