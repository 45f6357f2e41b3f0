#!/usr/bin/env python3
"""Supply and temperature drift bench"""

import concurrent.futures as futures
import dataclasses
import math
import os
import re
import sys
import threading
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

sys.path.append(str(ROOT / "layout"))
import replica_match  # noqa: E402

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

# The bench answers retrim_due as the MAC would, with a quiet window after
# RETRIM_DELAY_US that stays open until the retrim ends.
RETRIM_DELAY_US = 50.0

# mismatch samples of the trim rows, signoff's fixed seeds
SEEDS = (1, 2, 3, 4, 5)
SWITCH = re.compile(r"\bMC_MM_SWITCH\s*=\s*(\S+)", re.IGNORECASE)
SEED_OPTION = re.compile(r"^\s*\.options?\b.*\bseed\s*=\s*(\S+)", re.IGNORECASE)
SEED_FIELD = re.compile(r"\bseed\s*=\s*\S+", re.IGNORECASE)

# A residual between the drawn pair and its replica, as kit gate loads once on
# A and once on the replica. Each ring stage is its output and the inner nodes
# of its series and starving devices, named as in oscillator A.
RESIDUAL_SHARE = 0.01
RING_STAGES = {
    "g1_a": ("g1_a", "g1_a_pa", "g1_a_na", "g1_a_pr0", "g1_a_nr0"),
    "s1a_a": ("s1a_a", "s1a_a_tn", "s1a_a_tp"),
    "s1_a": ("s1_a", "s1b_a_tn", "s1b_a_tp"),
    "g2_a": ("g2_a", "g2_a_pa", "g2_a_na", "g2_a_pr0", "g2_a_nr0"),
    "s2a_a": ("s2a_a", "s2a_a_tn", "s2a_a_tp"),
    "s2_a": ("s2_a", "s2b_a_tn", "s2b_a_tp"),
    "end_a": ("end_a",),
}
SMALLEST_GATE_F = replica_match.gate_farads(replica_match.GATE_WIDTH, replica_match.GATE_LENGTH)
FF = 1e-15

# case: loaded oscillator, its cell and instance in the circuit, and the two it leaves alone
CASES = {
    "on_a": ("a", "gated_osc_pair", "xosc", ("b", "rep")),
    "on_replica": ("rep", "replica_osc", "xrep", ("a", "b")),
}

# The search's run of the picked sample and each case's run at the same codes
# and condition differ only by the residual, so the ratio of the two
# oscillators that it leaves alone must repeat within SAME_SAMPLE_PCT. A and B
# pull each other a little inside the pair (B moved 0.015 % with A loaded at
# slow), and the samples' B against the replica lie 0.3 % apart or more.
SAME_SAMPLE_PCT = 0.05

# oscillator names in the figures
FIGURE_NAMES = {"rep": "replica", "a": "a", "b": "b"}

STOP_FLOOR = 0.93
SPICE_AT_ONCE = 3
SPICE = threading.BoundedSemaphore(SPICE_AT_ONCE)
PRINTING = threading.Lock()


class DriftError(RuntimeError):
    pass


log = trim.log
say = trim.say


# mismatch samples

