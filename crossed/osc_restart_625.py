#!/usr/bin/env python3
"""Restart and hand-over near 625 MHz"""

import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import osc_freq  # noqa: E402
from model import measure, oscillator  # noqa: E402
from spice import ngspice  # noqa: E402

TARGET_HZ = 625e6
START_UA = (35.0, 50.0)
# the bias DAC spans about 25 to 75 uA, so a current far outside it is a search gone wrong
LOWEST_UA = 10.0
HIGHEST_UA = 150.0
STEPS = 4
TOLERANCE = 0.003
TRIM_CODE = oscillator.REPLICA_TRIM
# A point a few tenths of a percent off its law would swamp the exponent
# between close currents, so the exponent comes from the two currents
# farthest apart, never closer than this ratio.
LEAST_SPACING = 1.1


class BiasError(ValueError):
    pass


def check_points(points, target_hz):
    """Points as (uA, Hz) pairs of positive numbers, and a positive target."""
    try:
        points = [(float(current), float(frequency)) for current, frequency in points]
        target_hz = float(target_hz)
    except (TypeError, ValueError) as error:
        raise BiasError(f"points {points!r} and target {target_hz!r} must be (uA, Hz) pairs") from error
    values = [value for point in points for value in point] + [target_hz]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise BiasError(f"points {points} and target {target_hz} must be positive numbers")
    if len(points) < 2:
        raise BiasError(f"{len(points)} points, need two to fit the exponent")
    return points, target_hz


def exponent(points):
    """d ln f / d ln I through the two points farthest apart in current."""
    low, high = min(points), max(points)
    if high[0] < LEAST_SPACING * low[0]:
        raise BiasError(f"the points span {low[0]:.3f} to {high[0]:.3f} uA, "
                        f"less than a ratio of {LEAST_SPACING:g} to fit the exponent")
    value = math.log(high[1] / low[1]) / math.log(high[0] / low[0])
    if not value > 0:
        raise BiasError(f"frequency does not rise with current between {low[0]:.3f} and {high[0]:.3f} uA")
    return value


def next_current(points, target_hz):
    """Current (uA) for target_hz, taking f = a * I ** n from the point nearest the target.

    n comes from the widest pair of points, so that two close points never
    set it.
    """
    points, target_hz = check_points(points, target_hz)
    slope = exponent(points)
    current, frequency = min(points, key=lambda point: abs(math.log(point[1] / target_hz)))
    return current * (target_hz / frequency) ** (1 / slope)


def find_current(frequency_at, target_hz=TARGET_HZ, starts=START_UA, steps=STEPS, tolerance=TOLERANCE,
                 say=print):
    """Current (uA) and frequency (Hz) within tolerance of target_hz, in at most steps runs after the starts."""
    points = []
    for current in starts:
        points.append((current, frequency_at(current)))
        say(f"  {current:.2f} uA: {points[-1][1] / 1e6:.2f} MHz")
    for _ in range(steps):
        current = next_current(points, target_hz)
        if not LOWEST_UA <= current <= HIGHEST_UA:
            raise BiasError(f"{target_hz / 1e6:g} MHz asks for {current:.1f} uA, "
                            f"outside {LOWEST_UA:g} to {HIGHEST_UA:g} uA")
        points.append((current, frequency_at(current)))
        say(f"  {current:.2f} uA: {points[-1][1] / 1e6:.2f} MHz")
        if abs(points[-1][1] / target_hz - 1) <= tolerance:
            return points[-1]
    raise BiasError(f"no current within {tolerance * 100:g} % of {target_hz / 1e6:g} MHz after {steps} steps")


def pair_line(tag, trim):
    """The pair with A held running and B stopped, in full-rate mode so that B does not track A.

    With both rings running at one frequency, each pulls the other by up to
    0.2 % with the phase that they start at, so A is measured alone, as it
    runs in the lane.
    """
    ports = osc_freq.trim_ports(trim)
    return (f"x{tag} hi 0 0 0 hi 0 ica_{tag} icb_{tag} {ports} {ports} clka_{tag} clkb_{tag} vdd 0 gated_osc_pair\n"
            f"cla_{tag} clka_{tag} 0 {osc_freq.CLOCK_LOAD}\nclb_{tag} clkb_{tag} 0 {osc_freq.CLOCK_LOAD}")


def pair_frequency(current_ua, vdd, index):
    """Free-running frequency (Hz) of oscillator A of the pair at ic current_ua and the reference trim."""
    tag = f"s{index}"
    lines = [osc_freq.current_source(f"ica_{tag}", current_ua),
             osc_freq.current_source(f"icb_{tag}", current_ua),
             pair_line(tag, TRIM_CODE)]
    return osc_freq.run_deck(f"restart_bias_{index}", lines, [f"clka_{tag}"], vdd)[f"clka_{tag}"]


def main():
    vdd = ngspice.corner_vdd()
    print(f"osc_restart_625: ic for {TARGET_HZ / 1e6:g} MHz at trim {TRIM_CODE}, {vdd} V", flush=True)
    runs = iter(range(len(START_UA) + STEPS))
    current, found = find_current(lambda microamps: pair_frequency(microamps, vdd, next(runs)),
                                  say=lambda text: print(text, flush=True))
    print(f"restart_ic_ua = {current:.2f}")
    print(f"restart_ic_mhz = {found / 1e6:.2f}", flush=True)

    # run the restart bench at that current
    command = [sys.executable, str(ROOT / "benches" / "osc_restart.py"), "--current", f"{current:.2f}"]
    return subprocess.run(command, cwd=ROOT).returncode


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measure.MeasureError, BiasError) as error:
        print(f"osc_restart_625 failed: {error}", file=sys.stderr)
        sys.exit(1)
