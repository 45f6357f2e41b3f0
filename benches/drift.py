#!/usr/bin/env python3
"""Supply and temperature drift bench"""

import concurrent.futures as futures
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
# Put the root first even when PYTHONPATH holds it, because benches/model.py
# would otherwise hide the model package.
sys.path.insert(0, str(ROOT))

from benches import trim  # noqa: E402
from model import oscillator  # noqa: E402
from spice import ngspice  # noqa: E402

# Supply (V) and temperature (C) of the extremes and of the point halfway.
# Every stop is taken at one of these, where a fit holds. The period of a
# ring moves far from linearly along the line between the extremes (0.36 of
# its change a quarter of the way along, at tt and code 48), while the model
# moves it linearly.
CONDITIONS = {"cold": (1.89, -40.0), "middle": (1.80, 22.5), "hot": (1.71, 85.0)}
DIRECTIONS = {"down": ("cold", "middle", "hot"), "up": ("hot", "middle", "cold")}

# Calibration ends near 830 us, so the first stop and the drift come after it.
# A ramp from one extreme to the other takes FULL_RAMP_US, and to the middle
# half of that, at the same pace.
CALIBRATED_US = 900.0
DRIFT_START_US = 1000.0
FULL_RAMP_US = 20000.0
SETTLE_US = 1000.0

STOP_FLOOR = 0.93
PARALLEL = 2


class DriftError(RuntimeError):
    pass


log = trim.log
say = trim.say


# oscillators against the replica

def against_replica_pct(found):
    """Mean offset (%) of A and of B against the replica over runs at equal codes, from dicts name -> Hz."""
    if not found:
        raise DriftError("no runs to compare A and B with the replica")
    ratios = {"a": [], "b": []}
    for hz in found:
        rep = float(hz["rep"])
        for name in ratios:
            value = float(hz[name])
            if not (np.isfinite(rep) and np.isfinite(value) and rep > 0 and value > 0):
                raise DriftError(f"frequencies of the replica and {name} must be positive, got {rep!r} and {value!r}")
            ratios[name].append(value / rep)
    return {name: float(100 * (np.mean(values) - 1)) for name, values in ratios.items()}


# drift plan

def conditions(start, end, share):
    """Supply and temperature a share of the way from start to end."""
    return tuple(first + share * (last - first) for first, last in zip(start, end))


def legs(direction):
    """Each track of a direction: (end condition, ramp stop in us, stop times in us).

    The first track also stops before its ramp, at the calibrated codes.
    """
    first, middle, last = DIRECTIONS[direction]
    half = DRIFT_START_US + FULL_RAMP_US / 2
    full = DRIFT_START_US + FULL_RAMP_US
    return [(middle, half, [CALIBRATED_US, half, half + SETTLE_US]),
            (last, full, [full, full + SETTLE_US])]


def coarse_steps(stops):
    """Coarse code moves between consecutive stops."""
    values = [stop["coarse"] for stop in stops]
    if not values:
        raise DriftError("no stops")
    return int(sum(abs(later - earlier) for earlier, later in zip(values, values[1:])))


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise DriftError(f"no finite values to take a worst of: {values}")
    return max(values, key=abs)


def track_parameters(start_fits, end_fits, drift_stop_us):
    """Logic parameters that drift from the start fits to the end fits across the window."""
    params = oscillator.logic_parameters(start_fits)
    for name in oscillator.OSCILLATORS:
        fit = end_fits[name]
        params.update({f"{name}_t0_end_ns": fit.t0_ns, f"{name}_k_end_ns": fit.k_ns,
                       f"{name}_beta_end": fit.beta, f"{name}_m_end": fit.m})
    params.update(drift_start_us=DRIFT_START_US, drift_stop_us=drift_stop_us)
    return params


# runs

def sweep(name, root, header, netlist):
    """Fit of each oscillator at one condition, its largest residual, and A and B against the replica at equal codes."""
    vdd, temp = CONDITIONS[name]
    folder = root / f"sweep_{name}"
    state, _ = trim.staged_run(folder, f"sweep_{name}", header, netlist, vdd, ["plan"], temp)
    log(f"fit at {name} ({vdd} V, {temp:g} C)")
    fits, residuals, found = trim.fit_all(state, folder)
    offsets = against_replica_pct([found[run.name] for run in trim.runs_of(state, "locate")])
    log(f"  at equal codes: A {offsets['a']:+.2f} %, B {offsets['b']:+.2f} % against the replica")
    return fits, max(residuals.values()), offsets


