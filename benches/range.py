#!/usr/bin/env python3
"""Oscillator coarse range, trim span, trim step and bias headroom"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
# Put the root first even when PYTHONPATH holds it, because benches/model.py
# would otherwise hide the model package.
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402
from model.oscillator import COARSE_BITS, COARSE_TOP, REPLICA_TRIM, TRIM_BITS, TRIM_TOP  # noqa: E402
from spice import ngspice  # noqa: E402

OSCILLATORS = ("rep", "a", "b")
CLOCKS = {"rep": "clk_rep", "a": "clk_a", "b": "clk_b"}
# trim code at which the top bit turns on and every other bit turns off
CARRY = 1 << (TRIM_BITS - 1)
# code 0 to 1 is the largest share of a linear trim, 63 to 64 the carry that switches every branch
STEP_PAIRS = ((0, 1), (CARRY - 1, CARRY))
# trim codes run at the coarse code nearest 625 MHz, besides the reference code of the search
TRIM_CODES = (0, 1, CARRY - 1, CARRY, TRIM_TOP)
TARGET_HZ = 625e6
GATE_OPEN_S = 0.25e-9
STEP_S = 10e-12
# rises left out while the ring and its bias mirror settle, then whole periods measured
SKIP = 2
PERIODS = 2
SEARCH_ROUNDS = 6
# second derivative of ln f against ln(64 + code), read off the range runs at every corner
CURVATURE = -0.08
# slowest clock that each run must carry its periods of, at the coarse ends, in the search and at the trim codes
END_LOWEST_HZ = {0: 340e6, COARSE_TOP: 600e6}
SEARCH_LOWEST_HZ = 540e6
TRIM_LOWEST_HZ = 550e6
# rises that each clock must make, and longer runs allowed when the slowest makes fewer
NEEDED_RISES = SKIP + PERIODS + 1
RETRIES = 2
SESSION_GB = 0.8


class RangeError(ValueError):
    pass


# measurements

def clock_frequency(time, wave, level, skip, periods):
    """Frequency (Hz) over exactly periods whole periods, starting at rise number skip (counted from 0)."""
    if periods < 1 or skip < 0:
        raise RangeError(f"need skip >= 0 and periods >= 1, got {skip} and {periods}")
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.ndim != 1 or time.size < 2:
        raise RangeError("time and wave must be one-dimensional, of equal length and at least two samples")
    rises = measure.crossings(time, wave, level, "rise", required=0)
    if rises.size < skip + periods + 1:
        raise RangeError(f"{rises.size} rises, need {skip + periods + 1}")
    return periods / (rises[skip + periods] - rises[skip])


def coarse_low(by_oscillator):
    """Highest of the oscillators' frequencies at code 0, the end that must stay below the target."""
    return max(_frequencies(by_oscillator).values())


def coarse_high(by_oscillator):
    """Lowest of the oscillators' frequencies at code 127, the end that must reach above the target."""
    return min(_frequencies(by_oscillator).values())


def trim_spans(by_code):
    """Down and up span (%) of each oscillator against its own reference code, by oscillator."""
    spans = {}
    for name, codes in by_code.items():
        for code in (0, REPLICA_TRIM, TRIM_TOP):
            if code not in codes:
                raise RangeError(f"oscillator {name} has no frequency at trim code {code}")
        values = _frequencies(codes)
        middle = values[REPLICA_TRIM]
        spans[name] = (100 * (1 - values[0] / middle), 100 * (values[TRIM_TOP] / middle - 1))
    return spans


def worst_spans(spans):
    """Smallest down span and smallest up span over the oscillators."""
    if not spans:
        raise RangeError("no spans")
    return min(down for down, _ in spans.values()), min(up for _, up in spans.values())


def largest_step(by_code, pairs=STEP_PAIRS):
    """Largest step (%) between neighbouring codes, by magnitude, with the oscillator and pair that set it.

    A falling step counts by its size, since a trim that is not monotonic
    fails the loop as surely as a coarse one.
    """
    worst = None
    for name, codes in by_code.items():
        values = _frequencies(codes)
        for low, high in pairs:
            if low not in values or high not in values:
                raise RangeError(f"oscillator {name} lacks trim code {low} or {high}")
            step = 100 * (values[high] / values[low] - 1)
            if worst is None or abs(step) > abs(worst[0]):
                worst = (step, name, low, high)
    if worst is None:
        raise RangeError("no steps")
    return abs(worst[0]), worst[1], worst[2], worst[3]