def sample_header(text, seed):
    """Header text with the kit's mismatch switched on and the seed set to seed."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise DriftError(f"a seed is a positive whole number, not {seed!r}")
    lines = text.splitlines()
    switches = [index for index, line in enumerate(lines)
                if line.lstrip().lower().startswith(".param") and SWITCH.search(line)]
    if len(switches) != 1:
        raise DriftError(f"the header has {len(switches)} .param lines that set MC_MM_SWITCH, "
                         "so the mismatch cannot be switched on")
    line = lines[switches[0]]
    if len(SWITCH.findall(line)) != 1 or SWITCH.search(line).group(1) not in ("0", "1"):
        raise DriftError(f"unreadable mismatch switch in the header: {line.strip()}")
    lines[switches[0]] = SWITCH.sub("MC_MM_SWITCH=1", line)

    seeds = [index for index, line in enumerate(lines) if SEED_OPTION.match(line)]
    if len(seeds) != 1:
        raise DriftError(f"the header has {len(seeds)} .option lines that set the seed, not one")
    lines[seeds[0]] = SEED_FIELD.sub(f"seed={seed}", lines[seeds[0]])
    return "\n".join(lines) + "\n"


def corner_condition(environment=None):
    """Supply (V) and temperature (C) of the corner that signoff runs."""
    environment = os.environ if environment is None else environment
    values = []
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
        try:
            value = float(environment[name])
        except KeyError:
            raise DriftError(f"{name} is not set") from None
        except ValueError:
            raise DriftError(f"{name} is not a number: {environment[name]!r}") from None
        if not math.isfinite(value):
            raise DriftError(f"{name} is not finite: {environment[name]!r}")
        values.append(value)
    return tuple(values)


def nearest_condition(vdd, temp):
    """The drift condition nearest a supply and temperature, each against its span between the extremes."""
    if not (math.isfinite(vdd) and math.isfinite(temp)):
        raise DriftError(f"no condition is nearest {vdd!r} V and {temp!r} C")
    (cold_vdd, cold_temp), (hot_vdd, hot_temp) = CONDITIONS["cold"], CONDITIONS["hot"]
    def distance(name):
        condition_vdd, condition_temp = CONDITIONS[name]
        return (abs(condition_vdd - vdd) / abs(cold_vdd - hot_vdd)
                + abs(condition_temp - temp) / abs(cold_temp - hot_temp))
    return min(CONDITIONS, key=distance)


def ratio_pct(hz, top, bottom):
    """How far (%) oscillator top runs above oscillator bottom in one run."""
    values = [hz[top], hz[bottom]]
    if not all(isinstance(value, (int, float, np.floating)) and np.isfinite(value) and value > 0
               for value in values):
        raise DriftError(f"frequencies of {top} and {bottom} must be positive, got {values!r}")
    return float(100 * (values[0] / values[1] - 1))


def offset_pct(hz):
    """Offset (%) of A from the replica at equal codes."""
    return ratio_pct(hz, "a", "rep")


def pick_sample(offsets):
    """Seed whose offset (%) is largest in magnitude, the lowest seed on a tie."""
    if not offsets:
        raise DriftError("no samples to pick from")
    for seed, value in offsets.items():
        if not np.isfinite(value):
            raise DriftError(f"sample {seed} has an offset of {value!r}")
    return max(sorted(offsets), key=lambda seed: abs(offsets[seed]))


def search_run(seed, name):
    """The first locating run at a condition, named for its seed."""
    vdd, temp = CONDITIONS[name]
    return dataclasses.replace(trim.locate_runs(vdd, temp)[0], name=f"seed_{seed}")


def sample_deck(folder, seed, header_text, netlist, body):
    """Write one sample's header and circuit deck into folder and return the deck's path."""
    header = Path(folder) / f"header_{seed}.spice"
    header.write_text(sample_header(header_text, seed))
    deck = Path(folder) / f"sample_{seed}.cir"
    deck.write_text(f"* sample {seed}\n.include {header}\n.include {netlist}\n{body}\n.end\n")
    return deck


def search_text(decks, commands):
    """Control lines alone, which source each sample deck in turn, run its commands and remove it."""
    lines = []
    for deck, run_lines in zip(decks, commands, strict=True):
        lines += [f"source {deck}", *run_lines, "remcirc"]
    return "* mismatch samples\n.control\n" + "\n".join(lines + ["quit"]) + "\n.endc\n.end\n"


def search_samples(folder, header, netlist, name):
    """Frequencies of every sample's search run at condition name, all in one ngspice process."""
    vdd, _ = CONDITIONS[name]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header_text = Path(header).read_text()
    runs = [search_run(seed, name) for seed in SEEDS]
    decks = [sample_deck(folder, seed, header_text, netlist, trim.circuit(vdd)) for seed in SEEDS]
    commands = [trim.control_start() + trim.run_commands(run) for run in runs]
    usage = {}
    with SPICE:
        ngspice.run_text(folder, "samples", search_text(decks, commands), usage=usage)
    log(f"samples: ngspice {usage['cpu_s']:.0f} CPU s, {usage['wall_s']:.0f} s")
    return {seed: trim.read_run(folder, run) for seed, run in zip(SEEDS, runs)}


