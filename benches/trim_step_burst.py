#!/usr/bin/env python3
"""Trim and coarse steps inside a burst"""

import math
import sys
import time
from concurrent import futures
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
# Put the root first even when PYTHONPATH holds it, because benches/model.py
# would otherwise hide the model package.
sys.path.insert(0, str(ROOT))

from benches import trim  # noqa: E402
from model import measure, oscillator  # noqa: E402
from model.oscillator import COARSE_BITS, COARSE_TOP, REPLICA_TRIM, TRIM_BITS, TRIM_TOP  # noqa: E402
from spice import ngspice  # noqa: E402
from spice.deck import COUNT_DIVIDER_GATES  # noqa: E402
from tb import logic  # noqa: E402

UI_S = 800e-12
EDGE_S = 50e-12
IDLE_S = 4e-9
FREEZE_RELEASE_S = 2e-9
# runs of identical bits, starting with ones; the step lands early in the second run of seven ones
RUNS = (1, 1, 1, 1, 2, 1, 3, 2, 7, 1, 5, 3, 7, 2, 1, 4, 1)
STEP_RUN = 12
STEP_INTO_RUN_UI = 1.4
# the step at which every bit changes
TRIM_BEFORE = TRIM_TOP // 2
TRIM_AFTER = TRIM_BEFORE + 1
TARGET_HZ = oscillator.NOMINAL_HZ
# declared size of each ngspice run
RUN_GB = 1.0
CASES = {"held": (TRIM_BEFORE, TRIM_BEFORE), "stepped": (TRIM_BEFORE, TRIM_AFTER), "settled": (TRIM_AFTER, TRIM_AFTER)}

# coarse step at 625 Mb/s, full rate
FULL_UI_S = 1.6e-9
REFERENCE_PERIOD_S = 12.8e-9
IDLE_FALL_S = 2e-9
IDLE_LEAD_BITS = 4
# freeze follows idle through the logic's gates, as in the lane decks
FREEZE_DELAY_S = 1e-9
# The logic steps the code on the second reference edge after the last one
# that saw idle high, so the latest step lands two periods after idle fell,
# at bit 12 of a burst that starts 4 bits after idle fell.
COARSE_STEP_DELAY_S = 2 * REFERENCE_PERIOD_S
# 12 bits, so that a run of seven ones starts as the step lands
LEAD_RUNS = (1, 1, 1, 1, 1, 1, 2, 2, 1, 1)
# The bias lines settle to 0.2 % of a coarse step within 300 ns at tt, and
# the shift grows by 0.2 ps or less over the last 50 ns at every corner, so
# the runs of seven after the step cover the whole transient and its end value.
SETTLE_S = 300e-9
# Both directions run, because which of them shifts the clock more changes with the corner.
COARSE_CASES = {"coarse_held": 0, "coarse_up": 1, "coarse_down": -1}
# largest coarse step in trim codes that the logic stores
EQUIVALENT_LIMIT = 15

# sweep, fit, the logic's calibration and the step runs, in one ngspice process
SWEEP = "sweep"
PLACE_STAGE = "place"
STAGES = ["plan", PLACE_STAGE]
# The oscillators held open at the logic's codes, one coarse code up and one
# trim code up, each from its own operating point, give the transistors' own
# equivalent. Rises in the first 3 ns of each oscillator's hold, while it
# starts, are left out, and eight periods read a step of 0.3 % to far better
# than the rounding needs.
STEP_CASES = ("step_base", "step_coarse", "step_trim")
STEP_STOP_S = 18.5e-9
STEP_PERIODS = 8
SETTLE_START_S = 3e-9
# A at the trim burst's code and trim 63, four periods
CHECK_RUN = "check_burst"
CHECK_STOP_S = 14e-9
CHECK_PERIODS = 4
# A on transistors against 625 MHz, within the loop's 0.5 % at the logic's
# codes and within 1 % (about two coarse codes) at the trim burst's code. A
# burst 2 % fast put an edge of clk_a within a few ps of the ring's stop at
# the slow process and -40 C, where the held and stepped runs then split.
TRIMMED_LIMIT_PCT = 0.5
PLACED_LIMIT_PCT = 1.0