def nearest_code(frequencies, target_hz):
    """Code whose frequency lies nearest target_hz in ratio, from a dict code -> Hz."""
    values = _frequencies(frequencies)
    return min(values, key=lambda code: abs(math.log(values[code] / target_hz)))


def code_estimate(frequencies, target_hz, offset=64, curvature=CURVATURE):
    """Coarse code, not rounded, expected to give target_hz, between the two codes nearest it.

    ln f is taken as a quadratic in ln(offset + code) with the given
    second derivative, laid through both codes.
    """
    values = _frequencies(frequencies)
    if len(values) < 2:
        raise RangeError("a code estimate needs two codes")
    pair = sorted(values, key=lambda code: abs(math.log(values[code] / target_hz)))[:2]
    low, high = sorted(pair)
    x_low, x_high = math.log(offset + low), math.log(offset + high)
    y_low, y_high = math.log(values[low]), math.log(values[high])
    slope = (y_high - y_low) / (x_high - x_low) - curvature * (x_low + x_high)
    if min(slope + 2 * curvature * x for x in (x_low, x_high)) <= 0:
        raise RangeError(f"frequency does not rise with the code between {low} and {high}")

    # solve curvature x^2 + slope x + constant = 0, taking the root on the rising side
    constant = y_low - slope * x_low - curvature * x_low ** 2 - math.log(target_hz)
    if curvature == 0:
        x = -constant / slope
    else:
        root = math.sqrt(max(slope ** 2 - 4 * curvature * constant, 0.0))
        x = (-slope + root) / (2 * curvature)
    return math.exp(x) - offset


def headroom(rows):
    """Smallest drain-source voltage above saturation (V), with the device that sets it.

    rows maps a device name to (vds, vdsat), both taken as magnitudes.
    """
    if not rows:
        raise RangeError("no bias devices")
    margins = {}
    for name, (vds, vdsat) in rows.items():
        for value in (vds, vdsat):
            if not np.isfinite(value):
                raise RangeError(f"{name}: value {value!r} is not finite")
        margins[name] = abs(vds) - abs(vdsat)
    worst = min(margins, key=margins.get)
    return margins[worst], worst


def _frequencies(values):
    if not values:
        raise RangeError("no frequencies")
    checked = {}
    for key, value in values.items():
        number = float(value)
        if not np.isfinite(number) or number <= 0:
            raise RangeError(f"frequency of {key} is {value!r}")
        checked[key] = number
    return checked


# decks

def bus(prefix, width, value):
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(width)}


def level_sources(levels, vdd):
    return [f"v_{pin} {pin} 0 {vdd if value else 0}" for pin, value in levels.items()]


def mos(name, drain, gate, source, body, kind, width, length, count=1):
    model = "sky130_fd_pr__nfet_01v8" if kind == "n" else "sky130_fd_pr__pfet_01v8"
    area, perimeter = 0.29 * width, 2 * (width + 0.29)
    group = f" m={count} mult={count}" if count > 1 else ""
    return (f"{name} {drain} {gate} {source} {body} {model} w={width} l={length} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}{group}")


