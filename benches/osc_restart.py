#!/usr/bin/env python3
"""Gated oscillator restart and clock hand-over"""

import argparse
import concurrent.futures as futures
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import measure  # noqa: E402
from spice import ngspice  # noqa: E402

EDGE_S = 50e-12
# tracking copies land up to about T/8 after a data edge, the restart edge near T/4 + 190 ps
SKIP_S = 320e-12
TRIM_CODE = 21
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
    trim = " ".join("hi" if (TRIM_CODE >> bit) & 1 else "0" for bit in range(6))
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


def analyse(case, table, vdd, log, current_ua):
    half, unit, runs, idle, release = CASES[case]
    level = vdd / 2
    time = table["time"]
    data_t, data_p = crossings(time, table["d"], level)
    data_t, data_p = data_t[data_t > idle - 1e-10], data_p[data_t > idle - 1e-10]
    ck_t, ck_p = crossings(time, table["ck_rec"], level)
    sel_t, _ = crossings(time, table["xmux.sa2"], level)
    clocks = {1: crossings(time, table["clk_a"], level), -1: crossings(time, table["clk_b"], level)}
    print(f"\n{case}: half={half}, UI={unit * 1e12:.0f} ps, {len(data_t)} data edges, {len(runs)} runs")
    print(f"{'edge':>4} {'pol':>3} {'run':>3} {'clk_x':>8} {'pol':>3} {'ck_rec':>8} {'edges':>5} {'select':>7}")
    # ck_rec latency beyond UI/2, from the median over the pattern
    firsts = [ck_t[ck_t > edge + SKIP_S][0] - edge for edge in data_t if np.any(ck_t > edge + SKIP_S)]
    if not half:
        firsts = [ck_t[(ck_t > edge + unit / 2) & (ck_p > 0)][0] - edge for edge in data_t[:-1]]
    ck_lag = float(np.median(firsts)) - unit / 2
    nominal = unit if half else unit / 2
    delays, ck_delays, failures = [], [], 0
    handover, restart = [], []
    rings = {1: crossings(time, table["xosc.g1_a"], level)[0], -1: crossings(time, table["xosc.g1_b"], level)[0]}
    rise_delays = []
    for k, (edge, polarity) in enumerate(zip(data_t, data_p)):
        run = runs[k] if k < len(runs) else 0
        clock_t, clock_p = clocks[polarity]
        # the restart edge, skipping tracking copies that land just after the data edge
        after = np.where(clock_t > edge + SKIP_S)[0]
        first = (clock_t[after[0]] - edge, clock_p[after[0]]) if len(after) else (np.nan, 0)
        window_end = data_t[k + 1] if k + 1 < len(data_t) else edge + run * unit
        # ck_rec edges that belong to this run, shifted by the clock latency
        start = ck_lag + 0.25 * nominal
        inside = (ck_t > edge + start) & (ck_t <= window_end + start)
        expected = run if half else run * 2
        count = int(np.sum(inside))
        ck_after = ck_t[ck_t > edge + SKIP_S]
        ck_first = ck_after[0] - edge if len(ck_after) else np.nan
        rises = ck_t[(ck_p > 0) & (ck_t > edge + unit / 2)]
        if not half and len(rises):
            rise_delays.append(rises[0] - edge)
        select = sel_t[sel_t > edge]
        select_delay = select[0] - edge if len(select) else np.nan
        # hand-over window around the select switch, restart window of the new ring
        if half and len(after) and len(select) and k > 0:
            new_first = clock_t[after[0]]
            earlier = clock_t[clock_t < new_first - 1e-12]
            old_t, _ = clocks[-polarity]
            old_next = old_t[old_t > edge + SKIP_S]
            late_end = min(new_first, old_next[0]) if len(old_next) else new_first
            if len(earlier):
                handover.append((select[0] - earlier[-1], late_end - select[0]))
            ring_t = rings[polarity]
            settled = ring_t[ring_t < edge - 1e-12]
            if len(settled):
                restart.append(edge - settled[-1])
        flag = "" if count == expected or k + 1 == len(data_t) else f"  expected {expected}"
        if flag:
            failures += 1
        delays.append(first[0])
        ck_delays.append(ck_first)
        print(f"{k:4d} {'r' if polarity > 0 else 'f':>3} {run:3d} {first[0] * 1e12:8.1f} {'r' if first[1] > 0 else 'f':>3} "
              f"{ck_first * 1e12:8.1f} {count:5d} {select_delay * 1e12:7.1f}{flag}")
    kept = ck_t[ck_t > data_t[0]]
    spacing = np.diff(kept)
    for index in np.where(np.abs(spacing - nominal) > 0.2 * nominal)[0]:
        print(f"  ck_rec edge at {kept[index] * 1e9:.3f} ns is followed after {spacing[index] * 1e12:.0f} ps")
    delays, ck_delays = np.array(delays), np.array(ck_delays)
    print(f"{case}_clk_delay_ps = {np.nanmean(delays) * 1e12:.1f} (min {np.nanmin(delays) * 1e12:.1f}, max {np.nanmax(delays) * 1e12:.1f})")
    print(f"{case}_ck_rec_delay_ps = {np.nanmean(ck_delays) * 1e12:.1f} (min {np.nanmin(ck_delays) * 1e12:.1f}, max {np.nanmax(ck_delays) * 1e12:.1f})")
    if rise_delays:
        print(f"{case}_ck_rec_rise_delay_ps = {np.mean(rise_delays) * 1e12:.1f} (min {np.min(rise_delays) * 1e12:.1f}, max {np.max(rise_delays) * 1e12:.1f})")
    print(f"{case}_ck_rec_spacing_ps = min {spacing.min() * 1e12:.1f}, max {spacing.max() * 1e12:.1f} (nominal {nominal * 1e12:.0f})")
    if handover:
        # skip the burst start, where the first hand-over meets a free-running ring
        steady = np.array(handover[3:])
        print(f"{case}_handover_early_ps = {steady[:, 0].min() * 1e12:.1f}")
        print(f"{case}_handover_late_ps = {steady[:, 1].min() * 1e12:.1f}")
        print(f"{case}_restart_window_ps = {np.min(restart[3:]) * 1e12:.1f}")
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
