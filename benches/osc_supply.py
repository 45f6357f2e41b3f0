#!/usr/bin/env python3
"""Oscillator period against a supply step"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
# Put the root first even when PYTHONPATH holds it, because benches/model.py
# would otherwise hide the model package.
sys.path.insert(0, str(ROOT))

from benches import range as range_bench  # noqa: E402
from model import measure  # noqa: E402
from model.oscillator import REPLICA_TRIM  # noqa: E402
from spice import ngspice  # noqa: E402

STEP_FRACTION = 0.01
STEP_AT_S = 12e-9
STEP_EDGE_S = 50e-12
BEFORE_S = (5e-9, STEP_AT_S)
# the fast window holds the first few periods, the settled one starts after the bias lines recover
FAST_S = (STEP_AT_S + 0.2e-9, STEP_AT_S + 6.2e-9)
SETTLED_S = (STEP_AT_S + 30e-9, STEP_AT_S + 46e-9)
STOP_S = STEP_AT_S + 46.5e-9


class SupplyError(ValueError):
    pass


# measurements

def mean_period(rises, start_s, stop_s):
    """Mean period (s) of the whole periods between the first and last rise inside start_s .. stop_s."""
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or not np.all(np.isfinite(rises)):
        raise SupplyError("rises must be a finite one-dimensional list")
    inside = rises[(rises >= start_s) & (rises <= stop_s)]
    if inside.size < 3:
        raise SupplyError(f"{inside.size} rises between {start_s:.3g} and {stop_s:.3g} s, need 3")
    return (inside[-1] - inside[0]) / (inside.size - 1)


def sensitivity(before_s, after_s, fraction):
    """Relative period change per relative supply change (%/%)."""
    if not (before_s > 0 and after_s > 0) or fraction == 0:
        raise SupplyError(f"periods {before_s!r}, {after_s!r} and step {fraction!r} give no sensitivity")
    return (after_s / before_s - 1) / fraction


def worst(values):
    """Largest magnitude of a dict name -> figure, with its name."""
    if not values:
        raise SupplyError("no figures")
    name = max(values, key=lambda key: abs(values[key]))
    return values[name], name


# deck

def deck(coarse, vdd):
    """The range bench's chain with a supply that steps up by STEP_FRACTION."""
    trims = {x: REPLICA_TRIM for x in range_bench.OSCILLATORS}
    high = vdd * (1 + STEP_FRACTION)
    supply = f"v_vdd vdd 0 pwl(0 {vdd} {STEP_AT_S:.4e} {vdd} {STEP_AT_S + STEP_EDGE_S:.4e} {high:.5g})"
    lines = [supply if line.startswith("v_vdd ") else line
             for line in range_bench.chain(coarse, trims, vdd)]
    probes = [f"v({range_bench.CLOCKS[x]})" for x in range_bench.OSCILLATORS]
    lines += [f".tran 10p {STOP_S:.4e} 0 10p", ngspice.control_block("clocks.txt", probes)]
    return "\n".join(lines)


# bench

def log(text):
    print(text, flush=True)


def nearest_coarse(vdd, root):
    """Coarse code whose replica lies nearest 625 MHz at the reference trim, found as the range bench finds it, and its CPU seconds."""
    middle = {x: REPLICA_TRIM for x in range_bench.OSCILLATORS}
    session = range_bench.Session("coarse", "\n".join(range_bench.chain(0, middle, vdd)), root / "coarse")
    with session:
        ends = {}
        for code in (0, range_bench.COARSE_TOP):
            ends[code] = range_bench.frequencies(session, code, middle, range_bench.END_LOWEST_HZ[code], vdd)
            range_bench.show(code, middle, ends[code])
        coarse, _ = range_bench.search(session, ends, vdd)
    return coarse, session.cpu_s


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--coarse", type=int, default=None,
                        help="coarse code; by default the code nearest 625 MHz at the corner is searched")
    args = parser.parse_args()
    vdd = ngspice.corner_vdd()
    _, _, root = ngspice.corner_files()

    # coarse code nearest 625 MHz unless one is given
    search_cpu_s = 0.0
    coarse = args.coarse
    if coarse is None:
        log("supply step: searching the coarse code nearest 625 MHz")
        coarse, search_cpu_s = nearest_coarse(vdd, root)
    log(f"supply step: {100 * STEP_FRACTION:g} % on {vdd} V at {STEP_AT_S * 1e9:g} ns, coarse {coarse}, trim {REPLICA_TRIM}")

    usage = {}
    folder = root / "supply_step"
    ngspice.run("supply_step", deck(coarse, vdd), folder=folder, usage=usage)
    probes = [range_bench.CLOCKS[x] for x in range_bench.OSCILLATORS]
    table = ngspice.read_table(folder / "clocks.txt", probes)

    fast, settled = {}, {}
    for x in range_bench.OSCILLATORS:
        rises = measure.crossings(table["time"], table[range_bench.CLOCKS[x]], vdd / 2, "rise", required=0)
        before = mean_period(rises, *BEFORE_S)
        fast[x] = sensitivity(before, mean_period(rises, *FAST_S), STEP_FRACTION)
        settled[x] = sensitivity(before, mean_period(rises, *SETTLED_S), STEP_FRACTION)
        log(f"{x}: {1e-6 / before:.2f} MHz before the step, {fast[x]:+.3f} %/% fast, {settled[x]:+.3f} %/% settled")

    fast_value, fast_name = worst(fast)
    settled_value, settled_name = worst(settled)
    log(f"largest: {fast_value:+.3f} %/% fast on {fast_name}, {settled_value:+.3f} %/% settled on {settled_name}")
    print(f"supply_fast_pct_per_pct = {abs(fast_value):.3f}")
    print(f"supply_settled_pct_per_pct = {abs(settled_value):.3f}")
    print(f"supply_coarse_code = {coarse}")
    print(f"supply_cpu_s = {usage.get('cpu_s', 0.0) + search_cpu_s:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, SupplyError, range_bench.RangeError, measure.MeasureError) as error:
        print(f"supply step failed: {error}", file=sys.stderr)
        sys.exit(1)
