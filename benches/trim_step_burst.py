#!/usr/bin/env python3
"""Trim step of oscillator A inside a burst"""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
# Put the root first even when PYTHONPATH holds it, because benches/model.py
# would otherwise hide the model package.
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402
from spice import ngspice  # noqa: E402

UI_S = 800e-12
EDGE_S = 50e-12
IDLE_S = 4e-9
FREEZE_RELEASE_S = 2e-9
# runs of identical bits, starting with ones; the step lands early in the second run of seven ones
RUNS = (1, 1, 1, 1, 2, 1, 3, 2, 7, 1, 5, 3, 7, 2, 1, 4, 1)
STEP_RUN = 12
STEP_INTO_RUN_UI = 1.4
TRIM_BEFORE = 31
TRIM_AFTER = 32
CALIBRATION_CODE = 40
# Rises before 3 ns, while A starts, are left out. Four periods place the
# code to far better than its 0.4 to 0.6 % step, and 14 ns holds them down to
# about 460 MHz, below the 531.7 MHz that A runs at code 40 at the slow process
# and -40 C.
CALIBRATION_SETTLE_S = 3e-9
CALIBRATION_PERIODS = 4
CALIBRATION_STOP_S = 14e-9
TARGET_HZ = 625e6
# frequency against the code near 625 MHz, d ln f / d ln (64 + code), only to place the coarse code
CODE_SLOPE = 0.55
CALIBRATION_TABLE = "calibration.txt"
BURST_SCRIPT = "bursts.cmd"
STATE = "burst_state.json"
CASES = {"held": (TRIM_BEFORE, TRIM_BEFORE), "stepped": (TRIM_BEFORE, TRIM_AFTER), "settled": (TRIM_AFTER, TRIM_AFTER)}
NAMES = ["d", "clk_a", "ck_rec", "vbn_a", "vbp_a"]
VECTORS = [f"v({name})" for name in NAMES[:3]] + [f"v(xosc.{name})" for name in NAMES[3:]]


class BurstError(ValueError):
    pass


# measurements

def edge_shift(reference, other, after_s, until_s=math.inf):
    """Largest |difference| (s) between matching crossings of two runs, over the crossings from after_s to until_s.

    Both runs must have the same number of crossings, since a lost or extra
    edge is a failure of its own.
    """
    reference = np.asarray(reference, dtype=float)
    other = np.asarray(other, dtype=float)
    if reference.ndim != 1 or other.ndim != 1:
        raise BurstError("edge lists must be one-dimensional")
    if reference.size != other.size:
        raise BurstError(f"{reference.size} edges against {other.size}")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(other))):
        raise BurstError("edge lists hold values that are not finite")
    later = (reference > after_s) & (reference < until_s)
    if not np.any(later):
        raise BurstError(f"no edge between {after_s:.4g} and {until_s:.4g} s")
    return float(np.max(np.abs(other[later] - reference[later])))


# decks

def runs_pwl(runs, vdd, invert=False):
    """Data from idle low through the runs, with EDGE_S ramps, and the end time."""
    low, high = (vdd, 0.0) if invert else (0.0, vdd)
    points = [(0.0, low)]
    level, time = 0, IDLE_S
    for run in runs:
        level ^= 1
        old, new = (low, high) if level else (high, low)
        points += [(time, old), (time + EDGE_S, new)]
        time += run * UI_S
    return points, time


def step_time():
    return IDLE_S + sum(RUNS[:STEP_RUN]) * UI_S + STEP_INTO_RUN_UI * UI_S