NAMES = ["d", "clk_a", "ck_rec", "ic_a", "vbn_a", "vbp_a", "pref_a"]
VECTORS = ["v(d)", "v(clk_a)", "v(ck_rec)", "v(ic_a)", "v(xosc.vbn_a)", "v(xosc.vbp_a)", "v(xosc.pref_a)"]
BIAS_LINES = ("ic_a", "pref_a", "vbn_a", "vbp_a")
CLOCKS = ("clk_a", "ck_rec")
PROFILE_BIN_S = 50e-9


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


def edges_before(reference, other, until_s):
    """Both edge lists cut halfway between the reference's last edge before until_s and its next one.

    A clock that runs on after the data ends fits one edge more or less into
    a record when it is faster or slower, so the comparison stops at the end
    of the data, where the runs are still matched edge for edge.
    """
    reference = np.asarray(reference, dtype=float)
    other = np.asarray(other, dtype=float)
    earlier, later = reference[reference < until_s], reference[reference >= until_s]
    if earlier.size == 0:
        raise BurstError(f"no reference edge before {until_s:.4g} s")
    cut = (earlier[-1] + later[0]) / 2 if later.size else until_s
    return reference[reference < cut], other[other < cut]


def shift_profile(reference, other, after_s, bin_s, count):
    """edge_shift over count windows of bin_s from after_s, one figure a window."""
    if not (math.isfinite(bin_s) and bin_s > 0) or count < 1:
        raise BurstError(f"windows of {bin_s!r} s, {count!r} of them")
    return [edge_shift(reference, other, after_s + index * bin_s, after_s + (index + 1) * bin_s)
            for index in range(count)]


def move_back_equivalent(coarse_step_hz, trim_step_hz):
    """Trim codes that make up one coarse step, as the logic divides them: rounded half up, 1 to EQUIVALENT_LIMIT."""
    for name, value in (("coarse step", coarse_step_hz), ("trim step", trim_step_hz)):
        if not (math.isfinite(value) and value > 0):
            raise BurstError(f"{name} must be a positive frequency, not {value!r}")
    return int(min(EQUIVALENT_LIMIT, max(1, math.floor(coarse_step_hz / trim_step_hz + 0.5))))


def coarse_codes(coarse, trim, equivalent, direction):
    """Coarse code and trim code after a step in direction (+1, -1 or 0 for none), the trim moved back as the logic does."""
    if direction not in (-1, 0, 1):
        raise BurstError(f"direction must be -1, 0 or 1, not {direction!r}")
    code = coarse + direction
    moved = trim + direction * (1 - equivalent)
    if not (0 <= code <= COARSE_TOP and 0 <= moved <= TRIM_TOP):
        raise BurstError(f"a step {direction:+d} from code {coarse} and trim {trim} gives code {code} and trim {moved}, "
                         "outside the DAC")
    return code, moved


