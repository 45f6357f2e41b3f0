#!/usr/bin/env python3
"""Sampler setup and hold"""

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import ngspice  # noqa: E402
from model import measure  # noqa: E402

DECK = Path(__file__).with_suffix(".sp")
CASES = ("setup_one", "setup_zero", "hold_one", "hold_zero")
CAPTURED = {"setup_one": 1, "setup_zero": 0, "hold_one": 1, "hold_zero": 0}
WAVES = ["ck"] + [f"d{k}" for k in range(1, 5)] + [f"q{k}" for k in range(1, 5)]

# Source offsets (s). Setup moves the arriving data edge ahead of the test
# clock edge, hold moves the edge that leaves the captured value after it.
BRACKET = {"setup_one": (-700e-12, 700e-12), "setup_zero": (-700e-12, 700e-12),
           "hold_one": (-500e-12, 900e-12), "hold_zero": (-500e-12, 900e-12)}
STEPS = 11
APERTURE_LIMIT_PS = 120.0
CQ_GROWTH = 0.10


class BracketError(ValueError):
    pass


def bisect_many(probe, brackets, steps):
    """Smallest passing point of each (low, high) bracket, where low fails and high passes.

    probe takes a list of points and returns one pass flag for each. All
    brackets are halved together, so each step costs one probe call.
    """
    if isinstance(steps, bool) or not isinstance(steps, int) or not 1 <= steps <= 40:
        raise ValueError(f"step count {steps!r} out of range")
    brackets = [(float(low), float(high)) for low, high in brackets]
    if not brackets or any(not math.isfinite(low + high) for low, high in brackets):
        raise BracketError("missing or invalid bracket")
    if any(not low < high for low, high in brackets):
        raise BracketError("bracket with low not below high")
    lows = [low for low, _ in brackets]
    highs = [high for _, high in brackets]

    # check both ends
    for name, points, expected in (("low", lows, False), ("high", highs, True)):
        results = list(probe(points))
        if len(results) != len(points):
            raise BracketError(f"probe gave {len(results)} results for {len(points)} points")
        for index, passed in enumerate(results):
            if bool(passed) != expected:
                raise BracketError(f"bracket {index}: the {name} end "
                                   f"{'fails' if expected else 'passes'}")

    # halve all brackets together
    for _ in range(steps):
        middles = [(low + high) / 2 for low, high in zip(lows, highs)]
        results = list(probe(middles))
        if len(results) != len(middles):
            raise BracketError(f"probe gave {len(results)} results for {len(middles)} points")
        for index, passed in enumerate(results):
            if passed:
                highs[index] = middles[index]
            else:
                lows[index] = middles[index]
    return highs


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


def measure_run(table, vdd):
    """Test clock edge, data edges and outputs; a q that never switches reads as None."""
    half = vdd / 2
    time = table["time"]
    values = {"t_clock": measure.crossings(time, table["ck"], half, "rise", required=3)[2]}
    for k in range(1, 5):
        values[f"t_data{k}"] = measure.crossings(time, table[f"d{k}"], half, "both")[-1]
        outputs = measure.crossings(time, table[f"q{k}"], half, "both", required=0)
        outputs = outputs[outputs > values["t_clock"]]
        values[f"t_q{k}"] = float(outputs[0]) if outputs.size else None
        values[f"q_end{k}"] = float(table[f"q{k}"][-1])

    # data edges, 10 to 90 %
    rise = [measure.crossings(time, table["d1"], level * vdd, "rise")[0] for level in (0.1, 0.9)]
    fall = [measure.crossings(time, table["d2"], level * vdd, "fall")[0] for level in (0.9, 0.1)]
    values["data_rise"] = rise[1] - rise[0]
    values["data_fall"] = fall[1] - fall[0]
    return values


