#!/usr/bin/env python3
"""Oscillator frequency against bias current and trim code"""

import argparse
import concurrent.futures as futures
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import measure  # noqa: E402
from model.oscillator import REPLICA_TRIM, TRIM_BITS, TRIM_TOP  # noqa: E402
from spice import ngspice  # noqa: E402

CURRENTS_UA = (25, 50, 75)
# A and B at opposite codes, so each deck gives both ends and both neighbours of the reference
TRIM_PAIRS = ((0, TRIM_TOP), (1, TRIM_TOP - 1), (REPLICA_TRIM - 1, REPLICA_TRIM + 1),
              (TRIM_TOP, 0), (TRIM_TOP - 1, 1), (REPLICA_TRIM + 1, REPLICA_TRIM - 1))
STOP_S = 16e-9
SKIP_S = 6e-9
CLOCK_LOAD = "20f"
# trim sweep current, near 625 MHz at tt
TRIM_CURRENT_UA = 37.5


def trim_ports(code, vdd_node="hi"):
    return " ".join(vdd_node if (code >> bit) & 1 else "0" for bit in range(TRIM_BITS))


def pair_line(name, ic_a, ic_b, code_a, code_b):
    return (f"x{name} 0 hi hi 0 hi hi {ic_a} {ic_b} {trim_ports(code_a)} {trim_ports(code_b)} "
            f"clka_{name} clkb_{name} vdd 0 gated_osc_pair\n"
            f"cla_{name} clka_{name} 0 {CLOCK_LOAD}\nclb_{name} clkb_{name} 0 {CLOCK_LOAD}")


def current_source(node, microamps):
    return f"i_{node} vdd {node} {microamps}u"


def frequency(time, wave, vdd):
    """Mean frequency from the rising crossings after SKIP_S."""
    keep = time > SKIP_S
    return measure.frequency(time[keep], wave[keep], vdd / 2, min_periods=3)


def run_deck(name, lines, probes, vdd):
    body = "\n".join([f"vdd vdd 0 {vdd}", f"vhi hi 0 {vdd}"] + lines + [
        ".option method=gear",
        f".tran 10p {STOP_S} 0 10p",
        ".control",
        "run",
        ngspice.save_command("waves.txt", [f"v({probe})" for probe in probes]).rstrip(),
        ".endc"])
    header, netlist, root = ngspice.corner_files()
    folder = root / name
    ngspice.run(name, body, folder=folder)
    table = ngspice.read_table(folder / "waves.txt", probes)
    return {probe: frequency(table["time"], table[probe], vdd) for probe in probes}


def current_deck(vdd):
    lines, probes = [], []
    for microamps in CURRENTS_UA + (TRIM_CURRENT_UA,):
        tag = f"i{microamps}"
        for pin in ("a", "b", "r"):
            lines.append(current_source(f"ic{pin}_{tag}", microamps))
        lines.append(pair_line(tag, f"ica_{tag}", f"icb_{tag}", REPLICA_TRIM, REPLICA_TRIM))
        lines.append(f"xrep_{tag} icr_{tag} {trim_ports(REPLICA_TRIM)} clkr_{tag} vdd 0 replica_osc\nclr_{tag} clkr_{tag} 0 {CLOCK_LOAD}")
        probes += [f"clka_{tag}", f"clkb_{tag}", f"clkr_{tag}"]
    return run_deck("osc_freq_current", lines, probes, vdd)


def trim_deck(vdd):
    lines, probes = [], []
    for code_a, code_b in TRIM_PAIRS:
        tag = f"t{code_a}_{code_b}"
        lines.append(current_source(f"ica_{tag}", TRIM_CURRENT_UA))
        lines.append(current_source(f"icb_{tag}", TRIM_CURRENT_UA))
        lines.append(pair_line(tag, f"ica_{tag}", f"icb_{tag}", code_a, code_b))
        probes += [f"clka_{tag}", f"clkb_{tag}"]
    return run_deck("osc_freq_trim", lines, probes, vdd)


def main():
    global TRIM_CURRENT_UA
    parser = argparse.ArgumentParser()
    parser.add_argument("--trim-current", type=float, default=TRIM_CURRENT_UA,
                        help="ic in uA for the trim sweep, near 625 MHz at the corner")
    TRIM_CURRENT_UA = parser.parse_args().trim_current
    vdd = ngspice.corner_vdd()
    print(f"osc_freq: corner {vdd} V, two decks", flush=True)
    with futures.ThreadPoolExecutor(max_workers=2) as pool:
        current_job = pool.submit(current_deck, vdd)
        trim_job = pool.submit(trim_deck, vdd)
        by_current = current_job.result()
        by_trim = trim_job.result()

    print(f"\nfree-running frequency at trim {REPLICA_TRIM} (MHz)")
    print(f"{'ic (uA)':>8} {'A':>8} {'B':>8} {'replica':>8} {'A/rep':>7} {'B/rep':>7}")
    for microamps in CURRENTS_UA + (TRIM_CURRENT_UA,):
        tag = f"i{microamps}"
        fa, fb, fr = (by_current[f"clk{x}_{tag}"] / 1e6 for x in "abr")
        print(f"{microamps:>8} {fa:8.1f} {fb:8.1f} {fr:8.1f} {100 * (fa / fr - 1):+6.2f}% {100 * (fb / fr - 1):+6.2f}%")

    # trim codes at the trim current, the reference code taken from the current deck
    reference = {"a": by_current[f"clka_i{TRIM_CURRENT_UA}"], "b": by_current[f"clkb_i{TRIM_CURRENT_UA}"]}
    codes = {"a": {REPLICA_TRIM: reference["a"]}, "b": {REPLICA_TRIM: reference["b"]}}
    for code_a, code_b in TRIM_PAIRS:
        tag = f"t{code_a}_{code_b}"
        codes["a"][code_a] = by_trim[f"clka_{tag}"]
        codes["b"][code_b] = by_trim[f"clkb_{tag}"]
    print(f"\ntrim at {TRIM_CURRENT_UA} uA (MHz, change from code {REPLICA_TRIM})")
    for x in "ab":
        row = "  ".join(f"{code}: {codes[x][code] / 1e6:.1f} ({100 * (codes[x][code] / reference[x] - 1):+.2f}%)"
                        for code in sorted(codes[x]))
        print(f"{x.upper()}  {row}")
    for x in "ab":
        known = codes[x]
        down = 100 * (1 - known[0] / known[REPLICA_TRIM]) if 0 in known else float("nan")
        up = 100 * (known[TRIM_TOP] / known[REPLICA_TRIM] - 1) if TRIM_TOP in known else float("nan")
        steps = [100 * (known[c + 1] / known[c] - 1) for c in known if c + 1 in known]
        print(f"osc_{x}_trim_down_pct = {down:.2f}")
        print(f"osc_{x}_trim_up_pct = {up:.2f}")
        print(f"osc_{x}_trim_step_pct = {max(steps):.3f}")
    for microamps in CURRENTS_UA:
        print(f"replica_mhz_{microamps}ua = {by_current[f'clkr_i{microamps}'] / 1e6:.1f}")


if __name__ == "__main__":
    try:
        main()
    except ngspice.SimulationError as error:
        print(f"osc_freq failed: {error}", file=sys.stderr)
        sys.exit(1)