def chain(coarse, trims, vdd):
    """The lane's oscillator chain with the holds set, so the replica, A and B all run at their own trim codes."""
    levels = {**code_levels(coarse, trims), "sel0": 1, "sel1": 0, "half": 0, "freeze": 1, "d": 1, "db": 0}
    trim_pins = " ".join(f"trim_{x}{bit}" for x in "ab" for bit in range(TRIM_BITS))
    replica_pins = " ".join(f"trim_r{bit}" for bit in range(TRIM_BITS))
    lines = [
        f"v_vdd vdd 0 {vdd}",
        "i_iref_dac vdd iref_dac 20u",
        "r_iref_dac vdd iref_dac 1meg",
        "c_iref_dac vdd iref_dac 0.5p",
        *level_sources(levels, vdd),
        # gates open after the operating point, so both rings start from rest
        f"v_hold_a hold_a 0 pwl(0 0 0.2n 0 {GATE_OPEN_S:.3g} {vdd})",
        f"v_hold_b hold_b 0 pwl(0 0 0.2n 0 {GATE_OPEN_S:.3g} {vdd})",
        "xdac iref_dac code0 code1 code2 code3 code4 code5 code6 ic_rep ic_a ic_b ic_mux vdd 0 bias_dac",
        f"xrep ic_rep {replica_pins} clk_rep vdd 0 replica_osc",
        f"xosc d db half freeze hold_a hold_b ic_a ic_b {trim_pins} clk_a clk_b vdd 0 gated_osc_pair",
        "xcount clk_rep clk_a clk_b sel0 sel1 fdiv vdd 0 count_divider",
        "* clock_mux input diode on ic_mux, and its pass gates on clk_a and clk_b",
        mos("x_mux_in", "ic_mux", "ic_mux", "0", "0", "n", 1, 2, 56),
        mos("x_pass_a_n", "pass_out", "0", "clk_a", "0", "n", 1, 0.15),
        mos("x_pass_a_p", "pass_out", "vdd", "clk_a", "vdd", "p", 2, 0.15),
        mos("x_pass_b_n", "pass_out", "0", "clk_b", "0", "n", 1, 0.15),
        mos("x_pass_b_p", "pass_out", "vdd", "clk_b", "vdd", "p", 2, 0.15),
        "c_pass_out pass_out 0 10f",
        "* wire loads as in the lane",
        "cw_ic_rep ic_rep 0 40f", "cw_ic_a ic_a 0 40f", "cw_ic_b ic_b 0 40f", "cw_ic_mux ic_mux 0 40f",
        "cw_clk_rep clk_rep 0 20f", "cw_clk_a clk_a 0 20f", "cw_clk_b clk_b 0 20f", "cw_fdiv fdiv 0 60f",
        # the replica cannot be stopped, so one node is pinned at the operating point to start it
        ".ic v(xrep.g1_r)=0",
        ".option method=gear klu",
    ]
    return lines


def code_levels(coarse, trims):
    """Level (0 or 1) of every code and trim pin."""
    return {**bus("code", COARSE_BITS, coarse), **bus("trim_r", TRIM_BITS, trims["rep"]),
            **bus("trim_a", TRIM_BITS, trims["a"]), **bus("trim_b", TRIM_BITS, trims["b"])}


def stop_time(lowest_hz):
    """Run length, in whole steps, that holds rise SKIP + PERIODS of a clock no slower than lowest_hz."""
    return STEP_S * math.ceil((GATE_OPEN_S + (SKIP + PERIODS + 0.5) / lowest_hz) / STEP_S)


def rerun_lowest(lowest_hz, rises, retries_left):
    """Lowest frequency of the next run, after a run sized for lowest_hz in which the slowest clock made rises rises.

    The rerun is (NEEDED_RISES + 1) / rises times as long after the gate
    opens, so a clock that made 4 rises makes at least 5 in it.
    """
    if rises < 1:
        raise RangeError(f"a clock made no rise in a run sized for {lowest_hz / 1e6:.0f} MHz")
    if retries_left < 1:
        raise RangeError(f"{rises} rises, need {NEEDED_RISES}, after {RETRIES} longer runs")
    return lowest_hz * rises / (NEEDED_RISES + 1)


def sized_run(run, lowest_hz, level):
    """Frequency of every clock from run(lowest_hz), run again longer while the slowest has too few rises.

    run returns the time and a dict of waves by oscillator.
    """
    for retries_left in range(RETRIES, -1, -1):
        # count the rises of every clock
        time, waves = run(lowest_hz)
        rises = {x: measure.crossings(time, wave, level, "rise", required=0).size for x, wave in waves.items()}
        slowest = min(rises, key=rises.get)

        # measure, or size a longer run on the slowest clock
        if rises[slowest] >= NEEDED_RISES:
            return {x: clock_frequency(time, wave, level, SKIP, PERIODS) for x, wave in waves.items()}
        lowest_hz = rerun_lowest(lowest_hz, rises[slowest], retries_left)
        log(f"{slowest} made {rises[slowest]} rises of {NEEDED_RISES}, run again for {lowest_hz / 1e6:.0f} MHz")


def rotations(codes):
    """Trim codes of the replica, A and B in each run, so that every oscillator meets every code once."""
    count = len(codes)
    return [{x: codes[(index + shift) % count] for shift, x in enumerate(OSCILLATORS)}
            for index in range(count)]


# one ngspice process for the whole bench

PROMPT = re.compile(r"^ngspice \d+ -> ")
MARK = "range_command_done"
FAILURES = ("fatal", "timestep too small", "no such", "not available")


