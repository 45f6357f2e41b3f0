#!/usr/bin/env python3
"""Oscillator trim bench"""

import argparse
import os
import resource
import sys
import time
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
# Put the root first even when PYTHONPATH holds it, because benches/model.py
# would otherwise hide the model package.
sys.path.insert(0, str(ROOT))

from benches import codes  # noqa: E402
from model import measure, oscillator  # noqa: E402
from spice import deck, ngspice  # noqa: E402

STEP_S = 10e-12
COARSE_BITS = oscillator.COARSE_BITS
TRIM_BITS = oscillator.TRIM_BITS
TRIM_TOP = oscillator.TRIM_TOP
NAMES = oscillator.OSCILLATORS
PROBES = {"rep": "clk_rep", "a": "clk_a", "b": "clk_b"}
LABELS = {"rep": "replica", "a": "osc_a", "b": "osc_b"}
MIDDLE = oscillator.REPLICA_TRIM
TARGET_HZ = oscillator.NOMINAL_HZ

# hold_a and hold_b open the gates with a 50 ps edge
HOLD_OPEN_S = 0.2e-9
HOLD_RAMP_S = 50e-12 / 0.6

# B tracks A while A is held, so after A's hold B is left HOLD_GAP_S to stop
# before its own hold window starts, and its first rise there is its restart.
HOLD_GAP_S = 1e-9

# A burst at the codes found: freeze falls, a rising data edge restarts A
# with B stopped and tracking it, and USE_RUN_S later a falling edge
# restarts B with A tracking. Each oscillator's frequency is taken over the
# whole periods from USE_SETTLE_S after its edge to the next edge, at least
# USE_PERIODS of them, which a clock down to 600 MHz always gives.
FREEZE_FALL_S = 1e-9
FIRST_EDGE_S = 3e-9
DATA_RAMP_S = 100e-12 / 0.6
USE_RUN_S = 15e-9
USE_SETTLE_S = 5e-9
USE_PERIODS = 5
USE_STOP_S = FIRST_EDGE_S + 2 * USE_RUN_S

# Frequency from the last PERIODS periods, after the first rise is dropped.
# The mean period of their first half and of their second half must agree
# within SPREAD. The replica runs through the whole run and is read over
# PERIODS. A and B are each held with the other stopped, so no beat moves
# their single periods, and each is read over HELD_PERIODS of its own hold,
# which keeps a held run at about a third shorter.
PERIODS = 4
HELD_PERIODS = 2
SPREAD = 1e-3

# Longest run, 2000 steps. A fit that predicts a clock far below the range
# would otherwise plan a run of microseconds at a 10 ps step, which takes
# hours, so the plan fails instead.
MAX_STOP_S = 20e-9

# Locating codes at the reference trim, each with a floor under its slowest clock at
# every corner and sample, which sets the length of its run.
LOCATE = {48: 480e6, 112: 580e6}

# Trims at the coarse code near 625 MHz, one Latin rotation over the three
# oscillators, so three runs give each of them every trim. With the two
# locating codes each fit has five points, and a fourth trim (code 1) moved
# the fit's gap at the codes found by at most 0.015 % in 15 samples.
SPAN_TRIMS = (0, MIDDLE, TRIM_TOP)

# Every code of a fit handed to the logic must give a clock in this range
# (Hz). The logic's oscillator model toggles once a half period, so a fit
# whose period nears zero at some code would stall Icarus for hours.
FIT_RANGE_HZ = (100e6, 5e9)

# lowest frequency of a run against its prediction at the reference trim or by the fit
SPAN_FLOOR = 0.88
CHECK_FLOOR = 0.95

STATE = "trim_state.json"
REPLICA_START_NODE = "g1_r"


class TrimError(RuntimeError):
    pass


def log(text):
    print(text, flush=True)


def say(name, value, digits=4):
    """One figure line for signoff."""
    if isinstance(value, (bool, np.bool_)):
        value = int(value)
    if isinstance(value, (int, np.integer)):
        print(f"{name} = {int(value)}", flush=True)
    else:
        print(f"{name} = {float(value):.{digits}f}", flush=True)


