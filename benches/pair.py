#!/usr/bin/env python3
"""Frequency match of the gated oscillator pair"""

import argparse
import concurrent.futures as futures
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
# Put the root first even when PYTHONPATH holds it, because benches/model.py
# would otherwise hide the model package.
sys.path.insert(0, str(ROOT))

from benches import osc_freq  # noqa: E402
from benches import range as range_bench  # noqa: E402
from model import measure  # noqa: E402
from model.oscillator import REPLICA_TRIM, TRIM_BITS  # noqa: E402
from spice import ngspice  # noqa: E402

# osc_freq's trim current, near 625 MHz at tt and the reference trim, kept at every corner
BIAS_UA = osc_freq.TRIM_CURRENT_UA
# The bias DAC's outputs are cascoded l = 7 sources of tens of megohms, so
# 10 Mohm is their low end; its share of the current stays near 0.3 %.
SOURCE_OHMS = 10e6
# about a minimum-size logic output
DRIVER_OHMS = 2e3
# the lane's wires: 200 um on ic, 150 um on d and db
IC_WIRE = "40f"
DATA_WIRE = "30f"
LEVELS = {"half": 0, "freeze": 0}
# A ring runs while its hold is high. With its hold low, A stays stopped on d
# low and B on d high, so each alone run sets the data level that stops the
# other ring.
RUNS = {
    "together": {"d": 1, "db": 0, "hold_a": 1, "hold_b": 1},
    "a_alone": {"d": 1, "db": 0, "hold_a": 1, "hold_b": 0},
    "b_alone": {"d": 0, "db": 1, "hold_a": 0, "hold_b": 1},
}
RUNNING = {"together": "ab", "a_alone": "a", "b_alone": "b"}
PARALLEL = 2
STEP_S = 10e-12
# rises left out while the rings start from the operating point, then whole periods measured
SKIP = 4
PERIODS = 16
# extraction may slow the rings by a quarter or more
LOWEST_HZ = 300e6
CORNERS = ("tt", "slow", "fast")
FIGURES = ("freq_a_mhz", "freq_b_mhz", "freq_a_alone_mhz", "freq_b_alone_mhz",
           "together_mismatch_pct", "alone_mismatch_pct", "ab_mismatch_pct", "ab_signed_pct")
LOG_NAME = "command.log"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class PairError(ValueError):
    pass


# arithmetic

def _frequencies(first, second):
    for value in (first, second):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise PairError(f"frequency must be positive and finite, not {value!r}")


def signed_pct(freq_a, freq_b):
    """A against B over their mean (%), positive when A is faster."""
    _frequencies(freq_a, freq_b)
    return 100 * (freq_a - freq_b) / ((freq_a + freq_b) / 2)


def mismatch_pct(freq_a, freq_b):
    """Magnitude of the difference of A and B over their mean (%)."""
    return abs(signed_pct(freq_a, freq_b))


def larger_mismatch_pct(together, alone):
    """The larger of the together and alone mismatches (%), which row pair_match reads."""
    for value in (together, alone):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise PairError(f"mismatch must be finite and not negative, not {value!r}")
    return max(together, alone)


def pair_figures(together, a_alone, b_alone):
    """Figures (MHz and %) from the frequencies (Hz) of the three runs, in the order printed."""
    freq_a, freq_b = together["freq_a"], together["freq_b"]
    alone_a, alone_b = a_alone["freq_a"], b_alone["freq_b"]
    together_pct = mismatch_pct(freq_a, freq_b)
    alone_pct = mismatch_pct(alone_a, alone_b)
    return {
        "freq_a_mhz": freq_a / 1e6,
        "freq_b_mhz": freq_b / 1e6,
        "freq_a_alone_mhz": alone_a / 1e6,
        "freq_b_alone_mhz": alone_b / 1e6,
        "together_mismatch_pct": together_pct,
        "alone_mismatch_pct": alone_pct,
        "ab_mismatch_pct": larger_mismatch_pct(together_pct, alone_pct),
        "ab_signed_pct": signed_pct(freq_a, freq_b),
    }


