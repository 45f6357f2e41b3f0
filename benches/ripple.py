#!/usr/bin/env python3
"""Supply ripple and step bench"""

import argparse
import concurrent.futures as futures
import csv
import math
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
# Put the root first even when PYTHONPATH holds it, because benches/model.py
# would otherwise hide the model package.
sys.path.insert(0, str(ROOT))

from benches import far_end, lane  # noqa: E402
from model import measure  # noqa: E402
from spice import ngspice  # noqa: E402
from spice.deck import SOLVER, reference_sources  # noqa: E402

BIT_RATE = 1.25e9
UI = 1.0 / BIT_RATE
OSC_HZ = 625e6

RUN_LENGTH = 7
PERIOD_BITS = [1] * RUN_LENGTH + [0] * RUN_LENGTH
PREAMBLE_BITS = 4
# The first bit starts 6 UI after time zero, so every run of ones starts on a
# multiple of 45 degrees of the ripple. A run of seven is an odd number of bits
# and the ripple period is 16 bits, so every run of zeros starts 22.5 degrees later.
IDLE_BITS = 6
FREEZE_LEAD_BITS = 4
# The front end delays the data by about 1.14 ns at slow, so the last run-ending
# transition reaches the samplers within the 1.8 ns that the run keeps after
# the start of the closing bit.
TAIL_S = 1.0e-9

RIPPLE_HZ = 78.125e6
RIPPLE_VPP = 0.06
PHASES = 8
RIPPLE_PERIODS = 8
# The bias lines take a pattern period to settle once the ripple starts at slow,
# so the first period of the rippled run is not measured.
RIPPLE_WARM_PERIODS = 1

# Eight output buffers switching together draw their edge current through the
# package inductance, so the rail falls 90 mV within the buffers' edge and
# recovers as the package recharges the on-die decoupling.
STEP_V = 0.09
STEP_FALL_S = 0.5e-9
STEP_TAU_S = 1.5e-9
STEP_POINTS_PER_TAU = 4
STEP_TAUS = 6

# Droop start in UI from the first bit of each pattern period of the quiet run,
# None where the period stays clean. Sweeps of the droop's place at tt and slow
# found the largest shift 0.5 to 1 UI after the far-end start of a run, within
# 3 % of it from 0 to 2 UI, so one droop starts 0.5 UI into a run of ones and
# one 0.5 UI into a run of zeros. The bias lines take about 20 ns to recover
# from a droop, so the droops are 28 UI apart and the references come first.
STEP_PLAN = (None, None, 0.5, None, 7.5)
REFERENCE_PERIODS = {"one": 1, "zero": 0}
CHECK_RUN = (3, "zero")

SAVED = {"dd": "v(dd)", "ck": "v(ck)", "ckb": "v(ckb)"}

# The replica oscillator and count_divider leave the deck as they leave the
# lane decks, with the same stand-ins.
STAND_INS = lane.stand_ins()


class RippleError(ValueError):
    pass


@dataclass(frozen=True)
class Run:
    first: int          # index of the run's first bit
    polarity: str       # "one" or "zero"
    start_s: float      # far-end start of the first bit
    timing_s: float     # run-ending transition at D less the sampling clock edge


def log(text):
    print(text, flush=True)


def child_cpu_s():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


# stimulus

def pattern(periods):
    """Preamble, whole periods of seven ones and seven zeros, and one closing bit."""
    if isinstance(periods, bool) or not isinstance(periods, int) or periods < 1:
        raise RippleError(f"period count must be a whole number >= 1, not {periods!r}")
    return far_end.preamble(PREAMBLE_BITS) + PERIOD_BITS * periods + [1]


def first_bit_s():
    return IDLE_BITS * UI


def period_start_s(period):
    return first_bit_s() + (PREAMBLE_BITS + period * len(PERIOD_BITS)) * UI


def droop_points(start_s, vdd):
    """Supply corners of one droop: a linear fall, then an exponential recovery."""
    points = [(start_s, vdd), (start_s + STEP_FALL_S, vdd - STEP_V)]
    bottom = start_s + STEP_FALL_S
    for index in range(1, STEP_POINTS_PER_TAU * STEP_TAUS + 1):
        elapsed = index * STEP_TAU_S / STEP_POINTS_PER_TAU
        points.append((bottom + elapsed, vdd - STEP_V * math.exp(-elapsed / STEP_TAU_S)))
    points.append((bottom + (STEP_TAUS + 1) * STEP_TAU_S, vdd))
    return points


