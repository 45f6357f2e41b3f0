#!/usr/bin/env python3
"""Gated oscillator restart and clock hand-over"""

import argparse
import concurrent.futures as futures
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import measure, oscillator  # noqa: E402
from spice import ngspice  # noqa: E402

EDGE_S = 50e-12
TRIM_CODE = oscillator.REPLICA_TRIM
# runs of identical bits, starting with ones after an idle low
HALF_RUNS = (1, 1, 1, 1, 2, 1, 3, 1, 4, 2, 5, 3, 6, 1, 7, 2, 7, 1, 1, 3, 2, 6, 1, 5, 4, 7)
FULL_RUNS = (1, 1, 2, 1, 3, 2, 4, 1, 5, 3, 1, 2)
BURST_RUNS = (1, 1, 1, 1, 1, 1, 1, 1, 2, 3, 1, 4, 2, 7, 1, 5)
CASES = {
    # name: half, unit interval, runs, idle before the burst, freeze release
    "half": (1, 800e-12, HALF_RUNS, 6e-9, None),
    "full": (0, 1600e-12, FULL_RUNS, 6e-9, None),
    "freeze": (1, 800e-12, BURST_RUNS, 9.137e-9, 8e-9),
}


def data_pwl(runs, unit, idle, vdd, invert):
    """Ideal source with EDGE_S ramps, low while idle, then the runs."""
    low, high = (vdd, 0.0) if invert else (0.0, vdd)
    points = [(0.0, low)]
    level, time = 0, idle
    for run in runs:
        level ^= 1
        old, new = (low, high) if level else (high, low)
        points += [(time, old), (time + EDGE_S, new)]
        time += run * unit
    return points, time


def pwl_text(points):
    return " ".join(f"{t:.4e} {v:.4g}" for t, v in points)