def check_sample(picked, cases, tolerance_pct=SAME_SAMPLE_PCT):
    """The ratio of the two oscillators that a case leaves alone, against the search's run of the picked sample.

    picked and each value of cases are frequencies by oscillator at the same
    codes and condition. The ratio must repeat within tolerance_pct, and the
    loaded oscillator must run slower against both. Returns, by case, the
    repeat error (%) and the loaded oscillator's shift (%) against the first
    of the two.
    """
    missing = [case for case in CASES if case not in cases]
    if missing:
        raise DriftError("no run of case " + ", ".join(missing))
    found = {}
    for case, (loaded, _, _, alone) in CASES.items():
        repeat = ratio_pct(cases[case], *alone) - ratio_pct(picked, *alone)
        if abs(repeat) > tolerance_pct:
            raise DriftError(f"with the residual {case}, {alone[0]} against {alone[1]} moved by {repeat:+.4f} % "
                             f"from the picked sample's, more than {tolerance_pct:g} %, so the drift does not "
                             "run on the sample picked")
        shifts = [ratio_pct(cases[case], loaded, other) - ratio_pct(picked, loaded, other) for other in alone]
        if not all(shift < 0 for shift in shifts):
            raise DriftError(f"the residual {case} should slow {loaded}, which moved by "
                             + " and ".join(f"{shift:+.4f} %" for shift in shifts))
        found[case] = (repeat, shifts[0])
    return found


# residual

def subckt_lines(text, cell):
    """Lines of one subcircuit definition, from its .subckt line to its .ends."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell]]
    if len(starts) != 1:
        raise DriftError(f"the netlist has {len(starts)} definitions of {cell}")
    for index in range(starts[0] + 1, len(lines)):
        if lines[index].lower().split()[:1] == [".ends"]:
            return lines[starts[0]:index + 1]
    raise DriftError(f"{cell} has no .ends")


def stage_farads(lines, stages):
    """Capacitance (F) of each ring stage in a cell's lines: the capacitors on each of its nodes, summed."""
    found = []
    for line in lines:
        words = line.split("$")[0].split()
        if not words or words[0][0] not in "cC":
            continue
        try:
            if len(words) != 4:
                raise ValueError
            farads = replica_match.number(words[3])
            if not 0 < farads < 1e-9:
                raise ValueError
        except ValueError:
            raise DriftError(f"unreadable capacitor line: {line.strip()}") from None
        found.append((words[1], words[2], farads))
    totals = replica_match.net_totals(found)
    nets = replica_match.cell_nets("\n".join(lines)) | set(totals)
    missing = sorted(net for members in stages.values() for net in members if net not in nets)
    if missing:
        raise DriftError("no net " + ", ".join(missing) + " in the cell")
    bare = [stage for stage in stages if not totals.get(stage, 0) > 0]
    if bare:
        raise DriftError("no extracted capacitance on " + ", ".join(bare))
    return {stage: sum(totals.get(net, 0.0) for net in members) for stage, members in stages.items()}


