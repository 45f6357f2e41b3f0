#!/usr/bin/env python3
"""gated_osc_pair layout"""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.oscillator import TRIM_BITS  # noqa: E402

SCHEMATIC = ROOT / "cells" / "gated_osc_pair.spice"
CELL = "gated_osc_pair"
GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "met4_label": (71, 5), "met4_pin": (71, 16), "boundary": (235, 4),
}

MODELS = {
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__nfet_01v8_lvt": "nlvt",
    "sky130_fd_pr__pfet_01v8": "p",
}

# Tallest finger in each pair of rows, for devices on a static gate. Every
# drawn finger is one device in every bench that simulates the extraction, so
# the bias frame folds its long mirrors into few wide fingers.
FINGER = {"bias": 100.0, "ring": 60.0}
# A spine beside a bias line's spine couples every step of its net onto the
# line (12 fF from a trim bit onto vbn_a kicked it 0.8 mV), so the bias
# lines keep QUIET_GAP from the spines of every other net.
BIAS_LINES = re.compile(r"^(vbn|vbp|pref|ic)_[ab]$")
STATIC_GATES = re.compile(r"^(vdd|vss|(vbn|vbp|pref|ic|dn|dp)_[ab]|holdb?_[ab]|halfb?|freezeb?|track"
                          r"|trim_[ab]\d|tb\d_[ab]|g[np]\d(on|off)_[ab])$")

# Gate delay of a fast finger, from the distributed line: R C / 2 contacted
# at one end, R C / 8 at both ends. Poly is 48.2 ohm/sq (the kit's Magic
# extraction rules). The gate has 8.33 fF/um2 (toxe 4.148 nm) and cgso and
# cgdo of 0.245 fF/um each (the kit's nfet_01v8 model), 1.74 fF/um at
# l = 0.15. Fast fingers over 4.2 um get a second strap.
POLY_SHEET = 48.2
OXIDE_CAP = 8.33e-15
OVERLAP_CAP = 2 * 0.245e-15
GATE_DELAY_LIMIT = 5e-12
ONE_END_FINGER = 4.2
FAST_FINGER = 8.4

# Ring stages whose drain is a ring node are drawn as two fingers about one
# shared drain, which halves the drain's junction.
SHARED_DRAIN = {f"x{stage}_a_{side}" for stage in ("s1a", "s1b", "s2a", "s2b", "end") for side in ("p", "n")}


def stage(prefix, parts):
    return [f"x{prefix}_{part}" for part in parts]


def switch_drive(bit):
    """The cross-coupled gates that drive one trim bit's switches, each gate's nmos and pmos side by side."""
    return [f"x{gate}{bit}{which}_a_{part}" for gate in ("gp", "gn") for which in ("on", "off")
            for part in ("n1", "n2", "p1", "p2")]


# Floorplan of oscillator A's half in groups, from the axis outward. Each
# group's NMOS go in the lower row and its PMOS in the upper row of the pair,
# both starting at the same x. B is the mirror image of A about the axis.
# The ring rows hold the fast core: the idle logic, the input inverter, the
# selects and the tracking path next to the shared logic on the axis, then
# the ring folded back on itself from gate stage one (g1, s1a, end, s1b,
# s2b, g2, s2a), so that each ring node spans at most two groups and run and
# stop reach g2 one group sooner than in the other such fold. The tracking
# path beside A's gate stage one is the one that restarts A, so r_a stays
# short and g1_b crosses the axis instead, because g1_b has a strong driver
# and r_a a starved one. The bias rows hold the frame.
GATE_STAGE = ("ap", "onp0", "rp", "offp0", "onn0", "an", "offn0", "rn")
HALF = {
    "bias": ([["xind_a", "xpsrc_a", "xpref_a"],
              ["xpmain_a", "xpmains_a", "xnmain_a", "xnmains_a"],
              ["xnbd_a", "xpbd_a", "xndd_a", "xpdd_a"]]
             + [[f"xtp{bit}_a", f"xtp{bit}on_a", f"xtp{bit}off_a", f"xtn{bit}_a", f"xtn{bit}on_a", f"xtn{bit}off_a",
                 *switch_drive(bit), f"xtb{bit}_a_n", f"xtb{bit}_a_p"] for bit in range(TRIM_BITS)]
             + [["xdcn_a", "xdcr_a", "xdcp_a"]]),
    "ring": [["xhba_n", "xhba_p"] + stage("ida", ("p1", "p2", "n1", "n2", "i_n", "i_p")),
             ["xdin_n", "xdin_p"],
             stage("sna", ("p1", "p2", "p3", "n1", "n2", "n3")) + stage("sra", ("p1", "p2", "p3", "n1", "n2", "n3")),
             stage("tra", ("ps", "pa", "pe", "na", "ne", "ns")),
             stage("g1_a", GATE_STAGE) + ["xr2_a_p", "xr2_a_n"],
             stage("s1a_a", ("ps", "p", "n", "ns")),
             ["xend_a_p", "xend_a_n", "xs2ld_a_p", "xs2ld_a_n"],
             stage("s1b_a", ("ps", "p", "n", "ns")),
             stage("s2b_a", ("ps", "p", "n", "ns")),
             ["xg2ld_a_p", "xg2ld_a_n"] + stage("g2_a", GATE_STAGE),
             stage("s2a_a", ("ps", "p", "n", "ns")),
             stage("tap_a", GATE_STAGE) + ["xcb_a_p", "xcb_a_n"]],
}
CENTER = (["xhfb_n", "xhfb_p"]
          + stage("tk", ("p1", "p2", "p3", "p4", "p5", "p6", "n1", "n2", "n3", "n4", "n5", "n6"))
          + stage("fl", ("tn", "tp", "i_n", "i_p", "kp", "kpe", "kne", "kn"))
          + stage("sx", ("p1", "p2", "p3", "p4", "n1", "n2", "n3", "n4"))
          + stage("fz", ("p1", "p2", "p3", "n1", "n2", "n3", "i_n", "i_p"))
          + ["xfrb_n", "xfrb_p"])

