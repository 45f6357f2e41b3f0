"""Oscillator code search on transistors"""

import concurrent.futures as futures
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
# Put the root first even when PYTHONPATH holds it, because benches/model.py
# would otherwise hide the model package.
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402
from model.oscillator import COARSE_BITS, REPLICA_TRIM, TRIM_BITS, TRIM_TOP  # noqa: E402
from spice import deck, ngspice  # noqa: E402

SETTLE_S = 5e-9
WINDOW_S = 16e-9


def diode_loads(pins):
    """Diode NMOS loads in place of the bias receivers that a deck leaves out."""
    return "\n".join(deck.bias_load(pin) for pin in pins)


def bus(prefix, width, value):
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(width)}


def trim_pins(side):
    return " ".join(f"trim_{side}{bit}" for bit in range(TRIM_BITS))


def measure_clock(name, body, vdd, node):
    """Run one oscillator deck and return the frequency at node after settling."""
    _, _, root = ngspice.corner_files()
    folder = root / "codes" / name
    table_path = folder / "clock.txt"
    control = ngspice.control_block(table_path.name, [f"v({node})"])
    # same maximum step as the lane, so that the codes hold where the lane runs
    ngspice.run(name, body + "\n" + f".tran 10p {SETTLE_S + WINDOW_S:.3e} 0 10p\n" + control,
                folder=folder)
    table = ngspice.read_table(table_path, [node])
    keep = table["time"] >= SETTLE_S
    return measure.frequency(table["time"][keep], table[node][keep], vdd / 2, skip=1, min_periods=4)


def replica_deck(coarse, vdd):
    levels = {**bus("code", COARSE_BITS, coarse), **bus("trim_r", TRIM_BITS, REPLICA_TRIM), "sel0": 0, "sel1": 0}
    return "\n".join([
        f"v_vdd vdd 0 {vdd}",
        deck.reference_sources(("iref_dac", "iref_amp")),
        deck.level_sources(levels, vdd),
        "xdac iref_dac code0 code1 code2 code3 code4 code5 code6 ic_rep ic_a ic_b ic_mux vdd 0 bias_dac",
        f"xrep ic_rep {trim_pins('r')} clk_rep vdd 0 replica_osc",
        "xcount clk_rep 0 0 sel0 sel1 fdiv vdd 0 count_divider",
        diode_loads(("ic_a", "ic_b", "ic_mux")),
        "cw_clk_rep clk_rep 0 20f",
    ])


def gated_deck(coarse, side, trim, vdd):
    """Oscillator A or B held open at one trim, the other at the replica's code."""
    other = "b" if side == "a" else "a"
    levels = {**bus("code", COARSE_BITS, coarse), **bus(f"trim_{side}", TRIM_BITS, trim),
              **bus(f"trim_{other}", TRIM_BITS, REPLICA_TRIM),
              f"hold_{side}": 1, f"hold_{other}": 0, "half": 1, "freeze": 1,
              "sel0": 1 if side == "a" else 0, "sel1": 0 if side == "a" else 1}
    # open the measured gate by data too, so that the other oscillator stays stopped
    data = f"v_d d 0 {vdd}\nv_db db 0 0" if side == "a" else f"v_d d 0 0\nv_db db 0 {vdd}"
    return "\n".join([
        f"v_vdd vdd 0 {vdd}",
        deck.reference_sources(("iref_dac", "iref_amp")),
        deck.level_sources(levels, vdd),
        data,
        "xdac iref_dac code0 code1 code2 code3 code4 code5 code6 ic_rep ic_a ic_b ic_mux vdd 0 bias_dac",
        diode_loads(("ic_rep", "ic_mux")),
        f"xosc d db half freeze hold_a hold_b ic_a ic_b {trim_pins('a')} {trim_pins('b')} clk_a clk_b vdd 0 gated_osc_pair",
        "xcount 0 clk_a clk_b sel0 sel1 fdiv vdd 0 count_divider",
        "cw_clk_a clk_a 0 20f",
        "cw_clk_b clk_b 0 20f",
    ])


def search(bits, frequency_at, target_hz, first, log, rounds=6):
    """Code nearest target by secant steps on a monotonic curve, then its neighbours.

    Codes are evaluated two at a time. Every round either lands on a code
    already tried or tries new ones, and the number of rounds is bounded.
    """
    top = (1 << bits) - 1
    seen = {}

    def evaluate(trials):
        trials = sorted({min(top, max(0, code)) for code in trials} - set(seen))
        with futures.ThreadPoolExecutor(max_workers=2) as pool:
            for code, value in zip(trials, pool.map(frequency_at, trials)):
                seen[code] = value
                log(f"  code {code:3d}: {value / 1e6:8.2f} MHz")

    def error(code):
        return seen[code] / target_hz - 1.0

    evaluate(first)
    for _ in range(rounds):
        below = [code for code in seen if error(code) < 0]
        above = [code for code in seen if error(code) >= 0]
        if below and above and min(above) - max(below) == 1:
            break
        # secant through the two nearest codes
        pair = sorted(seen, key=lambda code: abs(error(code)))[:2]
        low, high = sorted(pair)
        slope = (seen[high] - seen[low]) / (high - low)
        if slope <= 0:
            raise ValueError(f"frequency does not rise with code between {low} and {high}")
        guess = low + (target_hz - seen[low]) / slope
        evaluate([int(np.floor(guess)), int(np.floor(guess)) + 1])
    else:
        log(f"  search ended after {rounds} rounds")
    best = min(seen, key=lambda code: abs(error(code)))
    return best, seen


def find_codes(target_hz, log=print):
    """Coarse code on the replica, then the trims of A and B with each gate held open."""
    vdd = ngspice.corner_vdd()

    log(f"coarse search on the replica, target {target_hz / 1e6:.2f} MHz")
    coarse, coarse_seen = search(
        COARSE_BITS, lambda code: measure_clock(f"replica_{code}", replica_deck(code, vdd), vdd, "clk_rep"),
        target_hz, (32, 64), log)

    def trim(side):
        return search(
            TRIM_BITS,
            lambda code: measure_clock(f"osc_{side}_{code}", gated_deck(coarse, side, code, vdd), vdd, f"clk_{side}"),
            target_hz, (REPLICA_TRIM, 0, TRIM_TOP), log)

    log(f"trim search on A and B at coarse code {coarse}")
    with futures.ThreadPoolExecutor(max_workers=2) as pool:
        (trim_a, seen_a), (trim_b, seen_b) = pool.map(trim, ("a", "b"))
    return {
        "coarse": coarse, "trim_a": trim_a, "trim_b": trim_b,
        "replica_hz": coarse_seen[coarse],
        "osc_a_hz": seen_a[trim_a], "osc_b_hz": seen_b[trim_b],
        "osc_a_untrimmed_hz": seen_a[REPLICA_TRIM], "osc_b_untrimmed_hz": seen_b[REPLICA_TRIM],
        "span_a_pct": span(seen_a), "span_b_pct": span(seen_b),
    }


def span(seen):
    """Trim span down and up (%) against the replica's fixed code."""
    middle = seen[REPLICA_TRIM]
    return 100 * (seen[0] / middle - 1), 100 * (seen[TRIM_TOP] / middle - 1)