# runs

@dataclass
class Run:
    """One transient: a coarse code, a trim for each oscillator, and its conditions.

    A held run holds A open until stop_s and then, after HOLD_GAP_S, B for
    as long, each with the other stopped, as the calibration counts them. A
    use run restarts the oscillators by data edges as a burst does.
    """
    name: str
    coarse: int
    trims: dict
    stop_s: float
    vdd: float
    temp: float = None
    kind: str = "held"
    half: int = 1


def run_length(lowest_hz):
    """Hold (s) of each gated oscillator that leaves HELD_PERIODS + 1 whole periods after the first rise of the slowest clock."""
    if not lowest_hz > 0:
        raise TrimError(f"lowest frequency must be positive, not {lowest_hz!r}")
    period = 1.0 / lowest_hz
    stop = HOLD_OPEN_S + (HELD_PERIODS + 1.8) * period
    if stop > MAX_STOP_S:
        raise TrimError(f"a clock of {lowest_hz / 1e6:.1f} MHz needs a run of {stop * 1e9:.1f} ns, "
                        f"longer than the limit of {MAX_STOP_S * 1e9:.0f} ns")
    return stop


def latin(trims, index):
    """Trims of rep, a and b for run index of a rotation over trims."""
    count = len(trims)
    if count < len(NAMES):
        raise TrimError(f"a rotation needs at least {len(NAMES)} trims, got {count}")
    return {name: int(trims[(index + shift) % count]) for shift, name in enumerate(NAMES)}


# circuit

