#!/usr/bin/env python3
"""Oscillator coarse range, trim span, trim step and bias headroom"""

import concurrent.futures as futures
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import ngspice  # noqa: E402
from model import measure  # noqa: E402

OSCILLATORS = ("rep", "a", "b")
CLOCKS = {"rep": "clk_rep", "a": "clk_a", "b": "clk_b"}
COARSE_TOP = 127
TRIM_MID = 21
TRIM_TOP = 63
STEP_PAIRS = ((0, 1), (15, 16), (31, 32), (47, 48), (62, 63))
TARGET_HZ = 625e6
SETTLE_S = 3e-9
PERIODS = 10
SEARCH_ROUNDS = 6
# slowest clock that each run must carry PERIODS of, at the coarse ends and at the trim codes
END_LOWEST_HZ = {0: 340e6, COARSE_TOP: 450e6}
TRIM_LOWEST_HZ = 540e6
WORKERS = 3


CPU_SECONDS = []


class RangeError(ValueError):
    pass


# measurements

def clock_frequency(time, wave, level, settle_s, periods):
    """Frequency (Hz) over exactly periods whole periods, starting at the first rise after settle_s."""
    if periods < 1:
        raise RangeError(f"periods must be at least 1, got {periods}")
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.ndim != 1:
        raise RangeError("time and wave must be one-dimensional and of equal length")
    keep = time >= settle_s
    if np.count_nonzero(keep) < 2:
        raise RangeError(f"no samples after {settle_s:.3g} s")
    rises = measure.crossings(time[keep], wave[keep], level, "rise", required=0)
    if rises.size < periods + 1:
        raise RangeError(f"{max(rises.size - 1, 0)} whole periods after {settle_s:.3g} s, need {periods}")
    return periods / (rises[periods] - rises[0])


def coarse_low(by_oscillator):
    """Highest of the oscillators' frequencies at code 0, the end that must stay below the target."""
    return max(_frequencies(by_oscillator).values())


def coarse_high(by_oscillator):
    """Lowest of the oscillators' frequencies at code 127, the end that must reach above the target."""
    return min(_frequencies(by_oscillator).values())


def trim_spans(by_code):
    """Down and up span (%) of each oscillator against its own code 21, by oscillator."""
    spans = {}
    for name, codes in by_code.items():
        for code in (0, TRIM_MID, TRIM_TOP):
            if code not in codes:
                raise RangeError(f"oscillator {name} has no frequency at trim code {code}")
        values = _frequencies(codes)
        middle = values[TRIM_MID]
        spans[name] = (100 * (1 - values[0] / middle), 100 * (values[TRIM_TOP] / middle - 1))
    return spans


def worst_spans(spans):
    """Smallest down span and smallest up span over the oscillators."""
    if not spans:
        raise RangeError("no spans")
    return min(down for down, _ in spans.values()), min(up for _, up in spans.values())


def largest_step(by_code, pairs=STEP_PAIRS):
    """Largest step (%) between neighbouring codes, by magnitude, with the oscillator and pair that set it.

    A falling step counts by its size, since a trim that is not monotonic
    fails the loop as surely as a coarse one.
    """
    worst = None
    for name, codes in by_code.items():
        values = _frequencies(codes)
        for low, high in pairs:
            if low not in values or high not in values:
                raise RangeError(f"oscillator {name} lacks trim code {low} or {high}")
            step = 100 * (values[high] / values[low] - 1)
            if worst is None or abs(step) > abs(worst[0]):
                worst = (step, name, low, high)
    if worst is None:
        raise RangeError("no steps")
    return abs(worst[0]), worst[1], worst[2], worst[3]


def nearest_code(frequencies, target_hz):
    """Code whose frequency lies nearest target_hz in ratio, from a dict code -> Hz."""
    values = _frequencies(frequencies)
    return min(values, key=lambda code: abs(math.log(values[code] / target_hz)))


def code_estimate(frequencies, target_hz, offset=64):
    """Coarse code, not rounded, expected to give target_hz from a power law in (offset + code) through the two nearest codes."""
    values = _frequencies(frequencies)
    if len(values) < 2:
        raise RangeError("a code estimate needs two codes")
    pair = sorted(values, key=lambda code: abs(math.log(values[code] / target_hz)))[:2]
    low, high = sorted(pair)
    slope = math.log(values[high] / values[low]) / math.log((offset + high) / (offset + low))
    if slope <= 0:
        raise RangeError(f"frequency does not rise with the code between {low} and {high}")
    return (offset + low) * (target_hz / values[low]) ** (1 / slope) - offset


