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
from model import measure  # noqa: E402
from spice import ngspice  # noqa: E402

TARGET_HZ = 625e6
START_UA = (35.0, 50.0)
# the bias DAC spans about 25 to 75 uA, so a current far outside it is a search gone wrong
LOWEST_UA = 10.0
HIGHEST_UA = 150.0
STEPS = 4
TOLERANCE = 0.003
TRIM_CODE = 21


class BiasError(ValueError):
    pass


def next_current(points, target_hz):
    """Current (uA) for target_hz from the last two (uA, Hz) points, taking f = a * I ** n between them."""
    (first_ua, first_hz), (second_ua, second_hz) = points[-2:]
    values = (first_ua, first_hz, second_ua, second_hz, target_hz)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise BiasError(f"points {points[-2:]} and target {target_hz} must be positive numbers")
    if first_ua == second_ua:
        raise BiasError(f"two points at the same current {first_ua} uA")
    exponent = math.log(second_hz / first_hz) / math.log(second_ua / first_ua)
    if not exponent > 0:
        raise BiasError(f"frequency does not rise with current between {first_ua} and {second_ua} uA")
    return second_ua * (target_hz / second_hz) ** (1 / exponent)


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


def pair_frequency(current_ua, vdd, index):
    """Free-running frequency (Hz) of oscillator A of the pair at ic current_ua and trim 21."""
    tag = f"s{index}"
    lines = [osc_freq.current_source(f"ica_{tag}", current_ua),
             osc_freq.current_source(f"icb_{tag}", current_ua),
             osc_freq.pair_line(tag, f"ica_{tag}", f"icb_{tag}", TRIM_CODE, TRIM_CODE)]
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
