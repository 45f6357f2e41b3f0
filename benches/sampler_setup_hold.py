#!/usr/bin/env python3
"""Sampler setup and hold"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
# Put the root first even when PYTHONPATH holds it, because benches/model.py
# would otherwise hide the model package.
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402
from spice import ngspice  # noqa: E402

DECK = Path(__file__).with_suffix(".sp")
CASES = ("setup_one", "setup_zero", "hold_one", "hold_zero")
CAPTURED = {"setup_one": 1, "setup_zero": 0, "hold_one": 1, "hold_zero": 0}
WAVES = ["ck"] + [f"d{k}" for k in range(1, 5)] + [f"q{k}" for k in range(1, 5)]

# Clock and data timing at the sources (s). Each test takes a slot of two
# clock periods: a reset edge that captures the opposite value from settled
# data, then the test edge.
PERIOD = 1.6e-9
FIRST_EDGE = 0.4e-9
EDGE = 60e-12
HOLD_LEAD = 800e-12
RETURN = 1.0e-9
TAIL = 0.3e-9
STEP = 2e-12
MAX_STEP = 4e-12

# q is read this long after the test edge at the pins, and each test is
# judged DECIDE after its source test edge, before the next slot's data may
# move.
SETTLE = 1.1e-9
DECIDE = 1.9e-9

# Source offsets (s). Setup moves the arriving data edge ahead of the test
# clock edge, hold moves the edge that leaves the captured value after it.
# The clock reaches the pins about 200 ps after its data.
BRACKET = {"setup_one": (-700e-12, 700e-12), "setup_zero": (-700e-12, 700e-12),
           "hold_one": (-500e-12, 900e-12), "hold_zero": (-500e-12, 900e-12)}
REFERENCE = {case: high for case, (_, high) in BRACKET.items()}
STEPS = 11

# The lane benches judge their margins against a narrower search. Each
# bracket spans -100 to +400 ps of setup or -300 to +200 ps of hold at the
# pins, and is halved 7 times to 4 ps.
APERTURE_BRACKETS = {"setup_one": (-325e-12, 175e-12), "setup_zero": (-325e-12, 175e-12),
                     "hold_one": (-100e-12, 400e-12), "hold_zero": (-100e-12, 400e-12)}
APERTURE_STEPS = 7

APERTURE_LIMIT_PS = 120.0
CQ_GROWTH = 0.10

STATE = "bisection.json"
COMMANDS = "next.cmd"
TABLE = "waves.txt"


class BracketError(ValueError):
    pass


# bisection

class Bisection:
    """Brackets halved together, one test point a bracket a step, where low fails and high passes.

    The tests come in order: both ends, then the middles. next_points gives
    the points of the next test and record takes its pass flags, so a
    simulation can run the tests one after another.
    """

    def __init__(self, brackets, steps, lows=None, highs=None, tested=0):
        if isinstance(steps, bool) or not isinstance(steps, int) or not 1 <= steps <= 40:
            raise ValueError(f"step count {steps!r} out of range")
        brackets = [(float(low), float(high)) for low, high in brackets]
        if not brackets or any(not math.isfinite(low + high) for low, high in brackets):
            raise BracketError("missing or invalid bracket")
        if any(not low < high for low, high in brackets):
            raise BracketError("bracket with low not below high")
        self.brackets = brackets
        self.steps = steps
        self.lows = list(lows) if lows is not None else [low for low, _ in brackets]
        self.highs = list(highs) if highs is not None else [high for _, high in brackets]
        self.tested = tested

    @property
    def tests(self):
        return self.steps + 2

    @property
    def done(self):
        return self.tested >= self.tests

    def next_points(self):
        if self.done:
            raise BracketError("every test has been run")
        if self.tested == 0:
            return list(self.lows)
        if self.tested == 1:
            return list(self.highs)
        return [(low + high) / 2 for low, high in zip(self.lows, self.highs)]

    def record(self, results):
        points = self.next_points()
        results = [bool(flag) for flag in results]
        if len(results) != len(points):
            raise BracketError(f"probe gave {len(results)} results for {len(points)} points")

        # check both ends, then halve
        if self.tested < 2:
            name, expected = ("low", False) if self.tested == 0 else ("high", True)
            for index, passed in enumerate(results):
                if passed != expected:
                    raise BracketError(f"bracket {index}: the {name} end "
                                       f"{'fails' if expected else 'passes'}")
        else:
            for index, (point, passed) in enumerate(zip(points, results)):
                if passed:
                    self.highs[index] = point
                else:
                    self.lows[index] = point
        self.tested += 1

    def stored(self):
        return {"brackets": self.brackets, "steps": self.steps, "lows": self.lows,
                "highs": self.highs, "tested": self.tested}


def bisect_many(probe, brackets, steps):
    """Smallest passing point of each (low, high) bracket, where low fails and high passes.

    probe takes a list of points and returns one pass flag for each. All
    brackets are halved together, so each step costs one probe call.
    """
    bisection = Bisection(brackets, steps)
    while not bisection.done:
        bisection.record(list(probe(bisection.next_points())))
    return list(bisection.highs)


# sources

def slot_edges(index):
    """Source times (s) of the reset and test clock edges of test slot index."""
    test = FIRST_EDGE + (2 * index + 2) * PERIOD
    return test - PERIOD, test


def data_points(case, offsets, vdd):
    """PWL corners of one case's data source over its test slots.

    Before each test edge the data sits at the reset value, the opposite of
    the captured one. A setup test sets the captured value at the offset
    ahead of the edge and goes back RETURN after it. A hold test sets it
    HOLD_LEAD ahead and leaves it at the offset after the edge.
    """
    if case not in CAPTURED:
        raise ValueError(f"unknown case {case!r}")
    value = CAPTURED[case]
    reset = vdd * (1 - value)
    kept = vdd * value
    points = [(0.0, reset)]
    for index, offset in enumerate(offsets):
        _, test = slot_edges(index)
        if case.startswith("setup"):
            start, stop = test - offset, test + RETURN
        else:
            start, stop = test - HOLD_LEAD, test + offset
        # keep the data still within PERIOD - RETURN of each reset edge
        if not test - RETURN <= start < stop - EDGE < stop <= test + RETURN:
            raise ValueError(f"{case} offset {offset:.4g} s does not fit a test slot")
        points += [(start, reset), (start + EDGE, kept), (stop, kept), (stop + EDGE, reset)]
    return points


def pwl_text(points):
    return "pwl(" + " ".join(f"{time * 1e12:.3f}p {level:.6g}" for time, level in points) + ")"


def pwl_values(points):
    return " ".join(f"{time:.6e} {level:.6g}" for time, level in points)


def stop_time(slots):
    _, test = slot_edges(slots - 1)
    return test + PERIOD + TAIL


def decide_time(index):
    """Source time (s) at which the test of slot index is judged."""
    _, test = slot_edges(index)
    return test + DECIDE


# measurement

def captured_right(value, q_end, t_clock, t_q, cq_reference, vdd):
    """Right value kept at the end, and clock-to-q within CQ_GROWTH of the reference."""
    numbers = (q_end, t_clock, cq_reference, vdd)
    if any(not isinstance(number, (int, float)) or not math.isfinite(number)
           for number in numbers):
        raise ValueError("missing or invalid measurement")
    if value not in (0, 1):
        raise ValueError(f"captured value {value!r} is not 0 or 1")
    level_right = q_end > 0.8 * vdd if value else q_end < 0.2 * vdd
    if not level_right or t_q is None or t_q <= t_clock:
        return False
    return (t_q - t_clock) <= (1 + CQ_GROWTH) * cq_reference


def measure_slot(table, vdd, index):
    """Test clock edge, data edges and outputs of one slot; a q that never switches reads as None.

    The test edge is the clock's rising crossing number 2 index + 2 at the
    pins. Each data edge is the one crossing in the test's direction within
    a period of it, and q_end is q SETTLE after it.
    """
    half = vdd / 2
    time = table["time"]
    rises = measure.crossings(time, table["ck"], half, "rise", required=2 * index + 3)
    t_clock = float(rises[2 * index + 2])
    values = {"t_clock": t_clock}
    for k, case in enumerate(CASES, start=1):
        value = CAPTURED[case]
        toward = value if case.startswith("setup") else 1 - value
        edges = measure.crossings(time, table[f"d{k}"], half, "rise" if toward else "fall", required=0)
        edges = edges[(edges > t_clock - PERIOD) & (edges < t_clock + PERIOD)]
        if edges.size != 1:
            raise measure.MeasureError(f"slot {index}, {case}: {edges.size} data edges near the test edge")
        values[f"t_data{k}"] = float(edges[0])

        # the reset edge must have left q at the opposite value
        before = float(np.interp(t_clock, time, table[f"q{k}"]))
        if (before > 0.2 * vdd) if value else (before < 0.8 * vdd):
            raise measure.MeasureError(f"slot {index}, {case}: q is {before:.3f} V at the test edge, "
                                       "so the reset edge did not capture the opposite value")
        outputs = measure.crossings(time, table[f"q{k}"], half, "both", required=0)
        end = t_clock + SETTLE
        outputs = outputs[(outputs > t_clock) & (outputs <= end)]
        values[f"t_q{k}"] = float(outputs[0]) if outputs.size else None
        if end > time[-1]:
            raise measure.MeasureError(f"slot {index}: the record ends before {end:.4g} s")
        values[f"q_end{k}"] = float(np.interp(end, time, table[f"q{k}"]))
    return values


def judge(slot, cq_reference, vdd):
    """Pass flag and offset at the pins (s, positive when the data is stable at the edge) of each case."""
    results = []
    for k, case in enumerate(CASES, start=1):
        passed = captured_right(CAPTURED[case], slot[f"q_end{k}"], slot["t_clock"],
                                slot[f"t_q{k}"], cq_reference[k - 1], vdd)
        if case.startswith("setup"):
            pin = slot["t_clock"] - slot[f"t_data{k}"]
        else:
            pin = slot[f"t_data{k}"] - slot["t_clock"]
        results.append((passed, pin))
    return results


def reference_cq(slot):
    """Clock-to-q (s) of each case in a slot with settled data."""
    found = []
    for k, case in enumerate(CASES, start=1):
        t_q = slot[f"t_q{k}"]
        if t_q is None:
            raise measure.MeasureError(f"{case}: no capture with settled data")
        found.append(t_q - slot["t_clock"])
    return found


def data_edges(table, vdd):
    """10 to 90 % times (s) of the first rising edge of d1 and falling edge of d2."""
    time = table["time"]
    rise = [measure.crossings(time, table["d1"], level * vdd, "rise")[0] for level in (0.1, 0.9)]
    fall = [measure.crossings(time, table["d2"], level * vdd, "fall")[0] for level in (0.9, 0.1)]
    return rise[1] - rise[0], fall[1] - fall[0]


# stages inside ngspice

def save_state(folder, state):
    ngspice.save_state(Path(folder) / STATE, state)


def load_state(folder):
    try:
        return ngspice.load_state(Path(folder) / STATE)
    except ngspice.SimulationError as error:
        raise BracketError(str(error)) from error


def script_text(lines):
    """A file that ngspice sources as commands on the circuit already loaded."""
    return "*ng_script\n.control\n" + "\n".join(lines) + "\n.endc\n"


def next_commands(state):
    """Control lines that set the sources for every slot so far and run to the next decision."""
    lines = []
    for k, case in enumerate(CASES, start=1):
        offsets = [slot[k - 1] for slot in state["offsets"]]
        lines.append(f"alter @vsrc{k}[pwl] = [ {pwl_values(data_points(case, offsets, state['vdd']))} ]")
    lines.append("delete all")
    slot = len(state["offsets"]) - 1
    if slot < state["slots"] - 1:
        lines.append(f"stop when time > {decide_time(slot):.6e}")
    lines.append("resume")
    return lines


def advance(state, table):
    """Judge the slot that has just run, and plan the next one; the new state."""
    bisection = Bisection(**state["bisection"])
    index = len(state["results"])
    slot = measure_slot(table, state["vdd"], index)
    if index == 0:
        state["cq_reference"] = reference_cq(slot)
        state["edges"] = list(data_edges(table, state["vdd"]))
        state["results"].append(None)
    else:
        results = judge(slot, state["cq_reference"], state["vdd"])
        state["results"].append([[passed, pin] for passed, pin in results])
        bisection.record([passed for passed, _ in results])
        print("sampler stage: test {} {}".format(index, ", ".join(
            f"{case} {'pass' if passed else 'fail'}" for case, (passed, _) in zip(CASES, results))),
            flush=True)
    if not bisection.done:
        state["offsets"].append(bisection.next_points())
    state["bisection"] = bisection.stored()
    return state


def stage(folder):
    """One step, called by ngspice through shell: judge the last slot and write the next commands.

    On any failure the script written only quits, so that ngspice stops, and
    the error line fails the run.
    """
    folder = Path(folder)
    script = folder / COMMANDS
    script.unlink(missing_ok=True)
    try:
        state = load_state(folder)
        table = ngspice.read_table(folder / TABLE, WAVES)
        state = advance(state, table)
        save_state(folder, state)
        done = len(state["results"]) == state["slots"]
        script.write_text(script_text([] if done else next_commands(state)))
    except Exception as error:  # ngspice cannot see an exit code, so the script must stop it
        script.write_text(script_text(["quit"]))
        print(f"error: sampler stage: {type(error).__name__}: {error}", flush=True)
        return 1
    return 0


# bench

class Bench:
    """Every test of the bisection as a slot of one transient, which stops to plan each next slot."""

    def __init__(self, say=print, name="sampler_setup_hold"):
        self.vdd = ngspice.corner_vdd()
        self.say = say
        self.name = name
        self.cpu_s = 0.0
        self.runs = 0
        self.cq_reference = None
        self.edges = None

    def run(self, brackets, steps=STEPS):
        """Setup and hold (s) at the pins, keyed by case."""
        bisection = Bisection([brackets[case] for case in CASES], steps)
        slots = bisection.tests + 1
        folder = ngspice.corner_files()[2] / self.name
        folder.mkdir(parents=True, exist_ok=True)
        state = {"vdd": self.vdd, "slots": slots, "bisection": bisection.stored(),
                 "offsets": [[REFERENCE[case] for case in CASES]], "results": []}
        save_state(folder, state)

        # reference slot in the deck, then one stop a slot
        sources = "\n".join(f"vsrc{k} src{k} 0 {pwl_text(data_points(case, [REFERENCE[case]], self.vdd))}"
                            for k, case in enumerate(CASES, start=1))
        vectors = " ".join(f"v({wave})" for wave in WAVES)
        command = f"{sys.executable} {Path(__file__).resolve()} stage {folder}"
        step = [ngspice.save_command(TABLE, [f"v({wave})" for wave in WAVES]).rstrip(),
                f"shell {command}", f"source {folder / COMMANDS}"]
        control = [".control", f"save {vectors}", f"stop when time > {decide_time(0):.6e}",
                   f"tran {STEP:.3g} {stop_time(slots):.4e} 0 {MAX_STEP:.3g}",
                   f"repeat {slots}", *step, "end", "quit", ".endc"]
        usage = {}
        output = ngspice.run(self.name, DECK.read_text() + "\n" + sources + "\n" + "\n".join(control),
                             folder=folder, usage=usage)
        self.cpu_s += usage["cpu_s"]
        self.runs += 1
        for line in output.splitlines():
            if "sampler stage:" in line:
                self.say("  " + line[line.find("sampler stage:"):])

        # passing points at the pins
        state = load_state(folder)
        if len(state["results"]) != slots:
            raise BracketError(f"{len(state['results'])} of {slots} tests judged, see {folder}")
        self.say(f"  {slots} tests in one run, ngspice {usage['cpu_s']:.0f} CPU s")
        self.cq_reference = state["cq_reference"]
        self.edges = state["edges"]
        highs = state["bisection"]["highs"]
        found = {}
        for index, case in enumerate(CASES):
            pins = [result[index][1] for offsets, result in zip(state["offsets"], state["results"])
                    if result is not None and offsets[index] == highs[index] and result[index][0]]
            if not pins:
                raise BracketError(f"{case}: no passing test at {highs[index]:.4g} s")
            found[case] = pins[-1]
        return found


def aperture(passing):
    """Setup and hold (s) keyed by the captured polarity, as the margin measurement takes them."""
    return {"setup": {"one": passing["setup_one"], "zero": passing["setup_zero"]},
            "hold": {"one": passing["hold_one"], "zero": passing["hold_zero"]}}


def setup_hold(say=print, usage=None):
    """Setup and hold (s) at the pins keyed by polarity, by the search that every lane margin is judged against.

    usage, a dict, receives the run's CPU seconds.
    """
    say(f"sampler setup and hold, {APERTURE_STEPS} bisection steps in one run")
    bench = Bench(say)
    passing = bench.run(APERTURE_BRACKETS, APERTURE_STEPS)
    if usage is not None:
        usage["cpu_s"] = bench.cpu_s
    return aperture(passing)


def main():
    parser = argparse.ArgumentParser()
    sub = parser.add_subparsers(dest="command")
    staged = sub.add_parser("stage")
    staged.add_argument("folder")
    args = parser.parse_args()
    if args.command == "stage":
        return stage(args.folder)

    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    print(f"sampler setup and hold at {corner}, {STEPS} bisection steps in one run", flush=True)
    bench = Bench(lambda text: print(text, flush=True))
    passing = bench.run(BRACKET)

    # reference clock-to-q and data edges
    for case, cq in zip(CASES, bench.cq_reference):
        print(f"  clock to q, {case}: {cq * 1e12:.1f} ps", flush=True)
    rise, fall = bench.edges
    print(f"  data edges at d, 10 to 90 %: rise {rise * 1e12:.1f} ps, fall {fall * 1e12:.1f} ps", flush=True)

    # report at the pins
    results = {case: passing[case] * 1e12 for case in CASES}
    results["aperture_one"] = results["setup_one"] + results["hold_one"]
    results["aperture_zero"] = results["setup_zero"] + results["hold_zero"]
    results["aperture"] = (max(results["setup_one"], results["setup_zero"])
                           + max(results["hold_one"], results["hold_zero"]))
    results["clock_to_q_one"] = bench.cq_reference[0] * 1e12
    results["clock_to_q_zero"] = bench.cq_reference[1] * 1e12
    print(f"criterion: right value and clock to q within {CQ_GROWTH:.0%} of the settled value")
    for name, value in results.items():
        print(f"{name}_ps = {value:.1f}")
    print(f"cpu_s = {bench.cpu_s:.1f}")
    passed = results["aperture"] <= APERTURE_LIMIT_PS
    print(f"aperture {'within' if passed else 'OVER'} the {APERTURE_LIMIT_PS:.0f} ps budget", flush=True)
    return 0 if passed else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measure.MeasureError, BracketError, ValueError) as error:
        print(f"sampler_setup_hold failed: {error}", file=sys.stderr)
        sys.exit(1)