def residual_plan(farads, share=RESIDUAL_SHARE, smallest=SMALLEST_GATE_F):
    """Load (F) on the heaviest stage outputs, together share of the ring's capacitance.

    The load goes in proportion to each stage's capacitance over as many of
    the heaviest stages as can each carry at least the smallest gate. A
    ring's lighter stages are below that at a share of 1 %.
    """
    values = list(farads.values())
    if not values or not all(np.isfinite(values)) or min(values) < 0 or not sum(values) > 0:
        raise DriftError(f"stage capacitances must be positive: {farads}")
    total = share * sum(values)
    ranked = sorted(farads, key=lambda stage: (-farads[stage], stage))
    chosen = []
    for count in range(1, len(ranked) + 1):
        heads = ranked[:count]
        if total * farads[heads[-1]] / sum(farads[stage] for stage in heads) < smallest:
            break
        chosen = heads
    if not chosen:
        raise DriftError(f"a residual of {total / FF:.3f} fF is below the smallest gate, {smallest / FF:.3f} fF")
    weight = sum(farads[stage] for stage in chosen)
    return {stage: total * farads[stage] / weight for stage in chosen}


def gate_load_farads(farads):
    """Capacitance (F) of the gate load that replica_match sizes for farads."""
    return replica_match.gate_farads(*replica_match.gate_size(farads))


def residual_lines(plan, instance):
    """Top-level kit gate loads from nets inside instance to ground.

    The loads must follow every other device of the deck, because the kit
    draws mismatch device by device in deck order, and a device placed
    earlier would give every later one another draw.
    """
    lines = []
    for net, farads in plan.items():
        line = replica_match.kit_device(f"xresidual_{net}", f"{instance}.{net}", "vss", farads)
        words = ["0" if word == "vss" else word for word in line.split("$")[0].split()]
        lines.append(" ".join(words) + f" $ residual, {gate_load_farads(farads) / FF:.3f} fF")
    return lines


def ring_residual(netlist_text, case):
    """Stage capacitances (F), the load plan and its deck lines for one case."""
    _, cell, instance, _ = CASES[case]
    stages = RING_STAGES
    if cell != "gated_osc_pair":
        stages = {replica_match.replica_net(stage): tuple(replica_match.replica_net(net) for net in members)
                  for stage, members in RING_STAGES.items()}
    farads = stage_farads(subckt_lines(netlist_text, cell), stages)
    plan = residual_plan(farads)
    return farads, plan, residual_lines(plan, instance)


def circuit_body(vdd, residual):
    return "\n".join([trim.circuit(vdd), "", "* residual between the drawn pair and its replica", *residual])


# drift plan

def conditions(start, end, share):
    """Supply and temperature a share of the way from start to end."""
    return tuple(first + share * (last - first) for first, last in zip(start, end))


def legs(direction):
    """Each track of a direction: (end condition, ramp stop in us, stop times in us), all from cal_done.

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


def retrims(stops):
    """Retrims of A and B over every track of a direction, counted at each track's last stop."""
    if not stops:
        raise DriftError("no stops")
    last = {}
    for stop in stops:
        last[stop["leg"]] = stop["retrims"]
    return int(sum(last.values()))


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise DriftError(f"no finite values to take a worst of: {values}")
    return max(values, key=abs)


def worst_of_cases(errors):
    """The signed worst error of each oscillator over every case, from case -> oscillator -> errors."""
    if not errors:
        raise DriftError("no cases")
    names = {name for by_name in errors.values() for name in by_name}
    return {name: worst([value for by_name in errors.values() for value in by_name[name]]) for name in sorted(names)}


def stored_offsets(stops):
    """Offsets of A and B from the replica's trim at the calibrated stop, as the logic stores them."""
    calibrated = [stop for stop in stops if stop["time_us"] <= DRIFT_START_US]
    if not calibrated:
        raise DriftError("no stop before the drift starts")
    stop = calibrated[0]
    return stop["trim_a"] - stop["trim_r"], stop["trim_b"] - stop["trim_r"]


def track_parameters(start_fits, end_fits, drift_stop_us):
    """Logic parameters that drift from the start fits to the end fits across the window."""
    params = oscillator.logic_parameters(start_fits)
    for name in oscillator.OSCILLATORS:
        fit = end_fits[name]
        params.update({f"{name}_t0_end_ns": fit.t0_ns, f"{name}_k_end_ns": fit.k_ns,
                       f"{name}_beta_end": fit.beta, f"{name}_m_end": fit.m})
    params.update(drift_start_us=DRIFT_START_US, drift_stop_us=drift_stop_us, retrim_delay_us=RETRIM_DELAY_US)
    return params