def headroom(rows):
    """Smallest drain-source voltage above saturation (V), with the device that sets it.

    rows maps a device name to (vds, vdsat), both taken as magnitudes.
    """
    if not rows:
        raise RangeError("no bias devices")
    margins = {}
    for name, (vds, vdsat) in rows.items():
        for value in (vds, vdsat):
            if not np.isfinite(value):
                raise RangeError(f"{name}: value {value!r} is not finite")
        margins[name] = abs(vds) - abs(vdsat)
    worst = min(margins, key=margins.get)
    return margins[worst], worst


def _frequencies(values):
    if not values:
        raise RangeError("no frequencies")
    checked = {}
    for key, value in values.items():
        number = float(value)
        if not np.isfinite(number) or number <= 0:
            raise RangeError(f"frequency of {key} is {value!r}")
        checked[key] = number
    return checked


# decks

def bus(prefix, width, value):
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(width)}


def level_sources(levels, vdd):
    return [f"v_{pin} {pin} 0 {vdd if value else 0}" for pin, value in levels.items()]


def mos(name, drain, gate, source, body, kind, width, length, count=1):
    model = "sky130_fd_pr__nfet_01v8" if kind == "n" else "sky130_fd_pr__pfet_01v8"
    area, perimeter = 0.29 * width, 2 * (width + 0.29)
    group = f" m={count} mult={count}" if count > 1 else ""
    return (f"{name} {drain} {gate} {source} {body} {model} w={width} l={length} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}{group}")


def chain(coarse, trim, vdd):
    """The lane's oscillator chain with the holds set, so A, B and the replica all run."""
    levels = {**bus("code", 7, coarse), **bus("trim_r", 6, trim), **bus("trim_a", 6, trim),
              **bus("trim_b", 6, trim), "sel0": 1, "sel1": 0, "half": 0, "freeze": 1, "d": 1, "db": 0}
    trims = " ".join(f"trim_{x}{bit}" for x in "ab" for bit in range(6))
    lines = [
        f"v_vdd vdd 0 {vdd}",
        "i_iref_dac vdd iref_dac 20u",
        "r_iref_dac vdd iref_dac 1meg",
        "c_iref_dac vdd iref_dac 0.5p",
        *level_sources(levels, vdd),
        # gates open after the operating point, so both rings start from rest
        f"v_hold_a hold_a 0 pwl(0 0 0.2n 0 0.25n {vdd})",
        f"v_hold_b hold_b 0 pwl(0 0 0.2n 0 0.25n {vdd})",
        "xdac iref_dac code0 code1 code2 code3 code4 code5 code6 ic_rep ic_a ic_b ic_mux vdd 0 bias_dac",
        "xrep ic_rep trim_r0 trim_r1 trim_r2 trim_r3 trim_r4 trim_r5 clk_rep vdd 0 replica_osc",
        f"xosc d db half freeze hold_a hold_b ic_a ic_b {trims} clk_a clk_b vdd 0 gated_osc_pair",
        "xcount clk_rep clk_a clk_b sel0 sel1 fdiv vdd 0 count_divider",
        "* clock_mux input diode on ic_mux, and its pass gates on clk_a and clk_b",
        mos("x_mux_in", "ic_mux", "ic_mux", "0", "0", "n", 1, 2, 56),
        mos("x_pass_a_n", "pass_out", "0", "clk_a", "0", "n", 1, 0.15),
        mos("x_pass_a_p", "pass_out", "vdd", "clk_a", "vdd", "p", 2, 0.15),
        mos("x_pass_b_n", "pass_out", "0", "clk_b", "0", "n", 1, 0.15),
        mos("x_pass_b_p", "pass_out", "vdd", "clk_b", "vdd", "p", 2, 0.15),
        "c_pass_out pass_out 0 10f",
        "* wire loads as in the lane",
        "cw_ic_rep ic_rep 0 40f", "cw_ic_a ic_a 0 40f", "cw_ic_b ic_b 0 40f", "cw_ic_mux ic_mux 0 40f",
        "cw_clk_rep clk_rep 0 20f", "cw_clk_a clk_a 0 20f", "cw_clk_b clk_b 0 20f", "cw_fdiv fdiv 0 60f",
        # the replica cannot be stopped, so one node is pinned at the operating point to start it
        ".ic v(xrep.g1_r)=0",
    ]
    return lines


def stop_time(lowest_hz):
    return SETTLE_S + (PERIODS + 1.5) / lowest_hz