class Session:
    """ngspice in pipe mode, fed one command at a time.

    The kit's models take about 20 s to read, longer than one short
    transient, so every run of the bench shares one process and changes
    its codes with alter.
    """

    def __init__(self, name, body, folder):
        header, netlist, _ = ngspice.corner_files()
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text("set num_threads=1\n")
        deck = self.folder / f"{name}.sp"
        deck.write_text(ngspice.deck_text(name, body, header, netlist))
        self.log_file = open(self.folder / f"{name}.log", "w")
        self.levels = {}
        self.cpu_s = 0.0
        self.slot = ngspice.SLOTS.acquire(SESSION_GB, name)
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=self.folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, pass_fds=(self.slot.fileno(),))
        self.slot.started(self.process.pid)
        try:
            self.command("echo loaded")
        except ngspice.SimulationError:
            self.close(failed=True)
            raise

    def command(self, text):
        """Send one or more command lines and return the output up to the mark, failing on any error."""
        self.process.stdin.write(f"{text}\necho {MARK}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise ngspice.SimulationError(f"ngspice ended during: {text.splitlines()[0]}")
            self.log_file.write(line)
            line = PROMPT.sub("", line.strip())
            if line == MARK:
                break
            lower = line.lower()
            if lower.startswith("error") or any(text in lower for text in FAILURES):
                raise ngspice.SimulationError(f"{text.splitlines()[0]}: {line}")
            lines.append(line)
        self.log_file.flush()
        return lines

    def set_codes(self, levels, vdd):
        changes = [f"alter v_{pin} dc={vdd if level else 0}" for pin, level in levels.items()
                   if self.levels.get(pin) != level]
        if changes:
            self.command("\n".join(changes))
        self.levels.update(levels)

    def close(self, failed=False):
        """Stop ngspice, free its slot and keep its CPU time."""
        try:
            if failed:
                self.process.kill()
            else:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            self.process.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu_s = usage.ru_utime + usage.ru_stime
        self.process.stdout.close()
        self.log_file.close()
        self.slot.release()
        if not failed and self.process.returncode != 0:
            raise ngspice.SimulationError(f"ngspice exit {self.process.returncode} in {self.folder}")

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        self.close(failed=kind is not None)


def frequencies(session, coarse, trims, lowest_hz, vdd):
    """Frequencies of the replica, A and B at one coarse code, each oscillator at its own trim code."""
    session.set_codes(code_levels(coarse, trims), vdd)
    name = "clocks_c{}_{}.txt".format(coarse, "_".join(f"{x}{trims[x]}" for x in OSCILLATORS))
    probes = [CLOCKS[x] for x in OSCILLATORS]

    # run one transient and read back the clocks
    def run(lowest_hz):
        session.command(f"tran {STEP_S:.3g} {stop_time(lowest_hz):.4e} 0 {STEP_S:.3g}")
        session.command(ngspice.save_command(name, [f"v({probe})" for probe in probes]).strip())
        session.command("destroy all")
        table = ngspice.read_table(session.folder / name, probes)
        return table["time"], {x: table[CLOCKS[x]] for x in OSCILLATORS}

    return sized_run(run, lowest_hz, vdd / 2)


# bias devices checked for headroom: (name, drain, gate, source, kind, width, length)
# cells of the instances in the range chain
INSTANCE_CELLS = {"xrep": "replica_osc", "xosc": "gated_osc_pair", "xdac": "bias_dac"}


def unit_sizes(cells, wanted):
    """Kind ("n" or "p"), width and length of one unit of each named device, read from the cells' netlists.

    wanted maps an instance prefix to device names; a device that is missing
    or of another model fails, so a copy never takes a size the cell does not have.
    """
    sizes = {}
    for prefix, names in wanted.items():
        path = Path(cells) / f"{INSTANCE_CELLS[prefix]}.spice"
        found = {}
        for line in path.read_text().replace("\n+", " ").splitlines():
            words = line.split("$")[0].split()
            if len(words) > 5 and words[0] in names:
                values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
                if words[5] not in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8") or "w" not in values \
                        or "l" not in values:
                    raise RangeError(f"{path.name}: {words[0]} is not a plain kit mos with w and l")
                found[words[0]] = ("n" if "nfet" in words[5] else "p", float(values["w"]), float(values["l"]))
        missing = sorted(set(names) - set(found))
        if missing:
            raise RangeError(f"{path.name}: no device {', '.join(missing)}")
        sizes.update({f"{prefix}.{name}": size for name, size in found.items()})
    return sizes


def bias_devices(cells=ROOT / "cells"):
    """(name, drain, gate, source, kind, width, length) of every bias device checked for headroom."""
    rows = []
    for x, prefix in (("r", "xrep"), ("a", "xosc"), ("b", "xosc")):
        ic = "ic_rep" if x == "r" else f"ic_{x}"
        rows += [(f"{prefix}.xpsrc_{x}", f"{prefix}.pref_{x}", ic, "0", "n"),
                 (f"{prefix}.xpmain_{x}", f"{prefix}.pmain_{x}", ic, "0", "n"),
                 (f"{prefix}.xnmain_{x}", f"{prefix}.nmain_{x}", f"{prefix}.pref_{x}", "vdd", "p")]
        for bit in range(TRIM_BITS):
            rows += [(f"{prefix}.xtp{bit}_{x}", f"{prefix}.tp{bit}_{x}", ic, "0", "n"),
                     (f"{prefix}.xtn{bit}_{x}", f"{prefix}.tn{bit}_{x}", f"{prefix}.pref_{x}", "vdd", "p")]
    for output in ("rep", "a", "b"):
        rows += [(f"xdac.xbit6_{output}", f"xdac.top6_{output}", "xdac.vbp", "vdd", "p"),
                 (f"xdac.xbit6_cascode_{output}", f"xdac.drain6_{output}", "xdac.vbpc", f"xdac.top6_{output}", "p"),
                 (f"xdac.xoffset_{output}", f"xdac.top_offset_{output}", "xdac.vbp", "vdd", "p"),
                 (f"xdac.xoffset_cascode_{output}", f"xdac.drain_offset_{output}", "xdac.vbpc",
                  f"xdac.top_offset_{output}", "p")]

    # unit sizes from the cells, whose kinds must agree with the chain's
    wanted = {}
    for name, *_ in rows:
        prefix, device = name.split(".")
        wanted.setdefault(prefix, set()).add(device)
    sizes = unit_sizes(cells, wanted)
    checked = []
    for name, drain, gate, source, kind in rows:
        cell_kind, width, length = sizes[name]
        if cell_kind != kind:
            raise RangeError(f"{name}: the chain takes it for {kind}mos, its cell has {cell_kind}mos")
        checked.append((name, drain, gate, source, kind, width, length))
    return checked


def headroom_deck(vdd):
    """Operating point at code 127 and trim 127, with a copy of every bias device on the measured voltages.

    Each copy sits in the bench on voltage-controlled sources that repeat
    the original's terminal voltages, so its vdsat is the original's
    without naming the devices inside the cells, whose names an extracted
    netlist does not keep.
    """
    lines = chain(COARSE_TOP, {x: TRIM_TOP for x in OSCILLATORS}, vdd)
    prints = []
    for index, (name, drain, gate, source, kind, width, length) in enumerate(bias_devices()):
        tag = f"h{index}"
        body = "0" if kind == "n" else "vdd"
        terminals = []
        for role, net in (("d", drain), ("g", gate), ("s", source)):
            if net in ("0", "vdd"):
                terminals.append(net)
            else:
                lines.append(f"e_{tag}_{role} {tag}_{role} 0 {net} 0 1")
                terminals.append(f"{tag}_{role}")
        lines.append(mos(f"x{tag}", *terminals, body, kind, width, length))
        model = "sky130_fd_pr__nfet_01v8" if kind == "n" else "sky130_fd_pr__pfet_01v8"
        prints.append((name, f"@m.x{tag}.m{model}[vds]", f"@m.x{tag}.m{model}[vdsat]"))
    lines += [".control", "op"]
    for name, vds, vdsat in prints:
        lines.append(f"echo {name} vds $&{vds} vdsat $&{vdsat}")
    lines += ["quit", ".endc"]
    return "\n".join(lines), [name for name, _, _ in prints]


def headroom_run(vdd):
    """Headroom rows and the CPU seconds of their own ngspice run."""
    body, names = headroom_deck(vdd)
    usage = {}
    text = ngspice.run("range_headroom", body, usage=usage)
    return parse_headroom(text, names), usage.get("cpu_s", 0.0)


HEADROOM_LINE = re.compile(r"^(\S+) vds (\S+) vdsat (\S+)$")


def parse_headroom(log, names):
    rows = {}
    for line in log.splitlines():
        match = HEADROOM_LINE.match(line.strip())
        if match and match.group(1) in names:
            try:
                rows[match.group(1)] = (float(match.group(2)), float(match.group(3)))
            except ValueError as error:
                raise RangeError(f"unparsed headroom line: {line.strip()}") from error
    missing = [name for name in names if name not in rows]
    if missing:
        raise RangeError("headroom missing for: " + ", ".join(missing))
    return rows


# bench

def log(text):
    print(text, flush=True)


def show(coarse, trims, values):
    log(f"coarse {coarse:3d}: " + ", ".join(
        f"{x} trim {trims[x]} {values[x] / 1e6:.3f} MHz" for x in OSCILLATORS))


def search(session, ends, vdd):
    """Coarse code whose replica lies nearest 625 MHz at the reference trim, with every run made on the way."""
    replica = {code: ends[code]["rep"] for code in ends}
    runs = dict(ends)
    if not min(replica.values()) < TARGET_HZ < max(replica.values()):
        raise RangeError(f"625 MHz lies outside the coarse range of the replica "
                         f"({min(replica.values()) / 1e6:.1f} to {max(replica.values()) / 1e6:.1f} MHz)")
    middle = {x: REPLICA_TRIM for x in OSCILLATORS}
    for _ in range(SEARCH_ROUNDS):
        below = max(code for code in replica if replica[code] < TARGET_HZ)
        above = min(code for code in replica if replica[code] >= TARGET_HZ)
        if below + 1 == above:
            break
        guess = code_estimate({below: replica[below], above: replica[above]}, TARGET_HZ)
        code = min(max(round(guess), below + 1), above - 1)
        runs[code] = frequencies(session, code, middle, SEARCH_LOWEST_HZ, vdd)
        replica[code] = runs[code]["rep"]
        show(code, middle, runs[code])
    else:
        raise RangeError(f"no code pair brackets 625 MHz after {SEARCH_ROUNDS} rounds")
    return nearest_code(replica, TARGET_HZ), runs


def main():
    vdd = ngspice.corner_vdd()
    _, _, root = ngspice.corner_files()
    log(f"range: corner at {vdd} V, replica, A and B in one ngspice process")
    middle = {x: REPLICA_TRIM for x in OSCILLATORS}
    session = Session("range", "\n".join(chain(0, middle, vdd)), root / "range")
    with session:
        # coarse ends
        ends = {}
        for code in (0, COARSE_TOP):
            ends[code] = frequencies(session, code, middle, END_LOWEST_HZ[code], vdd)
            show(code, middle, ends[code])
        print(f"coarse_low_mhz = {coarse_low(ends[0]) / 1e6:.2f}", flush=True)
        print(f"coarse_high_mhz = {coarse_high(ends[COARSE_TOP]) / 1e6:.2f}", flush=True)

        # coarse code nearest 625 MHz on the replica
        coarse, runs = search(session, ends, vdd)
        log(f"coarse code nearest 625 MHz: {coarse} ({runs[coarse]['rep'] / 1e6:.2f} MHz)")

        # trim codes at that coarse code, three oscillators at three codes a run
        by_code = {x: {REPLICA_TRIM: runs[coarse][x]} for x in OSCILLATORS}
        for trims in rotations(TRIM_CODES):
            values = frequencies(session, coarse, trims, TRIM_LOWEST_HZ, vdd)
            show(coarse, trims, values)
            for x in OSCILLATORS:
                by_code[x][trims[x]] = values[x]

    # the headroom copies would slow every transient, so they get their own operating point
    rows, headroom_cpu_s = headroom_run(vdd)

    for x in OSCILLATORS:
        log(f"trim of {x}: " + ", ".join(f"{trim}: {by_code[x][trim] / 1e6:.3f}" for trim in sorted(by_code[x])))
    spans = trim_spans(by_code)
    down, up = worst_spans(spans)
    step, step_osc, step_low, step_high = largest_step(by_code)
    for x in OSCILLATORS:
        log(f"span of {x}: -{spans[x][0]:.2f} % / +{spans[x][1]:.2f} %")
    log(f"largest step: {step:.3f} % on {step_osc}, codes {step_low} to {step_high}")
    margin, device = headroom(rows)
    log(f"least headroom: {device}, vds {rows[device][0]:.3f} V, vdsat {rows[device][1]:.3f} V")

    print(f"coarse_code = {coarse}")
    print(f"trim_down_pct = {down:.2f}")
    print(f"trim_up_pct = {up:.2f}")
    print(f"trim_step_pct = {step:.3f}")
    print(f"headroom_mv = {1000 * margin:.1f}")
    print(f"range_cpu_s = {session.cpu_s + headroom_cpu_s:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, RangeError, measure.MeasureError) as error:
        print(f"range failed: {error}", file=sys.stderr)
        sys.exit(1)
