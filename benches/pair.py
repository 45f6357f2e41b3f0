#!/usr/bin/env python3
"""Frequency match of the gated oscillator pair"""

import argparse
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
from spice import ngspice  # noqa: E402

TRIM = 21
# osc_freq's trim current, near 625 MHz at tt and trim 21, kept at every corner
BIAS_UA = osc_freq.TRIM_CURRENT_UA
# The bias DAC's outputs are cascoded l = 7 sources of tens of megohms, so
# 10 Mohm is their low end; its share of the current stays near 0.3 %.
SOURCE_OHMS = 10e6
# about a minimum-size logic output
DRIVER_OHMS = 2e3
# the lane's wires: 200 um on ic, 150 um on d and db
IC_WIRE = "40f"
DATA_WIRE = "30f"
LEVELS = {"d": 1, "db": 0, "half": 0, "freeze": 0, "hold_a": 1, "hold_b": 1}
STEP_S = 10e-12
# rises left out while the rings start from the operating point, then whole periods measured
SKIP = 4
PERIODS = 16
# extraction may slow the rings by a quarter or more
LOWEST_HZ = 300e6
CORNERS = ("tt", "slow", "fast")
FIGURES = ("freq_a_mhz", "freq_b_mhz", "ab_mismatch_pct", "ab_signed_pct")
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


def shift_pct(extracted, schematic):
    """Change (%) that extraction adds, negative when the extracted ring is slower."""
    _frequencies(extracted, schematic)
    return 100 * (extracted / schematic - 1)


# deck

def stop_time():
    """Run length, in whole steps, that holds rise SKIP + PERIODS of a clock no slower than LOWEST_HZ."""
    return STEP_S * math.ceil((SKIP + PERIODS + 0.5) / LOWEST_HZ / STEP_S)


def level_pins():
    """Level (0 or 1) of every static input: the controls and trim 21 on both sides."""
    levels = dict(LEVELS)
    for side in "ab":
        for bit, node in enumerate(osc_freq.trim_ports(TRIM).split()):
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


def deck_lines(vdd):
    """The pair alone, both gates held open, each bias pin on its own Norton source."""
    levels = level_pins()
    pins = " ".join(["d", "db", "half", "freeze", "hold_a", "hold_b", "ic_a", "ic_b"]
                    + [f"trim_{side}{bit}" for side in "ab" for bit in range(6)])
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


def deck_body(vdd):
    return "\n".join(deck_lines(vdd) + [
        ".option method=gear",
        f".tran {STEP_S:g} {stop_time():.4g} 0 {STEP_S:g}",
        ngspice.control_block("waves.txt", [f"v({probe})" for probe in PROBES])])


# run

def delivered_ua(vdd, ic_volts):
    """Current into a bias pin (uA): the source plus its resistor's share."""
    return BIAS_UA + 1e6 * (vdd - ic_volts) / SOURCE_OHMS


def measure_run(table, vdd):
    """Frequencies (Hz) of A and B over PERIODS whole periods after SKIP rises, and the mean bias pin voltages."""
    result = {}
    for side in "ab":
        result[f"freq_{side}"] = range_bench.clock_frequency(
            table["time"], table[f"clk_{side}"], vdd / 2, SKIP, PERIODS)
        result[f"ic_{side}"] = float(np.mean(table[f"ic_{side}"]))
    return result


def run_bench():
    vdd = ngspice.corner_vdd()
    _, _, folder = ngspice.corner_files()
    print(f"pair: corner vdd {vdd} V, trim {TRIM} on A and B, both holds high, "
          f"ic_a and ic_b {BIAS_UA:g} uA each from their own source with {SOURCE_OHMS / 1e6:g} Mohm", flush=True)
    ngspice.run("pair", deck_body(vdd), folder=folder / "pair")
    table = ngspice.read_table(folder / "pair" / "waves.txt", list(PROBES))
    result = measure_run(table, vdd)

    for side in "ab":
        print(f"ic_{side}_ua = {delivered_ua(vdd, result[f'ic_{side}']):.3f}")
    freq_a, freq_b = result["freq_a"], result["freq_b"]
    print(f"freq_a_mhz = {freq_a / 1e6:.3f}")
    print(f"freq_b_mhz = {freq_b / 1e6:.3f}")
    print(f"ab_mismatch_pct = {mismatch_pct(freq_a, freq_b):.4f}")
    print(f"ab_signed_pct = {signed_pct(freq_a, freq_b):+.4f}")


# extraction shift

def bench_log(out_dir, corner):
    """The pair bench's own output of one corner in a signoff sim folder."""
    path = Path(out_dir) / "spec" / "pair" / corner / LOG_NAME
    if not path.is_file():
        raise PairError(f"missing bench log {path}")
    return path


def read_figures(path):
    """Every figure of FIGURES printed in a bench log; a missing, repeated or garbled one fails."""
    found = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name = match.group(1).split(".")[-1]
        if name not in FIGURES:
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise PairError(f"{path}: unparsed figure line: {line.strip()}") from error
        if not math.isfinite(value) or name in found:
            raise PairError(f"{path}: {'repeated' if name in found else 'non-finite'} figure: {line.strip()}")
        found[name] = value
    missing = [name for name in FIGURES if name not in found]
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