def frequencies(coarse, trim, lowest_hz, vdd):
    """Frequencies of the replica, A and B at one coarse code and one trim code for all three."""
    name = f"range_c{coarse}_t{trim}"
    _, _, root = ngspice.corner_files()
    folder = root / name
    probes = [CLOCKS[x] for x in OSCILLATORS]
    body = "\n".join(chain(coarse, trim, vdd) + [
        ".option method=gear klu",
        f".tran 10p {stop_time(lowest_hz):.3e} 0 10p",
        ngspice.control_block("clocks.txt", [f"v({probe})" for probe in probes])])
    usage = {}
    ngspice.run(name, body, folder=folder, usage=usage)
    CPU_SECONDS.append(usage.get("cpu_s", 0.0))
    table = ngspice.read_table(folder / "clocks.txt", probes)
    return {x: clock_frequency(table["time"], table[CLOCKS[x]], vdd / 2, SETTLE_S, PERIODS)
            for x in OSCILLATORS}


# bias devices checked for headroom: (name, drain, gate, source, kind, width, length)
def bias_devices():
    rows = []
    for x, prefix in (("r", "xrep"), ("a", "xosc"), ("b", "xosc")):
        ic = "ic_rep" if x == "r" else f"ic_{x}"
        rows += [(f"{prefix}.xpsrc_{x}", f"{prefix}.pref_{x}", ic, "0", "n", 1, 2),
                 (f"{prefix}.xpmain_{x}", f"{prefix}.pmain_{x}", ic, "0", "n", 1, 2),
                 (f"{prefix}.xnmain_{x}", f"{prefix}.nmain_{x}", f"{prefix}.pref_{x}", "vdd", "p", 1, 2)]
        for bit in range(6):
            rows += [(f"{prefix}.xtp{bit}_{x}", f"{prefix}.tp{bit}_{x}", ic, "0", "n", 1, 2),
                     (f"{prefix}.xtn{bit}_{x}", f"{prefix}.tn{bit}_{x}", f"{prefix}.pref_{x}", "vdd", "p", 1, 2)]
    for output in ("rep", "a", "b"):
        rows += [(f"xdac.xbit6_{output}", f"xdac.top6_{output}", "xdac.vbp", "vdd", "p", 1.5, 7),
                 (f"xdac.xbit6_cascode_{output}", f"xdac.drain6_{output}", "xdac.vbpc", f"xdac.top6_{output}", "p", 0.84, 0.5),
                 (f"xdac.xoffset_{output}", f"xdac.top_offset_{output}", "xdac.vbp", "vdd", "p", 1.5, 7),
                 (f"xdac.xoffset_cascode_{output}", f"xdac.drain_offset_{output}", "xdac.vbpc",
                  f"xdac.top_offset_{output}", "p", 0.84, 0.5)]
    return rows


def headroom_deck(vdd):
    """Operating point at code 127 and trim 63, with a copy of every bias device on the measured voltages.

    Each copy sits in the bench on voltage-controlled sources that repeat
    the original's terminal voltages, so its vdsat is the original's
    without naming the devices inside the cells.
    """
    lines = chain(COARSE_TOP, TRIM_TOP, vdd)
    prints = []
    for index, (name, drain, gate, source, kind, width, length) in enumerate(bias_devices()):
        tag = f"h{index}"
        body = "0" if kind == "n" else "vdd"
        terminals = []
        for role, net in (("d", drain), ("g", gate), ("s", source)):
            if net in ("0", "vdd"):
                terminals.append(net)
            else:
                lines.append(f"e_{tag}_{role} {tag}_{role} 0 {net} 0 1")
                terminals.append(f"{tag}_{role}")
        lines.append(mos(f"x{tag}", *terminals, body, kind, width, length))
        model = "sky130_fd_pr__nfet_01v8" if kind == "n" else "sky130_fd_pr__pfet_01v8"
        prints.append((name, f"@m.x{tag}.m{model}[vds]", f"@m.x{tag}.m{model}[vdsat]"))
    lines += [".control", "op"]
    for name, vds, vdsat in prints:
        lines.append(f"echo {name} vds $&{vds} vdsat $&{vdsat}")
    lines += ["quit", ".endc"]
    return "\n".join(lines), [name for name, _, _ in prints]


HEADROOM_LINE = re.compile(r"^(\S+) vds (\S+) vdsat (\S+)$")


def parse_headroom(log, names):
    rows = {}
    for line in log.splitlines():
        match = HEADROOM_LINE.match(line.strip())
        if match and match.group(1) in names:
            try:
                rows[match.group(1)] = (float(match.group(2)), float(match.group(3)))
            except ValueError as error:
                raise RangeError(f"unparsed headroom line: {line.strip()}") from error
    missing = [name for name in names if name not in rows]
    if missing:
        raise RangeError("headroom missing for: " + ", ".join(missing))
    return rows