def droop_starts(plan=STEP_PLAN):
    return [period_start_s(period) + offset * UI
            for period, offset in enumerate(plan) if offset is not None]


def step_supply(vdd, starts):
    """PWL text of the rail with a droop at each start, which must not overlap."""
    points = [(0.0, vdd)]
    for start in sorted(starts):
        corners = droop_points(start, vdd)
        if start <= points[-1][0]:
            raise RippleError(f"droop at {start * 1e9:.3f} ns overlaps the one before")
        points += corners
    return "pwl(" + " ".join(f"{time * 1e12:.3f}p {level:.6f}" for time, level in points) + ")"


def ripple_supply(vdd):
    """Sine on the rail, at zero phase when the run starts, so the operating point sits at vdd."""
    return f"sin({vdd} {RIPPLE_VPP / 2} {RIPPLE_HZ} 0 0 0)"


def lane_deck(found, vdd, supply, bits):
    """The lane's clock and data path on supply, static pins tied to its rails so that a high input rides it."""
    levels = lane.code_levels(lane.MODES["half"], found)
    ties = {"vss": "0", **{pin: "vdd" if value else "0" for pin, value in levels.items()}}
    ports, body = lane.lane_lines()
    text, timed = far_end.pwl(BIT_RATE, bits, first_bit_s())
    release = first_bit_s() - FREEZE_LEAD_BITS * UI
    stop = timed[-1][0] + UI + TAIL_S
    # Tie the static pins in the instance lines, not through 0 V sources to the
    # rails. With those sources KLU failed every stepping method of the operating
    # point and fell back to a slow transient ramp. Tied, it converges in one
    # dynamic gmin stepping at tt, slow and fast.
    return "\n".join([
        SOLVER,
        f"v_vdd vdd 0 {supply}",
        reference_sources(("iref_dac", "iref_amp")),
        f"v_freeze freeze_source 0 pwl(0 {vdd} {release:.4e} {vdd} {release + 100e-12:.4e} 0)",
        f"r_freeze freeze_source freeze {lane.FREEZE_RESISTANCE:g}",
        f"cw_freeze freeze 0 {lane.FREEZE_WIRE} $ from the logic",
        f"v_far_p source_p 0 {text.positive}",
        f"v_far_n source_n 0 {text.negative}",
        f"r_far_p source_p inp {far_end.SOURCE_RESISTANCE}",
        f"r_far_n source_n inn {far_end.SOURCE_RESISTANCE}",
        *lane.measured_path(ports, body, ties),
        *STAND_INS,
        f".tran 10p {stop:.4e} 0 10p",
    ])


# measurement

def read_waves(path):
    return ngspice.read_table(path, list(SAVED))


def run_timings(table, bits, level, ui=UI, start_s=None):
    """Clock-to-data timing of the 7th bit of every run of seven, at the sampler pins.

    bits start at start_s at the far end, one every ui. Both samplers count,
    so a clock edge is a rising edge of ck or of ckb.
    """
    start_s = first_bit_s() if start_s is None else start_s
    bits = np.asarray(bits)
    far_times = start_s + ui * np.arange(bits.size)
    changes = np.nonzero(np.diff(np.concatenate([[0], bits])))[0]

    time = table["time"]
    data = measure.crossings(time, table["dd"], level, "both")
    clock = np.sort(np.concatenate([measure.crossings(time, table["ck"], level, "rise"),
                                    measure.crossings(time, table["ckb"], level, "rise")]))
    delay = measure.path_delay(data, far_times[changes])
    none = {"one": 0.0, "zero": 0.0}
    margins = measure.run_margins(data, clock, bits, far_times + delay, ui, none, none,
                                  run_length=RUN_LENGTH)
    runs = []
    for entry in margins.runs:
        first = entry.bit - RUN_LENGTH + 1
        runs.append(Run(first, entry.polarity, float(far_times[first]),
                        float(entry.window_end - entry.clock)))
    return runs


def period_of(run):
    offset = run.first - PREAMBLE_BITS
    if offset < 0:
        raise RippleError(f"run at bit {run.first} starts inside the preamble")
    return offset // len(PERIOD_BITS)


