#!/usr/bin/env python3
"""Replica and copy loads from the drawn pair"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import gated_osc_pair  # noqa: E402

CELLS = ROOT / "cells"
REPLICA = "replica_osc.spice"
BEGIN = "* extracted loads"
END = "* end of extracted loads"
COPY_BEGIN = "* extracted copy loads"
COPY_END = "* end of extracted copy loads"
EXTRACT = "signoff extract signoff/gated_osc_pair.toml gated_osc_pair --to build/extracted_loads"
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6}
FF = 1e-15

# Copies of the pair's gates in other cells: cell, net there, net of the pair, scale
COPIES = [
    ("data_delay.spice", "d_in", "d_in", 0.25),
    ("data_delay.spice", "db_in", "db_in", 0.25),
    ("data_delay.spice", "stop_c", "stop_a", 0.25),
    ("data_delay.spice", "run_c", "run_a", 0.25),
    ("data_delay.spice", "gate_out", "g1_a", 0.25),
    ("clock_mux.spice", "d_in", "d_in", 0.25),
    ("clock_mux.spice", "db_in", "db_in", 0.25),
    ("clock_mux.spice", "sa0", "stop_a", 0.25),
    ("clock_mux.spice", "sb0", "stop_b", 0.25),
    ("clock_mux.spice", "fd_m", "g1_a", 0.25),
    ("clock_mux.spice", "fd_a", "s1a_a", 0.25),
    ("clock_mux.spice", "fd_s", "s1_a", 0.25),
    ("clock_mux.spice", "sad0", "s1a_a", 0.125),
    ("clock_mux.spice", "sad1", "s1a_a", 0.125),
    ("clock_mux.spice", "sad2", "s1a_a", 0.125),
    ("clock_mux.spice", "sbd0", "s1a_a", 0.125),
    ("clock_mux.spice", "sbd1", "s1a_a", 0.125),
    ("clock_mux.spice", "sbd2", "s1a_a", 0.125),
]

# Gate charge over a full swing, 0 to 1.8 V, fitted on w=0.42 gates from l=0.23 to
# 5 um at tt in ngspice as an area term and an edge term per um of width. Every
# copy load is such a gate to vss, because it moves by 1 % between the slow and
# fast corners, where a MIM moves by 16 % with the kit's capacitor corner while
# the extraction keeps one set, and the copies must keep the pair's delay at
# every corner.
GATE_AREA = 6.25e-15
GATE_EDGE = 0.27e-15
GATE_MODEL = "sky130_fd_pr__nfet_01v8"
GATE_WIDTH = 0.42
GATE_LENGTH = 0.15
GATE_LONGEST = 5.0
DIFFUSION = 0.29

SMALLEST_LOAD = 0.05e-15
SUPPLIES = ("vdd", "vss")


class LoadError(ValueError):
    pass


def number(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[afpnumk]?)", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * UNITS[match.group(2)]


def capacitors(netlist):
    """(net, net, farads) of every capacitor in an extracted netlist."""
    found = []
    for line_number, line in enumerate(Path(netlist).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise ValueError(f"{netlist}:{line_number}: short capacitor line")
        found.append((words[1], words[2], number(words[3])))
    if not found:
        raise ValueError(f"{netlist}: no capacitors")
    return found


# kit devices

def gate_farads(width, length):
    return GATE_AREA * width * length + GATE_EDGE * width


def gate_size(farads):
    """Width and length (um) of the nfet gate load for farads: narrow up to GATE_LONGEST, then wider."""
    if farads <= gate_farads(GATE_WIDTH, GATE_LONGEST):
        length = (farads - GATE_EDGE * GATE_WIDTH) / (GATE_AREA * GATE_WIDTH)
        return GATE_WIDTH, max(GATE_LENGTH, round(length, 2))
    return round(farads / (GATE_AREA * GATE_LONGEST + GATE_EDGE), 2), GATE_LONGEST


def kit_device(name, first, second, farads):
    """One nfet gate load line standing for farads from the first net to vss."""
    if second != "vss":
        raise LoadError(f"{name}: a copy load goes to vss, not between {first} and {second}")
    comment = f"$ {farads / FF:.2f} fF of the pair's wiring"
    width, length = gate_size(farads)
    junction = f"ad={DIFFUSION * width:.4g} as={DIFFUSION * width:.4g} " \
               f"pd={2 * (width + DIFFUSION):.4g} ps={2 * (width + DIFFUSION):.4g}"
    return f"{name} vss {first} vss vss {GATE_MODEL} w={width:.2f} l={length:.2f} {junction} {comment}"


def wire_load(name, first, second, farads):
    """A wire load line of the replica, in fF."""
    return f"{name} {first} {second} {farads / FF:.4f}f"


def block_line_load(line, wires):
    """(name, net pair, farads) of a block line; wire loads only where wires is true."""
    words = line.split("$")[0].split()
    if words and words[0][0] in "cC":
        if not wires:
            raise LoadError(f"{words[0]}: an ideal capacitor where only kit devices may stand: {line.strip()}")
        if len(words) != 4 or words[1] == words[2]:
            raise LoadError(f"unreadable line: {line.strip()}")
        try:
            farads = number(words[3])
        except ValueError as error:
            raise LoadError(f"unreadable line: {line.strip()}") from error
        return words[0], tuple(sorted(words[1:3])), farads
    return device_load(line)


def device_load(line):
    """(name, net pair, farads) that one nfet gate load line stands for."""
    words = line.split("$")[0].split()
    if len(words) < 4 or words[0][0] not in "xX":
        raise LoadError(f"unreadable line: {line.strip()}")
    name = words[0]
    models = [index for index, word in enumerate(words) if word == GATE_MODEL]
    if len(models) != 1:
        raise LoadError(f"{name}: not an nfet_01v8 gate load: {line.strip()}")
    nodes, fields = words[1:models[0]], words[models[0] + 1:]
    sizes = {}
    for field in fields:
        key, equals, value = field.partition("=")
        if not equals or key.lower() in sizes:
            raise LoadError(f"{name}: unreadable field '{field}'")
        try:
            sizes[key.lower()] = float(value)
        except ValueError as error:
            raise LoadError(f"{name}: unreadable field '{field}'") from error
    allowed = {"w", "l", "m", "mult", "ad", "as", "pd", "ps"}
    if set(sizes) - allowed or not {"w", "l"} <= set(sizes):
        raise LoadError(f"{name}: needs w and l, and only {sorted(allowed)}: {line.strip()}")
    count = sizes.get("m", sizes.get("mult", 1.0))
    if sizes.get("mult", count) != count:
        raise LoadError(f"{name}: m and mult differ")
    if len(nodes) != 4 or nodes[1] == "vss" or {nodes[0], nodes[2], nodes[3]} != {"vss"}:
        raise LoadError(f"{name}: a gate load needs drain, source and body on vss: {line.strip()}")
    return name, tuple(sorted((nodes[1], "vss"))), count * gate_farads(sizes["w"], sizes["l"])


def device_lines(plan):
    """Kit device lines of a plan of (name, net, net, farads), names unique."""
    names = [name for name, _, _, _ in plan]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise LoadError(f"device names used twice: {', '.join(repeated)}")
    return [wire_load(*row) if row[0].startswith("c") else kit_device(*row) for row in plan]


def grounded_plan(prefix, grounded, dropped):
    """One device to vss for each net, loads under SMALLEST_LOAD dropped."""
    plan = []
    for net, farads in sorted(grounded.items()):
        if farads < SMALLEST_LOAD:
            dropped[net] = dropped.get(net, 0.0) + farads
            continue
        plan.append((f"{prefix}{net}", net, "vss", farads))
    return plan


# replica loads

def replica_loads(found, nets):
    """A's capacitors on the replica's nets, keyed by the two replica nets.

    A capacitor between two nets of A's ring stays a coupling between the
    replica's copies, and one to vdd stays on vdd. One to any other net goes
    to vss, because those nets (the selects, the restart and B's ring) hold
    still while the replica runs.
    """
    loads = {}
    for first, second, value in found:
        ends = []
        for net, other in ((first, second), (second, first)):
            name = replica_net(net)
            if name in nets and name not in SUPPLIES:
                partner = replica_net(other)
                if partner not in nets:
                    partner = "vdd" if other == "vdd" else "vss"
                ends.append(tuple(sorted((name, partner))))
        for key in set(ends):
            loads[key] = loads.get(key, 0.0) + value
    return loads


def replica_plan(loads, dropped):
    """The replica's own wire loads, one capacitor for each net pair.

    The replica stands for A drawn again, so A's extracted wiring is its own
    wiring, written as wire loads like any cell's, couplings kept. Kit
    devices in their place moved the replica against A with supply and
    temperature (design notes), so only the copies' loads are kit devices.
    """
    plan = []
    for (first, second), value in sorted(loads.items()):
        if value < SMALLEST_LOAD:
            for net in (first, second):
                if net not in SUPPLIES:
                    dropped[net] = dropped.get(net, 0.0) + value
            continue
        plan.append((f"cw_{first}_{second}", first, second, value))
    return plan


def replica_net(net):
    """The replica's name for a net of oscillator A."""
    if net == "clk_a":
        return "clk_rep"
    if re.search(r"_a(_|$)", net):
        return re.sub(r"_a(_|$)", r"_r\1", net, count=1)
    return None


def cell_nets(text):
    """Nets of a cell's device lines and subcircuit ports."""
    nets = set()
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            nets.update(words[2:])
        elif words[0][0] in "xX":
            nets.update(word for word in words[1:] if "=" not in word and not word.startswith("sky130_"))
    return nets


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


# A's devices that the replica leaves out: its gate is tied open, so nothing restarts it
NOT_COPIED = {"xr2_a_p", "xr2_a_n"}


def uncopied(text, devices):
    """A's devices with no replica line of their own, so a trim bit or a stage the replica lacks fails."""
    copied = {pair_name(line.split()[0]) for line in text.splitlines() if line.split() and line.split()[0][0] in "xX"}
    own = {name for name in devices if re.search(r"_a(_|$)", name)}
    return sorted(own - NOT_COPIED - copied)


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


# copy loads

def net_totals(found):
    """Every net's total extracted capacitance, to any other net."""
    totals = {}
    for first, second, value in found:
        for net in {first, second}:
            totals[net] = totals.get(net, 0.0) + value
    return totals


def copy_plans(found, copies, dropped):
    """Kit devices to vss for every copy cell, from its rows of the table."""
    totals = net_totals(found)
    grounded = {}
    for cell, net, pair_net, scale in copies:
        if pair_net not in totals:
            raise LoadError(f"{cell}: pair net {pair_net} has no capacitance in the extraction")
        loads = grounded.setdefault(cell, {})
        if net in loads:
            raise LoadError(f"{cell}: net {net} has two rows")
        loads[net] = scale * totals[pair_net]
    return {cell: grounded_plan("xcopy_", loads, dropped.setdefault(cell, {})) for cell, loads in grounded.items()}


# blocks

def split_block(text, begin, end, path):
    """Lines before, inside and after a cell's marker block."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == begin]
    stops = [index for index, line in enumerate(lines) if line.strip() == end]
    if len(starts) != 1 or len(stops) != 1 or stops[0] < starts[0]:
        raise LoadError(f"{path}: needs exactly one block from '{begin}' to '{end}'")
    return lines[:starts[0]], lines[starts[0] + 1:stops[0]], lines[stops[0] + 1:]


def block_text(text, begin, end, path, devices, source):
    head, _, tail = split_block(text, begin, end, path)
    comment = f"* Written by layout/replica_match.py from the pair's extraction ({source})."
    lines = head + [begin, comment] + devices + [end] + tail
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def block_loads(lines, path):
    """Devices of a block and the farads on each net pair, every line read.

    Only the replica's block may hold wire loads.
    """
    names, loads = [], {}
    for line in lines:
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        try:
            name, key, farads = block_line_load(line, Path(path).name == REPLICA)
        except LoadError as error:
            raise LoadError(f"{path}: {error}") from error
        names.append(name)
        loads[key] = loads.get(key, 0.0) + farads
    return names, loads


# regenerate

class Plan:
    """New text of the replica and of every copy cell, and what was dropped.

    A cell that cannot be planned (no block, a net it lacks) is kept with its
    error, so that a check names every such cell and a write writes none.
    """

    def __init__(self, netlist, cells, devices, copies=None, source=EXTRACT):
        found = capacitors(netlist)
        self.cells, self.source = Path(cells), source
        self.texts, self.blocks, self.errors, self.dropped, self.loads = {}, {}, [], {}, {}

        # size the replica as A's fingers and load it
        path = self.cells / REPLICA
        try:
            text = read_cell(path)
            missing = uncopied(text, devices)
            if missing:
                raise LoadError(f"{path}: no replica copy of A's {', '.join(missing)}")
            text = drawn_sizes(text, devices, extracted_devices(netlist))
            head, _, tail = split_block(text, BEGIN, END, path)
            self.loads = replica_loads(found, cell_nets("\n".join(head + tail)))
            plan = replica_plan(self.loads, self.dropped.setdefault(REPLICA, {}))
            self.add(path, text, BEGIN, END, plan)
        except LoadError as error:
            self.errors.append(str(error))

        # load the copies
        for cell, plan in copy_plans(found, COPIES if copies is None else copies, self.dropped).items():
            path = self.cells / cell
            try:
                text = read_cell(path)
                head, _, tail = split_block(text, COPY_BEGIN, COPY_END, path)
                missing = {net for _, net, _, _ in plan} - cell_nets("\n".join(head + tail))
                if missing:
                    raise LoadError(f"{path}: no net {', '.join(sorted(missing))} outside the block")
                self.add(path, text, COPY_BEGIN, COPY_END, plan)
            except LoadError as error:
                self.errors.append(str(error))

    def add(self, path, text, begin, end, plan):
        devices = device_lines(plan)
        self.texts[path] = block_text(text, begin, end, path, devices, self.source)
        self.blocks[path] = (begin, end, devices)

    def write(self):
        if self.errors:
            raise LoadError("nothing written: " + "; ".join(self.errors))
        for path, text in self.texts.items():
            path.write_text(text)
            print(f"written {path}")

    def report(self):
        """Replica nets, extracted against the wire loads written, and what was dropped."""
        path = self.cells / REPLICA
        if path in self.blocks:
            _, wires = block_loads(self.blocks[path][2], path)
            nets = sorted({net for key in self.loads for net in key if net not in SUPPLIES})
            print(f"{'replica net':<14}{'extracted fF':>14}{'wire fF':>10}")
            for net in nets:
                extracted = sum(value for key, value in self.loads.items() if net in key)
                written = sum(value for key, value in wires.items() if net in key)
                print(f"{net:<14}{extracted / FF:>14.2f}{written / FF:>10.2f}")
        for path, (_, _, devices) in self.blocks.items():
            print(f"{path.name}: {len(devices)} devices")
        for cell, dropped in self.dropped.items():
            for net, farads in sorted(dropped.items()):
                print(f"{cell}: dropped {farads / FF:.3f} fF on {net}")
            print(f"{cell}: {len(dropped)} loads dropped, {sum(dropped.values()) / FF:.3f} fF")

    def check(self):
        """Failures of the committed cells against the plan."""
        failures = list(self.errors)
        for path, text in self.texts.items():
            begin, end, devices = self.blocks[path]
            try:
                committed = read_cell(path)
                failures += compare_blocks(path, committed, begin, end, devices)
                if path.name == REPLICA:
                    failures += compare_sizes(path, committed, text)
            except LoadError as error:
                failures.append(str(error))
        return failures


def read_cell(path):
    if not path.is_file():
        raise LoadError(f"missing cell {path}")
    return path.read_text()


def close(value, expected, relative, absolute):
    return abs(value - expected) <= max(relative * abs(expected), absolute)


def compare_blocks(path, text, begin, end, devices):
    """Committed block against the new devices, by capacitance on each net pair."""
    _, lines, _ = split_block(text, begin, end, path)
    names, loads = block_loads(lines, path)
    new_names, new_loads = block_loads(devices, path)
    failures = [f"{path}: missing device {name}" for name in sorted(set(new_names) - set(names))]
    failures += [f"{path}: extra device {name}" for name in sorted(set(names) - set(new_names))]
    failures += [f"{path}: device {name} written twice" for name in sorted(set(names)) if names.count(name) > 1]
    for key in sorted(set(loads) | set(new_loads)):
        where = " to ".join(key)
        if key not in loads:
            failures.append(f"{path}: missing load on {where}")
        elif key not in new_loads:
            failures.append(f"{path}: extra load on {where}")
        elif not close(loads[key], new_loads[key], 0.01, SMALLEST_LOAD):
            failures.append(f"{path}: {loads[key] / FF:.3f} fF on {where}, the extraction's devices give {new_loads[key] / FF:.3f} fF")
    return failures


def device_sizes(text, path):
    """Sizes of every device line outside the loads block, by name."""
    head, _, tail = split_block(text, BEGIN, END, path)
    sizes = {}
    for line in head + tail:
        words = line.split("$")[0].split()
        if not words or words[0][0] not in "xX":
            continue
        try:
            sizes[words[0]] = {key: float(value) for key, _, value in
                               (word.partition("=") for word in words if "=" in word)}
        except ValueError as error:
            raise LoadError(f"{path}: unreadable sizes in {words[0]}") from error
    return sizes


def compare_sizes(path, text, new_text):
    """Replica device sizes against A's drawn fingers, within 0.1 %."""
    sizes, new_sizes = device_sizes(text, path), device_sizes(new_text, path)
    failures = [f"{path}: missing device {name}" for name in sorted(set(new_sizes) - set(sizes))]
    failures += [f"{path}: extra device {name}" for name in sorted(set(sizes) - set(new_sizes))]
    for name in sorted(set(sizes) & set(new_sizes)):
        for key in sorted(set(sizes[name]) | set(new_sizes[name])):
            value, expected = sizes[name].get(key), new_sizes[name].get(key)
            if value is None or expected is None or not close(value, expected, 0.001, 1e-9):
                failures.append(f"{path}: {name} has {key}={value}, A's fingers give {expected}")
    return failures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="extracted gated_osc_pair netlist")
    parser.add_argument("--cells", default=str(CELLS), help="folder of the cells to write or check")
    parser.add_argument("--source", default=EXTRACT, help="the command that made the netlist, for the comment")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--write", action="store_true", help="rewrite the replica's and the copies' loads")
    mode.add_argument("--check", action="store_true", help="compare the committed loads with the extraction")
    args = parser.parse_args()

    try:
        _, devices = gated_osc_pair.folded(gated_osc_pair.SCHEMATIC)
        plan = Plan(args.netlist, args.cells, devices, source=args.source)
        plan.report()
        if args.write:
            plan.write()
        failures = plan.check() if args.check else plan.errors
    except (LoadError, ValueError, OSError) as error:
        sys.exit(f"FAIL {error}")
    for failure in failures:
        print(f"FAIL {failure}")
    if failures:
        sys.exit(f"{len(failures)} failures")
    if args.check:
        print("committed loads match the extraction")


if __name__ == "__main__":
    main()