# Drawing rules in um, from the kit's rules.
LICON = 0.17
LICON_GATE = 0.055
COLUMN_HALF = 0.145           # licon plus 0.06 of diffusion each side
TAP_HALF = 0.205              # licon plus 0.12 of tap each side
CHUNK = 12.0                  # widest diffusion island
TAP_REACH = 13.0              # farthest diffusion from its row's last tap
STUB_PITCH = 0.43             # met2 stubs 0.28 wide, 0.15 apart
STRAP_LOW = 0.2               # poly strap beyond the diffusion
STRAP_HIGH = 0.53
TRACK_WIDTH = 0.34
TRACK_PITCH = 0.7
SPINE_WIDTH = 0.34
SPINE_PITCH = 0.7
QUIET_GAP = 5.0               # between a bias line's spine and any other net's
SHORT_COLUMN = 9.0            # tallest finger contacted in li alone
CHANNEL_FLOOR = 0.9           # first track beyond the diffusion edge
ROW_GAP = 1.5                 # between a channel and the next pair of rows
AXIS_GAP = 2.0                # between the shared logic and each half
PIECE_GAP = 5.0               # pins further apart get pieces of their own
PIECE_GROWTH = 1.0            # more room for a piece whose bridge found none
PIECE_MARGIN = 0.5            # room for a piece's bridge beyond its pins


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# ---------------------------------------------------------------- netlist

@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float
    fingers: int = 1

    @property
    def finger_width(self):
        return snap(self.width / self.fingers)

    @property
    def fast(self):
        return not STATIC_GATES.match(self.gate)

    @property
    def both_ends(self):
        return self.fast and self.finger_width > ONE_END_FINGER


def read_schematic(path):
    """Devices and ports of the subcircuit, with m folded into the width."""
    text = path.read_text().replace("\n+", " ")
    ports, devices = None, []
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0] == ".subckt":
            ports = words[2:]
        elif words[0][0] in "xX":
            model = words[5]
            if model not in MODELS:
                raise SystemExit(f"{words[0]}: unknown model {model}")
            values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            count = int(values.get("m", 1))
            if int(values.get("mult", count)) != count:
                raise SystemExit(f"{words[0]}: m and mult differ")
            devices.append(Device(words[0], MODELS[model], words[1], words[2], words[3], words[4],
                                  float(values["w"]) * count, float(values["l"])))
        elif words[0][0] in "cCrR":
            raise SystemExit(f"{words[0]}: the drawn block carries no wire loads or ideal elements")
    if ports is None:
        raise SystemExit(f"{path}: no .subckt line")
    return ports, {device.name: device for device in devices}


MIRROR_PREFIX = {"sna": "snb", "sra": "srb", "ida": "idb", "trb": "tra", "din": "dbin", "hba": "hbb"}
MIRROR_NET = {"d_in": "db_in", "held": "heldb", "d": "db"}


def mirror_name(name):
    """The name of B's copy of an A object, and the other way round."""
    if "@" in name:
        net, centre = name.split("@")
        return f"{mirror_name(net)}@{-float(centre) + 0.0:.3f}"
    for table in (MIRROR_NET,):
        for a, b in table.items():
            if name == a:
                return b
            if name == b:
                return a
    prefix = "x" if name.startswith("x") else ""
    body = name[len(prefix):]
    for a, b in MIRROR_PREFIX.items():
        if body.startswith(a + "_"):
            return prefix + b + body[len(a):]
        if body.startswith(b + "_"):
            return prefix + a + body[len(b):]
    return re.sub(r"_([ab])(?=$|_|\d)", lambda match: "_b" if match.group(1) == "a" else "_a", name)


def check_mirror(devices, names):
    """Every A device has a B copy on the mirrored nets."""
    for name in names:
        a, b = devices[name], devices.get(mirror_name(name))
        if b is None:
            raise SystemExit(f"{name}: no mirror device {mirror_name(name)}")
        for pin in ("drain", "gate", "source", "body"):
            if mirror_name(getattr(a, pin)) != getattr(b, pin) or a.kind != b.kind \
                    or a.width != b.width or a.length != b.length:
                raise SystemExit(f"{name} and {b.name} are not mirror images ({pin})")


# ---------------------------------------------------------------- geometry

class Drawing:
    def __init__(self):
        self.shapes = []          # (layer, x0, y0, x1, y1)
        self.labels = []          # (text, x, y)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID or y1 - y0 < GRID:
            raise ValueError(f"empty {layer} box at {x0}, {y0}")
        self.shapes.append((layer, x0, y0, x1, y1))

    def cut_column(self, layer, x, y0, y1, size, space, enclosure):
        """Cuts of one size centred in a column, kept enclosure inside its ends."""
        room = y1 - y0 - 2 * enclosure
        count = max(1, int(math.floor((room - size) / (size + space) + 1e-6)) + 1)
        span = size + (count - 1) * (size + space)
        start = snap((y0 + y1 - span) / 2)
        for index in range(count):
            bottom = start + round(index * (size + space), 4)
            self.box(layer, x - size / 2, bottom, x + size / 2, bottom + size)
        return start, start + span

    def moved(self, dx=0.0, dy=0.0, flip_x=False, flip_y=False):
        """A copy mirrored about x = 0 and y = 0 as asked, then moved."""
        copy = Drawing()
        for layer, x0, y0, x1, y1 in self.shapes:
            if flip_x:
                x0, x1 = -x1, -x0
            if flip_y:
                y0, y1 = -y1, -y0
            copy.shapes.append((layer, snap(x0 + dx), snap(y0 + dy), snap(x1 + dx), snap(y1 + dy)))
        return copy