def track(direction, fits, root):
    """Codes at every stop of a direction, each stop with the condition that its model has there."""
    from tb import logic

    start = DIRECTIONS[direction][0]
    stops = []
    for end, ramp_stop_us, times in legs(direction):
        log(f"tracking {direction}: calibrate at {start}, drift to {end} from {DRIFT_START_US:g} "
            f"to {ramp_stop_us:g} us")
        found = logic.track(track_parameters(fits[start], fits[end], ramp_stop_us),
                            root / f"track_{direction}_{end}", times)
        for stop in found:
            stop["condition"] = start if stop["time_us"] <= DRIFT_START_US else end
        stops += found
    return stops


def stop_runs(direction, stops):
    runs = []
    for index, stop in enumerate(stops):
        vdd, temp = CONDITIONS[stop["condition"]]
        trims = {"rep": stop["trim_r"], "a": stop["trim_a"], "b": stop["trim_b"]}
        runs.append(trim.Run(f"stop_{direction}_{index}", stop["coarse"], trims,
                             trim.run_length(STOP_FLOOR * trim.TARGET_HZ), vdd, temp))
    return runs


def measure_stops(runs, root, header, netlist):
    """Frequencies at every stop of both directions in one ngspice process; stops with equal codes and conditions share one run."""
    folder = root / "stops"
    folder.mkdir(parents=True, exist_ok=True)
    first = {}
    for run in runs:
        first.setdefault(setting(run), run)
    unique = list(first.values())
    log(f"stops: {len(runs)} in both directions, {len(unique)} runs")
    commands = trim.control_start()
    for run in unique:
        commands += trim.run_commands(run)
    commands.append("quit")
    trim.run_deck(folder, "stops", header, netlist, trim.circuit(unique[0].vdd), commands)
    found = {setting(run): trim.read_run(folder, run) for run in unique}
    return [found[setting(run)] for run in runs]


def setting(run):
    return (run.coarse, tuple(sorted(run.trims.items())), run.vdd, run.temp)


def main():
    started = time.time()
    header, netlist, root = ngspice.corner_files()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    folder = root / "drift"
    folder.mkdir(parents=True, exist_ok=True)
    log(f"drift bench at the {corner} process: " + ", ".join(
        f"{name} {vdd} V {temp:g} C" for name, (vdd, temp) in CONDITIONS.items()))

    with futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        # fit at every condition
        jobs = {name: pool.submit(sweep, name, folder, header, netlist) for name in CONDITIONS}
        sweeps = {name: job.result() for name, job in jobs.items()}
        fits = {name: result[0] for name, result in sweeps.items()}

        # track on the model in both directions
        jobs = {direction: pool.submit(track, direction, fits, folder) for direction in DIRECTIONS}
        tracks = {direction: job.result() for direction, job in jobs.items()}

    # measure every stop on transistors
    runs = {direction: stop_runs(direction, stops) for direction, stops in tracks.items()}
    every = [run for direction in DIRECTIONS for run in runs[direction]]
    measured = iter(measure_stops(every, folder, header, netlist))
    found = {direction: [next(measured) for _ in runs[direction]] for direction in DIRECTIONS}

    errors = {name: [] for name in trim.NAMES}
    for direction in DIRECTIONS:
        for stop, run, hz in zip(tracks[direction], runs[direction], found[direction]):
            values = {name: trim.error_pct(hz[name]) for name in trim.NAMES}
            for name in trim.NAMES:
                errors[name].append(values[name])
            flags = "".join(f", {flag}" for flag in ("track_wait", "trim_limit") if stop[flag])
            log(f"  {direction} {stop['time_us']:6.0f} us at {stop['condition']:6s}: coarse {stop['coarse']:3d}, "
                f"trims {stop['trim_r']}/{stop['trim_a']}/{stop['trim_b']}: replica {values['rep']:+.3f} %, "
                f"A {values['a']:+.3f} %, B {values['b']:+.3f} %{flags}")

    say("drift_a_error_pct", abs(worst(errors["a"])), 3)
    say("drift_b_error_pct", abs(worst(errors["b"])), 3)
    say("drift_a_worst_pct", worst(errors["a"]), 3)
    say("drift_b_worst_pct", worst(errors["b"]), 3)
    say("drift_replica_worst_pct", worst(errors["rep"]), 3)
    for direction, stops in tracks.items():
        say(f"coarse_steps_{direction}", coarse_steps(stops))
        say(f"track_wait_{direction}", any(stop["track_wait"] for stop in stops))
        say(f"trim_limit_{direction}", any(stop["trim_limit"] for stop in stops))
    for name, (_, residual, offsets) in sweeps.items():
        say(f"a_replica_{name}_pct", offsets["a"], 2)
        say(f"b_replica_{name}_pct", offsets["b"], 2)
        say(f"fit_residual_{name}_pct", residual, 3)
    say("drift_cpu_s", trim.cpu_seconds(), 1)
    log(f"drift bench done in {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:  # every failure must end the bench with a non-zero exit
        print(f"drift bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
