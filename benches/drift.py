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

# Stops and the drift count from the rise of cal_done, so the first stop
# follows one four-window sum of tracking. A ramp from one extreme to the other
# takes FULL_RAMP_US, and to the middle half of that, at the same pace.
CALIBRATED_US = 70.0
DRIFT_START_US = 170.0
FULL_RAMP_US = 20000.0
SETTLE_US = 1000.0

# Extraction allowance on A: equal capacitors on the nodes of its ring. A short
# search at the middle condition sizes them so that A runs ALLOWANCE_PCT slower
# than B at equal codes, whatever the ring's own node capacitance. The bench
# prints the slowing that the load gives at every condition.
A_RING_NODES = ("g1_a", "s1a_a", "s1_a", "g2_a", "s2a_a", "s2_a", "end_a")
ALLOWANCE_PCT = 5.0
ALLOWANCE_TOLERANCE_PCT = 0.25
ALLOWANCE_ROUNDS = 5
FIRST_LOAD_F = 0.54e-15
LARGEST_LOAD_F = 50e-15
SIZING_CONDITION = "middle"

STOP_FLOOR = 0.93
PARALLEL = 2


class DriftError(RuntimeError):
    pass


log = trim.log
say = trim.say


# loaded netlist

def load_ring(netlist_text, nodes, load, cell="gated_osc_pair"):
    """The netlist with a capacitor from each of nodes to vss added inside cell."""
    lines = netlist_text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    if len(starts) != 1:
        raise DriftError(f"the netlist has {len(starts)} definitions of {cell}")
    start = starts[0]
    ends = [index for index in range(start, len(lines)) if lines[index].split()[:1] == [".ends"]]
    if not ends:
        raise DriftError(f"{cell} has no .ends")
    end = ends[0]

    # every node must be a net of the cell
    nets = {word for line in lines[start + 1:end] if line[:1].lower() in "xmrc"
            for word in line.split()[1:]}
    missing = [node for node in nodes if node not in nets]
    if missing:
        raise DriftError(f"{cell} has no net " + ", ".join(missing))
    added = ["* extraction allowance on oscillator A, added by the drift bench"]
    added += [f"cext_{node} {node} vss {load}" for node in nodes]
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


# allowance

def slowing_pct(found):
    """Mean slowing (%) of A against B over runs at equal codes, from dicts name -> Hz."""
    if not found:
        raise DriftError("no runs to take the slowing of A from")
    ratios = []
    for hz in found:
        a, b = float(hz["a"]), float(hz["b"])
        if not (np.isfinite(a) and np.isfinite(b) and a > 0 and b > 0):
            raise DriftError(f"frequencies of A and B must be positive, got {a!r} and {b!r}")
        ratios.append(a / b)
    return float(100 * (1 - np.mean(ratios)))


def next_load(history, target_pct=ALLOWANCE_PCT):
    """Next load (F) to try, from the (load, slowing) pairs measured so far.

    The first step scales the load in proportion, later steps take the
    secant through the last two pairs.
    """
    if not history:
        raise DriftError("no measured load to step from")
    load, slowing = history[-1]
    if not slowing > 0:
        raise DriftError(f"a load of {load * 1e15:.3g} fF slows A by {slowing:.3f} %, so no larger load "
                         f"is expected to reach {target_pct:g} %")
    if len(history) == 1:
        return load * target_pct / slowing
    earlier, earlier_slowing = history[-2]
    if slowing == earlier_slowing:
        raise DriftError(f"loads of {earlier * 1e15:.3g} and {load * 1e15:.3g} fF slow A alike")
    return load + (target_pct - slowing) * (load - earlier) / (slowing - earlier_slowing)


def size_allowance(slowing_of, first_f=FIRST_LOAD_F, target_pct=ALLOWANCE_PCT,
                   tolerance_pct=ALLOWANCE_TOLERANCE_PCT, rounds=ALLOWANCE_ROUNDS, largest_f=LARGEST_LOAD_F):
    """Load (F) on each of A's ring nodes that slows A by target_pct, and the (load, slowing) pairs tried.

    slowing_of maps a load in F to the measured slowing in %. The search
    stops after rounds measurements and fails when none lands within
    tolerance_pct of the target.
    """
    history = []
    load = check_load(first_f, history, largest_f)
    while True:
        history.append((load, float(slowing_of(load))))
        load = allowance_step(history, target_pct, tolerance_pct, rounds, largest_f)
        if load is None:
            return history[-1][0], history


