#!/usr/bin/env python3
"""Count divider bench"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import measure  # noqa: E402
from spice import ngspice  # noqa: E402

INPUTS = ("clk_rep", "clk_a", "clk_b")
FREQUENCIES = (625e6, 750e6, 900e6)
OTHER_RATIOS = (0.8, 1.2)
EDGE = 50e-12
RUN_TIME = 80e-9
FREQUENCY_LIMIT_PCT = 0.1
SKIP = 1


def driver(name, frequency, vdd):
    """Square wave through a kit inverter, as an oscillator buffer would give."""
    period = 1 / frequency
    high = period / 2 - EDGE
    return [
        f"vsrc_{name} src_{name} 0 pulse(0 {vdd} 0 {EDGE} {EDGE} {high} {period})",
        f"xdrv_{name}_p {name} src_{name} vdrv vdrv sky130_fd_pr__pfet_01v8 "
        "w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        f"xdrv_{name}_n {name} src_{name} 0 0 sky130_fd_pr__nfet_01v8 "
        "w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
    ]


def deck(vdd, frequencies, select, run_time, initial=None):
    """Divider with three clocks, a select waveform and a logic load on fdiv."""
    lines = [f"vdd vdd 0 {vdd}", f"vdrv vdrv 0 {vdd}"]
    for name in INPUTS:
        lines += driver(name, frequencies[name], vdd)

    # static select, or a list of (time, sel) changes
    changes = select if isinstance(select, list) else [(0.0, select)]
    for bit in (0, 1):
        points = []
        for index, (time, value) in enumerate(changes):
            level = vdd if (value >> bit) & 1 else 0
            if index:
                points.append(f"{time:.4g} {points[-1].split()[1]}")
                points.append(f"{time + 100e-12:.4g} {level}")
            else:
                points.append(f"0 {level}")
        lines.append(f"vsel{bit} sel{bit} 0 pwl({' '.join(points)})")

    lines += [
        "xdut clk_rep clk_a clk_b sel0 sel1 fdiv vdd 0 count_divider",
        "xload_p load fdiv vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xload_n load fdiv 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "cw_fdiv fdiv 0 20f $ 100 um to the logic",
    ]
    if initial:
        lines.append(".ic " + " ".join(f"v(xdut.{node})={value}" for node, value in initial.items()))
    lines += [".option method=gear",
              ".control", f"tran 1p {run_time:.4g} 0 5p",
              ngspice.save_command("wave.txt", ["v(fdiv)", "i(vdd)"]), ".endc"]
    return "\n".join(lines)


def simulate(name, body):
    ngspice.run(name, body)
    folder = Path(ngspice.corner_files()[2]) / name
    return ngspice.read_table(folder / "wave.txt", ["fdiv", "supply"])


def divided_error(table, expected, vdd, start=0.0, stop=None):
    """fdiv frequency error (%) against expected, between start and stop."""
    time = table["time"]
    inside = (time >= start) & (time <= (stop if stop is not None else time[-1]))
    return measure.frequency_error_pct(time[inside], table["fdiv"][inside], vdd / 2,
                                       expected, skip=SKIP if start == 0 else 0,
                                       min_periods=3)


def start_states(vdd):
    """Stored levels of the master and slave nodes of the three stages."""
    patterns = {
        "low": (0, 0, 0, 0, 0, 0),
        "high": (1, 1, 1, 1, 1, 1),
        "mixed": (1, 0, 0, 1, 1, 0),
        "middle": (0.5, 0.5, 0.5, 0.5, 0.5, 0.5),
    }
    states = {}
    for name, levels in patterns.items():
        nodes = [f"{kind}{stage}" for stage in (1, 2, 3) for kind in ("master", "slave")]
        states[name] = {node: vdd * level for node, level in zip(nodes, levels)}
    return states


def main():
    vdd = ngspice.corner_vdd()
    failures = []

    # divide each input in turn
    for frequency in FREQUENCIES:
        for select, chosen in enumerate(INPUTS):
            others = iter(OTHER_RATIOS)
            frequencies = {name: frequency if name == chosen else frequency * next(others)
                           for name in INPUTS}
            label = f"count_{int(frequency / 1e6)}_sel{select}"
            print(f"count_divider: {frequency / 1e6:.0f} MHz on {chosen}", flush=True)
            table = simulate(label, deck(vdd, frequencies, select, RUN_TIME))
            try:
                error = divided_error(table, frequency / 8, vdd)
            except measure.MeasureError as error_text:
                failures.append(f"{label}: {error_text}")
                continue
            print(f"{label}_error_pct = {error:.4f}")
            if abs(error) > FREQUENCY_LIMIT_PCT:
                failures.append(f"{label} divides wrongly")
            if select == 0 and frequency == FREQUENCIES[0]:
                window = table["time"] > 20e-9
                supply = -table["supply"][window].mean()
                print(f"count_supply_625_ua = {1e6 * supply:.1f}")

    # stop with sel = 3
    print("count_divider: sel = 3", flush=True)
    frequencies = {name: FREQUENCIES[0] for name in INPUTS}
    table = simulate("count_stop", deck(vdd, frequencies, [(0.0, 0), (20e-9, 3)], RUN_TIME))
    late = table["time"] > 30e-9
    swing = np.ptp(table["fdiv"][late])
    print(f"count_stop_swing_v = {swing:.4f}")
    if swing > 0.1 * vdd:
        failures.append("fdiv moves with sel = 3")

    # start from several stored states
    for state, initial in start_states(vdd).items():
        label = f"count_start_{state}"
        print(f"count_divider: start from {state} state", flush=True)
        table = simulate(label, deck(vdd, frequencies, 0, RUN_TIME, initial))
        try:
            error = divided_error(table, FREQUENCIES[0] / 8, vdd)
        except measure.MeasureError as error_text:
            failures.append(f"{label}: {error_text}")
            continue
        print(f"{label}_error_pct = {error:.4f}")
        if abs(error) > FREQUENCY_LIMIT_PCT:
            failures.append(f"{label} does not divide")

    # change the select while the clocks run
    print("count_divider: select changes", flush=True)
    frequencies = {"clk_rep": 625e6, "clk_a": 600e6, "clk_b": 650e6}
    changes = [(0.0, 0), (151.3e-9, 1), (302.7e-9, 2), (453.1e-9, 3), (554.9e-9, 0)]
    table = simulate("count_switch", deck(vdd, frequencies, changes, 700e-9))
    for (start, select), (stop, _) in zip(changes, changes[1:] + [(700e-9, None)]):
        if select == 3:
            continue
        expected = frequencies[INPUTS[select]] / 8
        try:
            error = divided_error(table, expected, vdd, start + 30e-9, stop)
        except measure.MeasureError as error_text:
            failures.append(f"switch to sel {select}: {error_text}")
            continue
        print(f"count_switch_sel{select}_at_{start * 1e9:.0f}ns_error_pct = {error:.4f}")
        if abs(error) > FREQUENCY_LIMIT_PCT:
            failures.append(f"wrong frequency after switching to sel {select}")

    for failure in failures:
        print(f"FAIL: {failure}")
    print(f"count_failures = {len(failures)}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ngspice.SimulationError as error:
        print(f"FAIL: {error}")
        sys.exit(2)