def bias_excursion(time, value, at_s, span_s):
    """Peak to peak after at_s, the same over span_s before it, and the mean of the last span_s against that before it."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or not np.all(np.isfinite(value)):
        raise BurstError("bias line and time must be finite and of one length")
    before = (time > at_s - span_s) & (time < at_s)
    after = time >= at_s
    last = time > time[-1] - span_s
    if time[0] > at_s - span_s or time[-1] - span_s < at_s or not np.any(before):
        raise BurstError(f"the record does not hold {span_s:.3g} s on both sides of {at_s:.4g} s")
    return float(np.ptp(value[after])), float(np.ptp(value[before])), float(np.mean(value[last]) - np.mean(value[before]))


# decks

def runs_pwl(runs, vdd, invert=False, start_s=IDLE_S, ui_s=UI_S):
    """Data from idle low through the runs, with EDGE_S ramps, and the end time."""
    low, high = (vdd, 0.0) if invert else (0.0, vdd)
    points = [(0.0, low)]
    level, time = 0, start_s
    for run in runs:
        level ^= 1
        old, new = (low, high) if level else (high, low)
        points += [(time, old), (time + EDGE_S, new)]
        time += run * ui_s
    return points, time


def step_time():
    return IDLE_S + sum(RUNS[:STEP_RUN]) * UI_S + STEP_INTO_RUN_UI * UI_S


def coarse_runs():
    """Runs of the coarse burst: the lead-in, runs of seven over SETTLE_S, one closing bit."""
    return LEAD_RUNS + (7,) * math.ceil(SETTLE_S / (7 * FULL_UI_S) - 1e-9) + (1,)


def burst_start():
    return IDLE_FALL_S + IDLE_LEAD_BITS * FULL_UI_S


def coarse_step_time():
    return IDLE_FALL_S + COARSE_STEP_DELAY_S


def inverter(name, a, y, wn, wp):
    lines = []
    for suffix, kind, rail, width in (("n", "nfet", "0", wn), ("p", "pfet", "vdd", wp)):
        area, perimeter = 0.29 * width, 2 * (width + 0.29)
        lines.append(f"x{name}_{suffix} {y} {a} {rail} {rail} sky130_fd_pr__{kind}_01v8 w={width} l=0.15 "
                     f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
    return lines


def bits(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


# register outputs of the logic, each through its own inverter
PORTS = {"code": ("code_src", COARSE_BITS), "trim_a": ("trim_src", TRIM_BITS), "trim_b": ("trim_b_src", TRIM_BITS)}


def step_waves(before, after, width, at_s, vdd):
    """PWL points of each source of a register, stepping with EDGE_S ramps at at_s."""
    waves = []
    for old, new in zip(bits(before, width), bits(after, width)):
        # the inverter turns the source around, so the source carries the inverse bit
        start, end = (0.0 if old else vdd), (0.0 if new else vdd)
        waves.append(f"0 {start} {at_s:.5e} {start} {at_s + EDGE_S:.5e} {end}")
    return waves


def register_sources(port, before, after, at_s, vdd):
    """Bits of one register through inverters, each from its own stepping source."""
    source, width = PORTS[port]
    lines = []
    for bit, wave in enumerate(step_waves(before, after, width, at_s, vdd)):
        lines.append(f"v_{source}{bit} {source}{bit} 0 pwl({wave})")
        lines += inverter(f"{source}_drv{bit}", f"{source}{bit}", f"{port}{bit}", 0.42, 0.84)
    return lines


def register_alters(port, before, after, at_s, vdd):
    source, width = PORTS[port]
    return [f"alter @v_{source}{bit}[pwl] = [ {wave} ]"
            for bit, wave in enumerate(step_waves(before, after, width, at_s, vdd))]


def circuit(vdd, code, trim_a, trim_b, waves, half):
    """Bias DAC, the pair, clock_mux, their loads and sources: each register as (before, after, time of the step),
    the PWL sources by name, and half rate or full rate.

    The count_divider's select gates stand in for the block, which only
    loads clk_a and clk_b with them while the selects pick the replica.
    """
    lines = [f"v_vdd vdd 0 {vdd}",
             "i_iref_dac vdd iref_dac 20u", "r_iref_dac vdd iref_dac 1meg", "c_iref_dac vdd iref_dac 0.5p"]
    lines += register_sources("code", *code, vdd)
    lines += register_sources("trim_b", *trim_b, vdd)
    # freeze from the logic's driver, its source carrying the inverse
    lines += inverter("freeze_drv", "freeze_src", "freeze", 0.84, 1.68) + ["cw_freeze freeze 0 60f"]
    lines += ["xdac iref_dac code0 code1 code2 code3 code4 code5 code6 ic_rep ic_a ic_b ic_mux vdd 0 bias_dac",
              "* replica input diode on ic_rep",
              "x_rep_in ic_rep ic_rep 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=62 mult=62",
              "xosc d db half freeze hold_a hold_b ic_a ic_b "
              + " ".join(f"trim_a{bit}" for bit in range(TRIM_BITS)) + " "
              + " ".join(f"trim_b{bit}" for bit in range(TRIM_BITS)) + " clk_a clk_b vdd 0 gated_osc_pair",
              "xmux clk_a clk_b d db half ic_mux ck_rec vdd 0 clock_mux",
              *COUNT_DIVIDER_GATES,
              "cw_clk_a clk_a 0 20f", "cw_clk_b clk_b 0 20f",
              "cw_ic_rep ic_rep 0 40f", "cw_ic_a ic_a 0 40f", "cw_ic_b ic_b 0 40f", "cw_ic_mux ic_mux 0 40f",
              "cw_d d 0 30f", "cw_db db 0 30f", "cw_ck_rec ck_rec 0 6f"]
    lines += inverter("ckload", "ck_rec", "ck_load", 2, 4)
    lines += register_sources("trim_a", *trim_a, vdd)
    lines += [f"v_{name} {name} 0 pwl({points_text(points)})" for name, points in waves.items()]
    lines += [f"v_half half 0 {vdd if half else 0}", "v_hold_b hold_b 0 0"]

    # data through a CMOS driver with real edges
    lines += inverter("da1", "src", "d1", 0.84, 1.68) + inverter("da2", "d1", "d", 2.52, 5.04)
    lines += inverter("db1", "srcb", "db1", 0.84, 1.68) + inverter("db2", "db1", "db", 2.52, 5.04)
    return lines + [".option method=gear klu"]


def freeze_wave(release_s, vdd):
    """PWL points of freeze's source, high freeze until release_s."""
    return [(0.0, 0.0), (release_s, 0.0), (release_s + EDGE_S, vdd)]