def allowance_step(history, target_pct=ALLOWANCE_PCT, tolerance_pct=ALLOWANCE_TOLERANCE_PCT,
                   rounds=ALLOWANCE_ROUNDS, largest_f=LARGEST_LOAD_F):
    """None when the last (load, slowing) pair of history lands on the target, else the next load (F) to try."""
    load, slowing = history[-1]
    if not np.isfinite(slowing):
        raise DriftError(f"a load of {load * 1e15:.3g} fF gave a slowing of {slowing!r}")
    if abs(slowing - target_pct) <= tolerance_pct:
        return None
    if len(history) >= rounds:
        raise DriftError(f"no load within {tolerance_pct:g} % of a {target_pct:g} % slowing after {rounds} runs; "
                         "tried " + _pairs(history))
    return check_load(next_load(history, target_pct), history, largest_f)


def check_load(load, history, largest_f=LARGEST_LOAD_F):
    if not 0 < load <= largest_f:
        raise DriftError(f"the allowance search asks for {load * 1e15:.3g} fF a node, outside 0 to "
                         f"{largest_f * 1e15:.3g} fF; tried " + _pairs(history))
    return load


def _pairs(history):
    return ", ".join(f"{load * 1e15:.3g} fF: {slowing:.3f} %" for load, slowing in history) or "nothing"


def load_text(load_f):
    return f"{load_f * 1e15:.4g}f"


def load_commands(load_f, nodes=A_RING_NODES):
    """Control lines that set every allowance capacitor to load_f, rounded as load_text writes it."""
    value = f"{load_f * 1e15:.4g}e-15"
    return [f"alter @c.xosc.cext_{node}[capacitance] = {value}" for node in nodes]


def allowance_stage(state, folder):
    """Take the slowing of the last locating runs; plan the next load's runs, or the span runs once it lands.

    The accepted round's locating runs are the middle sweep's own, so the
    sweep goes on from them in the same ngspice process. Later calls plan
    nothing.
    """
    if state.get("accepted"):
        return []
    locate = trim.runs_of(state, "locate")
    for run in locate:
        source = Path(folder) / f"{run.name}.txt"
        copy = Path(folder) / f"allowance_{len(state['allowance'])}_{run.name}.txt"
        copy.write_bytes(source.read_bytes())
    slowing = slowing_pct([trim.read_run(folder, run) for run in locate])
    history = [tuple(pair) for pair in state["allowance"]] + [(state["load_f"], slowing)]
    state["allowance"] = history
    print(f"allowance: {state['load_f'] * 1e15:.3f} fF a node slows A by {slowing:.3f} % "
          f"at {SIZING_CONDITION}", flush=True)
    load = allowance_step(history)
    if load is None:
        state["accepted"] = True
        return [line for run in trim.plan_span(state, folder) for line in trim.run_commands(run)]
    state["load_f"] = load
    return load_commands(load) + [line for run in locate for line in trim.run_commands(run)]


STAGE_MARKS = ("allowance:", "trim stage", "error: ")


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