def inverter(name, a, y, wn, wp):
    lines = []
    for suffix, kind, rail, width in (("n", "nfet", "0", wn), ("p", "pfet", "vdd", wp)):
        area, perimeter = 0.29 * width, 2 * (width + 0.29)
        lines.append(f"x{name}_{suffix} {y} {a} {rail} {rail} sky130_fd_pr__{kind}_01v8 w={width} l=0.15 "
                     f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
    return lines


def bits(code):
    return [(code >> bit) & 1 for bit in range(6)]


def common(coarse, vdd):
    """Bias DAC, the pair, clock_mux and their loads, with B's trim at 31."""
    lines = [f"v_vdd vdd 0 {vdd}",
             "i_iref_dac vdd iref_dac 20u", "r_iref_dac vdd iref_dac 1meg", "c_iref_dac vdd iref_dac 0.5p"]
    lines += [f"v_code{bit} code{bit} 0 {vdd if value else 0}" for bit, value in enumerate(bits(coarse) + [coarse >> 6])]
    lines += [f"v_trim_b{bit} trim_b{bit} 0 {vdd if value else 0}" for bit, value in enumerate(bits(TRIM_BEFORE))]
    lines += ["v_sel0 sel0 0 0", "v_sel1 sel1 0 0",
              "xdac iref_dac code0 code1 code2 code3 code4 code5 code6 ic_rep ic_a ic_b ic_mux vdd 0 bias_dac",
              "* replica input diode on ic_rep",
              "x_rep_in ic_rep ic_rep 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=62 mult=62",
              "xosc d db half freeze hold_a hold_b ic_a ic_b "
              + " ".join(f"trim_a{bit}" for bit in range(6)) + " "
              + " ".join(f"trim_b{bit}" for bit in range(6)) + " clk_a clk_b vdd 0 gated_osc_pair",
              "xmux clk_a clk_b d db half ic_mux ck_rec vdd 0 clock_mux",
              "xcount 0 clk_a clk_b sel0 sel1 fdiv vdd 0 count_divider",
              "cw_clk_a clk_a 0 20f", "cw_clk_b clk_b 0 20f", "cw_fdiv fdiv 0 60f",
              "cw_ic_rep ic_rep 0 40f", "cw_ic_a ic_a 0 40f", "cw_ic_b ic_b 0 40f", "cw_ic_mux ic_mux 0 40f",
              "cw_d d 0 30f", "cw_db db 0 30f", "cw_ck_rec ck_rec 0 6f"]
    lines += inverter("ckload", "ck_rec", "ck_load", 2, 4)
    return lines


def trim_waves(before, after, at_s, vdd):
    """PWL points of each trim_a source, stepping with EDGE_S ramps at at_s."""
    waves = []
    for old, new in zip(bits(before), bits(after)):
        # the inverter turns the source around, so the source carries the inverse bit
        start, end = (0.0 if old else vdd), (0.0 if new else vdd)
        waves.append(f"0 {start} {at_s:.5e} {start} {at_s + EDGE_S:.5e} {end}")
    return waves


def trim_sources(before, after, at_s, vdd):
    """trim_a bits through inverters, each from its own stepping source."""
    lines = []
    for bit, wave in enumerate(trim_waves(before, after, at_s, vdd)):
        lines.append(f"v_trim_src{bit} trim_src{bit} 0 pwl({wave})")
        lines += inverter(f"trim_drv{bit}", f"trim_src{bit}", f"trim_a{bit}", 0.42, 0.84)
    return lines


def source_waves(vdd):
    """PWL points of the data, hold and freeze sources in the burst."""
    points, _ = runs_pwl(RUNS, vdd)
    points_b, _ = runs_pwl(RUNS, vdd, invert=True)
    return {"src": points, "srcb": points_b, "hold_a": [(0.0, 0.0), (1e-9, 0.0)],
            "freeze": [(0.0, vdd), (FREEZE_RELEASE_S, vdd), (FREEZE_RELEASE_S + EDGE_S, 0.0)]}


def calibration_waves(vdd):
    """PWL points of the same sources while A runs held open with the data high."""
    return {"src": [(0.0, vdd), (1e-9, vdd)], "srcb": [(0.0, 0.0), (1e-9, 0.0)],
            "hold_a": [(0.0, 0.0), (0.2e-9, 0.0), (0.25e-9, vdd)], "freeze": [(0.0, vdd), (1e-9, vdd)]}


def points_text(points):
    return " ".join(f"{t:.5e} {v:.4g}" for t, v in points)


def deck(vdd, folder):
    """A held open at CALIBRATION_CODE, then the stage that places the coarse code and plans the bursts.

    The calibration runs on the burst's own circuit, so the bursts follow in
    the same ngspice process and one reading of the models.
    """
    lines = common(CALIBRATION_CODE, vdd) + trim_sources(TRIM_BEFORE, TRIM_BEFORE, step_time(), vdd)
    lines += [f"v_{name} {name} 0 pwl({points_text(points)})" for name, points in calibration_waves(vdd).items()]
    lines += [f"v_half half 0 {vdd}", "v_hold_b hold_b 0 0"]
    # data through a CMOS driver with real edges
    lines += inverter("da1", "src", "d1", 0.84, 1.68) + inverter("da2", "d1", "d", 2.52, 5.04)
    lines += inverter("db1", "srcb", "db1", 0.84, 1.68) + inverter("db2", "db1", "db", 2.52, 5.04)
    command = f"{sys.executable} {Path(__file__).resolve()} stage {folder} {vdd}"
    lines += [".option method=gear klu", ".control", "save " + " ".join(VECTORS),
              f"tran 10p {CALIBRATION_STOP_S:.3e} 0 10p",
              ngspice.save_command(CALIBRATION_TABLE, ["v(clk_a)"]).strip(), "destroy all",
              f"shell {command}", f"source {Path(folder) / BURST_SCRIPT}", "quit", ".endc"]
    return "\n".join(lines)


def burst_commands(coarse, cases, vdd):
    """Control lines that set the burst at one coarse code and run it once for each case (name -> trim before and after the step)."""
    lines = [f"alter @v_code{bit}[dc] = {vdd if value else 0}"
             for bit, value in enumerate(bits(coarse) + [coarse >> 6])]
    lines += [f"alter @v_{name}[pwl] = [ {points_text(points)} ]" for name, points in source_waves(vdd).items()]
    _, end = runs_pwl(RUNS, vdd)

    # one run a case, its trim sources set first
    for name, (before, after) in cases.items():
        for bit, wave in enumerate(trim_waves(before, after, step_time(), vdd)):
            lines.append(f"alter @v_trim_src{bit}[pwl] = [ {wave} ]")
        lines += [f"tran 10p {end + 1.5e-9:.4e} 0 10p",
                  ngspice.save_command(f"{name}.txt", VECTORS).strip(), "destroy all"]
    return lines


def coarse_of(frequency_hz):
    """Coarse code expected to run A nearest 625 MHz, from its frequency at CALIBRATION_CODE."""
    if not (math.isfinite(frequency_hz) and frequency_hz > 0):
        raise BurstError(f"frequency at code {CALIBRATION_CODE} must be positive, not {frequency_hz!r}")
    guess = (64 + CALIBRATION_CODE) * (TARGET_HZ / frequency_hz) ** (1 / CODE_SLOPE) - 64
    return int(min(127, max(0, round(guess))))


def calibration_frequency(table, vdd):
    keep = table["time"] > CALIBRATION_SETTLE_S
    return measure.frequency(table["time"][keep], table["clk_a"][keep], vdd / 2, min_periods=CALIBRATION_PERIODS)


def stage(folder, vdd):
    """Called by ngspice through shell: place the coarse code and write the burst runs where the deck sources them.

    On any failure the script written only quits, so that ngspice stops, and
    the error line fails the bench.
    """
    folder = Path(folder)
    script = folder / BURST_SCRIPT
    script.unlink(missing_ok=True)
    try:
        table = ngspice.read_table(folder / CALIBRATION_TABLE, ["clk_a"])
        found = calibration_frequency(table, vdd)
        coarse = coarse_of(found)
        print(f"A at coarse code {CALIBRATION_CODE}: {found / 1e6:.1f} MHz, so the burst runs at coarse code {coarse}",
              flush=True)
        ngspice.save_state(folder / STATE, {"coarse": coarse, "calibration_hz": found})
        lines = burst_commands(coarse, CASES, vdd)
    except Exception as error:  # ngspice cannot see an exit code, so the script must stop it
        lines = ["quit"]
        print(f"error: trim_step_burst stage: {type(error).__name__}: {error}", flush=True)
    script.write_text("*ng_script\n.control\n" + "\n".join(lines) + "\n.endc\n")
    return 1 if lines == ["quit"] else 0


# bench

def log(text):
    print(text, flush=True)


def bursts(vdd):
    """Coarse code and the waves and clock edges of every case, from one ngspice process."""
    _, _, root = ngspice.corner_files()
    folder = root / "burst"

    # clear an earlier run's results, which a stage that never ran would leave behind
    for name in [STATE, CALIBRATION_TABLE, BURST_SCRIPT] + [f"{case}.txt" for case in CASES]:
        (folder / name).unlink(missing_ok=True)
    usage = {}
    output = ngspice.run("burst", deck(vdd, folder), folder=folder, usage=usage)

    # repeat what the stage said inside ngspice
    errors = []
    for line in output.splitlines():
        for mark in ("A at coarse code", "error: "):
            if mark in line:
                log(line[line.find(mark):])
                if mark == "error: ":
                    errors.append(line[line.find(mark):])
    if errors:
        raise BurstError("; ".join(errors))
    log(f"burst: calibration and {len(CASES)} runs, ngspice {usage['cpu_s']:.0f} CPU s, {usage['wall_s']:.0f} s")
    state = ngspice.load_state(folder / STATE)

    results = {}
    for name in CASES:
        table = ngspice.read_table(folder / f"{name}.txt", NAMES)
        edges = {clock: measure.signed_crossings(table["time"], table[clock], vdd / 2)[0]
                 for clock in ("clk_a", "ck_rec")}
        results[name] = (table, edges)
    return int(state["coarse"]), results


def main():
    if sys.argv[1:2] == ["stage"]:
        if len(sys.argv) != 4:
            raise BurstError(f"usage: trim_step_burst.py stage FOLDER VDD, not {sys.argv[1:]}")
        return stage(sys.argv[2], float(sys.argv[3]))

    vdd = ngspice.corner_vdd()
    log(f"trim_step_burst: trim_a {TRIM_BEFORE} to {TRIM_AFTER} at {step_time() * 1e9:.2f} ns, {sum(RUNS)} bits at 1.25 Gb/s")
    coarse, results = bursts(vdd)

    at = step_time()
    figures = {}
    for clock in ("clk_a", "ck_rec"):
        held, stepped, settled = (results[case][1][clock] for case in ("held", "stepped", "settled"))
        before = edge_shift(held, stepped, 0.0, at)
        figures[clock] = (edge_shift(held, stepped, at), edge_shift(settled, stepped, at), before)
        log(f"{clock}: {held.size} edges, shift after the step {figures[clock][0] * 1e12:.1f} ps against trim 31, "
            f"{figures[clock][1] * 1e12:.1f} ps against trim 32 throughout, {before * 1e12:.2f} ps before it")

    # bias disturbance at the step
    table = results["stepped"][0]
    window = (table["time"] > at - 0.5e-9) & (table["time"] < at + 3e-9)
    for line in ("vbn_a", "vbp_a"):
        quiet = table[line][(table["time"] > at - 3e-9) & (table["time"] < at - 0.5e-9)]
        log(f"{line}: {1000 * np.ptp(table[line][window]):.2f} mV peak to peak around the step, "
            f"{1000 * np.ptp(quiet):.2f} mV just before it")

    shift = max(figures[clock][0] for clock in figures)
    lag = max(figures[clock][1] for clock in figures)
    print(f"trim_step_shift_ps = {shift * 1e12:.2f}")
    print(f"trim_step_shift_ui = {shift / UI_S:.4f}")
    # how far the stepped burst still is from one run at trim 32 throughout, as the bias settles
    print(f"trim_step_lag_ps = {lag * 1e12:.2f}")
    print(f"trim_step_coarse_code = {coarse}")
    if not math.isfinite(shift):
        raise BurstError("no shift measured")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, BurstError, measure.MeasureError) as error:
        print(f"trim_step_burst failed: {error}", file=sys.stderr)
        sys.exit(1)