def source_waves(vdd):
    """PWL points of the data, hold and freeze sources in the burst."""
    points, _ = runs_pwl(RUNS, vdd)
    points_b, _ = runs_pwl(RUNS, vdd, invert=True)
    return {"src": points, "srcb": points_b, "hold_a": [(0.0, 0.0), (1e-9, 0.0)],
            "freeze_src": freeze_wave(FREEZE_RELEASE_S, vdd)}


def coarse_source_waves(vdd):
    """PWL points of the data, hold and freeze sources in the coarse burst at 625 Mb/s."""
    runs = coarse_runs()
    points, _ = runs_pwl(runs, vdd, start_s=burst_start(), ui_s=FULL_UI_S)
    points_b, _ = runs_pwl(runs, vdd, invert=True, start_s=burst_start(), ui_s=FULL_UI_S)
    return {"src": points, "srcb": points_b, "hold_a": [(0.0, 0.0), (1e-9, 0.0)],
            "freeze_src": freeze_wave(IDLE_FALL_S + FREEZE_DELAY_S, vdd)}


def points_text(points):
    return " ".join(f"{t:.5e} {v:.4g}" for t, v in points)


def run_lines(name, stop_s, vectors):
    """Control lines of one transient to stop_s that writes vectors to name.txt."""
    return [f"tran 10p {stop_s:.4e} 0 10p", ngspice.save_command(f"{name}.txt", vectors).strip(), "destroy all"]


def trim_deck(coarse, vdd):
    """The trim burst at the placed code once for each of CASES (name -> trim before and after the step)."""
    held = next(iter(CASES.values()))
    lines = circuit(vdd, (coarse, coarse, 1e-9), (*held, step_time()), (TRIM_BEFORE, TRIM_BEFORE, 1e-9),
                    source_waves(vdd), half=True)
    _, end = runs_pwl(RUNS, vdd)
    lines += [".control", "save " + " ".join(VECTORS)]

    # one run a case, its trim sources set first
    for name, (before, after) in CASES.items():
        lines += register_alters("trim_a", before, after, step_time(), vdd)
        lines += run_lines(name, end + 1.5e-9, VECTORS)
    return "\n".join(lines + ["quit", ".endc"])


def coarse_deck(codes, equivalent, name, vdd):
    """The coarse burst at full rate for one of COARSE_CASES from the logic's codes, the code and both trims stepping on one edge."""
    direction = COARSE_CASES[name]
    code, trim_a = coarse_codes(codes["coarse"], codes["trim_a"], equivalent, direction)
    _, trim_b = coarse_codes(codes["coarse"], codes["trim_b"], equivalent, direction)
    at = coarse_step_time()
    # Keep the 10 ps step: at 25 ps the shift read 7.6 ps larger at tt, and noisy.
    lines = circuit(vdd, (codes["coarse"], code, at), (codes["trim_a"], trim_a, at), (codes["trim_b"], trim_b, at),
                    coarse_source_waves(vdd), half=False)
    _, end = runs_pwl(coarse_runs(), vdd, start_s=burst_start(), ui_s=FULL_UI_S)
    lines += [".control", "save " + " ".join(VECTORS)] + run_lines(name, end + 1.5e-9, VECTORS)
    return "\n".join(lines + ["quit", ".endc"])


# sweep and the logic

def burst_code(fit, trim_code=TRIM_BEFORE, target_hz=TARGET_HZ):
    """Coarse code at which a fitted oscillator runs nearest target_hz at trim_code."""
    hz = oscillator.frequency_hz(fit, np.arange(COARSE_TOP + 1), trim_code)
    if not np.all(np.isfinite(hz) & (hz > 0)):
        raise BurstError(f"the fit {fit} gives no frequency at some coarse code")
    return int(np.argmin(np.abs(np.log(hz / target_hz))))


