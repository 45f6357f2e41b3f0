#!/usr/bin/env python3
"""Replica ring loads from the extracted pair"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
REPLICA = ROOT / "cells" / "replica_osc.spice"
BEGIN = "* extracted loads"
END = "* end of extracted loads"
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def farads(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)[fF]?", text)
    if not match:
        raise ValueError(f"not a capacitance: {text}")
    return float(match.group(1)) * UNITS[match.group(2).lower()]


def node_loads(netlist):
    """Total extracted capacitance on each net, coupling counted in full on both nets."""
    loads = {}
    for number, line in enumerate(Path(netlist).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise ValueError(f"{netlist}:{number}: short capacitor line")
        value = farads(words[3])
        for net in words[1:3]:
            loads[net] = loads.get(net, 0.0) + value
    if not loads:
        raise ValueError(f"{netlist}: no capacitors")
    return loads


def replica_net(net):
    """The replica's name for a net of oscillator A."""
    if net == "clk_a":
        return "clk_rep"
    if re.search(r"_a(_|$)", net):
        return re.sub(r"_a(_|$)", r"_r\1", net, count=1)
    return None


def replica_nets(text):
    nets = set()
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0][0] in "xX":
            nets.update(words[1:5])
    return nets


def load_lines(loads, nets, source):
    lines = [BEGIN, f"* Written by layout/replica_loads.py from {source}."]
    for net in sorted(loads):
        name = replica_net(net)
        if name in nets and name not in ("vdd", "vss"):
            lines.append(f"cx_{name} {name} vss {loads[net] * 1e15:.2f}f")
    lines.append(END)
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="extracted gated_osc_pair netlist")
    parser.add_argument("--source", required=True, help="the run that made the netlist, for the comment")
    parser.add_argument("--write", action="store_true", help="replace the block in cells/replica_osc.spice")
    args = parser.parse_args()

    text = REPLICA.read_text()
    lines = load_lines(node_loads(args.netlist), replica_nets(text), args.source)
    print("\n".join(lines))
    if args.write:
        if text.count(BEGIN) != 1 or text.count(END) != 1:
            sys.exit(f"{REPLICA}: needs exactly one block from '{BEGIN}' to '{END}'")
        head, rest = text.split(BEGIN, 1)
        tail = rest.split(END, 1)[1]
        REPLICA.write_text(head + "\n".join(lines) + tail)
        print(f"written to {REPLICA}")


if __name__ == "__main__":
    main()