def shift_pct(extracted, schematic):
    """Change (%) that extraction adds, negative when the extracted ring is slower."""
    _frequencies(extracted, schematic)
    return 100 * (extracted / schematic - 1)


# deck

def stop_time():
    """Run length, in whole steps, that holds rise SKIP + PERIODS of a clock no slower than LOWEST_HZ."""
    return STEP_S * math.ceil((SKIP + PERIODS + 0.5) / LOWEST_HZ / STEP_S)


def level_pins(run="together"):
    """Level (0 or 1) of every static input in one run: data, holds, controls and the reference trim on both sides."""
    if run not in RUNS:
        raise PairError(f"unknown run {run!r}")
    levels = {**RUNS[run], **LEVELS}
    for side in "ab":
        for bit, node in enumerate(osc_freq.trim_ports(REPLICA_TRIM).split()):
            levels[f"trim_{side}{bit}"] = int(node != "0")
    return levels


def clock_load(clock):
    """The lane's next stages on one clock: wire, count_divider's gate input and clock_mux's pass gate."""
    mos = range_bench.mos
    return [
        f"cw_{clock} {clock} 0 {osc_freq.CLOCK_LOAD}",
        mos(f"x_count_{clock}_n", "0", clock, "0", "0", "n", 1.2, 0.15),
        mos(f"x_count_{clock}_p", "vdd", clock, "vdd", "vdd", "p", 1, 0.15),
        mos(f"x_pass_{clock}_n", f"pass_{clock}", "0", clock, "0", "n", 1, 0.15),
        mos(f"x_pass_{clock}_p", f"pass_{clock}", "vdd", clock, "vdd", "p", 2, 0.15),
        f"c_pass_{clock} pass_{clock} 0 10f",
    ]


def deck_lines(vdd, run="together"):
    """The pair alone with the holds and data of one run, each bias pin on its own Norton source."""
    levels = level_pins(run)
    pins = " ".join(["d", "db", "half", "freeze", "hold_a", "hold_b", "ic_a", "ic_b"]
                    + [f"trim_{side}{bit}" for side in "ab" for bit in range(TRIM_BITS)])
    lines = [f"v_vdd vdd 0 {vdd}", f"v_high high 0 {vdd}"]

    # drive the static inputs through a logic output's resistance
    for pin, level in levels.items():
        lines.append(f"r_{pin} {'high' if level else '0'} {pin} {DRIVER_OHMS:g}")
    lines += [f"cw_d d 0 {DATA_WIRE}", f"cw_db db 0 {DATA_WIRE}"]

    # feed each bias pin from its own Norton source
    for pin in ("ic_a", "ic_b"):
        lines += [f"i_{pin} vdd {pin} {BIAS_UA:g}u",
                  f"r_{pin} vdd {pin} {SOURCE_OHMS:g}",
                  f"cw_{pin} {pin} 0 {IC_WIRE}"]

    # load both clocks alike
    lines.append(f"xpair {pins} clk_a clk_b vdd 0 gated_osc_pair")
    for clock in ("clk_a", "clk_b"):
        lines += clock_load(clock)
    return lines


PROBES = ("clk_a", "clk_b", "ic_a", "ic_b")


def deck_body(vdd, run="together"):
    return "\n".join(deck_lines(vdd, run) + [
        ".option method=gear",
        f".tran {STEP_S:g} {stop_time():.4g} 0 {STEP_S:g}",
        ngspice.control_block("waves.txt", [f"v({probe})" for probe in PROBES])])


# capacitance of the fast nets

CELL = "gated_osc_pair"
SCHEMATIC = ROOT / "cells" / f"{CELL}.spice"
RING_NODES = ("g1", "s1a", "s1", "g2", "s2a", "s2", "end", "tap")
SHARED_NETS = ("held", "heldb", "same", "frozen", "frozenb", "active_a", "active_b",
               "idle_a", "idle_b", "track")
FAST_NETS = (("r_a", "r_b", "r2_a", "r2_b")
             + tuple(f"{node}_{side}" for side in "ab" for node in RING_NODES)
             + ("d_in", "db_in", "run_a", "run_b", "stop_a", "stop_b")
             + SHARED_NETS + ("clk_a", "clk_b"))