def stored_equivalent(lines):
    """Coarse step in trim codes that the logic stored in BAND [3:0], which must match the sequencer's own."""
    status = [logic.fields(line) for line in logic.lines_of(logic.check_lines(lines, "the calibration"), "status")]
    bands = [values for values in status if "band" in values]
    sequencers = [values for values in status if "equivalent" in values]
    if len(bands) != 1 or len(sequencers) != 1:
        raise BurstError(f"the calibration printed {len(bands)} BAND readings and {len(sequencers)} sequencer lines, "
                         "not one of each")
    band = logic.integer(bands[0], "band")
    equivalent = band & 0xF
    own = logic.integer(sequencers[0], "equivalent")
    if equivalent != own or not 1 <= equivalent <= EQUIVALENT_LIMIT:
        raise BurstError(f"BAND 0x{band:04x} holds a coarse step of {equivalent} trim codes, the sequencer {own}")
    return equivalent


def step_runs(codes, trim_code, vdd, temp=None):
    """Runs of the oscillators at the logic's codes, one coarse code up and one trim code up, and of A at trim_code."""
    trims = {"rep": codes["trim_r"], "a": codes["trim_a"], "b": codes["trim_b"]}
    if codes["coarse"] >= COARSE_TOP or max(trims.values()) >= TRIM_TOP:
        raise BurstError(f"the logic's codes {codes} leave no step up to measure")
    raised = {name: value + 1 for name, value in trims.items()}
    settings = {"step_base": (codes["coarse"], trims), "step_coarse": (codes["coarse"] + 1, trims),
                "step_trim": (codes["coarse"], raised)}
    runs = [trim.Run(name, code, dict(values), STEP_STOP_S, vdd, temp) for name, (code, values) in settings.items()]
    held = {"rep": REPLICA_TRIM, "a": TRIM_BEFORE, "b": TRIM_BEFORE}
    return runs + [trim.Run(CHECK_RUN, trim_code, held, CHECK_STOP_S, vdd, temp)]


def place_stage(state, folder):
    """Called by ngspice through shell: fit, the logic's calibration on it, the trim burst's code and the step runs.

    The coarse step starts from the codes that the logic calibrated, where A
    and B run at 625 MHz. In the lane a step comes with trim_r at the edge of
    its band, where drift has brought the oscillators back to 625 MHz; at the
    corner those codes would run them 6 trim codes fast.
    """
    folder = Path(folder)
    fits, _, _ = trim.fit_all(state, folder)
    trim.check_fit_range(fits)
    params = oscillator.logic_parameters(fits)
    (folder / "model_params.txt").write_text(oscillator.plusarg_text(params))
    result = logic.calibrate(params, folder / "logic")
    equivalent = stored_equivalent((folder / "logic" / "calibrate.log").read_text().splitlines())
    codes = {name: int(result[name]) for name in ("coarse", "trim_r", "trim_a", "trim_b")}
    flags = {name: bool(result[name]) for name in ("cal_done", "cal_timeout", "trim_limit")}
    log(f"burst stage place: the logic on the fit stored coarse {codes['coarse']}, trim_r {codes['trim_r']}, "
        f"trim_a {codes['trim_a']}, trim_b {codes['trim_b']} and a coarse step of {equivalent} trim codes; "
        + ", ".join(f"{name} {int(value)}" for name, value in flags.items()))
    if not flags["cal_done"]:
        raise BurstError("the logic did not calibrate on the fit")

    # code of the trim burst
    trim_code = burst_code(fits["a"])
    predicted = float(oscillator.frequency_hz(fits["a"], trim_code, TRIM_BEFORE))
    log(f"burst stage place: A at trim {TRIM_BEFORE} runs nearest 625 MHz at coarse code {trim_code} by its fit "
        f"({predicted / 1e6:.2f} MHz), so the trim step runs there"
        + ("" if trim_code == codes["coarse"] else
           f", and the coarse step from the logic's code {codes['coarse']} and trims"))

    first = trim.runs_of(state, "locate")[0]
    runs = step_runs(codes, trim_code, first.vdd, first.temp)
    state["runs"] += runs
    state["burst"] = {"codes": codes, "equivalent": equivalent, "flags": flags, "trim_code": trim_code,
                      "predicted_hz": predicted}
    return [line for run in runs for line in trim.run_commands(run)]