class Bench:
    def __init__(self):
        self.vdd = ngspice.corner_vdd()
        self.template = DECK.read_text()
        self.runs = 0
        self.cq_reference = None
        self.passing = {}

    def simulate(self, offsets):
        self.runs += 1
        params = "".join(f".param {case}_src={offset:.4e}\n"
                         for case, offset in zip(CASES, offsets))
        control = ".control\nrun\n" + ngspice.save_command("waves.txt", [f"v({name})" for name in WAVES]) + ".endc\n"
        ngspice.run("sampler_setup_hold", params + self.template + control)
        folder = ngspice.corner_files()[2] / "sampler_setup_hold"
        return measure_run(ngspice.read_table(folder / "waves.txt", WAVES), self.vdd)

    def reference(self):
        """Clock-to-q with the data settled, at the passing ends."""
        values = self.simulate([BRACKET[case][1] for case in CASES])
        self.cq_reference = []
        for k, case in enumerate(CASES, start=1):
            t_q = values[f"t_q{k}"]
            if t_q is None:
                raise ngspice.SimulationError(f"{case}: no capture with settled data")
            self.cq_reference.append(t_q - values["t_clock"])
        return values

    def probe(self, offsets):
        values = self.simulate(offsets)
        results = []
        for k, case in enumerate(CASES, start=1):
            passed = captured_right(CAPTURED[case], values[f"q_end{k}"], values["t_clock"],
                                    values[f"t_q{k}"], self.cq_reference[k - 1], self.vdd)
            # offsets at the pins, positive when the data is stable at the edge
            if case.startswith("setup"):
                pin_offset = values["t_clock"] - values[f"t_data{k}"]
            else:
                pin_offset = values[f"t_data{k}"] - values["t_clock"]
            if passed and (case not in self.passing or pin_offset < self.passing[case]):
                self.passing[case] = pin_offset
            results.append(passed)
        print(f"  run {self.runs}: " + ", ".join(
            f"{case} {'pass' if passed else 'fail'}" for case, passed in zip(CASES, results)),
            flush=True)
        return results


def setup_hold():
    """Setup and hold (s) keyed by the captured polarity, as the margin measurement takes them."""
    bench = Bench()
    bench.reference()
    bisect_many(bench.probe, [BRACKET[case] for case in CASES], STEPS)
    return {"setup": {"one": bench.passing["setup_one"], "zero": bench.passing["setup_zero"]},
            "hold": {"one": bench.passing["hold_one"], "zero": bench.passing["hold_zero"]}}


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    print(f"sampler setup and hold at {corner}, {STEPS} bisection steps", flush=True)
    bench = Bench()

    # reference clock-to-q
    print("running the settled-data reference", flush=True)
    values = bench.reference()
    for case, cq in zip(CASES, bench.cq_reference):
        print(f"  clock to q, {case}: {cq * 1e12:.1f} ps", flush=True)
    print(f"  data edges at d, 10 to 90 %: rise {values['data_rise'] * 1e12:.1f} ps, "
          f"fall {values['data_fall'] * 1e12:.1f} ps", flush=True)

    # bisect the four cases together
    print("bisecting", flush=True)
    bisect_many(bench.probe, [BRACKET[case] for case in CASES], STEPS)

    # report at the pins
    results = {case: bench.passing[case] * 1e12 for case in CASES}
    results["aperture_one"] = results["setup_one"] + results["hold_one"]
    results["aperture_zero"] = results["setup_zero"] + results["hold_zero"]
    results["aperture"] = (max(results["setup_one"], results["setup_zero"])
                           + max(results["hold_one"], results["hold_zero"]))
    results["clock_to_q_one"] = bench.cq_reference[0] * 1e12
    results["clock_to_q_zero"] = bench.cq_reference[1] * 1e12
    print(f"criterion: right value and clock to q within {CQ_GROWTH:.0%} of the settled value")
    for name, value in results.items():
        print(f"{name}_ps = {value:.1f}")
    passed = results["aperture"] <= APERTURE_LIMIT_PS
    print(f"aperture {'within' if passed else 'OVER'} the {APERTURE_LIMIT_PS:.0f} ps budget", flush=True)
    return 0 if passed else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measure.MeasureError, BracketError) as error:
        print(f"sampler_setup_hold failed: {error}", file=sys.stderr)
        sys.exit(1)