def by_period(runs):
    """Runs keyed by (pattern period, polarity)."""
    table = {}
    for run in runs:
        key = (period_of(run), run.polarity)
        if key in table:
            raise RippleError(f"two runs of {key[1]}s in pattern period {key[0]}")
        table[key] = run
    return table


def ripple_phase_deg(time_s, hz=RIPPLE_HZ):
    """Phase of the ripple sine at time_s, 0 to 360 degrees."""
    return (time_s * hz % 1.0) * 360.0


def phase_bin(phase_deg, phases=PHASES):
    """Bin of a run's ripple phase. Runs of ones start on a bin and runs of zeros halfway."""
    half_steps = phase_deg / (180.0 / phases)
    nearest = round(half_steps)
    if abs(half_steps - nearest) > 1e-3:
        raise RippleError(f"ripple phase {phase_deg:.4f} degrees is off the grid of the sweep")
    return (nearest // 2) % phases


def worst(values):
    """The signed value of largest magnitude; the first of equal magnitudes."""
    values = list(values)
    if not values:
        raise RippleError("no values to pick from")
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RippleError(f"value {value!r} is not a finite number")
    return max(values, key=abs)


def reference_for(period, polarity, reference):
    """The quiet run's match for a run: its own period up to the steady reference, then that one."""
    if polarity not in REFERENCE_PERIODS:
        raise RippleError(f"unknown polarity {polarity!r}")
    key = (min(period, REFERENCE_PERIODS[polarity]), polarity)
    if key not in reference:
        raise RippleError(f"no reference run for {polarity}s in period {key[0]}")
    return reference[key]


def ripple_shifts(rippled, reference, ui=UI, warm=RIPPLE_WARM_PERIODS):
    """Shift (UI) of each rippled run after the warm periods against its quiet match."""
    rows = []
    for (period, polarity), run in sorted(rippled.items()):
        if period < warm:
            continue
        match = reference_for(period, polarity, reference)
        phase = ripple_phase_deg(run.start_s)
        rows.append({"bin": phase_bin(phase), "phase_deg": phase, "polarity": polarity,
                     "period": period, "shift_ui": (run.timing_s - match.timing_s) / ui,
                     "timing_ps": run.timing_s * 1e12, "reference_ps": match.timing_s * 1e12})
    return rows


def phase_table(rows, phases=PHASES):
    """Worst shift of each phase bin; every bin must hold a run of each polarity."""
    table = []
    for index in range(phases):
        entries = [row for row in rows if row["bin"] == index]
        polarities = sorted({row["polarity"] for row in entries})
        if polarities != ["one", "zero"]:
            raise RippleError(f"phase {index} holds runs of {polarities}, not both polarities")
        table.append(worst(row["shift_ui"] for row in entries))
    return table


def step_shifts(quiet, starts, ui=UI):
    """Shift (UI) of every run of the quiet run that sees a droop, with the droop's place."""
    rows = []
    for (period, polarity), run in sorted(quiet.items()):
        if period <= REFERENCE_PERIODS[polarity]:
            continue
        match = reference_for(period, polarity, quiet)
        # a droop counts from a period ahead of the run to the run-ending transition at D
        places = [(start - run.start_s) / ui for start in starts]
        near = [place for place in places if -2 * RUN_LENGTH <= place <= RUN_LENGTH + 2]
        rows.append({"period": period, "polarity": polarity,
                     "place_ui": min(near, key=abs) if near else None,
                     "shift_ui": (run.timing_s - match.timing_s) / ui})
    return rows


def largest_step(rows):
    """The row of largest shift magnitude, which must be on a run that a droop reached."""
    rows = list(rows)
    if not rows:
        raise RippleError("no runs after the reference")
    top = max(rows, key=lambda row: abs(row["shift_ui"]))
    if top["place_ui"] is None:
        raise RippleError(f"the largest step shift, {top['shift_ui']:+.4f} UI, is on a run that "
                          "no droop reached")
    return top


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["phase_deg", "polarity", "shift_ui", "timing_ps", "reference_ps"])
        for row in sorted(rows, key=lambda row: row["phase_deg"]):
            writer.writerow([f"{row['phase_deg']:.1f}", row["polarity"], f"{row['shift_ui']:.5f}",
                             f"{row['timing_ps']:.2f}", f"{row['reference_ps']:.2f}"])