# Capacitance to any of these counts as to ground, since each is a supply or the substrate.
GROUNDS = ("0", "gnd", "vss", "vdd", "untied_substrate")
MOS_MODEL = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.I)
CAP_UNITS = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
CAP_VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnua]?)f?", re.I)


def subcircuit_lines(text, name=CELL, where="netlist"):
    """Element lines of one .subckt, with comments dropped and continuations joined."""
    logical = []
    for raw in text.splitlines():
        line = re.sub(r"\s\$.*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:].strip()
        else:
            logical.append(line)
    inside, found, lines = False, False, []
    for line in logical:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside, found = True, True
        elif inside and words[0].lower().startswith(".ends"):
            inside = False
        elif inside and not line.startswith("."):
            lines.append(line)
    if not found or inside:
        raise PairError(f"{where}: no complete .subckt {name}")
    return lines


def net_name(node):
    """A node's net in lower case, with the pieces that resistance extraction names NET__n folded in."""
    return node.lower().split("__")[0]


def capacitor_value(word, line):
    match = CAP_VALUE.fullmatch(word)
    if not match:
        raise PairError(f"garbled capacitor line: {line}")
    farads = float(match.group(1)) * CAP_UNITS[match.group(2).lower()]
    if not math.isfinite(farads) or farads < 0:
        raise PairError(f"garbled capacitor line: {line}")
    return farads


def read_capacitors(lines):
    """Every capacitor of a cell as (net, net, farads)."""
    capacitors = []
    for line in lines:
        words = line.split()
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise PairError(f"garbled capacitor line: {line}")
        capacitors.append((net_name(words[1]), net_name(words[2]), capacitor_value(words[3], line)))
    return capacitors


def net_capacitance(capacitors, nets=FAST_NETS):
    """Capacitance (F) of each net to ground and to other nets; a net with no capacitor fails."""
    table = {net: {"ground": 0.0, "coupling": 0.0} for net in nets}
    seen = set()
    for first, second, farads in capacitors:
        if first == second:
            continue
        for net, other in ((first, second), (second, first)):
            if net in table:
                table[net]["ground" if other in GROUNDS else "coupling"] += farads
                seen.add(net)
    missing = [net for net in nets if net not in seen]
    if missing:
        raise PairError("no extracted capacitor on " + ", ".join(missing))
    return table


def device_widths(lines, nets=FAST_NETS):
    """Width (um) of W * m on each net, over gate terminals and over drain and source terminals.

    A device with both drain and source on the net counts twice. Bodies are left out.
    """
    table = {net: {"gate": 0.0, "diffusion": 0.0} for net in nets}
    for line in lines:
        words = line.split()
        if words[0][0].lower() != "x" or len(words) < 6 or not MOS_MODEL.fullmatch(words[5]):
            continue
        values = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        try:
            width = float(values["w"]) * float(values.get("m", 1))
        except (KeyError, ValueError) as error:
            raise PairError(f"unparsed device width: {line}") from error
        drain, gate, source = (net_name(node) for node in words[1:4])
        if gate in table:
            table[gate]["gate"] += width
        for node in (drain, source):
            if node in table:
                table[node]["diffusion"] += width
    missing = [net for net in nets if not table[net]["gate"] + table[net]["diffusion"]]
    if missing:
        raise PairError("no device on " + ", ".join(missing))
    return table


def element_names(lines):
    return {line.split()[0].lower() for line in lines}


def is_extraction(netlist_lines, schematic_lines):
    """True when the netlist holds none of the schematic's devices, False when it holds exactly them."""
    netlist_names, schematic_names = element_names(netlist_lines), element_names(schematic_lines)
    if netlist_names == schematic_names:
        return False
    if not netlist_names & schematic_names:
        return True
    raise PairError("the netlist holds some but not all of the schematic's devices")


def capacitance_rows(netlist_lines, schematic_lines, nets=FAST_NETS):
    """Capacitance (fF), widths (um) and fF per um of each net."""
    caps = net_capacitance(read_capacitors(netlist_lines), nets)
    widths = device_widths(schematic_lines, nets)
    rows = {}
    for net in nets:
        ground, coupling = caps[net]["ground"] * 1e15, caps[net]["coupling"] * 1e15
        gate, diffusion = widths[net]["gate"], widths[net]["diffusion"]
        rows[net] = {"ground_ff": ground, "coupling_ff": coupling, "total_ff": ground + coupling,
                     "gate_um": gate, "diffusion_um": diffusion,
                     "ff_per_um": (ground + coupling) / (gate + diffusion)}
    return rows


def print_capacitance(netlist, schematic=SCHEMATIC, nets=FAST_NETS):
    """The capacitance table of an extraction, or a note that the netlist is the schematic."""
    netlist_lines = subcircuit_lines(Path(netlist).read_text(errors="replace"), where=str(netlist))
    schematic_lines = subcircuit_lines(Path(schematic).read_text(errors="replace"), where=str(schematic))
    if not is_extraction(netlist_lines, schematic_lines):
        print(f"pair: no extraction is present, {netlist} holds the schematic, so the capacitance table is skipped",
              flush=True)
        return None
    rows = capacitance_rows(netlist_lines, schematic_lines, nets)
    print(f"pair: extracted capacitance of the fast nets in {netlist}. Ground is vss, vdd and the substrate, "
          f"coupling is to every other net, bias lines included. Widths are W * m of every gate and of every "
          f"drain or source terminal on the net in {schematic}, bodies left out.")
    print(f"{'net':<10} {'ground fF':>10} {'coupling fF':>12} {'total fF':>9} {'gate um':>8} "
          f"{'drain+source um':>16} {'fF/um':>6}")
    for net, row in rows.items():
        print(f"{net:<10} {row['ground_ff']:10.2f} {row['coupling_ff']:12.2f} {row['total_ff']:9.2f} "
              f"{row['gate_um']:8.2f} {row['diffusion_um']:16.2f} {row['ff_per_um']:6.3f}")
    for net, row in rows.items():
        print(f"cap.{net}_ff = {row['total_ff']:.3f}")
    sys.stdout.flush()
    return rows


# run

def delivered_ua(vdd, ic_volts):
    """Current into a bias pin (uA): the source plus its resistor's share."""
    return BIAS_UA + 1e6 * (vdd - ic_volts) / SOURCE_OHMS


def measure_run(table, vdd, running="ab"):
    """Frequencies (Hz) of the running sides over PERIODS periods after SKIP rises, and the mean bias pin voltages.

    A stopped side must keep its clock on one side of vdd / 2 for the whole run.
    """
    result = {}
    for side in "ab":
        clock = f"clk_{side}"
        if side in running:
            try:
                result[f"freq_{side}"] = range_bench.clock_frequency(
                    table["time"], table[clock], vdd / 2, SKIP, PERIODS)
            except range_bench.RangeError as error:
                raise PairError(f"{clock} does not run with {side.upper()} open: {error}") from error
        else:
            edges = measure.crossings(table["time"], table[clock], vdd / 2, "both", required=0)
            if edges.size:
                raise PairError(f"{clock} toggles {edges.size} times with {side.upper()} stopped, "
                                f"first at {edges[0] * 1e9:.3f} ns")
        result[f"ic_{side}"] = float(np.mean(table[f"ic_{side}"]))
    return result


def simulate(run, vdd, folder):
    """Run one deck and measure it."""
    name = f"pair_{run}"
    ngspice.run(name, deck_body(vdd, run), folder=folder / name)
    table = ngspice.read_table(folder / name / "waves.txt", list(PROBES))
    return measure_run(table, vdd, RUNNING[run])


def run_bench():
    vdd = ngspice.corner_vdd()
    _, netlist, folder = ngspice.corner_files()
    print(f"pair: corner vdd {vdd} V, trim {REPLICA_TRIM} on A and B, "
          f"ic_a and ic_b {BIAS_UA:g} uA each from their own source with {SOURCE_OHMS / 1e6:g} Mohm", flush=True)
    print_capacitance(netlist)

    # run together and each ring alone
    for run, levels in RUNS.items():
        stopped = "".join(side for side in "ab" if side not in RUNNING[run]) or "none"
        print(f"pair: run {run}, d {levels['d']}, hold_a {levels['hold_a']}, hold_b {levels['hold_b']}, "
              f"stopped {stopped}", flush=True)
    with futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        jobs = {run: pool.submit(simulate, run, vdd, folder) for run in RUNS}
        results = {run: job.result() for run, job in jobs.items()}

    together = results["together"]
    for side in "ab":
        print(f"ic_{side}_ua = {delivered_ua(vdd, together[f'ic_{side}']):.3f}")
    for name, value in pair_figures(results["together"], results["a_alone"], results["b_alone"]).items():
        if name == "ab_signed_pct":
            print(f"{name} = {value:+.4f}")
        elif name.endswith("_mhz"):
            print(f"{name} = {value:.3f}")
        else:
            print(f"{name} = {value:.4f}")


# extraction shift

def bench_log(out_dir, corner):
    """The pair bench's own output of one corner in a signoff sim folder."""
    path = Path(out_dir) / "spec" / "pair" / corner / LOG_NAME
    if not path.is_file():
        raise PairError(f"missing bench log {path}")
    return path


def read_figures(path, figures=FIGURES):
    """Every figure of figures printed in a bench log; a missing, repeated or garbled one fails."""
    if not Path(path).is_file():
        raise PairError(f"missing bench log {path}")
    found = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name = match.group(1).split(".")[-1]
        if name not in figures:
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise PairError(f"{path}: unparsed figure line: {line.strip()}") from error
        if not math.isfinite(value) or name in found:
            raise PairError(f"{path}: {'repeated' if name in found else 'non-finite'} figure: {line.strip()}")
        found[name] = value
    missing = [name for name in figures if name not in found]
    if missing:
        raise PairError(f"{path}: missing figures " + ", ".join(missing))
    return found


def shifts(extracted_dir, schematic_dir, corners=CORNERS):
    """Frequencies (MHz) of both runs and the shift of A and B, by corner."""
    for folder in (extracted_dir, schematic_dir):
        if not Path(folder).is_dir():
            raise PairError(f"missing folder {folder}")
    table = {}
    for corner in corners:
        extracted = read_figures(bench_log(extracted_dir, corner))
        schematic = read_figures(bench_log(schematic_dir, corner))
        row = {}
        for side in "ab":
            name = f"freq_{side}_mhz"
            row[f"{side}_extracted"] = extracted[name]
            row[f"{side}_schematic"] = schematic[name]
            row[f"shift_{side}_pct"] = shift_pct(extracted[name], schematic[name])
        table[corner] = row
    return table


def print_shifts(table):
    print(f"{'corner':>6} {'A sch':>9} {'A ext':>9} {'shift A':>8} {'B sch':>9} {'B ext':>9} {'shift B':>8}")
    for corner, row in table.items():
        print(f"{corner:>6} {row['a_schematic']:9.3f} {row['a_extracted']:9.3f} {row['shift_a_pct']:+7.3f}% "
              f"{row['b_schematic']:9.3f} {row['b_extracted']:9.3f} {row['shift_b_pct']:+7.3f}%")
    for corner, row in table.items():
        print(f"{corner} shift_a_pct = {row['shift_a_pct']:.3f}")
        print(f"{corner} shift_b_pct = {row['shift_b_pct']:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command")
    shift = commands.add_parser("shift", help="frequency shift that extraction adds, from two signoff sim folders")
    shift.add_argument("extracted", help="signoff sim --out folder of the extracted run")
    shift.add_argument("schematic", help="signoff sim --out folder of the --schematic run")
    arguments = parser.parse_args(argv)
    if arguments.command == "shift":
        print_shifts(shifts(arguments.extracted, arguments.schematic))
    else:
        run_bench()


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError, range_bench.RangeError, PairError) as error:
        print(f"pair bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