def sized_sweep(root, header, netlist):
    """Allowance search and the sweep at its condition in one ngspice process: the load (F), its search and the sweep.

    Each round alters the capacitors and runs the locating runs again, and
    the round that lands goes on into the span runs.
    """
    vdd, temp = CONDITIONS[SIZING_CONDITION]
    name = f"sweep_{SIZING_CONDITION}"
    folder = root / name
    folder.mkdir(parents=True, exist_ok=True)
    loaded = folder / "cells_first_load.spice"
    loaded.write_text(load_ring(Path(netlist).read_text(), A_RING_NODES, load_text(FIRST_LOAD_F)))
    state = {"runs": trim.locate_runs(vdd, temp), "done": [], "load_f": FIRST_LOAD_F, "allowance": []}
    trim.save_state(folder, trim.stored(state))

    # one stage call a round, each sourcing what the last planned
    commands = trim.control_start()
    for run in state["runs"]:
        commands += trim.run_commands(run)
    for _ in range(ALLOWANCE_ROUNDS):
        commands += trim.stage_call("allowance", folder, Path(__file__))
    commands.append("quit")
    trim.run_deck(folder, name, header, loaded, trim.circuit(vdd), commands)

    # repeat what the stages said inside ngspice
    # Progress lines of ngspice may run into them, so each is cut at its start.
    errors = []
    for line in (folder / f"{name}.log").read_text(errors="replace").splitlines():
        starts = [line.find(mark) for mark in STAGE_MARKS if mark in line]
        if starts:
            log(line[min(starts):])
            if "error: " in line:
                errors.append(line[line.find("error: "):])
    state = trim.load_state(folder)
    if errors or not state.get("accepted") or not trim.runs_of(state, "span"):
        raise DriftError("the allowance search ended without a landed load: "
                         + ("; ".join(errors) or f"tried {_pairs(state.get('allowance', []))}"))
    history = [tuple(pair) for pair in state["allowance"]]
    return history[-1][0], history, fit_sweep(SIZING_CONDITION, state, folder)


def sweep(name, root, header, netlist):
    """Fit of each oscillator at one condition, and the slowing of A against B at equal codes."""
    vdd, temp = CONDITIONS[name]
    folder = root / f"sweep_{name}"
    state, _ = trim.staged_run(folder, f"sweep_{name}", header, netlist, vdd, ["plan"], temp)
    return fit_sweep(name, state, folder)


def fit_sweep(name, state, folder):
    vdd, temp = CONDITIONS[name]
    log(f"fit at {name} ({vdd} V, {temp:g} C)")
    fits, residuals, found = trim.fit_all(state, folder)
    locate = trim.runs_of(state, "locate")
    load_pct = np.mean([100 * (found[run.name]["a"] / found[run.name]["b"] - 1) for run in locate])
    return fits, max(residuals.values()), float(load_pct)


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
    if sys.argv[1:2] == ["stage"]:
        if len(sys.argv) != 4 or sys.argv[2] != "allowance":
            raise DriftError(f"usage: drift.py stage allowance FOLDER, not {sys.argv[1:]}")
        return trim.run_stage("allowance", sys.argv[3], allowance_stage)

    started = time.time()
    header, netlist, root = ngspice.corner_files()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    folder = root / "drift"
    folder.mkdir(parents=True, exist_ok=True)
    log(f"drift bench at the {corner} process: " + ", ".join(
        f"{name} {vdd} V {temp:g} C" for name, (vdd, temp) in CONDITIONS.items()))

    # size the allowance on this ring and sweep its condition, then copy the netlist with A loaded
    load_f, tried, sized = sized_sweep(folder, header, netlist)
    loaded = folder / "cells_loaded.spice"
    loaded.write_text(load_ring(Path(netlist).read_text(), A_RING_NODES, load_text(load_f)))
    log(f"oscillator A loaded with {load_text(load_f)} on each of " + ", ".join(A_RING_NODES))

    with futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        # fit at the other conditions
        others = [name for name in CONDITIONS if name != SIZING_CONDITION]
        jobs = {name: pool.submit(sweep, name, folder, header, loaded) for name in others}
        found = {SIZING_CONDITION: sized, **{name: job.result() for name, job in jobs.items()}}
        sweeps = {name: found[name] for name in CONDITIONS}
        fits = {name: result[0] for name, result in sweeps.items()}

        # track on the model in both directions
        jobs = {direction: pool.submit(track, direction, fits, folder) for direction in DIRECTIONS}
        tracks = {direction: job.result() for direction, job in jobs.items()}

    # measure every stop on transistors
    runs = {direction: stop_runs(direction, stops) for direction, stops in tracks.items()}
    every = [run for direction in DIRECTIONS for run in runs[direction]]
    measured = iter(measure_stops(every, folder, header, loaded))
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
    say("a_load_ff", load_f * 1e15, 3)
    say("a_load_search_runs", len(tried))
    for name, (_, residual, load_pct) in sweeps.items():
        say(f"a_load_{name}_pct", load_pct, 2)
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
