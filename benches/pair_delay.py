#!/usr/bin/env python3
"""Restart and tracking delays of the gated oscillator pair"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import osc_freq, pair  # noqa: E402
from benches.osc_restart import data_pwl, inverter, pwl_text  # noqa: E402
from model import measure  # noqa: E402
from model.oscillator import REPLICA_TRIM, TRIM_BITS  # noqa: E402
from spice import ngspice  # noqa: E402

STEP_S = 10e-12
IDLE_S = 6e-9
FREEZE_RELEASE_S = 2e-9
# full rate: each ring stays stopped for two bits, so it restarts from rest
RESTART_UI = 1600e-12
RESTART_RUNS = (2,) * 10
# half rate: A tracks B for TRACK_S, then B tracks A
TRACK_S = 12e-9
# edges left out while the freeze latch releases and the rings settle
SKIP_EDGES = 2
CORNERS = ("tt", "slow", "fast")
FIGURES = ("restart_a_ps", "restart_b_ps", "gate_a_ps", "gate_b_ps", "track_a_ps", "track_b_ps", "track_nand_a_ps", "track_nand_b_ps")
LOG_NAME = "command.log"
PROBES = ("d", "xpair.d_in", "xpair.db_in", "xpair.g1_a", "xpair.g1_b", "xpair.r_a", "xpair.r_b",
          "clk_a", "clk_b")


class DelayError(ValueError):
    pass


# measurement

def first_after(events, crossings):
    """Delay (s) from each event to the first crossing after it; an event with none fails."""
    events, crossings = np.asarray(events, float), np.asarray(crossings, float)
    if events.size == 0:
        raise DelayError("no events to measure from")
    delays = []
    for event in events:
        later = crossings[crossings > event]
        if later.size == 0:
            raise DelayError(f"no crossing after the event at {event * 1e9:.3f} ns")
        delays.append(later[0] - event)
    return np.array(delays)


def follow_delay(source, follower, window):
    """Median delay (s) from each source crossing to the next follower crossing within window."""
    source, follower = np.asarray(source, float), np.asarray(follower, float)
    delays = []
    for edge in source:
        later = follower[(follower > edge) & (follower < edge + window)]
        if later.size:
            delays.append(later[0] - edge)
    if len(delays) < max(3, source.size // 2):
        raise DelayError(f"only {len(delays)} of {source.size} source crossings were followed within "
                         f"{window * 1e12:.0f} ps")
    return float(np.median(delays))


def after_skip(times, start, skip=SKIP_EDGES):
    kept = np.asarray(times, float)
    kept = kept[kept > start]
    if kept.size <= skip:
        raise DelayError(f"found {kept.size} edges after {start * 1e9:.2f} ns, need more than {skip}")
    return kept[skip:]


# decks

def trim_sources(vdd):
    lines = []
    for side in "ab":
        for bit, node in enumerate(osc_freq.trim_ports(REPLICA_TRIM).split()):
            lines.append(f"v_trim_{side}{bit} trim_{side}{bit} 0 {vdd if node != '0' else 0}")
    return lines


def deck_body(vdd, half, points, stop):
    points_b = [(t, vdd - v) for t, v in points]
    freeze = f"pwl(0 {vdd} {FREEZE_RELEASE_S:.4e} {vdd} {FREEZE_RELEASE_S + 50e-12:.4e} 0)"
    lines = [f"v_vdd vdd 0 {vdd}", f"v_src src 0 pwl({pwl_text(points)})", f"v_srcb srcb 0 pwl({pwl_text(points_b)})",
             f"v_half half 0 {vdd * half}", f"v_freeze freeze 0 {freeze}", "v_hold_a hold_a 0 0", "v_hold_b hold_b 0 0"]
    lines += trim_sources(vdd)

    # drive data through CMOS, bias from Norton sources
    lines += inverter("da1", "src", "d1", 0.84, 1.68) + inverter("da2", "d1", "d", 2.52, 5.04)
    lines += inverter("db1", "srcb", "db1", 0.84, 1.68) + inverter("db2", "db1", "db", 2.52, 5.04)
    lines += [f"cw_d d 0 {pair.DATA_WIRE}", f"cw_db db 0 {pair.DATA_WIRE}"]
    for pin in ("ic_a", "ic_b"):
        lines += [f"i_{pin} vdd {pin} {pair.BIAS_UA:g}u", f"r_{pin} vdd {pin} {pair.SOURCE_OHMS:g}",
                  f"cw_{pin} {pin} 0 {pair.IC_WIRE}"]

    # pair with the lane's clock loads
    pins = " ".join(["d", "db", "half", "freeze", "hold_a", "hold_b", "ic_a", "ic_b"]
                    + [f"trim_{side}{bit}" for side in "ab" for bit in range(TRIM_BITS)])
    lines.append(f"xpair {pins} clk_a clk_b vdd 0 gated_osc_pair")
    for clock in ("clk_a", "clk_b"):
        lines += pair.clock_load(clock)
    return "\n".join(lines + [".option method=gear", f".tran {STEP_S:g} {stop:.4e} 0 {STEP_S:g}",
                              ngspice.control_block("waves.txt", [f"v({probe})" for probe in PROBES])])


def restart_deck(vdd):
    points, end = data_pwl(RESTART_RUNS, RESTART_UI, IDLE_S, vdd, False)
    return deck_body(vdd, 0, points, end + 2e-9)


def track_deck(vdd):
    # one rising edge after idle, one falling edge TRACK_S later
    points = [(0.0, 0.0), (IDLE_S, 0.0), (IDLE_S + 50e-12, vdd),
              (IDLE_S + TRACK_S, vdd), (IDLE_S + TRACK_S + 50e-12, 0.0)]
    return deck_body(vdd, 1, points, IDLE_S + 2 * TRACK_S)


# analysis

def restart_delays(table, vdd):
    """Median delays (s) from d_in rising to g1_a's and clk_a's first edges, and from db_in rising for B."""
    level = vdd / 2
    time = table["time"]
    result = {}
    for side, data in (("a", "xpair.d_in"), ("b", "xpair.db_in")):
        opens = after_skip(measure.crossings(time, table[data], level, "rise", required=0), IDLE_S - 1e-9)
        for name, probe in ((side, f"clk_{side}"), (f"gate_{side}", f"xpair.g1_{side}")):
            edges = measure.crossings(time, table[probe], level, "both", required=0)
            result[name] = float(np.median(first_after(opens, edges)))
    return result


def tracking_delays(table, vdd):
    """Median delays (s) from the running ring's g1 to the stopped ring's r and g1."""
    level = vdd / 2
    time = table["time"]
    window = 0.5 / 300e6
    result = {}

    # A stopped while d is low at the end, B stopped while d is high
    spans = {"a": (IDLE_S + TRACK_S + 3e-9, time[-1]), "b": (IDLE_S + 3e-9, IDLE_S + TRACK_S)}
    for side, other in (("a", "b"), ("b", "a")):
        low, high = spans[side]
        inside = (time >= low) & (time <= high)
        if np.count_nonzero(inside) < 10:
            raise DelayError(f"the run ends before {high * 1e9:.1f} ns")
        cut = {name: table[name][inside] for name in (f"xpair.g1_{other}", f"xpair.r_{side}", f"xpair.g1_{side}")}
        running = measure.crossings(time[inside], cut[f"xpair.g1_{other}"], level, "both", required=6)
        tracked = measure.crossings(time[inside], cut[f"xpair.r_{side}"], level, "both", required=0)
        stopped = measure.crossings(time[inside], cut[f"xpair.g1_{side}"], level, "both", required=0)
        result[f"nand_{side}"] = follow_delay(running[1:], tracked, window)
        result[side] = follow_delay(running[1:], stopped, window)
    return result


def run_bench():
    vdd = ngspice.corner_vdd()
    _, _, folder = ngspice.corner_files()
    print(f"pair_delay: corner vdd {vdd} V, trim {REPLICA_TRIM}, ic_a and ic_b {pair.BIAS_UA:g} uA, holds low", flush=True)

    print("pair_delay: full-rate restarts, each ring stopped for two bits", flush=True)
    ngspice.run("restart", restart_deck(vdd), folder=folder / "restart")
    restart = restart_delays(ngspice.read_table(folder / "restart" / "waves.txt", list(PROBES)), vdd)

    print("pair_delay: half-rate tracking, A stopped then B stopped", flush=True)
    ngspice.run("track", track_deck(vdd), folder=folder / "track")
    track = tracking_delays(ngspice.read_table(folder / "track" / "waves.txt", list(PROBES)), vdd)

    for side in "ab":
        print(f"restart_{side}_ps = {restart[side] * 1e12:.1f}")
        print(f"gate_{side}_ps = {restart['gate_' + side] * 1e12:.1f}")
    for side in "ab":
        print(f"track_{side}_ps = {track[side] * 1e12:.1f}")
        print(f"track_nand_{side}_ps = {track['nand_' + side] * 1e12:.1f}")


# extracted against schematic

def differences(extracted_dir, schematic_dir, corners=CORNERS):
    """Both runs' figures and extracted less schematic (ps), by corner."""
    table = {}
    for corner in corners:
        extracted, schematic = (pair.read_figures(Path(folder) / "spec" / "pair_delay" / corner / LOG_NAME, FIGURES)
                                for folder in (extracted_dir, schematic_dir))
        table[corner] = {name: (schematic[name], extracted[name], extracted[name] - schematic[name])
                         for name in FIGURES}
    return table


def print_differences(table):
    print(f"{'corner':>6} {'figure':>16} {'schematic':>10} {'extracted':>10} {'added':>8}")
    for corner, rows in table.items():
        for name, (schematic, extracted, added) in rows.items():
            print(f"{corner:>6} {name:>16} {schematic:10.1f} {extracted:10.1f} {added:+8.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command")
    compare = commands.add_parser("compare", help="extracted against schematic, from two signoff sim folders")
    compare.add_argument("extracted")
    compare.add_argument("schematic")
    arguments = parser.parse_args(argv)
    if arguments.command == "compare":
        print_differences(differences(arguments.extracted, arguments.schematic))
    else:
        run_bench()


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError, DelayError, pair.PairError) as error:
        print(f"pair_delay bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