def sweep(vdd, header, netlist, folder):
    """Locating and span runs, the place stage and the step runs in one ngspice process; the state they leave."""
    folder.mkdir(parents=True, exist_ok=True)
    state = {"runs": trim.locate_runs(vdd), "done": []}
    trim.save_state(folder, trim.stored(state))
    commands = trim.control_start()
    for run in state["runs"]:
        commands += trim.run_commands(run)
    commands += trim.stage_call("plan", folder) + trim.stage_call(PLACE_STAGE, folder, Path(__file__))
    usage = trim.run_deck(folder, SWEEP, header, netlist, trim.circuit(vdd), commands + ["quit"])

    # repeat what the stages said inside ngspice
    # Progress lines of ngspice may run into them, so each is cut at its start.
    for line in (folder / f"{SWEEP}.log").read_text(errors="replace").splitlines():
        starts = [line.find(mark) for mark in ("trim stage", "  fit ", "burst stage") if mark in line]
        if starts:
            log(line[min(starts):])

    state = trim.load_state(folder)
    if state["done"] != STAGES or "burst" not in state:
        raise BurstError(f"stages done: {state['done']}, expected {STAGES}")
    return state, usage


def oscillator_frequency(table, probe, vdd, periods, window):
    """Mean frequency of one clock while it is held open, from SETTLE_START_S into its window, over at least periods periods."""
    start, stop = window
    keep = (table["time"] > start + SETTLE_START_S) & (table["time"] <= stop)
    return measure.frequency(table["time"][keep], table[probe][keep], vdd / 2, min_periods=periods)


def step_frequencies(folder, vdd):
    """Frequency of each oscillator in each step run, and of A in the check run."""
    probes = list(trim.PROBES.values())
    found = {}
    windows = trim.held_windows(trim.Run("step", 0, {}, STEP_STOP_S, vdd))
    for name in STEP_CASES:
        table = ngspice.read_table(Path(folder) / f"{name}.txt", probes)
        found[name] = {oscillator_name: oscillator_frequency(table, probe, vdd, STEP_PERIODS, windows[oscillator_name])
                       for oscillator_name, probe in trim.PROBES.items()}
    table = ngspice.read_table(Path(folder) / f"{CHECK_RUN}.txt", probes)
    window = trim.held_windows(trim.Run(CHECK_RUN, 0, {}, CHECK_STOP_S, vdd))["a"]
    found[CHECK_RUN] = {"a": oscillator_frequency(table, trim.PROBES["a"], vdd, CHECK_PERIODS, window)}
    return found


def transistor_steps(found):
    """Coarse step and trim step (Hz) of each oscillator at the logic's codes, their ratio and its equivalent."""
    steps = {}
    for name in trim.NAMES:
        base = found["step_base"][name]
        coarse_step = found["step_coarse"][name] - base
        trim_step = found["step_trim"][name] - base
        equivalent = move_back_equivalent(coarse_step, trim_step)
        steps[name] = {"base_hz": base, "coarse_hz": coarse_step, "trim_hz": trim_step,
                       "ratio": coarse_step / trim_step, "equivalent": equivalent}
    return steps


def placement_errors(found):
    """Error (%) of A at the logic's codes and at the trim burst's code, each refused beyond its limit."""
    trimmed = 100 * (found["step_base"]["a"] / TARGET_HZ - 1)
    placed = 100 * (found[CHECK_RUN]["a"] / TARGET_HZ - 1)
    for what, error, limit in (("the logic's codes", trimmed, TRIMMED_LIMIT_PCT),
                               ("the trim burst's code", placed, PLACED_LIMIT_PCT)):
        if not (math.isfinite(error) and abs(error) <= limit):
            raise BurstError(f"A runs {error:+.3f} % from 625 MHz at {what} on transistors, beyond {limit} %")
    return trimmed, placed


# bench

def log(text):
    print(text, flush=True)


def simulate(name, body, folder, outputs):
    """Run one deck in its own folder, its earlier outputs cleared first, and return its usage."""
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    usage = {}
    text = ngspice.run(name, body, folder=folder, size_gb=RUN_GB, usage=usage)
    log(f"{name}: ngspice {usage['cpu_s']:.0f} CPU s, {usage['wall_s']:.0f} s, {usage['peak_gb']:.2f} GB")
    return text, usage