# bench

def get_codes(vdd, folder, log=log):
    """Oscillator codes that the logic finds on the oscillators fitted at the corner, as the lane gets them."""
    from benches import model

    sweep = model.oscillator_sweep(vdd, "half", log)
    found, _ = model.calibrate(sweep, folder)
    return found


def simulate(name, found, vdd, supply, bits):
    _, _, root = ngspice.corner_files()
    folder = root / name
    table_path = folder / "waves.txt"
    control = ngspice.control_block(table_path.name, list(SAVED.values()))
    log(f"{name}: {len(bits)} bits")
    usage = {}
    ngspice.run(name, lane_deck(found, vdd, supply, bits) + "\n" + control, folder=folder,
                size_gb=ngspice.LANE_GB, usage=usage)
    log(f"{name}: ngspice {usage['cpu_s']:.0f} CPU s, {usage['wall_s']:.0f} s")
    return read_waves(table_path), usage["cpu_s"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--codes", type=lane.parse_codes,
                        help="coarse,trim_r,trim_a,trim_b in place of the model stage")
    args = parser.parse_args()
    vdd = ngspice.corner_vdd()
    _, _, root = ngspice.corner_files()

    log("oscillator codes by the logic on the fitted oscillators")
    found = args.codes or get_codes(vdd, root / "logic")
    lane.code_levels(lane.MODES["half"], found)
    codes_cpu = child_cpu_s()
    log(f"codes: coarse {found['coarse']}, trim_r {found['trim_r']}, trim_a {found['trim_a']}, "
        f"trim_b {found['trim_b']}, {codes_cpu:.0f} CPU s")

    # quiet run with droops, and rippled run, one ngspice thread each
    starts = droop_starts()
    jobs = {"quiet": (step_supply(vdd, starts), pattern(len(STEP_PLAN))),
            "ripple": (ripple_supply(vdd), pattern(RIPPLE_WARM_PERIODS + RIPPLE_PERIODS))}
    with futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = dict(zip(jobs, pool.map(lambda name: simulate(name, found, vdd, *jobs[name]), jobs)))
    tables = {name: table for name, (table, _) in runs.items()}
    log(f"lane runs done, {child_cpu_s():.0f} CPU s in all")

    level = vdd / 2
    quiet = by_period(run_timings(tables["quiet"], jobs["quiet"][1], level))
    rippled = by_period(run_timings(tables["ripple"], jobs["ripple"][1], level))

    # ripple against the quiet reference
    rows = ripple_shifts(rippled, quiet)
    per_phase = phase_table(rows)
    write_csv(root / "ripple_shift.csv", rows)
    for index, value in enumerate(per_phase):
        print(f"shift_phase{index}_ui = {value:.4f}")
    print(f"shift_ui = {abs(worst(per_phase)):.4f}")

    # droops against the same reference
    steps = step_shifts(quiet, starts)
    for row in steps:
        place = "none" if row["place_ui"] is None else f"{row['place_ui']:+.1f} UI"
        log(f"  droop at {place} from a run of {row['polarity']}s: {row['shift_ui']:+.4f} UI")
    worst_step = largest_step(steps)
    print(f"step_shift_ui = {abs(worst_step['shift_ui']):.4f}")
    print(f"step_place_ui = {worst_step['place_ui']:.1f}")

    # clean run between droops against the reference
    check = quiet[CHECK_RUN]
    reference = reference_for(*CHECK_RUN, quiet)
    print(f"quiet_spread_ui = {abs(check.timing_s - reference.timing_s) / UI:.4f}")
    for polarity in ("one", "zero"):
        timing = reference_for(len(STEP_PLAN), polarity, quiet).timing_s
        print(f"reference_{polarity}_ps = {timing * 1e12:.2f}")
    print(f"coarse_code = {found['coarse']}")
    print(f"trim_r_code = {found['trim_r']}")
    print(f"trim_a_code = {found['trim_a']}")
    print(f"trim_b_code = {found['trim_b']}")
    print(f"cpu_codes_s = {codes_cpu:.1f}")
    for name, (_, seconds) in runs.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"ripple_cpu_s = {child_cpu_s():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError, RippleError, ValueError) as error:
        print(f"ripple bench failed: {error}", file=sys.stderr)
        sys.exit(1)