def bus(prefix, width, value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < (1 << width):
        raise TrimError(f"{prefix} code {value!r} does not fit in {width} bits")
    return codes.bus(prefix, width, int(value))


def control_levels(coarse, trims, half=1):
    """Logic levels of every static control pin for a coarse code and three trims."""
    if half not in (0, 1):
        raise TrimError(f"half must be 0 or 1, not {half!r}")
    return {**bus("code", COARSE_BITS, coarse), **bus("trim_r", TRIM_BITS, trims["rep"]),
            **bus("trim_a", TRIM_BITS, trims["a"]), **bus("trim_b", TRIM_BITS, trims["b"]),
            "half": half, "sel0": 0, "sel1": 0}


# Every wave has WAVE_POINTS points, padded after its last one, so that each
# run can alter it in place.
WAVE_POINTS = 5
PAD_S = 1e-6


def pwl_text(points):
    if not 0 < len(points) <= WAVE_POINTS:
        raise TrimError(f"a wave has {len(points)} points, at most {WAVE_POINTS}")
    last_time, last_level = points[-1]
    padded = list(points) + [(last_time + PAD_S * index, last_level)
                             for index in range(1, WAVE_POINTS - len(points) + 1)]
    return " ".join(f"{time:.4e} {level:.6g}" for time, level in padded)


def control_waves(run):
    """PWL points of the hold, freeze and data sources of a run.

    data_p drives db and data_n drives d through an inverter each, so d is
    high while data_p is high.
    """
    vdd = run.vdd
    if run.kind == "held":
        switch = run.stop_s
        opens = switch + HOLD_GAP_S + HOLD_OPEN_S
        return {"hold_a": [(0, 0), (HOLD_OPEN_S, 0), (HOLD_OPEN_S + HOLD_RAMP_S, vdd), (switch, vdd),
                           (switch + HOLD_RAMP_S, 0)],
                "hold_b": [(0, 0), (opens, 0), (opens + HOLD_RAMP_S, vdd)],
                "freeze": [(0, vdd)], "data_p": [(0, vdd)], "data_n": [(0, 0)]}
    if run.kind == "use":
        fall = FIRST_EDGE_S + USE_RUN_S
        rising = [(0, 0), (FIRST_EDGE_S, 0), (FIRST_EDGE_S + DATA_RAMP_S, vdd), (fall, vdd),
                  (fall + DATA_RAMP_S, 0)]
        return {"hold_a": [(0, 0)], "hold_b": [(0, 0)],
                "freeze": [(0, vdd), (FREEZE_FALL_S, vdd), (FREEZE_FALL_S + DATA_RAMP_S, 0)],
                "data_p": rising, "data_n": [(time, vdd - level) for time, level in rising]}
    raise TrimError(f"run {run.name} has an unknown kind {run.kind!r}")


TRIMS_R = " ".join(f"trim_r{bit}" for bit in range(TRIM_BITS))
TRIMS_A = " ".join(f"trim_a{bit}" for bit in range(TRIM_BITS))
TRIMS_B = " ".join(f"trim_b{bit}" for bit in range(TRIM_BITS))
CODES = " ".join(f"code{bit}" for bit in range(COARSE_BITS))


def data_driver(source, output, points):
    """An inverter that drives one data pin from a PWL source through 1 kohm."""
    return [f"v_{source} {source}_source 0 pwl({pwl_text(points)})",
            f"r_{source} {source}_source {source} 1k",
            f"x_{source}_n {output} {source} 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 "
            "ad=0.87 as=0.87 pd=6.58 ps=6.58",
            f"x_{source}_p {output} {source} vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 "
            "ad=1.74 as=1.74 pd=12.58 ps=12.58",
            f"cw_{output} {output} 0 30f $ 150 um"]


def circuit(vdd):
    """bias_dac, replica_osc, gated_osc_pair and count_divider as the lane connects them.

    Every control pin is a source named v_PIN, which the runs alter.
    """
    levels = control_levels(0, {name: MIDDLE for name in NAMES})
    waves = control_waves(Run("circuit", 0, {}, MAX_STOP_S, vdd))
    driven = []
    for pin in ("hold_a", "hold_b", "freeze"):
        driven += [f"v_{pin} {pin}_source 0 pwl({pwl_text(waves[pin])})",
                   f"r_{pin} {pin}_source {pin} 1k",
                   f"cw_{pin} {pin} 0 20f $ 100 um"]
    return "\n".join([
        f"v_vdd vdd 0 {vdd:.6g}",
        "i_iref_dac vdd iref_dac 20u",
        "r_iref_dac vdd iref_dac 1meg",
        "c_iref_dac vdd iref_dac 0.5p",
        deck.level_sources(levels, vdd),
        *driven,
        "",
        "* d and db from drivers of diff_to_cmos's output size",
        *data_driver("data_p", "db", waves["data_p"]),
        *data_driver("data_n", "d", waves["data_n"]),
        f"xdac iref_dac {CODES} ic_rep ic_a ic_b ic_mux vdd 0 bias_dac",
        f"xrep ic_rep {TRIMS_R} clk_rep vdd 0 replica_osc",
        f"xosc d db half freeze hold_a hold_b ic_a ic_b {TRIMS_A} {TRIMS_B} clk_a clk_b vdd 0 gated_osc_pair",
        "xcount clk_rep clk_a clk_b sel0 sel1 fdiv vdd 0 count_divider",
        "",
        "* clock_mux inputs, copied from the cell",
        "* The whole clock_mux would cost a third more time a run, and nothing of it",
        "* but these devices reaches the oscillators.",
        "x_mux_diode ic_mux ic_mux 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=56 mult=56 $ input diode",
        "x_pass_a_n mux vdd clk_a 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate, on while d is high",
        "x_pass_a_p mux 0 clk_a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pass gate, on while d is high",
        "x_pass_b_n mux 0 clk_b 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate, off",
        "x_pass_b_p mux vdd clk_b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pass gate, off",
        "c_mux mux 0 10f $ multiplexer node and its buffer input",
        "",
        "* logic input on fdiv",
        "x_logic_n 0 fdiv 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ counter clock input",
        "x_logic_p vdd fdiv vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ counter clock input",
        "",
        "* wire loads",
        "cw_ic_rep ic_rep 0 40f $ 200 um",
        "cw_ic_a ic_a 0 40f $ 200 um",
        "cw_ic_b ic_b 0 40f $ 200 um",
        "cw_ic_mux ic_mux 0 40f $ 200 um",
        "cw_clk_rep clk_rep 0 20f $ 100 um",
        "cw_clk_a clk_a 0 20f $ 100 um",
        "cw_clk_b clk_b 0 20f $ 100 um",
        "cw_fdiv fdiv 0 60f $ 300 um",
        "",
        "* Start the replica from a low first gate node. Its own operating point is the",
        "* ring's unstable balance, which takes 20 times the iterations and lets the",
        "* ring start up to 2 ns late.",
        f".ic v(xrep.{REPLICA_START_NODE})=0",
    ])


def run_stop(run):
    """End (s) of a run's transient."""
    return 2 * run.stop_s + HOLD_GAP_S if run.kind == "held" else run.stop_s


def run_commands(run):
    """Control lines that set one run's conditions and codes, simulate it and write its clocks."""
    lines = []
    if run.temp is not None:
        lines.append(f"option temp={run.temp:g}")
    lines.append(f"alter @v_vdd[dc] = {run.vdd:.6g}")
    for pin, level in control_levels(run.coarse, run.trims, run.half).items():
        lines.append(f"alter @v_{pin}[dc] = {run.vdd if level else 0:.6g}")
    for pin, points in control_waves(run).items():
        lines.append(f"alter @v_{pin}[pwl] = [ {pwl_text(points)} ]")
    vectors = " ".join(f"v({probe})" for probe in PROBES.values())
    lines += [f"tran {STEP_S:.3g} {run_stop(run):.4e} 0 {STEP_S:.3g}",
              f"wrdata {run.name}.txt {vectors}",
              "destroy all"]
    return lines


def control_start():
    vectors = " ".join(f"v({probe})" for probe in PROBES.values())
    return ["set wr_singlescale", "set wr_vecnames", "option numdgt=9", f"save {vectors}"]


def script_text(lines):
    """A file that ngspice sources as commands on the circuit already loaded."""
    return "*ng_script\n.control\n" + "\n".join(lines) + "\n.endc\n"


def stage_call(stage, folder, script=None):
    """Control lines that run one stage of a bench script (this one by default) and source the runs it writes."""
    script = Path(script or __file__).resolve()
    command = f"{sys.executable} {script} stage {stage} {folder}"
    return [f"shell {command}", f"source {folder / (stage + '.cmd')}"]


# measurement

def settled_frequency(rises, what):
    """Frequency (Hz) over consecutive rises whose first and last halves of periods agree within SPREAD."""
    lengths = np.diff(rises)
    half = lengths.size // 2
    spread = abs(lengths[-half:].mean() - lengths[:half].mean()) / lengths.mean()
    if spread > SPREAD:
        raise TrimError(f"the two halves of {what} differ by {100 * spread:.3f} %, "
                        f"more than {100 * SPREAD:.3f} %: the oscillator has not settled")
    return lengths.size / (rises[-1] - rises[0])


def clock_frequency(time, wave, level, periods=PERIODS):
    """Frequency (Hz) over the last periods periods, the first rise dropped as the restart."""
    rises = measure.crossings(time, wave, level, "rise", required=0)
    if rises.size < periods + 2:
        raise TrimError(f"{rises.size} rising edges, need {periods + 2}: the run is too short "
                        "or the oscillator is stopped")
    return settled_frequency(rises[1:][-(periods + 1):], f"the last {periods} periods")


def window_frequency(time, wave, level, start, stop, periods=USE_PERIODS):
    """Frequency (Hz) over the whole periods whose rising edges lie from start to stop (s).

    At least periods whole periods must lie inside, and the mean period of
    their first half and of their second half must agree within SPREAD.
    """
    if not stop > start:
        raise TrimError(f"a window from {start:.4e} s to {stop:.4e} s is empty")
    rises = measure.crossings(time, wave, level, "rise", required=0)
    inside = rises[(rises >= start) & (rises <= stop)]
    if inside.size < periods + 1:
        raise TrimError(f"{inside.size} rising edges from {start * 1e9:.2f} to {stop * 1e9:.2f} ns, "
                        f"need {periods + 1}: the oscillator is stopped or far off frequency")
    return settled_frequency(inside, "the window")


def use_windows():
    """Window (s) of A and of B in a use run, each from USE_SETTLE_S after its data edge to the next edge."""
    edges = (FIRST_EDGE_S, FIRST_EDGE_S + USE_RUN_S, FIRST_EDGE_S + 2 * USE_RUN_S)
    return {"a": (edges[0] + USE_SETTLE_S, edges[1]), "b": (edges[1] + USE_SETTLE_S, edges[2])}


def held_windows(run):
    """Window (s) of each oscillator in a held run: A while held, B while held, the replica throughout."""
    return {"rep": (0.0, run_stop(run)), "a": (0.0, run.stop_s), "b": (run.stop_s + HOLD_GAP_S, run_stop(run))}


def read_run(folder, run):
    """Frequency (Hz) of rep, a and b in a held run's table, or of a and b in a use run's."""
    probes = list(PROBES.values())
    table = ngspice.read_table(Path(folder) / f"{run.name}.txt", probes)
    time, level = table["time"], run.vdd / 2
    if run.kind == "use":
        return {name: window_frequency(time, table[PROBES[name]], level, start, stop)
                for name, (start, stop) in use_windows().items()}

    # Each gated oscillator tracks the other while it is stopped, so its
    # clock runs outside its own window too.
    found = {}
    for name, (start, stop) in held_windows(run).items():
        inside = (time >= start) & (time <= stop)
        periods = PERIODS if name == "rep" else HELD_PERIODS
        found[name] = clock_frequency(time[inside], table[PROBES[name]][inside], level, periods)
    return found


def error_pct(hz):
    return float(oscillator.error_pct(hz))


def span_pct(by_trim):
    """Span down and up (%) of trims 0 and the top against the reference trim at one coarse code."""
    missing = [code for code in (0, MIDDLE, TRIM_TOP) if code not in by_trim]
    if missing:
        raise TrimError(f"span needs trims 0, {MIDDLE} and {TRIM_TOP}, missing {missing}")
    middle = by_trim[MIDDLE]
    return 100 * (by_trim[0] / middle - 1), 100 * (by_trim[TRIM_TOP] / middle - 1)


def power_law(points, target_hz=TARGET_HZ):
    """Frequency against coarse code as a power of the DAC current, through the two points nearest target_hz.

    points are (coarse, hz) at one trim, and the DAC current goes as 64 + code.
    """
    points = sorted((int(code), float(hz)) for code, hz in points)
    if len(points) < 2 or len({code for code, _ in points}) != len(points):
        raise TrimError(f"need two distinct coarse codes, got {points}")
    if any(not hz > 0 for _, hz in points):
        raise TrimError(f"frequencies must be positive, got {points}")
    nearest = sorted(points, key=lambda point: abs(np.log(point[1] / target_hz)))[:2]
    (code_low, hz_low), (code_high, hz_high) = sorted(nearest)
    exponent = np.log(hz_high / hz_low) / np.log((64 + code_high) / (64 + code_low))
    if not exponent > 0:
        raise TrimError(f"frequency does not rise with the coarse code: {points}")
    return lambda code: hz_low * ((64 + code) / (64 + code_low)) ** exponent, (code_low, hz_low, exponent)


def locate_coarse(points, target_hz=TARGET_HZ):
    """Coarse code whose frequency lies nearest target_hz by the power law."""
    _, (code_low, hz_low, exponent) = power_law(points, target_hz)
    current = (64 + code_low) * (target_hz / hz_low) ** (1 / exponent)
    return int(np.clip(round(current - 64), 0, oscillator.COARSE_TOP))


def points_of(runs, found):
    """(coarse, trim, hz) points of each oscillator over runs."""
    return {name: [(run.coarse, run.trims[name], found[run.name][name]) for run in runs] for name in NAMES}


# state shared by the stages of one ngspice process

def save_state(folder, state):
    ngspice.save_state(Path(folder) / STATE, state)


def load_state(folder):
    try:
        state = ngspice.load_state(Path(folder) / STATE)
        state["runs"] = [Run(**run) for run in state["runs"]]
    except (ngspice.SimulationError, KeyError, TypeError) as error:
        raise TrimError(f"trim state in {folder}: {error}") from error
    return state


def stored(state):
    return {**state, "runs": [asdict(run) for run in state["runs"]]}


def runs_of(state, stage):
    return [run for run in state["runs"] if run.name.startswith(stage + "_")]


def locate_runs(vdd, temp=None, half=1):
    return [Run(f"locate_{code}", code, {name: MIDDLE for name in NAMES}, run_length(floor), vdd, temp, half=half)
            for code, floor in LOCATE.items()]


def plan_span(state, folder):
    """Trim rotation at the coarse code nearest 625 MHz on the replica at the reference trim."""
    found = {run.name: read_run(folder, run) for run in runs_of(state, "locate")}
    points = [(run.coarse, found[run.name]["rep"]) for run in runs_of(state, "locate")]
    center = locate_coarse(points)

    # keep three coarse codes for the fit
    while center in LOCATE:
        center = center + 1 if center < oscillator.COARSE_TOP else center - 1
    log(f"trim stage plan: replica at trim {MIDDLE} "
        + ", ".join(f"{code} -> {hz / 1e6:.2f} MHz" for code, hz in points)
        + f"; trims {', '.join(map(str, SPAN_TRIMS))} at coarse code {center}")
    first = runs_of(state, "locate")[0]
    lowest = min(power_law([(run.coarse, found[run.name][name]) for run in runs_of(state, "locate")])[0](center)
                 for name in NAMES)
    stop = run_length(SPAN_FLOOR * lowest)
    spans = [Run(f"span_{index}", center, latin(SPAN_TRIMS, index), stop, first.vdd, first.temp, half=first.half)
             for index in range(len(SPAN_TRIMS))]
    state["runs"] += spans
    state["center"] = center
    return spans


def fit_all(state, folder):
    """Fit of each oscillator to every locate and span run, and the largest residual (%)."""
    runs = runs_of(state, "locate") + runs_of(state, "span")
    found = {run.name: read_run(folder, run) for run in runs}
    points = points_of(runs, found)
    fits, residuals = {}, {}
    for name in NAMES:
        fits[name], residuals[name] = oscillator.fit(points[name])
        fit = fits[name]
        log(f"  fit {name}: t0 {fit.t0_ns:.4f} ns, k {fit.k_ns:.4f} ns, beta {fit.beta:.4f}, "
            f"m {fit.m:.1f}, largest residual {residuals[name]:.3f} %")
    return fits, residuals, found


def check_fit_range(fits, limits=FIT_RANGE_HZ):
    """Refuse a fit that gives a clock outside limits (Hz) at any coarse code and trim."""
    coarse, trims = np.meshgrid(np.arange(oscillator.COARSE_TOP + 1), np.arange(oscillator.TRIM_TOP + 1))
    low, high = limits
    for name, fit in fits.items():
        with np.errstate(all="ignore"):
            hz = oscillator.frequency_hz(fit, coarse, trims)
        if not np.all(np.isfinite(hz)) or hz.min() < low or hz.max() > high:
            raise TrimError(f"the fit of {name} gives {np.nanmin(hz) / 1e6:.1f} to {np.nanmax(hz) / 1e6:.1f} MHz "
                            f"over the codes, outside {low / 1e6:.0f} to {high / 1e6:.0f} MHz")


def plan_check(state, folder):
    """Fit, calibration by the logic, and the runs at the codes found."""
    from tb import logic

    fits, residuals, _ = fit_all(state, folder)
    check_fit_range(fits)
    params = oscillator.logic_parameters(fits)
    (Path(folder) / "model_params.txt").write_text(oscillator.plusarg_text(params))
    log("trim stage calibrate: the logic on the fitted oscillators")
    result = logic.calibrate(params, Path(folder) / "logic")
    found = {name: int(result[name]) for name in ("coarse", "trim_r", "trim_a", "trim_b")}
    log(f"  codes: coarse {found['coarse']}, trim_r {found['trim_r']}, trim_a {found['trim_a']}, "
        f"trim_b {found['trim_b']}; cal_done {int(result['cal_done'])}, "
        f"cal_timeout {int(result['cal_timeout'])}, trim_limit {int(result['trim_limit'])}")

    coarse = found["coarse"]
    trimmed = {"rep": found["trim_r"], "a": found["trim_a"], "b": found["trim_b"]}
    untrimmed = {name: found["trim_r"] for name in NAMES}
    predicted = [oscillator.frequency_hz(fits[name], coarse, trims[name])
                 for trims in (trimmed, untrimmed) for name in NAMES]
    stop = run_length(CHECK_FLOOR * min(predicted))
    first = runs_of(state, "locate")[0]
    checks = [Run("check_trimmed", coarse, trimmed, stop, first.vdd, first.temp, half=first.half),
              Run("check_untrimmed", coarse, untrimmed, stop, first.vdd, first.temp, half=first.half),
              Run("use_trimmed", coarse, trimmed, USE_STOP_S, first.vdd, first.temp, "use", first.half)]
    state["runs"] += checks
    state["codes"] = found
    state["flags"] = {name: bool(result[name]) for name in ("cal_done", "cal_timeout", "trim_limit")}
    state["fits"] = {name: asdict(fit) for name, fit in fits.items()}
    state["residual_pct"] = residuals
    return checks


STAGES = {"plan": plan_span, "calibrate": plan_check}


def stage(name, folder):
    """One stage, called by ngspice through shell: plan the next runs and write them as a script."""
    def planner(state, folder):
        runs = STAGES[name](state, folder)
        return [line for run in runs for line in run_commands(run)]
    return run_stage(name, folder, planner)


def run_stage(name, folder, planner):
    """Load the state, let planner return the next control lines, and write them where stage_call sources them.

    On any failure the script written only quits, so that ngspice stops, and
    the error line fails the run.
    """
    folder = Path(folder)
    script = folder / f"{name}.cmd"
    script.unlink(missing_ok=True)
    try:
        state = load_state(folder)
        lines = planner(state, folder)
        state["done"] = state.get("done", []) + [name]
        save_state(folder, stored(state))
        script.write_text(script_text(lines))
    except Exception as error:  # ngspice cannot see an exit code, so the script must stop it
        script.write_text(script_text(["quit"]))
        print(f"error: trim stage {name}: {type(error).__name__}: {error}", flush=True)
        return 1
    return 0


# bench

def deck_text(title, header, netlist, body, commands):
    return (f"* {title}\n.include {header}\n.include {netlist}\n{body}\n"
            ".control\n" + "\n".join(commands) + "\n.endc\n.end\n")


def run_deck(folder, name, header, netlist, body, commands):
    usage = {}
    output = ngspice.run_text(folder, name, deck_text(name, header, netlist, body, commands), usage=usage)
    if "non-existent node" in output:
        raise TrimError(f"replica_osc has no net {REPLICA_START_NODE} to start from, see {folder / name}.log")
    log(f"{name}: ngspice {usage['cpu_s']:.0f} CPU s, {usage['wall_s']:.0f} s")
    return usage


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def staged_run(folder, name, header, netlist, vdd, stages, temp=None, half=1):
    """Locating runs and then each named stage in one ngspice process; the state they leave."""
    folder.mkdir(parents=True, exist_ok=True)
    state = {"runs": locate_runs(vdd, temp, half), "done": []}
    save_state(folder, stored(state))
    commands = control_start()
    for run in state["runs"]:
        commands += run_commands(run)
    for stage_name in stages:
        commands += stage_call(stage_name, folder)
    commands.append("quit")
    usage = run_deck(folder, name, header, netlist, circuit(vdd), commands)

    # repeat what the stages said inside ngspice
    # Progress lines of ngspice may run into them, so each is cut at its start.
    for line in (folder / f"{name}.log").read_text(errors="replace").splitlines():
        starts = [line.find(mark) for mark in ("trim stage", "  fit ", "  codes:") if mark in line]
        if starts:
            log(line[min(starts):])

    state = load_state(folder)
    if state["done"] != list(stages):
        raise TrimError(f"stages done: {state['done']}, expected {list(stages)}")
    return state, usage


def trim_run(folder, header, netlist, vdd):
    """Sweep, fit, calibration and check in one ngspice process, so that one mismatch sample serves all."""
    state, _ = staged_run(folder, "trim", header, netlist, vdd, list(STAGES))
    return state


def report(state, folder):
    fits = {name: oscillator.Oscillator(**values) for name, values in state["fits"].items()}
    found_codes = state["codes"]
    runs = {run.name: run for run in state["runs"]}
    trimmed = read_run(folder, runs["check_trimmed"])
    untrimmed = read_run(folder, runs["check_untrimmed"])

    # report errors at the codes found
    for name in NAMES:
        signed = error_pct(trimmed[name])
        say(f"{LABELS[name]}_error_pct", abs(signed), 3)
        say(f"{LABELS[name]}_signed_pct", signed, 3)
    for name in ("a", "b"):
        say(f"{LABELS[name]}_untrimmed_pct", error_pct(untrimmed[name]), 3)
    say("replica_repeat_pct", 100 * (untrimmed["rep"] / trimmed["rep"] - 1), 4)

    # report A and B in a burst at the codes found
    use = read_run(folder, runs["use_trimmed"])
    for name in ("a", "b"):
        signed = error_pct(use[name])
        say(f"{LABELS[name]}_in_use_pct", abs(signed), 3)
        say(f"{LABELS[name]}_in_use_signed_pct", signed, 3)
        say(f"{LABELS[name]}_burst_shift_pct", 100 * (use[name] / trimmed[name] - 1), 3)

    # report codes and flags
    for name, value in found_codes.items():
        say(f"{name}_code", value)
    for name, value in state["flags"].items():
        say(name, value)

    # compare the fit with the transistors
    say("fit_residual_pct", max(state["residual_pct"].values()), 3)
    trims = {"rep": found_codes["trim_r"], "a": found_codes["trim_a"], "b": found_codes["trim_b"]}
    gaps = [abs(error_pct(oscillator.frequency_hz(fits[name], found_codes["coarse"], trims[name]))
                - error_pct(trimmed[name])) for name in NAMES]
    say("fit_gap_pct", max(gaps), 3)

    # report the span at the rotation's coarse code
    spans = runs_of(state, "span")
    found = {run.name: read_run(folder, run) for run in spans}
    say("span_coarse_code", state["center"])
    for name in NAMES:
        by_trim = {run.trims[name]: found[run.name][name] for run in spans}
        down, up = span_pct(by_trim)
        say(f"{LABELS[name]}_span_down_pct", down, 2)
        say(f"{LABELS[name]}_span_up_pct", up, 2)


def main():
    parser = argparse.ArgumentParser()
    sub = parser.add_subparsers(dest="command")
    staged = sub.add_parser("stage")
    staged.add_argument("name", choices=list(STAGES))
    staged.add_argument("folder")
    args = parser.parse_args()
    if args.command == "stage":
        return stage(args.name, args.folder)

    started = time.time()
    header, netlist, root = ngspice.corner_files()
    vdd = ngspice.corner_vdd()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    seed = os.environ.get("SIGNOFF_SEED", "none")
    log(f"trim bench at {corner}, {vdd} V, mismatch seed {seed}")
    folder = root / "trim"

    # sweep, calibrate and check in one ngspice process
    state = trim_run(folder, header, netlist, vdd)
    report(state, folder)
    say("trim_cpu_s", cpu_seconds(), 1)
    log(f"trim bench done in {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:  # every failure must end the bench with a non-zero exit
        print(f"trim bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