# bench

def log(text):
    print(text, flush=True)


def main():
    vdd = ngspice.corner_vdd()
    log(f"range: corner at {vdd} V, three oscillators, {WORKERS} runs at a time")
    pool = futures.ThreadPoolExecutor(max_workers=WORKERS)

    # coarse ends and headroom
    body, names = headroom_deck(vdd)
    headroom_job = pool.submit(ngspice.run, "range_headroom", body)
    ends = dict(zip((0, COARSE_TOP), pool.map(
        lambda code: frequencies(code, TRIM_MID, END_LOWEST_HZ[code], vdd), (0, COARSE_TOP))))
    for code in ends:
        log(f"coarse {code:3d}, trim {TRIM_MID}: " + ", ".join(
            f"{x} {ends[code][x] / 1e6:.2f} MHz" for x in OSCILLATORS))
    print(f"coarse_low_mhz = {coarse_low(ends[0]) / 1e6:.2f}", flush=True)
    print(f"coarse_high_mhz = {coarse_high(ends[COARSE_TOP]) / 1e6:.2f}", flush=True)

    # coarse code nearest 625 MHz on the replica
    replica = {code: ends[code]["rep"] for code in ends}
    at_code = {}
    if not replica[0] < TARGET_HZ < replica[COARSE_TOP]:
        raise RangeError(f"625 MHz lies outside the coarse range of the replica "
                         f"({replica[0] / 1e6:.1f} to {replica[COARSE_TOP] / 1e6:.1f} MHz)")
    for _ in range(SEARCH_ROUNDS):
        below = max(code for code in replica if replica[code] < TARGET_HZ)
        above = min(code for code in replica if replica[code] >= TARGET_HZ)
        if below + 1 == above:
            break
        guess = code_estimate({below: replica[below], above: replica[above]}, TARGET_HZ)
        code = min(max(round(guess), below + 1), above - 1)
        at_code[code] = frequencies(code, TRIM_MID, TRIM_LOWEST_HZ, vdd)
        replica[code] = at_code[code]["rep"]
        log(f"coarse {code:3d}, trim {TRIM_MID}: replica {replica[code] / 1e6:.2f} MHz")
    else:
        raise RangeError(f"no code pair brackets 625 MHz after {SEARCH_ROUNDS} rounds")
    coarse = nearest_code(replica, TARGET_HZ)
    log(f"coarse code nearest 625 MHz: {coarse} ({replica[coarse] / 1e6:.2f} MHz)")

    # trim codes at that coarse code
    codes = sorted({0, TRIM_TOP} | {code for pair in STEP_PAIRS for code in pair})
    if coarse not in at_code:
        # the ends were run for the range alone, so code 21 is run again at full length
        codes.append(TRIM_MID)
    by_trim = dict(zip(codes, pool.map(lambda trim: frequencies(coarse, trim, TRIM_LOWEST_HZ, vdd), codes)))
    if coarse in at_code:
        by_trim[TRIM_MID] = at_code[coarse]
    by_code = {x: {trim: by_trim[trim][x] for trim in by_trim} for x in OSCILLATORS}
    for x in OSCILLATORS:
        log(f"trim of {x}: " + ", ".join(f"{trim}: {by_code[x][trim] / 1e6:.3f}" for trim in sorted(by_code[x])))

    spans = trim_spans(by_code)
    down, up = worst_spans(spans)
    step, step_osc, step_low, step_high = largest_step(by_code)
    for x in OSCILLATORS:
        log(f"span of {x}: -{spans[x][0]:.2f} % / +{spans[x][1]:.2f} %")
    log(f"largest step: {step:.3f} % on {step_osc}, codes {step_low} to {step_high}")

    rows = parse_headroom(headroom_job.result(), names)
    margin, device = headroom(rows)
    log(f"least headroom: {device}, vds {rows[device][0]:.3f} V, vdsat {rows[device][1]:.3f} V")
    pool.shutdown()

    print(f"coarse_code = {coarse}")
    print(f"trim_down_pct = {down:.2f}")
    print(f"trim_up_pct = {up:.2f}")
    print(f"trim_step_pct = {step:.3f}")
    print(f"headroom_mv = {1000 * margin:.1f}")
    print(f"range_cpu_s = {sum(CPU_SECONDS):.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, RangeError, measure.MeasureError) as error:
        print(f"range failed: {error}", file=sys.stderr)
        sys.exit(1)
