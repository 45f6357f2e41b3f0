#!/usr/bin/env python3
"""Replica matched to the drawn pair"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import gated_osc_pair  # noqa: E402

REPLICA = ROOT / "cells" / "replica_osc.spice"
BEGIN = "* extracted loads"
END = "* end of extracted loads"
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6}


def number(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[afpnumk]?)", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * UNITS[match.group(2)]


def farads(text):
    return number(text)


def capacitors(netlist):
    """(net, net, farads) of every capacitor in an extracted netlist."""
    found = []
    for number, line in enumerate(Path(netlist).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise ValueError(f"{netlist}:{number}: short capacitor line")
        found.append((words[1], words[2], farads(words[3])))
    if not found:
        raise ValueError(f"{netlist}: no capacitors")
    return found


def replica_loads(found, nets):
    """A's capacitors on the replica's nets, keyed by the two replica nets.

    A capacitor between two nets of A's ring stays a coupling capacitor
    between the replica's copies, and one to vdd stays on vdd. One to any
    other net goes to vss, because those nets (the selects, the restart and
    B's ring) hold still while the replica runs.
    """
    loads = {}
    for first, second, value in found:
        ends = []
        for net, other in ((first, second), (second, first)):
            name = replica_net(net)
            if name in nets and name not in ("vdd", "vss"):
                partner = replica_net(other)
                if partner not in nets:
                    partner = "vdd" if other == "vdd" else "vss"
                ends.append(tuple(sorted((name, partner))))
        for key in set(ends):
            loads[key] = loads.get(key, 0.0) + value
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


def load_lines(loads, source):
    lines = [BEGIN, f"* Written by layout/replica_match.py from {source}."]
    for index, ((first, second), value) in enumerate(sorted(loads.items())):
        lines.append(f"cx{index} {first} {second} {value * 1e15:.3f}f")
    lines.append(END)
    return lines


def pair_name(name):
    """The name of oscillator A's device that a replica device copies."""
    return re.sub(r"_r(?=$|_)", "_a", name)


MODEL_NAMES = {"n": "sky130_fd_pr__nfet_01v8", "nlvt": "sky130_fd_pr__nfet_01v8_lvt",
               "p": "sky130_fd_pr__pfet_01v8"}


def extracted_devices(netlist):
    """(drain, gate, source, model, sizes) of every device line in an extracted netlist."""
    found = []
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX" or len(words) < 6:
            continue
        sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        try:
            sizes = {key: number(value) for key, value in sizes.items()}
        except ValueError as error:
            raise ValueError(f"{netlist}: unreadable sizes in {words[0]}") from error
        found.append((words[1], words[2], words[3], words[5], sizes))
    if not found:
        raise ValueError(f"{netlist}: no devices")
    return found


def junctions(device, found):
    """Mean drain and source area and perimeter of a device's drawn fingers."""
    totals = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    count = 0
    for drain, gate, source, model, sizes in found:
        if model != MODEL_NAMES[device.kind] or gate != device.gate \
                or abs(sizes.get("w", 0) - device.finger_width) > 0.01 or {drain, source} != {device.drain, device.source}:
            continue
        turned = drain != device.drain
        totals["ad"] += sizes["as" if turned else "ad"]
        totals["as"] += sizes["ad" if turned else "as"]
        totals["pd"] += sizes["ps" if turned else "pd"]
        totals["ps"] += sizes["pd" if turned else "ps"]
        count += 1
    if count != device.fingers:
        raise ValueError(f"{device.name}: {count} extracted fingers, drawn with {device.fingers}")
    return {key: round(value / count, 4) for key, value in totals.items()}


def drawn_sizes(text, devices, found):
    """Replica device lines sized as A's drawn fingers, with their count as m.

    The kit's models are binned by width, so a replica of four-unit devices
    runs 3 % slower at slow than the drawn pair's wide fingers, and the
    junctions are the extracted ones, shared drains and series pairs included.
    Devices that A does not have keep their lines.
    """
    lines = []
    for line in text.splitlines():
        words = line.split()
        pair = devices.get(pair_name(words[0])) if words and words[0][0] in "xX" else None
        if pair is None:
            lines.append(line)
            continue
        sizes = {"w": pair.finger_width, "l": pair.length, **junctions(pair, found),
                 "m": pair.fingers, "mult": pair.fingers}
        body, _, comment = line.partition("$")
        fields = [word for word in body.split() if word.split("=")[0] not in sizes]
        fields += [f"{key}={value:g}" for key, value in sizes.items()]
        lines.append(" ".join(fields) + (f" ${comment}" if comment else ""))
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="extracted gated_osc_pair netlist")
    parser.add_argument("--source", required=True, help="the run that made the netlist, for the comment")
    parser.add_argument("--write", action="store_true", help="rewrite cells/replica_osc.spice")
    args = parser.parse_args()

    _, devices = gated_osc_pair.folded(gated_osc_pair.SCHEMATIC)
    text = drawn_sizes(REPLICA.read_text(), devices, extracted_devices(args.netlist))
    lines = load_lines(replica_loads(capacitors(args.netlist), replica_nets(text)), args.source)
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
