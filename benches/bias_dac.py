#!/usr/bin/env python3
"""Bias DAC bench"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from spice import ngspice  # noqa: E402

OUTPUTS = ("rep", "a", "b", "mux")
TABLE_CODES = (0, 1, 63, 64, 127)
COMPLIANCE_CODES = (0, 64, 127)
LOW_COMPLIANCE = 0.4
HEADROOM = 0.4
STEPS = ((63, 64), (0, 127), (127, 0))
SETTLE_TIME = 0.5e-6
SETTLE_LIMIT_PCT = 0.05
MATCH_LIMIT_PCT = 1.0
COMPLIANCE_LIMIT_PCT = 0.5


def ideal_current(code):
    return 20e-6 * (0.5 + code / 128) * 2.5


def fixture(vdd, loads):
    """Reference source, code sources and the four outputs into loads."""
    lines = [
        f"vdd vdd 0 {vdd}",
        "iiref vdd iref 20u",
        "riref vdd iref 1meg",
        "ciref vdd iref 0.5p",
    ]
    lines += [f"vcode{bit} code{bit} 0 0" for bit in range(7)]
    ports = " ".join(f"ic_{name}" for name in OUTPUTS)
    lines.append("xdac iref " + " ".join(f"code{bit}" for bit in range(7))
                 + f" {ports} vdd 0 bias_dac")
    for name in OUTPUTS:
        lines.append(f"vmeter_{name} ic_{name} load_{name} 0")
        lines.append(loads[name])
    return lines


def diode_load(name):
    return (f"xload_{name} load_{name} load_{name} 0 0 sky130_fd_pr__nfet_01v8 "
            f"w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58")


def code_alters(code, vdd):
    return [f"alter vcode{bit} dc = {vdd if (code >> bit) & 1 else 0}" for bit in range(7)]


def static_sweep(vdd):
    """Every code into diode loads, with the supply current."""
    loads = {name: diode_load(name) for name in OUTPUTS}
    lines = fixture(vdd, loads)
    control = [".control", "set numdgt=9"]
    for code in range(128):
        control += code_alters(code, vdd)
        control += ["op",
                    "print " + " ".join(f"i(vmeter_{name})" for name in OUTPUTS)
                    + " i(vdd) v(load_rep) v(iref)"]
    control.append(".endc")
    log = ngspice.run("bias_static", "\n".join(lines + control))

    # collect the printed blocks in order
    rows = []
    row = {}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[1] == "=":
            row[parts[0].lower()] = float(parts[2])
            if parts[0].lower() == "v(iref)":
                rows.append(row)
                row = {}
    if len(rows) != 128:
        raise ngspice.SimulationError(f"static sweep gave {len(rows)} codes, expected 128")
    currents = np.array([[r[f"i(vmeter_{name})"] for name in OUTPUTS] for r in rows])
    supply = np.array([-r["i(vdd)"] for r in rows])
    load_voltage = np.array([r["v(load_rep)"] for r in rows])
    return currents, supply, load_voltage


def compliance(vdd):
    """Output current of ic_mux against its voltage, at a few codes."""
    loads = {name: diode_load(name) for name in OUTPUTS}
    loads["mux"] = "vforce load_mux 0 0.8"
    lines = fixture(vdd, loads)
    top = vdd - HEADROOM
    control = [".control", "set numdgt=9"]
    for code in COMPLIANCE_CODES:
        control += code_alters(code, vdd)
        control += [f"dc vforce {LOW_COMPLIANCE} {top:.3f} 0.02",
                    ngspice.save_command(f"compliance_{code}.txt", ["i(vmeter_mux)"])]
    control.append(".endc")
    ngspice.run("bias_compliance", "\n".join(lines + control))
    folder = Path(ngspice.corner_files()[2]) / "bias_compliance"
    spread = {}
    for code in COMPLIANCE_CODES:
        table = ngspice.read_table(folder / f"compliance_{code}.txt", ["i"])
        current = table["i"]
        middle = np.interp(0.8, table["time"], current)
        spread[code] = 100 * (current.max() - current.min()) / middle
    return spread


def settling(vdd, start, stop):
    """Output current after a code step, against its final value."""
    loads = {name: diode_load(name) for name in OUTPUTS}
    lines = fixture(vdd, loads)

    # replace the static code sources by steps at 1 us
    body = []
    for line in lines:
        if line.startswith("vcode"):
            bit = int(line[5])
            before = vdd if (start >> bit) & 1 else 0
            after = vdd if (stop >> bit) & 1 else 0
            line = f"vcode{bit} code{bit} 0 pwl(0 {before} 1u {before} 1.0001u {after})"
        body.append(line)
    body += [".option reltol=1e-5 abstol=1e-14 vntol=1e-8 method=gear",
             ".control", "tran 1n 3u 0 2n",
             ngspice.save_command("settle.txt", ["i(vmeter_rep)"]), ".endc"]
    name = f"bias_settle_{start}_{stop}"
    ngspice.run(name, "\n".join(body))
    table = ngspice.read_table(Path(ngspice.corner_files()[2]) / name / "settle.txt", ["i"])
    time, current = table["time"], table["i"]
    final = current[time > 2.8e-6].mean()
    error = 100 * np.abs(current - final) / final
    after = time >= 1e-6 + SETTLE_TIME
    outside = time[(time > 1e-6) & (error > SETTLE_LIMIT_PCT)]
    settle_time = outside.max() - 1e-6 if outside.size else 0.0
    return error[after].max(), settle_time


def mismatch_samples(vdd, count):
    """Static sweep with the kit's mismatch on, one fixed seed a sample."""
    header, _, root = ngspice.corner_files()
    text = header.read_text()
    if "MC_MM_SWITCH=0" not in text:
        raise ngspice.SimulationError(f"{header} has no mismatch switch to turn on")
    results = []
    try:
        for seed in range(1, count + 1):
            # write a copy of the corner header with mismatch on
            sample = root / f"header_mismatch{seed}.spice"
            sample.write_text(re.sub(r"seed=\d+", f"seed={seed}",
                                     text.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1")))
            os.environ["SIGNOFF_HEADER"] = str(sample)
            currents, _, _ = static_sweep(vdd)
            mean = currents.mean(axis=1)
            match = 100 * ((currents.max(axis=1) - currents.min(axis=1)) / mean).max()
            lsb = (currents[127] - currents[0]) / 127
            step = (np.diff(currents, axis=0) / lsb).min()
            print(f"  sample {seed}: match {match:.3f} %, smallest step {step:.3f} LSB", flush=True)
            results.append((match, step))
    finally:
        os.environ["SIGNOFF_HEADER"] = str(header)
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mismatch", type=int, default=0, metavar="N",
                        help="also run N mismatch samples of the static sweep")
    options = parser.parse_args()
    vdd = ngspice.corner_vdd()
    failures = []

    print(f"bias_dac: static sweep of 128 codes at vdd = {vdd} V", flush=True)
    currents, supply, load_voltage = static_sweep(vdd)
    mean = currents.mean(axis=1)
    for code in TABLE_CODES:
        error = 100 * (mean[code] / ideal_current(code) - 1)
        print(f"dac_current_code{code}_ua = {1e6 * mean[code]:.3f}")
        print(f"dac_error_code{code}_pct = {error:.2f}")
    print(f"dac_load_code0_v = {load_voltage[0]:.3f}")
    print(f"dac_load_code127_v = {load_voltage[127]:.3f}")
    for code in range(0, 128, 16):
        print(f"  code {code:3d}: {1e6 * mean[code]:8.3f} uA, load at {load_voltage[code]:.3f} V")

    # check steps and matching
    steps = np.diff(mean)
    lsb = ideal_current(1) - ideal_current(0)
    dnl = steps / lsb - 1
    print(f"dac_min_step_lsb = {steps.min() / lsb:.3f}")
    print(f"dac_max_dnl_lsb = {np.abs(dnl).max():.3f}")
    if steps.min() <= 0:
        failures.append("not monotonic")
    match = 100 * ((currents.max(axis=1) - currents.min(axis=1)) / mean).max()
    print(f"dac_output_match_pct = {match:.4f}")
    if match > MATCH_LIMIT_PCT:
        failures.append("outputs do not match")
    own = supply - currents.sum(axis=1)
    print(f"dac_supply_code0_ua = {1e6 * supply[0]:.1f}")
    print(f"dac_supply_code127_ua = {1e6 * supply[127]:.1f}")
    print(f"dac_own_current_ua = {1e6 * own.max():.1f}")

    print("bias_dac: compliance sweep", flush=True)
    spread = compliance(vdd)
    for code, value in spread.items():
        print(f"dac_compliance_code{code}_pct = {value:.3f}")
    if max(spread.values()) > COMPLIANCE_LIMIT_PCT:
        failures.append("output resistance too low")

    for start, stop in STEPS:
        print(f"bias_dac: settling from code {start} to {stop}", flush=True)
        error, settle_time = settling(vdd, start, stop)
        print(f"dac_settle_{start}_{stop}_pct = {error:.4f}")
        print(f"dac_settle_{start}_{stop}_ns = {1e9 * settle_time:.1f}")
        if error > SETTLE_LIMIT_PCT:
            failures.append(f"step {start} to {stop} not settled")

    if options.mismatch:
        print(f"bias_dac: {options.mismatch} mismatch samples", flush=True)
        results = mismatch_samples(vdd, options.mismatch)
        worst_match = max(match for match, _ in results)
        worst_step = min(step for _, step in results)
        print(f"dac_mismatch_match_pct = {worst_match:.3f}")
        print(f"dac_mismatch_min_step_lsb = {worst_step:.3f}")
        if worst_match > MATCH_LIMIT_PCT:
            failures.append("outputs do not match with mismatch")
        if worst_step <= 0:
            failures.append("not monotonic with mismatch")

    for failure in failures:
        print(f"FAIL: {failure}")
    print(f"dac_failures = {len(failures)}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ngspice.SimulationError as error:
        print(f"FAIL: {error}")
        sys.exit(2)