def side_by_side(runs):
    """Run decks (name -> body, folder, outputs) at once through the run slots and return each one's usage.

    Every run goes on to its end, and then any that failed fails them all.
    """
    with futures.ThreadPoolExecutor(max_workers=len(runs)) as pool:
        jobs = {name: pool.submit(simulate, name, *run) for name, run in runs.items()}
    usages, errors = {}, []
    for name, job in jobs.items():
        try:
            usages[name] = job.result()[1]
        except Exception as error:  # each failed run is named before the bench stops
            errors.append(f"{name}: {type(error).__name__}: {error}")
    if errors:
        raise BurstError("; ".join(errors))
    return usages


def bursts(vdd):
    """State of the place stage, the step runs' frequencies, the waves and clock edges of every case, and each run's usage."""
    header, netlist, root = ngspice.corner_files()
    folder = root / "burst"
    state, usage = sweep(vdd, header, netlist, folder)
    usages = {SWEEP: usage}
    placed = state["burst"]
    found = step_frequencies(folder, vdd)
    placement_errors(found)

    # every burst at once, the longest first, each from its own reading of the models
    runs = {name: (coarse_deck(placed["codes"], placed["equivalent"], name, vdd), root / f"burst_{name}",
                   [f"{name}.txt"]) for name in COARSE_CASES}
    runs["trim"] = (trim_deck(placed["trim_code"], vdd), root / "burst_trim", [f"{name}.txt" for name in CASES])
    usages.update(side_by_side(runs))

    results = {}
    for run, names in [("trim", list(CASES))] + [(name, [name]) for name in COARSE_CASES]:
        for name in names:
            table = ngspice.read_table(root / f"burst_{run}" / f"{name}.txt", NAMES)
            edges = {clock: measure.signed_crossings(table["time"], table[clock], vdd / 2)[0] for clock in CLOCKS}
            results[name] = (table, edges)
    return placed, found, results, usages


def trim_figures(results):
    at = step_time()
    figures = {}
    for clock in CLOCKS:
        held, stepped, settled = (results[case][1][clock] for case in ("held", "stepped", "settled"))
        before = edge_shift(held, stepped, 0.0, at)
        figures[clock] = (edge_shift(held, stepped, at), edge_shift(settled, stepped, at), before)
        log(f"{clock}: {held.size} edges, shift after the step {figures[clock][0] * 1e12:.1f} ps against trim {TRIM_BEFORE}, "
            f"{figures[clock][1] * 1e12:.1f} ps against trim {TRIM_AFTER} throughout, {before * 1e12:.2f} ps before it")

    # bias disturbance at the step
    table = results["stepped"][0]
    window = (table["time"] > at - 0.5e-9) & (table["time"] < at + 3e-9)
    for line in ("vbn_a", "vbp_a"):
        quiet = table[line][(table["time"] > at - 3e-9) & (table["time"] < at - 0.5e-9)]
        log(f"{line}: {1000 * np.ptp(table[line][window]):.2f} mV peak to peak around the step, "
            f"{1000 * np.ptp(quiet):.2f} mV just before it")
    return max(figures[clock][0] for clock in figures), max(figures[clock][1] for clock in figures)