def inverter(name, a, y, wn, wp):
    def device(suffix, kind, source, width):
        model = "sky130_fd_pr__nfet_01v8" if kind == "n" else "sky130_fd_pr__pfet_01v8"
        body = "0" if kind == "n" else "vdd"
        area, perimeter = 0.29 * width, 2 * (width + 0.29)
        return (f"x{name}_{suffix} {y} {a} {source} {body} {model} w={width} l=0.15 "
                f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
    return [device("n", "n", "0", wn), device("p", "p", "vdd", wp)]


def deck(case, current_ua, vdd):
    half, unit, runs, idle, release = CASES[case]
    points, end = data_pwl(runs, unit, idle, vdd, False)
    points_b, _ = data_pwl(runs, unit, idle, vdd, True)
    stop = end + 2e-9
    trim = " ".join("hi" if (TRIM_CODE >> bit) & 1 else "0" for bit in range(oscillator.TRIM_BITS))
    # freeze from the start sets the latch, then releases it before the burst
    release = release or 2e-9
    freeze = f"pwl(0 {vdd} {release:.4e} {vdd} {release + EDGE_S:.4e} 0)"
    lines = [f"vdd vdd 0 {vdd}", f"vhi hi 0 {vdd}",
             f"vsrc src 0 pwl({pwl_text(points)})",
             f"vsrcb srcb 0 pwl({pwl_text(points_b)})",
             f"vhalf half 0 {vdd * half}", f"vfreeze freeze 0 {freeze}"]
    # data through a real CMOS driver
    lines += inverter("da1", "src", "d1", 0.84, 1.68) + inverter("da2", "d1", "d", 2.52, 5.04)
    lines += inverter("db1", "srcb", "db1", 0.84, 1.68) + inverter("db2", "db1", "db", 2.52, 5.04)
    lines += ["cw_d d 0 30f", "cw_db db 0 30f"]
    for pin in ("a", "b", "mux"):
        lines.append(f"i_ic_{pin} vdd ic_{pin} {current_ua}u")
    # separate supply meters for the two blocks
    lines += ["vmeter_osc vdd vdd_osc 0", "vmeter_mux vdd vdd_mux 0"]
    lines.append(f"xosc d db half freeze 0 0 ic_a ic_b {trim} {trim} clk_a clk_b vdd_osc 0 gated_osc_pair")
    lines.append("xmux clk_a clk_b d db half ic_mux ck_rec vdd_mux 0 clock_mux")
    # wire and count_divider loads on the clocks, clock_buffer input on ck_rec
    for clock in ("clk_a", "clk_b"):
        lines.append(f"cw_{clock} {clock} 0 20f")
        lines += inverter(f"cd_{clock}", clock, f"cd_{clock}", 0.84, 1.68)
    lines += inverter("ckload", "ck_rec", "ck_load", 2, 4)
    probes = ["d", "clk_a", "clk_b", "ck_rec", "xosc.g1_a", "xosc.g1_b", "xmux.sa2"]
    lines += [".option method=gear",
              f".tran 10p {stop:.4e} 0 10p",
              ".control", "run",
              ngspice.save_command("waves.txt", [f"v({probe})" for probe in probes]).rstrip(),
              f"meas tran idd_osc avg i(vmeter_osc) from={idle + 2e-9:.4e} to={stop:.4e}",
              f"meas tran idd_mux avg i(vmeter_mux) from={idle + 2e-9:.4e} to={stop:.4e}",
              ".endc"]
    return "\n".join(lines), probes


def crossings(time, wave, level):
    return measure.signed_crossings(time, wave, level, required=0)


# edge counting
# clock_mux passes the ring that its select sa2 names (high for A), so each
# run owns the ck_rec edges that its ring makes between the select switch
# that its data edge causes and the next one. The stopped ring's tracking
# copies come before that switch and never reach ck_rec, and at slow corners
# a bit's own edge comes more than a UI after its data edge, so windows that
# start at the data edge would hand edges to the wrong run.

def select_switches(data_t, data_p, select_t, select_p):
    """Time of the select switch towards the ring that each data edge opens, before the next data edge (nan if none)."""
    switches = np.full(len(data_t), np.nan)
    for index, (edge, polarity) in enumerate(zip(data_t, data_p)):
        end = data_t[index + 1] if index + 1 < len(data_t) else np.inf
        found = select_t[(select_t > edge) & (select_t < end) & (select_p == polarity)]
        if found.size:
            switches[index] = found[0]
    return switches


def mux_delay(ck_t, ck_p, clocks, selected):
    """Median delay (s) from an edge of the passed clock to the ck_rec edge that it makes.

    clock_mux keeps the polarity in both modes, so a ck_rec edge comes from
    the last edge of its sign on the ring that was selected at that edge.
    clocks maps +1 (A) and -1 (B) to signed crossings, and selected gives
    the ring passed at each time.
    """
    delays = []
    for edge, sign in zip(ck_t, ck_p):
        sources = []
        for ring, (clock_t, clock_p) in clocks.items():
            earlier = clock_t[(clock_t < edge) & (clock_p == sign)]
            if earlier.size and selected(earlier[-1]) == ring:
                sources.append(earlier[-1])
        if sources:
            delays.append(edge - max(sources))
    if not delays:
        raise measure.MeasureError("no ck_rec edge follows an edge of the selected clock")
    return float(np.median(delays))


def count_runs(switches, runs, unit, ck_t, delay):
    """ck_rec edges of each run, and the first of them (nan if none).

    A run's window runs from its select switch to the next, both moved on by
    the mux delay; the last run's window is its length. A missing switch
    counts -1 edges for the runs on either side of it.
    """
    counts, firsts = [], []
    for index, run in enumerate(runs):
        start = switches[index] + delay
        end = switches[index + 1] + delay if index + 1 < len(runs) else start + run * unit
        if not (np.isfinite(start) and np.isfinite(end)):
            counts.append(-1)
            firsts.append(np.nan)
            continue
        inside = ck_t[(ck_t > start) & (ck_t <= end)]
        counts.append(int(inside.size))
        firsts.append(inside[0] if inside.size else np.nan)
    return np.array(counts), np.array(firsts)


def restart_edges(data_t, data_p, switches, clocks):
    """First edge of the ring that each data edge opens, after its select switch (nan if none)."""
    firsts = np.full(len(data_t), np.nan)
    for index, polarity in enumerate(data_p):
        clock_t, _ = clocks[polarity]
        later = clock_t[clock_t > switches[index]] if np.isfinite(switches[index]) else clock_t[:0]
        if later.size:
            firsts[index] = later[0]
    return firsts


def edge_runs(time, table, runs, unit, half, idle, level):
    """Edge count of each run, with the times that explain it.

    table holds d, ck_rec, clk_a, clk_b and xmux.sa2; a missing or empty
    wave fails.
    """
    for name in ("d", "ck_rec", "clk_a", "clk_b", "xmux.sa2"):
        if name not in table or len(table[name]) != len(time):
            raise measure.MeasureError(f"no wave {name} over the run's time")
    data_t, data_p = crossings(time, table["d"], level)
    keep = data_t > idle - 1e-10
    data_t, data_p = data_t[keep], data_p[keep]
    if data_t.size != len(runs):
        raise measure.MeasureError(f"{data_t.size} data edges after the idle for {len(runs)} runs")
    ck_t, ck_p = crossings(time, table["ck_rec"], level)
    select_t, select_p = crossings(time, table["xmux.sa2"], level)
    clocks = {1: crossings(time, table["clk_a"], level), -1: crossings(time, table["clk_b"], level)}

    def selected(when):
        return 1 if np.interp(when, time, table["xmux.sa2"]) > level else -1

    switches = select_switches(data_t, data_p, select_t, select_p)
    delay = mux_delay(ck_t, ck_p, clocks, selected)
    counts, ck_firsts = count_runs(switches, runs, unit, ck_t, delay)
    expected = np.array([run if half else 2 * run for run in runs])
    return {"data_t": data_t, "data_p": data_p, "switches": switches, "mux_delay": delay,
            "counts": counts, "expected": expected, "ck_firsts": ck_firsts,
            "restart": restart_edges(data_t, data_p, switches, clocks),
            "ck_t": ck_t, "clocks": clocks, "select_t": select_t}


def analyse(case, table, vdd, log, current_ua):
    half, unit, runs, idle, release = CASES[case]
    level = vdd / 2
    time = table["time"]
    found = edge_runs(time, table, runs, unit, half, idle, level)
    data_t, data_p, switches = found["data_t"], found["data_p"], found["switches"]
    print(f"\n{case}: half={half}, UI={unit * 1e12:.0f} ps, {len(data_t)} data edges, {len(runs)} runs, "
          f"mux delay {found['mux_delay'] * 1e12:.1f} ps")
    print(f"{'edge':>4} {'pol':>3} {'run':>3} {'select':>7} {'restart':>8} {'ck_rec':>8} {'edges':>5}")

    # each run against its bits; the last run has no closing switch
    failures = 0
    for index, (edge, polarity) in enumerate(zip(data_t, data_p)):
        count, expected = found["counts"][index], found["expected"][index]
        flag = ""
        if count != expected and index + 1 < len(data_t):
            failures += 1
            flag = "  no select switch" if count < 0 else f"  expected {expected}"
        times = [(found[name][index] - edge) * 1e12 for name in ("switches", "restart", "ck_firsts")]
        print(f"{index:4d} {'r' if polarity > 0 else 'f':>3} {runs[index]:3d} {times[0]:7.1f} {times[1]:8.1f} "
              f"{times[2]:8.1f} {count:5d}{flag}")

    # delays from the data edge, and the spacing of ck_rec in the burst
    restart = found["restart"] - data_t
    ck_delays = found["ck_firsts"] - data_t
    nominal = unit if half else unit / 2
    kept = found["ck_t"][found["ck_t"] > data_t[0]]
    spacing = np.diff(kept)
    for index in np.where(np.abs(spacing - nominal) > 0.2 * nominal)[0]:
        print(f"  ck_rec edge at {kept[index] * 1e9:.3f} ns is followed after {spacing[index] * 1e12:.0f} ps")
    print(f"{case}_clk_delay_ps = {np.nanmean(restart) * 1e12:.1f} (min {np.nanmin(restart) * 1e12:.1f}, max {np.nanmax(restart) * 1e12:.1f})")
    print(f"{case}_ck_rec_delay_ps = {np.nanmean(ck_delays) * 1e12:.1f} (min {np.nanmin(ck_delays) * 1e12:.1f}, max {np.nanmax(ck_delays) * 1e12:.1f})")
    print(f"{case}_mux_delay_ps = {found['mux_delay'] * 1e12:.1f}")
    print(f"{case}_ck_rec_spacing_ps = min {spacing.min() * 1e12:.1f}, max {spacing.max() * 1e12:.1f} (nominal {nominal * 1e12:.0f})")

    # hand-over and restart windows as the lane bench takes them, past the burst start
    if half:
        steady = switches[3:][np.isfinite(switches[3:])]
        handover = measure.edge_gaps(steady, *(times for times, _ in found["clocks"].values()))
        print(f"{case}_handover_before_ps = {handover.before_s * 1e12:.1f}")
        print(f"{case}_handover_after_ps = {handover.after_s * 1e12:.1f}")
        rings = {1: crossings(time, table["xosc.g1_a"], level)[0], -1: crossings(time, table["xosc.g1_b"], level)[0]}
        windows = [measure.edge_gaps(data_t[3:][data_p[3:] == polarity], rings[polarity]).before_s
                   for polarity in (1, -1)]
        print(f"{case}_restart_window_ps = {min(windows) * 1e12:.1f}")
    print(f"{case}_bad_runs = {failures}")
    supply = ngspice.parse_measures(log, ["idd_osc", "idd_mux"])
    # the ic currents come from the bench sources, so add them
    bias = 2 * current_ua * 1e-6
    print(f"{case}_osc_pair_ma = {(supply['idd_osc'] + bias) * 1e3:.3f} (ic_a and ic_b included)")
    print(f"{case}_clock_mux_ma = {(supply['idd_mux'] + current_ua * 1e-6) * 1e3:.3f} (ic_mux included)")
    return failures


def run_case(case, current_ua, vdd):
    body, probes = deck(case, current_ua, vdd)
    header, netlist, root = ngspice.corner_files()
    folder = root / f"osc_restart_{case}"
    log = ngspice.run(f"osc_restart_{case}", body, folder=folder)
    return log, ngspice.read_table(folder / "waves.txt", probes)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cases", nargs="*", default=list(CASES))
    parser.add_argument("--current", type=float, default=37.5, help="ic_a, ic_b and ic_mux in uA, near 625 MHz at tt")
    options = parser.parse_args()
    vdd = ngspice.corner_vdd()
    print(f"osc_restart: {', '.join(options.cases)} at {vdd} V, ic {options.current} uA", flush=True)
    failures = 0
    with futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {case: pool.submit(run_case, case, options.current, vdd) for case in options.cases}
        for case in options.cases:
            log, table = jobs[case].result()
            failures += analyse(case, table, vdd, log, options.current)
    print(f"\nosc_restart_bad_runs = {failures}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ngspice.SimulationError as error:
        print(f"osc_restart failed: {error}", file=sys.stderr)
        sys.exit(1)