@dataclass
class Pin:
    net: str
    x: float
    y: float          # where the met2 stub leaves the device
    piece: str = ""   # the track it lands on, when not the net's own

    @property
    def track(self):
        return self.piece or self.net


def contact_column(drawing, x, bottom, top, short=False):
    """Licons on diffusion or tap, li, mcons and met1 up to one via1; returns the stub start.

    A short column keeps to li with one mcon at its end, as a logic cell
    does, because a met1 strap beside the gate adds more capacitance than
    its resistance saves there.
    """
    licon_low, licon_high = drawing.cut_column("licon", x, bottom, top, LICON, 0.17, 0.06)
    li_low, li_high = licon_low - 0.08, licon_high + 0.08
    drawing.box("li", x - 0.085, li_low, x + 0.085, li_high)
    if short:
        mcon_low, mcon_high = li_high - 0.17, li_high
        drawing.box("mcon", x - 0.085, mcon_low, x + 0.085, mcon_high)
        drawing.box("met1", x - 0.13, mcon_low - 0.075, x + 0.13, mcon_high + 0.075)
        drawing.box("via1", x - 0.075, mcon_low + 0.01, x + 0.075, mcon_low + 0.16)
        return mcon_low + 0.01 - 0.085
    mcon_low, mcon_high = drawing.cut_column("mcon", x, li_low, li_high, 0.17, 0.19, 0.0)
    metal_low = mcon_low - 0.06
    metal_high = max(mcon_high + 0.06, metal_low + 0.32)
    drawing.box("met1", x - 0.13, metal_low, x + 0.13, metal_high)
    via_top = metal_high - 0.085
    drawing.box("via1", x - 0.075, via_top - 0.15, x + 0.075, via_top)
    return via_top - 0.15 - 0.085


def draw_tap(drawing, net, x, bottom, top, layer, implant):
    drawing.box(layer, x - TAP_HALF, bottom, x + TAP_HALF, top)
    drawing.box(implant, x - TAP_HALF - 0.125, bottom - 0.125, x + TAP_HALF + 0.125, top + 0.125)
    return Pin(net, x, contact_column(drawing, x, bottom, top))


def draw_island(drawing, device, fingers, gate_x, bridge):
    """Fingers of a device beside its gate stub at gate_x, diffusion top at 0.

    bridge is the left end of the implant and threshold layers, which join
    those of the island before.
    """
    n_type = device.kind in ("n", "nlvt")
    implant = "nsdm" if n_type else "psdm"
    width, length = device.finger_width, device.length
    bottom, top = -width, 0.0
    pitch = LICON + 2 * LICON_GATE + length
    pins = []

    # columns and gates
    columns = [gate_x + STUB_PITCH + index * pitch for index in range(fingers + 1)]
    diff_left, diff_right = columns[0] - COLUMN_HALF, columns[-1] + COLUMN_HALF
    drawing.box("diff", diff_left, bottom, diff_right, top)
    drawing.box(implant, min(bridge, diff_left - 0.125), bottom - 0.125, diff_right + 0.125, top + 0.125)
    if device.kind == "nlvt":
        drawing.box("lvtn", min(bridge, diff_left - 0.18), bottom - 0.18, diff_right + 0.18, top + 0.18)
    for index, x in enumerate(columns):
        net = device.source if index % 2 == 0 else device.drain
        pins.append(Pin(net, x, contact_column(drawing, x, bottom, top, width <= SHORT_COLUMN)))

    # gate strap, poly contacts and the gate stub's landing
    centres = []
    for x in columns[:-1]:
        poly_left = x + COLUMN_HALF - 0.06 + LICON_GATE
        drawing.box("poly", poly_left, bottom - 0.13, poly_left + length, top + STRAP_HIGH)
        centres.append(poly_left + length / 2)
    licon_low, licon_high = top + STRAP_LOW + 0.08, top + STRAP_LOW + 0.25
    for x in centres:
        drawing.box("licon", x - 0.085, licon_low, x + 0.085, licon_high)
    strap_left = min(centres[0] - 0.165, columns[0] + COLUMN_HALF - 0.06 + LICON_GATE)
    strap_right = max(centres[-1] + 0.165, columns[-1] - COLUMN_HALF + 0.06 - LICON_GATE)
    drawing.box("poly", strap_left, top + STRAP_LOW, strap_right, top + STRAP_HIGH)
    drawing.box("npc", centres[0] - 0.185, licon_low - 0.1, centres[-1] + 0.185, licon_high + 0.1)
    drawing.box("li", gate_x - 0.085, licon_low, centres[-1] + 0.165, licon_high)
    drawing.box("mcon", gate_x - 0.085, licon_low, gate_x + 0.085, licon_high)
    middle = (licon_low + licon_high) / 2
    drawing.box("met1", gate_x - 0.13, middle - 0.16, gate_x + 0.13, middle + 0.16)
    drawing.box("via1", gate_x - 0.075, middle - 0.075, gate_x + 0.075, middle + 0.075)
    pins.append(Pin(device.gate, gate_x, middle - 0.075 - 0.085))

    # second strap below a fast finger, joined to the first in met1
    if device.both_ends:
        low, high = bottom - STRAP_LOW - 0.25, bottom - STRAP_LOW - 0.08
        for x in centres:
            drawing.box("poly", x - length / 2, bottom - STRAP_HIGH, x + length / 2, bottom)
            drawing.box("licon", x - 0.085, low, x + 0.085, high)
        drawing.box("poly", strap_left, bottom - STRAP_HIGH, strap_right, bottom - STRAP_LOW)
        drawing.box("npc", centres[0] - 0.185, low - 0.1, centres[-1] + 0.185, high + 0.1)
        drawing.box("li", gate_x - 0.085, low, centres[-1] + 0.165, high)
        drawing.box("mcon", gate_x - 0.085, low, gate_x + 0.085, high)
        drawing.box("met1", gate_x - 0.13, low - 0.06, gate_x + 0.13, middle + 0.16)
    return pins, diff_right