# runs

def sweep(case, name, root, header, netlist, residual):
    """Fit of each oscillator at one condition with a case's residual, in one ngspice process."""
    vdd, temp = CONDITIONS[name]
    deck = f"sweep_{name}_{case}"
    folder = root / case / f"sweep_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    state = {"runs": trim.locate_runs(vdd, temp), "done": []}
    trim.save_state(folder, trim.stored(state))
    commands = trim.control_start()
    for run in state["runs"]:
        commands += trim.run_commands(run)
    commands += trim.stage_call("plan", folder)
    commands.append("quit")
    with SPICE:
        trim.run_deck(folder, deck, header, netlist, circuit_body(vdd, residual), commands)

    # repeat what the stage said inside ngspice
    # Progress lines of ngspice may run into them, so each is cut at its start.
    for line in (folder / f"{deck}.log").read_text(errors="replace").splitlines():
        if "trim stage" in line:
            log(f"{case}: " + line[line.find("trim stage"):])
    state = trim.load_state(folder)
    if state["done"] != ["plan"]:
        raise DriftError(f"{deck}: stages done {state['done']}, expected ['plan']")
    return fit_sweep(case, name, state, folder)


def fit_sweep(case, name, state, folder):
    vdd, temp = CONDITIONS[name]
    with PRINTING:
        log(f"{case}: fit at {name} ({vdd} V, {temp:g} C)")
        fits, residuals, found = trim.fit_all(state, folder)
    return fits, max(residuals.values()), found


def track(case, direction, fits, root):
    """Codes at every stop of a direction, each stop with the condition that its model has there."""
    from tb import logic

    start = DIRECTIONS[direction][0]
    stops = []
    for end, ramp_stop_us, times in legs(direction):
        log(f"{case}: tracking {direction}, calibrate at {start}, drift to {end} from {DRIFT_START_US:g} "
            f"to {ramp_stop_us:g} us after cal_done")
        found = logic.track(track_parameters(fits[start], fits[end], ramp_stop_us),
                            root / case / f"track_{direction}_{end}", times)
        for stop in found:
            stop["condition"] = start if stop["time_us"] <= DRIFT_START_US else end
            stop["leg"] = end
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


def measure_stops(case, runs, root, header, netlist, residual):
    """Frequencies at every stop of both directions in one ngspice process; stops with equal codes and conditions share one run."""
    folder = root / case / "stops"
    folder.mkdir(parents=True, exist_ok=True)
    first = {}
    for run in runs:
        first.setdefault(setting(run), run)
    unique = list(first.values())
    log(f"{case}: stops: {len(runs)} in both directions, {len(unique)} runs")
    commands = trim.control_start()
    for run in unique:
        commands += trim.run_commands(run)
    commands.append("quit")
    with SPICE:
        trim.run_deck(folder, f"stops_{case}", header, netlist, circuit_body(unique[0].vdd, residual), commands)
    found = {setting(run): trim.read_run(folder, run) for run in unique}
    return [found[setting(run)] for run in runs]


def setting(run):
    return (run.coarse, tuple(sorted(run.trims.items())), run.vdd, run.temp)


def run_case(case, root, header, netlist, residual):
    """Sweeps, tracks and stops of one residual case."""
    with futures.ThreadPoolExecutor(max_workers=len(CONDITIONS)) as pool:
        jobs = {name: pool.submit(sweep, case, name, root, header, netlist, residual) for name in CONDITIONS}
        sweeps = {name: job.result() for name, job in jobs.items()}
        fits = {name: result[0] for name, result in sweeps.items()}
        jobs = {direction: pool.submit(track, case, direction, fits, root) for direction in DIRECTIONS}
        tracks = {direction: job.result() for direction, job in jobs.items()}
    runs = {direction: stop_runs(direction, stops) for direction, stops in tracks.items()}
    every = [run for direction in DIRECTIONS for run in runs[direction]]
    measured = iter(measure_stops(case, every, root, header, netlist, residual))
    found = {direction: [next(measured) for _ in runs[direction]] for direction in DIRECTIONS}
    return {"sweeps": sweeps, "tracks": tracks, "found": found}