def coarse_figures(placed, found, results):
    at = coarse_step_time()
    codes, equivalent = placed["codes"], int(placed["equivalent"])
    steps = transistor_steps(found)
    for name, label in (("a", "A"), ("b", "B"), ("rep", "the replica")):
        step = steps[name]
        log(f"coarse step on transistors: {label} at {step['base_hz'] / 1e6:.2f} MHz, one coarse code "
            f"{100 * step['coarse_hz'] / step['base_hz']:+.3f} %, one trim code {100 * step['trim_hz'] / step['base_hz']:+.3f} %, "
            f"{step['ratio']:.2f} trim codes a coarse step, so {step['equivalent']} rounded")
    log(f"coarse step: the logic moves the trims back {equivalent} codes, A's transistor ratio gives {steps['a']['equivalent']}")
    log(f"coarse step at {at * 1e9:.2f} ns, bit {(at - burst_start()) / FULL_UI_S:.1f} of the burst at 625 Mb/s, "
        f"{sum(coarse_runs())} bits")

    shifts = {}
    held = results["coarse_held"]
    _, end = runs_pwl(coarse_runs(), 0.0, start_s=burst_start(), ui_s=FULL_UI_S)
    bins = int(SETTLE_S // PROFILE_BIN_S)
    for name, direction in COARSE_CASES.items():
        if not direction:
            continue
        code, trim_a = coarse_codes(codes["coarse"], codes["trim_a"], equivalent, direction)
        _, trim_b = coarse_codes(codes["coarse"], codes["trim_b"], equivalent, direction)
        for clock in CLOCKS:
            reference, stepped = edges_before(held[1][clock], results[name][1][clock], end)
            before = edge_shift(reference, stepped, 0.0, at)
            shifts[name, clock] = edge_shift(reference, stepped, at)
            profile = shift_profile(reference, stepped, at, PROFILE_BIN_S, bins)
            log(f"{name} (code {codes['coarse']} to {code}, trim_a {codes['trim_a']} to {trim_a}, trim_b {codes['trim_b']} "
                f"to {trim_b}) {clock}: {reference.size} edges, "
                f"shift after the step {shifts[name, clock] * 1e12:.1f} ps, {before * 1e12:.2f} ps before it; "
                f"by {PROFILE_BIN_S * 1e9:.0f} ns windows " + " ".join(f"{value * 1e12:.1f}" for value in profile) + " ps")

        # bias lines over the settling
        table = results[name][0]
        for line in BIAS_LINES:
            after, before, change = bias_excursion(table["time"], table[line], at, 20e-9)
            log(f"{name} {line}: {1000 * after:.2f} mV peak to peak after the step, {1000 * before:.2f} mV before it, "
                f"settled {1000 * change:+.3f} mV")
    return max(shifts.values()), steps


def main():
    if sys.argv[1:2] == ["stage"]:
        if len(sys.argv) != 4 or sys.argv[2] != PLACE_STAGE:
            raise BurstError(f"usage: trim_step_burst.py stage {PLACE_STAGE} FOLDER, not {sys.argv[1:]}")
        return trim.run_stage(PLACE_STAGE, sys.argv[3], place_stage)

    started = time.monotonic()
    vdd = ngspice.corner_vdd()
    log(f"trim_step_burst: trim_a {TRIM_BEFORE} to {TRIM_AFTER} at {step_time() * 1e9:.2f} ns, {sum(RUNS)} bits at 1.25 Gb/s; "
        f"coarse step {COARSE_STEP_DELAY_S * 1e9:.1f} ns after idle fell, {sum(coarse_runs())} bits at 625 Mb/s")
    placed, found, results, usages = bursts(vdd)
    trimmed, placed_error = placement_errors(found)

    shift, lag = trim_figures(results)
    coarse_shift, steps = coarse_figures(placed, found, results)
    codes = placed["codes"]
    print(f"trim_step_shift_ps = {shift * 1e12:.2f}")
    print(f"trim_step_shift_ui = {shift / UI_S:.4f}")
    # how far the stepped burst still is from one run at the new trim throughout, as the bias settles
    print(f"trim_step_lag_ps = {lag * 1e12:.2f}")
    print(f"trim_step_coarse_code = {int(placed['trim_code'])}")
    print(f"trim_step_a_error_pct = {placed_error:.3f}")
    print(f"coarse_step_shift_ps = {coarse_shift * 1e12:.2f}")
    print(f"coarse_step_shift_ui = {coarse_shift / FULL_UI_S:.4f}")
    print(f"coarse_step_code = {codes['coarse']}")
    print(f"coarse_step_trim_a = {codes['trim_a']}")
    print(f"coarse_step_trim_b = {codes['trim_b']}")
    print(f"coarse_step_a_error_pct = {trimmed:.3f}")
    # the logic's move-back, applied, beside the one that A's own steps give on transistors
    print(f"coarse_step_equivalent = {int(placed['equivalent'])}")
    print(f"coarse_step_equivalent_transistor = {steps['a']['equivalent']}")
    print(f"coarse_step_ratio_transistor = {steps['a']['ratio']:.3f}")
    print(f"ngspice_cpu_s = {sum(usage['cpu_s'] for usage in usages.values()):.0f}")
    print(f"bench_cpu_s = {trim.cpu_seconds():.0f}")
    print(f"bench_seconds = {time.monotonic() - started:.0f}")
    if not (math.isfinite(shift) and math.isfinite(coarse_shift)):
        raise BurstError("no shift measured")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, BurstError, measure.MeasureError, trim.TrimError, logic.LogicError,
            oscillator.FitError) as error:
        print(f"trim_step_burst failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