def draw_stack(drawing, first, second, middle, gate_x, bridge):
    """Two devices in series on one diffusion with no contact between their gates.

    The first gate is reached from the stub at gate_x on the left, the second
    from a stub beyond the diffusion on the right.
    """
    n_type = first.kind in ("n", "nlvt")
    implant = "nsdm" if n_type else "psdm"
    width, length = first.finger_width, first.length
    bottom, top = -width, 0.0
    outer = [first.drain if first.source == middle else first.source,
             second.drain if second.source == middle else second.source]
    pins = []

    # diffusion, the two gates and the outer contacts
    left = gate_x + STUB_PITCH
    gate_one = left + COLUMN_HALF - 0.06 + LICON_GATE
    gate_two = gate_one + length + 0.21
    right = gate_two + length + LICON_GATE + LICON / 2
    diff_left, diff_right = left - COLUMN_HALF, right + COLUMN_HALF
    far_x = right + STUB_PITCH
    drawing.box("diff", diff_left, bottom, diff_right, top)
    drawing.box(implant, min(bridge, diff_left - 0.125), bottom - 0.125, far_x + COLUMN_HALF, top + 0.125)
    if first.kind == "nlvt":
        drawing.box("lvtn", min(bridge, diff_left - 0.18), bottom - 0.18, far_x + COLUMN_HALF, top + 0.18)
    for net, x in zip(outer, (left, right)):
        pins.append(Pin(net, x, contact_column(drawing, x, bottom, top, width <= SHORT_COLUMN)))

    # each gate up to its own strap, contact above its outer column
    licon_low, licon_high = top + STRAP_LOW + 0.08, top + STRAP_LOW + 0.25
    middle_y = (licon_low + licon_high) / 2
    for poly_left, column, stub in ((gate_one, left, gate_x), (gate_two, right, far_x)):
        drawing.box("poly", poly_left, bottom - 0.13, poly_left + length, top + STRAP_HIGH)
        strap = (column - 0.165, poly_left + length) if column < poly_left else (poly_left, column + 0.165)
        drawing.box("poly", strap[0], top + STRAP_LOW, strap[1], top + STRAP_HIGH)
        drawing.box("licon", column - 0.085, licon_low, column + 0.085, licon_high)
        li = (stub - 0.085, column + 0.165) if stub < column else (column - 0.165, stub + 0.085)
        drawing.box("li", li[0], licon_low, li[1], licon_high)
        drawing.box("mcon", stub - 0.085, licon_low, stub + 0.085, licon_high)
        drawing.box("met1", stub - 0.13, middle_y - 0.16, stub + 0.13, middle_y + 0.16)
        drawing.box("via1", stub - 0.075, middle_y - 0.075, stub + 0.075, middle_y + 0.075)
    drawing.box("npc", left - 0.185, licon_low - 0.1, right + 0.185, licon_high + 0.1)
    pins.append(Pin(first.gate, gate_x, middle_y - 0.075 - 0.085))
    pins.append(Pin(second.gate, far_x, middle_y - 0.075 - 0.085))
    return pins, far_x + COLUMN_HALF


@dataclass
class Stack:
    first: Device
    second: Device
    middle: str

    @property
    def kind(self):
        return self.first.kind

    @property
    def finger_width(self):
        return self.first.finger_width

    @property
    def body(self):
        return self.first.body

    @property
    def length(self):
        return self.first.length

    @property
    def fingers(self):
        return 1


def find_stacks(devices, names, ports):
    """Pairs of single-finger devices of one kind and size in series on a net that nothing else touches."""
    names = set(names)
    touches = {}
    for device in devices.values():
        for pin in ("drain", "source", "gate", "body"):
            touches.setdefault(getattr(device, pin), []).append((device.name, pin))
    stacks = {}
    for net, ends in touches.items():
        if net in ports or len(ends) != 2 or any(pin not in ("drain", "source") for _, pin in ends):
            continue
        first, second = (devices[name] for name, _ in ends)
        if (first.name in names and second.name in names and first.name != second.name
                and first.kind == second.kind and first.width == second.width and first.length == second.length
                and first.fingers == second.fingers == 1 and not first.both_ends
                and first.name not in stacks and second.name not in stacks):
            stacks[first.name] = Stack(first, second, net)
            stacks[second.name] = None
    return stacks


def fold(device, tallest, least=1):
    """Fewest fingers under tallest, with the total width on grid within 0.5 %."""
    fingers = max(least, math.ceil(device.width / tallest - 1e-9))
    while abs(snap(device.width / fingers) * fingers - device.width) > 0.005 * device.width:
        fingers += 1
    device.fingers = fingers