# report

def print_residual(case, farads, plan):
    loaded = CASES[case][0]
    total = sum(farads.values())
    placed = sum(gate_load_farads(value) for value in plan.values())
    log(f"residual {case}: {100 * RESIDUAL_SHARE:g} % of {total / FF:.2f} fF on the {loaded} ring is "
        f"{RESIDUAL_SHARE * total / FF:.3f} fF, gates of {placed / FF:.3f} fF")
    for stage, value in farads.items():
        carried = f", residual {plan[stage] / FF:.3f} fF (gate {gate_load_farads(plan[stage]) / FF:.3f} fF)" \
            if stage in plan else ""
        log(f"  stage {stage:7s} {value / FF:7.2f} fF{carried}")
    return placed


def report_ratios(case, sweeps):
    """A and B against the replica at equal codes, the first locating run of each condition."""
    for name, (_, _, found) in sweeps.items():
        run = trim.locate_runs(*CONDITIONS[name])[0]
        hz = found[run.name]
        log(f"  {case} at {name:6s}, coarse {run.coarse}, trims {trim.MIDDLE}: A {offset_pct(hz):+.3f} %, "
            f"B {ratio_pct(hz, 'b', 'rep'):+.3f} % against the replica")


def report_stops(case, result):
    """Errors (%) of every oscillator at every stop, printed with the fitted model's at the same codes."""
    errors = {name: [] for name in trim.NAMES}
    for direction in DIRECTIONS:
        stops = result["tracks"][direction]
        for stop, hz in zip(stops, result["found"][direction]):
            values = {name: trim.error_pct(hz[name]) for name in trim.NAMES}
            fits = result["sweeps"][stop["condition"]][0]
            trims = {"rep": stop["trim_r"], "a": stop["trim_a"], "b": stop["trim_b"]}
            model = {name: trim.error_pct(oscillator.frequency_hz(fits[name], stop["coarse"], trims[name]))
                     for name in trim.NAMES}
            for name in trim.NAMES:
                errors[name].append(values[name])
            flags = "".join(f", {flag}" for flag in ("track_wait", "trim_limit") if stop[flag])
            flags += f", {stop['retrims']} retrims" if stop["retrims"] else ""
            flags += f", taken {stop['retrim_wait_us']:.0f} us late for a retrim" if stop["retrim_wait_us"] else ""
            log(f"  {case} {direction} {stop['time_us']:6.0f} us at {stop['condition']:6s}: coarse {stop['coarse']:3d}, "
                f"trims {stop['trim_r']}/{stop['trim_a']}/{stop['trim_b']}: replica {values['rep']:+.3f} %, "
                f"A {values['a']:+.3f} %, B {values['b']:+.3f} % (model {model['rep']:+.3f}, {model['a']:+.3f}, "
                f"{model['b']:+.3f} %){flags}")
    return errors