def islands(device):
    """Finger counts of the device's diffusion islands, none wider than CHUNK."""
    pitch = LICON + 2 * LICON_GATE + device.length
    most = max(1, int(CHUNK // pitch))
    count = math.ceil(device.fingers / most)
    share, extra = divmod(device.fingers, count)
    return [share + (1 if index < extra else 0) for index in range(count)]


# ---------------------------------------------------------------- rows

class Row:
    """One row of one device type, diffusion tops at 0, filled from x = 0 to the right."""

    def __init__(self, n_type, height):
        self.n_type = n_type
        self.height = height
        self.drawing = Drawing()
        self.pins = []
        self.right = None         # last diffusion edge
        self.tap = None           # last tap centre

    def add(self, device, start=0.0):
        tap_layer = "tap"
        tap_implant = "psdm" if self.n_type else "nsdm"
        body = device.body
        for fingers in ([1] if isinstance(device, Stack) else islands(device)):
            pitch = LICON + 2 * LICON_GATE + device.length
            span = 2 * STUB_PITCH + fingers * pitch + COLUMN_HALF + (STUB_PITCH + pitch if isinstance(device, Stack) else 0)
            if self.right is None:
                gate_x = max(start, 0.0) + TAP_HALF + STUB_PITCH
                needs_tap = True
            else:
                gate_x = max(start + TAP_HALF + STUB_PITCH, self.right + COLUMN_HALF + 0.14)
                needs_tap = gate_x + span - self.tap > TAP_REACH
                if needs_tap:
                    gate_x = max(gate_x, self.right + 0.27 + 2 * TAP_HALF + STUB_PITCH - 0.06)
            bridge = gate_x + STUB_PITCH - COLUMN_HALF - 0.125
            if needs_tap:
                tap_x = gate_x - STUB_PITCH
                self.pins.append(draw_tap(self.drawing, body, tap_x, -self.height, 0.0, tap_layer, tap_implant))
                self.tap = tap_x
            elif self.right is not None:
                bridge = self.right - 0.01
            if isinstance(device, Stack):
                pins, self.right = draw_stack(self.drawing, device.first, device.second, device.middle,
                                              gate_x, bridge)
            else:
                pins, self.right = draw_island(self.drawing, device, fingers, gate_x, bridge)
            self.pins += pins

    def well(self):
        if not self.n_type and self.right is not None:
            xs = [shape[1] for shape in self.drawing.shapes] + [shape[3] for shape in self.drawing.shapes]
            self.drawing.box("nwell", min(xs) - 0.2, -self.height - 0.18, self.right + 0.18, 0.53)


def place_pair(devices, groups, stacks, start=0.0, wells=True):
    """Groups side by side, NMOS in the lower row and PMOS in the upper, each group starting level."""
    members = [name for group in groups for name in group]
    height = {kind: max([devices[name].finger_width for name in members if (devices[name].kind != "p") == kind]
                        + [1.0]) for kind in (True, False)}
    rows = {kind: Row(kind, height[kind]) for kind in (True, False)}
    cursor = start
    for group in groups:
        for row in rows.values():
            if row.right is not None:
                cursor = max(cursor, row.right + 1.0)
        for name in group:
            device = stacks.get(name, devices[name])
            if device is not None:
                rows[device.kind != "p"].add(device, cursor)
    if wells:
        for row in rows.values():
            row.well()
    return rows[True], rows[False]


# ---------------------------------------------------------------- routing

@dataclass
class Channel:
    direction: int                                 # +1 above its row, -1 below
    pins: list
    start: float = 0.0
    tracks: dict = field(default_factory=dict)     # net -> (index, x0, x1), met3
    fast: dict = field(default_factory=dict)       # the same in met1, for fast nets

    def track_y(self, index):
        return self.start + self.direction * (TRACK_WIDTH / 2 + index * TRACK_PITCH)

    def pin_track(self, pin):
        return self.fast[pin.track] if pin.track in self.fast else self.tracks[pin.track]

    @property
    def depth(self):
        tracks = list(self.tracks.values()) + list(self.fast.values())
        return (1 + max((index for index, _, _ in tracks), default=0)) * TRACK_PITCH


def assign_tracks(channel, spans, outer=()):
    """Lowest free track for each net, B's copy on A's track where the two do not overlap.

    Nets in outer take tracks beyond all the others, next to the channel
    that their spines lead to, so the spines stay short.
    """
    used = []
    floor = {"inner": 0, "outer": 0}

    def free(index, x0, x1):
        return index >= len(used) or all(x1 + 0.4 < a or x0 - 0.4 > b for a, b in used[index])

    def take(net, index):
        while len(used) <= index:
            used.append([])
        used[index].append(spans[net])
        channel.tracks[net] = (index, *spans[net])

    def key(net):
        x0, x1 = spans[net]
        return (net in outer, net not in ("vdd", "vss"), -(x1 - x0), net)

    done = set()
    for net in sorted(spans, key=key):
        if net in done:
            continue
        if net in outer and not floor["outer"]:
            floor["outer"] = len(used)
        twin = mirror_name(net)
        pair = [net] + ([twin] if twin in spans and twin != net else [])
        apart = len(pair) == 2 and (spans[pair[0]][1] + 0.4 < spans[pair[1]][0]
                                    or spans[pair[1]][1] + 0.4 < spans[pair[0]][0])
        if apart:
            index = floor["outer"] if net in outer else 0
            while not (free(index, *spans[pair[0]]) and free(index, *spans[pair[1]])):
                index += 1
            for item in pair:
                take(item, index)
        else:
            # A and B take the inner track in turn, one channel each, so that
            # the pair stays matched, with a track between them, so that the
            # two rings do not pull each other
            first = None
            for item in (pair if channel.direction > 0 else pair[::-1]):
                index = floor["outer"] if net in outer else 0
                while not free(index, *spans[item]) or (first is not None and abs(index - first) < 2):
                    index += 1
                take(item, index)
                first = index
        done.update(pair)


def plan_spines(channels, ports, fast):
    """Met4 spines for nets in more than one channel and for ports, B's at the mirror of A's.

    Fast nets get none, because the two channels of the core are joined in met2.
    """
    where = {}
    for index, channel in enumerate(channels):
        for pin in channel.pins:
            where.setdefault(pin.net, {}).setdefault(index, []).append(pin.x)
    spines, taken = [], []

    def apart(net, other):
        quiet = {name for name in (net, other) if BIAS_LINES.match(name)}
        return QUIET_GAP if len(quiet) == 1 and not {net, other} & {"vdd", "vss"} else SPINE_PITCH

    def clear(net, x, low, high):
        return all(abs(x - spine) >= apart(net, other) or high < a or low > b for other, spine, a, b in taken)

    def claim(net, x, low, high):
        taken.append((net, x, low, high))
        spines.append((net, x, low, high))

    # supplies beyond both ends of every row
    edge = max(abs(pin.x) for channel in channels for pin in channel.pins) + 2.0
    for net, x in (("vss", -edge), ("vdd", -edge - SPINE_PITCH), ("vss", edge), ("vdd", edge + SPINE_PITCH)):
        claim(net, snap(x), 0, len(channels))

    for net in sorted(where):
        levels = sorted(where[net])
        if net in ("vdd", "vss") or net in fast or (len(levels) < 2 and net not in ports):
            continue
        twin = mirror_name(net)
        paired = twin != net and twin in where
        if paired and net > twin:
            continue
        low, high = levels[0], (len(channels) if net in ports else levels[-1])
        xs = sorted(x for level in levels for x in where[net][level])
        wanted = xs[len(xs) // 2]
        for step in range(40000):
            x = snap(wanted + (step + 1) // 2 * 0.05 * (1 if step % 2 else -1))
            if clear(net, x, low, high) and (not paired or (clear(twin, -x, low, high) and abs(2 * x) >= SPINE_PITCH)):
                break
        else:
            raise SystemExit(f"no room for a spine of {net}")
        claim(net, x, low, high)
        if paired:
            claim(twin, -x, low, high)
    return spines


def split_pieces(xs):
    """Pin positions in groups with no gap over PIECE_GAP."""
    groups = []
    for x in sorted(xs):
        if groups and x - groups[-1][-1] <= PIECE_GAP:
            groups[-1].append(x)
        else:
            groups.append([x])
    return groups


class NoBridge(Exception):
    def __init__(self, net, piece):
        super().__init__(f"no room for a bridge of {piece}")
        self.net = net
        self.piece = piece


def plan_pieces(lower, upper, fast, whole):
    """Long runs of the core's fast nets, and the pieces bridged to them.

    A fast net with pins in both channels of the core runs its full length
    in the channel where its pins spread furthest. The other channel holds
    only short pieces about its own pins, each bridged to the long run,
    because a second full-length track would double the wire's capacitance.
    Nets in whole run their full length in both channels, with one bridge.
    Returns the span of each long run.
    """
    where = ({}, {})
    for side, channel in enumerate((lower, upper)):
        for pin in channel.pins:
            if pin.net in fast:
                where[side].setdefault(pin.net, []).append(pin.x)
    runs = {}
    for net in set(where[0]) & set(where[1]):
        every = where[0][net] + where[1][net]
        if net in whole:
            runs[(0, net)] = runs[(1, net)] = (min(every), max(every))
            continue
        spread = [max(xs) - min(xs) for xs in (where[0][net], where[1][net])]
        other = 0 if spread[1] >= spread[0] else 1
        runs[(1 - other, net)] = (min(every), max(every))
        for group in split_pieces(where[other][net]):
            piece = f"{net}@{(group[0] + group[-1]) / 2 + 0.0:.3f}"
            for pin in (lower, upper)[other].pins:
                if pin.net == net and group[0] <= pin.x <= group[-1]:
                    pin.piece = piece
    return runs


def plan_tracks(channels, spines, fast, whole, grown):
    """Tracks in each channel, with the core's fast nets as long runs and pieces."""
    runs = plan_pieces(*channels[-2:], fast, whole)
    for index, channel in enumerate(channels):
        side = index - (len(channels) - 2)
        spans = {}
        for pin in channel.pins:
            x0, x1 = spans.get(pin.track, runs.get((side, pin.track), (pin.x, pin.x)))
            spans[pin.track] = (min(x0, pin.x), max(x1, pin.x))
        for net, x, low, high in spines:
            if net in spans and low <= index <= high:
                x0, x1 = spans[net]
                spans[net] = (min(x0, x), max(x1, x))
        spans = {net: (snap(min(x0 - 0.2, (x0 + x1) / 2 - 0.5)), snap(max(x1 + 0.2, (x0 + x1) / 2 + 0.5)))
                 for net, (x0, x1) in spans.items()}
        spans.update({net: (x0 - PIECE_MARGIN - grown.get(net, 0), x1 + PIECE_MARGIN + grown.get(net, 0))
                      for net, (x0, x1) in spans.items() if "@" in net})
        is_fast = {net for net in spans if net.split("@")[0] in fast}
        outer = {net for net, _, low, high in spines if low <= index <= high and net not in ("vdd", "vss")}
        assign_tracks(channel, {net: span for net, span in spans.items() if net not in is_fast}, outer)
        local = Channel(channel.direction, [])
        assign_tracks(local, {net: span for net, span in spans.items() if net in is_fast})
        channel.fast = local.tracks


def draw_channel(drawing, channel):
    for net, (track, x0, x1) in channel.tracks.items():
        y = channel.track_y(track)
        drawing.box("met3", x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2)
    for net, (track, x0, x1) in channel.fast.items():
        y = channel.track_y(track)
        drawing.box("met1", x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2)
    for pin in channel.pins:
        y = channel.track_y(channel.pin_track(pin)[0])
        drawing.box("met2", pin.x - 0.14, pin.y, pin.x + 0.14, y + channel.direction * 0.185)
        if pin.track in channel.fast:
            drawing.box("via1", pin.x - 0.075, y - 0.075, pin.x + 0.075, y + 0.075)
        else:
            drawing.box("via2", pin.x - 0.1, y - 0.1, pin.x + 0.1, y + 0.1)


def stub_range(channel, pin):
    y = channel.track_y(channel.pin_track(pin)[0]) + channel.direction * 0.185
    return min(pin.y, y), max(pin.y, y)


def draw_bridges(drawing, lower, upper):
    """Met2 joins from each piece of a fast net in one channel of the core to its long run in the other.

    A bridge prolongs one of the net's own stubs across the other channel
    where no stub of another net is in its way, or else stands alone. B's
    bridge is the mirror image of A's, because a bridge couples to the
    stubs beside it and the rings must stay matched.
    """
    stubs = [(pin.x, *stub_range(channel, pin), pin.net) for channel in (lower, upper) for pin in channel.pins]

    def extent(link):
        low, high = link
        x0 = max(lower.fast[low][1], upper.fast[high][1]) + 0.2
        x1 = min(lower.fast[low][2], upper.fast[high][2]) - 0.2
        return x0, x1, lower.track_y(lower.fast[low][0]), upper.track_y(upper.fast[high][0])

    def clear(link, x):
        net = link[0].split("@")[0]
        x0, x1, low, high = extent(link)
        return x0 - 1e-6 <= x <= x1 + 1e-6 and all((other == net and abs(stub_x - x) < 1e-6) or abs(x - stub_x) >= 0.42
                                     or stub_y1 + 0.14 <= low - 0.185 or stub_y0 - 0.14 >= high + 0.185
                                     for stub_x, stub_y0, stub_y1, other in stubs)

    def draw(link, x):
        _, _, low, high = extent(link)
        drawing.box("met2", x - 0.14, low - 0.185, x + 0.14, high + 0.185)
        for y in (low, high):
            drawing.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        stubs.append((x, low - 0.185, high + 0.185, link[0].split("@")[0]))

    whole = set(lower.fast) & set(upper.fast)
    links = sorted([(piece, piece.split("@")[0]) for piece in lower.fast if "@" in piece]
                   + [(piece.split("@")[0], piece) for piece in upper.fast if "@" in piece]
                   + [(net, net) for net in whole])
    done = set()
    for link in links:
        if link in done:
            continue
        net = link[0].split("@")[0]
        twin = tuple(mirror_name(name) for name in link)
        paired = twin != link and twin in links
        x0, x1, _, _ = extent(link)
        candidates = sorted({pin.x for channel in (lower, upper) for pin in channel.pins
                             if pin.net == net and x0 - 1e-6 <= pin.x <= x1 + 1e-6}, key=lambda x: abs(x - (x0 + x1) / 2))
        candidates += [snap(x0 + step * GRID * 10) for step in range(int((x1 - x0) / (GRID * 10)) + 1)]
        for x in candidates:
            if clear(link, x) and (not paired or (abs(2 * x) >= 0.42 and clear(twin, -x))):
                break
        else:
            raise NoBridge(net, link[0] if "@" in link[0] else link[1])
        draw(link, x)
        if paired:
            draw(twin, -x)
        done.update({link, twin})


def draw_spines(drawing, channels, spines, block_top, ports):
    for net, x, low, high in spines:
        ys = [channels[index].track_y(channels[index].tracks[net][0])
              for index in range(len(channels)) if low <= index <= high and net in channels[index].tracks]
        if not ys:
            raise SystemExit(f"spine of {net} meets no track")
        y_high = block_top if high == len(channels) else max(ys) + 0.165
        drawing.box("met4", x - SPINE_WIDTH / 2, min(ys) - 0.165, x + SPINE_WIDTH / 2, y_high)
        for y in ys:
            drawing.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        if high == len(channels) and net in ports and net not in {text for text, _, _ in drawing.labels}:
            drawing.box("met4_pin", x - SPINE_WIDTH / 2, block_top - 1.0, x + SPINE_WIDTH / 2, block_top)
            drawing.labels.append((net, x, block_top - 0.5))


# ---------------------------------------------------------------- block

def folded(schematic):
    """Ports and devices of the schematic, each with the fingers it is drawn with."""
    ports, devices = read_schematic(schematic)
    a_names = [name for groups in HALF.values() for group in groups for name in group]
    check_mirror(devices, a_names)
    missing = set(devices) - set(a_names) - {mirror_name(name) for name in a_names} - set(CENTER)
    if missing:
        raise SystemExit(f"devices with no place: {sorted(missing)}")

    # fold every device into the fingers of its rows, fast ones short
    for pair, groups in HALF.items():
        for name in (name for group in groups for name in group):
            tallest = FAST_FINGER if devices[name].fast else FINGER[pair]
            fold(devices[name], tallest, 2 if name in SHARED_DRAIN else 1)
            devices[mirror_name(name)].fingers = devices[name].fingers
    for name in CENTER:
        fold(devices[name], FAST_FINGER if devices[name].fast else FINGER["ring"])

    return ports, devices


def gate_delay(device):
    """Distributed RC delay of one finger's gate."""
    resistance = POLY_SHEET * device.finger_width / device.length
    capacitance = (OXIDE_CAP * device.length + OVERLAP_CAP) * device.finger_width
    return resistance * capacitance / (8 if device.both_ends else 2)


def worst_fast_finger(devices):
    fast = [device for device in devices.values() if device.fast]
    worst = max(fast, key=gate_delay)
    return worst, gate_delay(worst), len(fast)


def build(schematic):
    """The block, with pieces that find no room for a bridge grown, and a net whose pieces never do run whole."""
    ports, devices, rows = place_rows(schematic)
    whole, grown = set(), {}
    for _ in range(60):
        try:
            return (devices, *route_block(rows, set(ports), whole, grown))
        except NoBridge as error:
            if error.net in whole:
                raise SystemExit(str(error))
            if grown.get(error.piece, 0) < PIECE_GROWTH * 3:
                for piece in (error.piece, mirror_name(error.piece)):
                    grown[piece] = grown.get(piece, 0) + PIECE_GROWTH
                continue
            print(f"{CELL}: {error}, so {error.net} runs whole in both channels", flush=True)
            whole |= {error.net, mirror_name(error.net)}
    raise SystemExit(f"no room for bridges after 60 tries: {sorted(whole)}")


def place_rows(schematic):
    """Ports, devices and the rows of the block, each as (drawing, pins, height, n_type), bottom row first."""
    ports, devices = folded(schematic)

    # series pairs drawn on one diffusion
    stacks = {}
    for groups in list(HALF.values()) + [[CENTER]]:
        for group in groups:
            stacks.update(find_stacks(devices, group, set(ports)))

    # A to the left of the axis and B its mirror image, with the shared
    # logic on the axis in the ring rows
    center_n, center_p = place_pair(devices, [CENTER], stacks, wells=False)
    center_width = max(center_n.right, center_p.right)
    center = {True: center_n, False: center_p}
    rows = []
    for pair in ("bias", "ring"):
        in_core = pair == "ring"
        a_n, a_p = place_pair(devices, list(reversed(HALF[pair])), stacks, wells=not in_core)
        gap = center_width / 2 + AXIS_GAP if in_core else AXIS_GAP / 2
        dx = -gap - max(a_n.right, a_p.right)
        for a_row in (a_n, a_p):
            drawing = a_row.drawing.moved(dx)
            drawing.shapes += drawing.moved(flip_x=True).shapes
            pins = [Pin(pin.net, snap(pin.x + dx), pin.y) for pin in a_row.pins]
            pins += [Pin(mirror_name(pin.net), -pin.x, pin.y) for pin in pins]
            height = a_row.height
            if in_core:
                middle = center[a_row.n_type]
                drawing.shapes += middle.drawing.moved(-center_width / 2).shapes
                pins += [Pin(pin.net, snap(pin.x - center_width / 2), pin.y) for pin in middle.pins]
                height = max(height, middle.height)
                if not a_row.n_type:
                    edge = max(shape[3] for shape in drawing.shapes)
                    drawing.box("nwell", -edge - 0.2, -height - 0.18, edge + 0.2, 0.53)
            rows.append((drawing, pins, height, a_row.n_type))
    return ports, devices, rows


def route_block(rows, ports, whole, grown):
    """Drawing, spines and channels of the placed rows, routed with the given whole nets and grown pieces.

    The rows are only read, so that a routing sent back for a bridge can
    start again from the same placement.
    """
    # plan the routing in x, on pins of its own
    channels = [Channel(+1 if n_type else -1, [Pin(pin.net, pin.x, pin.y) for pin in pins])
                for _, pins, _, n_type in rows]
    core = channels[-2:]
    elsewhere = {pin.net for channel in channels[:-2] for pin in channel.pins}
    fast = {pin.net for channel in core for pin in channel.pins} - elsewhere - ports
    fast = {net for net in fast if not STATIC_GATES.match(net)}
    spines = plan_spines(channels, ports, fast)
    plan_tracks(channels, spines, fast, whole, grown)

    # stack each NMOS row, its channel, the PMOS row's channel and the PMOS row
    places = []
    cursor = 0.0
    for (_, _, height, n_type), channel in zip(rows, channels):
        if n_type:
            top = snap(cursor + ROW_GAP + height + 0.2)
            for pin in channel.pins:
                pin.y = snap(pin.y + top)
            channel.start = snap(top + CHANNEL_FLOOR)
            cursor = channel.start + channel.depth
            places.append((top, False))
        else:
            channel.start = snap(cursor + TRACK_PITCH + channel.depth)
            bottom = snap(channel.start + CHANNEL_FLOOR)
            for pin in channel.pins:
                pin.y = snap(bottom - pin.y)
            cursor = bottom + height + 0.2
            places.append((bottom, True))

    # bridges before the rows are moved, since a piece with no room sends the routing back
    bridges = Drawing()
    draw_bridges(bridges, *core)

    drawing = Drawing()
    for (row_drawing, _, _, _), channel, (dy, flip) in zip(rows, channels, places):
        drawing.shapes += row_drawing.moved(dy=dy, flip_y=flip).shapes
        draw_channel(drawing, channel)
    drawing.shapes += bridges.shapes
    block_top = snap(cursor + 2.0)
    draw_spines(drawing, channels, spines, block_top, ports)
    missing = ports - {text for text, _, _ in drawing.labels}
    if missing:
        raise SystemExit(f"ports with no label: {sorted(missing)}")
    return drawing, spines, channels


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--output", "--out", dest="out", default=str(ROOT / "build" / "gds" / f"{CELL}.gds"))
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    args = parser.parse_args()

    devices, drawing, spines, channels = build(Path(args.schematic))
    fingers = sum(device.fingers for device in devices.values())
    fast_fingers = sum(device.fingers for device in devices.values() if device.fast)
    print(f"{CELL}: {len(devices)} devices drawn as {fingers} fingers ({fast_fingers} fast, "
          f"{fingers - fast_fingers} static), {len(spines)} spines", flush=True)

    # check the gate delay of every fast finger
    worst, delay, count = worst_fast_finger(devices)
    print(f"{CELL}: worst gate delay {delay * 1e12:.2f} ps in {worst.name} "
          f"({worst.fingers} fingers of {worst.finger_width} um, contacted at "
          f"{'both ends, R C / 8' if worst.both_ends else 'one end, R C / 2'}) with poly {POLY_SHEET} ohm/sq "
          f"and gate {(OXIDE_CAP * worst.length + OVERLAP_CAP) * 1e15:.2f} fF/um, over {count} fast devices",
          flush=True)
    if delay > GATE_DELAY_LIMIT:
        raise SystemExit(f"{worst.name}: gate delay {delay * 1e12:.2f} ps over {GATE_DELAY_LIMIT * 1e12:.0f} ps")

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(CELL)
    for layer, x0, y0, x1, y1 in drawing.shapes:
        number, datatype = LAYERS[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    for text, x, y in drawing.labels:
        number, datatype = LAYERS["met4_label"]
        cell.add(gdstk.Label(text, (x, y), layer=number, texttype=datatype))
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{CELL}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {len(drawing.shapes)} shapes, written to {out}", flush=True)


if __name__ == "__main__":
    main()