def main():
    started = time.time()
    header, netlist, root = (path.resolve() for path in ngspice.corner_files())
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    vdd, temp = corner_condition()
    search_at = nearest_condition(vdd, temp)
    folder = root / "drift"
    folder.mkdir(parents=True, exist_ok=True)
    log(f"drift bench at the {corner} process: " + ", ".join(
        f"{name} {condition_vdd} V {condition_temp:g} C" for name, (condition_vdd, condition_temp) in CONDITIONS.items()))

    # size the residual of each case from the extracted ring and the replica's wire loads
    netlist_text = Path(netlist).read_text()
    residuals = {case: ring_residual(netlist_text, case) for case in CASES}
    placed = {case: print_residual(case, farads, plan) for case, (farads, plan, _) in residuals.items()}

    # pick the sample with the largest offset of A from the replica
    log(f"samples: seeds {', '.join(map(str, SEEDS))} at {search_at} ({vdd} V, {temp:g} C at the corner), "
        "coarse 48, every trim at the reference")
    searched = search_samples(folder / "samples", header, netlist, search_at)
    offsets = {seed: offset_pct(hz) for seed, hz in searched.items()}
    seed = pick_sample(offsets)
    for each, value in offsets.items():
        mark = ", picked" if each == seed else ""
        log(f"  seed {each}: A {value:+.3f} %, B {ratio_pct(searched[each], 'b', 'rep'):+.3f} % "
            f"against the replica{mark}")
    close = [each for each in offsets if each != seed
             and abs(offsets[seed]) - abs(offsets[each]) <= SAME_SAMPLE_PCT]
    if close:
        log(f"  seed {seed} leads seed {', '.join(map(str, close))} by less than the repeat of "
            f"{SAME_SAMPLE_PCT:g} %, so the pick holds only at this deck's own rounding")
    sample = folder / "sample_header.spice"
    sample.write_text(sample_header(Path(header).read_text(), seed))

    # run both cases on the picked sample
    with futures.ThreadPoolExecutor(max_workers=len(CASES)) as pool:
        jobs = {case: pool.submit(run_case, case, folder, sample, netlist, residuals[case][2]) for case in CASES}
        results = {case: job.result() for case, job in jobs.items()}

    # the sample that ran is the one picked
    search_name = search_run(seed, search_at).name
    at_search = {case: results[case]["sweeps"][search_at][2][trim.locate_runs(*CONDITIONS[search_at])[0].name]
                 for case in CASES}
    same = check_sample(searched[seed], at_search)
    for case, (repeat, shift) in same.items():
        loaded, _, _, alone = CASES[case]
        log(f"sample check {case}: {alone[0]} against {alone[1]} repeats {search_name} within {repeat:+.4f} %, "
            f"the residual moves {loaded} by {shift:+.3f} %")

    for case in CASES:
        report_ratios(case, results[case]["sweeps"])
    errors = {case: report_stops(case, results[case]) for case in CASES}
    worst_all = worst_of_cases(errors)
    say("drift_a_error_pct", abs(worst_all["a"]), 3)
    say("drift_b_error_pct", abs(worst_all["b"]), 3)
    say("drift_a_worst_pct", worst_all["a"], 3)
    say("drift_b_worst_pct", worst_all["b"], 3)
    say("drift_replica_worst_pct", worst_all["rep"], 3)
    say("sample_seed", seed)
    say("sample_offset_a_pct", offsets[seed], 3)
    for case in CASES:
        for name in trim.NAMES:
            say(f"drift_{FIGURE_NAMES[name]}_{case}_pct", worst(errors[case][name]), 3)
        say(f"residual_{case}_ff", placed[case] / FF, 3)
        say(f"offset_a_{case}_pct", offset_pct(at_search[case]), 3)
        for direction, stops in results[case]["tracks"].items():
            offset_a, offset_b = stored_offsets(stops)
            say(f"stored_offset_a_{case}_{direction}", offset_a)
            say(f"stored_offset_b_{case}_{direction}", offset_b)
            say(f"coarse_steps_{case}_{direction}", coarse_steps(stops))
            say(f"retrims_{case}_{direction}", retrims(stops))
            say(f"track_wait_{case}_{direction}", any(stop["track_wait"] for stop in stops))
            say(f"trim_limit_{case}_{direction}", any(stop["trim_limit"] for stop in stops))
        for name, (_, residual, _) in results[case]["sweeps"].items():
            say(f"fit_residual_{case}_{name}_pct", residual, 3)
    say("drift_cpu_s", trim.cpu_seconds(), 1)
    say("drift_wall_s", time.time() - started, 1)
    log(f"drift bench done in {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:  # every failure must end the bench with a non-zero exit
        print(f"drift bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
