"""Channel ladder netlist generator"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from channel import rlgc  # noqa: E402

NETLIST = Path(__file__).with_name("channel.spice")

# Each section carries its own skin and Debye branches, and its L and C are
# split into LC cells of 10 ps, so the cutoff (about 1/(pi 10 ps)) sits far
# above 10 GHz without repeating the branches in every cell. Lumping the losses
# once a section leaves a notch at 1/(2 x 40 ps) = 12.5 GHz.
SECTION_DELAY = 40e-12
CELLS_PER_SECTION = 4
POLES_PER_DECADE = 1.0
SKIN_POLE_LOW = 1e6
SKIN_POLE_HIGH = 100e9
FIT_LOW = 100e3
FIT_HIGH = 40e9


@dataclass(frozen=True)
class Branches:
    """Rational form of a line: series R, L and R||L skin branches, shunt C and R-C Debye branches."""
    r_dc: float
    l: float
    skin: tuple      # (resistance, inductance) per unit length
    c: float
    debye: tuple     # (capacitance per unit length, corner angular frequency)


def _poles(low, high):
    count = int(round(math.log10(high / low) * POLES_PER_DECADE)) + 1
    return 2 * np.pi * np.logspace(math.log10(low), math.log10(high), count)


def _fit_points():
    return np.logspace(math.log10(FIT_LOW), math.log10(FIT_HIGH), 400)


def skin_branches(part, description):
    """Fit r_skin sqrt(2jf/fref) with parallel R-L branches in series."""
    f = _fit_points()
    s = 2j * np.pi * f
    target = part.r_skin * np.sqrt(2j * f / description.reference_frequency)
    if part.r_skin == 0:
        return ()
    poles = _poles(SKIN_POLE_LOW, SKIN_POLE_HIGH)

    # each branch R || L gives R s / (s + R/L)
    basis = s[:, None] / (s[:, None] + poles[None, :])
    weight = 1 / np.abs(target)
    matrix = np.vstack([(basis * weight[:, None]).real, (basis * weight[:, None]).imag])
    vector = np.concatenate([(target * weight).real, (target * weight).imag])
    resistance, _ = nnls(matrix, vector)
    return tuple((r, r / pole) for r, pole in zip(resistance, poles) if r > 0)


def debye_branches(line, description):
    """Fit the wideband Debye permittivity with C and series R-C branches."""
    f = _fit_points()
    s = 2j * np.pi * f
    target = rlgc.permittivity_shape(f, line.loss_tangent, description)
    poles = _poles(description.dielectric_low, description.dielectric_high)

    # constant term and one 1 / (1 + s/w) term per pole, real and imaginary
    # parts each weighted by their own size
    basis = np.hstack([np.ones((len(f), 1)), 1 / (1 + s[:, None] / poles[None, :])])
    matrix = np.vstack([basis.real / np.abs(target.real)[:, None],
                        basis.imag / np.abs(target.imag)[:, None]])
    vector = np.concatenate([np.ones(len(f)), -np.ones(len(f))])
    weights, _ = nnls(matrix, vector)
    high = weights[0] * line.c
    return high, tuple((w * line.c, pole) for w, pole in zip(weights[1:], poles) if w > 0)


def line_branches(line, description):
    high, debye = debye_branches(line, description)
    return Branches(line.r_dc, line.l, skin_branches(line, description), high, debye)


def section_count(line, description):
    delay = line.length * math.sqrt(line.l * line.c)
    return max(1, math.ceil(delay / SECTION_DELAY))


@dataclass
class Link:
    """Series part between two nodes: R, L and R||L skin branches, values absolute."""
    r: float
    l: float
    skin: list
    label: str = ""


@dataclass
class Shunt:
    """Part from a node to vss: C and series R-C Debye branches, values absolute."""
    c: float
    debye: list


def chain(description):
    """Links and shunts of one side, far end first; shunt k sits at node k."""
    links = []
    shunts = [Shunt(0.0, [])]
    for label, line in (("trace", description.trace), ("package trace", description.package)):
        branches = line_branches(line, description)
        count = section_count(line, description)
        length = line.length / count
        cell_l = branches.l * length / CELLS_PER_SECTION
        cell_c = branches.c * length / CELLS_PER_SECTION
        skin = [(r * length, inductance * length) for r, inductance in branches.skin]
        debye = [(c * length, 1 / (pole * c * length)) for c, pole in branches.debye]
        middle = CELLS_PER_SECTION // 2

        # build pi cells, with the section's losses on the link into its middle node
        for index in range(count):
            for cell in range(CELLS_PER_SECTION):
                shunts[-1].c += cell_c / 2
                if cell == middle - 1:
                    links.append(Link(branches.r_dc * length, cell_l, skin))
                else:
                    links.append(Link(0.0, cell_l, []))
                shunts.append(Shunt(cell_c / 2, debye if cell == middle - 1 else []))
                if index == 0 and cell == 0:
                    links[-1].label = label

    # add bond wire and pad
    wire = description.bond_wire
    links.append(Link(wire.r_dc, wire.l, list(skin_branches(wire, description)), "bond wire"))
    shunts.append(Shunt(description.pad_capacitance, []))
    return links, shunts


def link_impedance(link, s):
    z = link.r + s * link.l
    for resistance, inductance in link.skin:
        z = z + resistance * s * inductance / (resistance + s * inductance)
    return z


def shunt_admittance(shunt, s):
    y = s * shunt.c
    for capacitance, resistance in shunt.debye:
        y = y + s * capacitance / (1 + s * resistance * capacitance)
    return y


def ladder_s21(f, description=None):
    """S21 in 50 ohm of one side of the ladder as written, by cascading ABCD matrices."""
    description = description or rlgc.load_description()
    s = 2j * np.pi * np.maximum(np.asarray(f, dtype=float), rlgc.DC_PROXY)
    one = np.ones_like(s)
    zero = np.zeros_like(s)
    total = np.array([[one, zero], [zero, one]])
    links, shunts = chain(description)
    for index, shunt in enumerate(shunts):
        step = np.array([[one, zero], [shunt_admittance(shunt, s), one]])
        total = np.einsum("ijf,jkf->ikf", total, step)
        if index < len(links):
            step = np.array([[one, link_impedance(links[index], s)], [zero, one]])
            total = np.einsum("ijf,jkf->ikf", total, step)
    a, b, c, d = total[0, 0], total[0, 1], total[1, 0], total[1, 1]
    z0 = description.reference_impedance
    return 2 / (a + b / z0 + c * z0 + d)


def _value(number):
    return f"{number:.6g}"


def pad_lines(capacitance):
    """Pad capacitance of both sides and the end of the channel subcircuit."""
    return [
        "",
        "* Receiver pad and ESD capacitance",
        "* They belong to the receiver pad and are part of the bench channel model.",
        f"cpad_p pad_p vss {capacitance}",
        f"cpad_n pad_n vss {capacitance}",
        ".ends channel",
        "",
    ]


def side_lines(side, start, end, description):
    links, shunts = chain(description)
    nodes = [start] + [f"{side}{index}" for index in range(1, len(shunts) - 1)] + [end]
    lines = []
    for index, shunt in enumerate(shunts):
        node = nodes[index]
        if index < len(links) and links[index].label:
            lines += ["", f"* {side} side {links[index].label}"]

        # write shunt C and Debye branches, the pad capacitor comes last
        if index < len(links):
            lines.append(f"c{side}{index} {node} vss {_value(shunt.c)}")
        for branch, (capacitance, resistance) in enumerate(shunt.debye):
            middle = f"{node}_d{branch}"
            lines.append(f"r{side}{index}d{branch} {node} {middle} {_value(resistance)}")
            lines.append(f"c{side}{index}d{branch} {middle} vss {_value(capacitance)}")
        if index == len(links):
            break

        # write series R, L and skin branches to the next node
        link = links[index]
        name = f"{side}{index + 1}"
        steps = [node]
        if link.r:
            steps.append(f"{name}_r")
            lines.append(f"r{name} {steps[-2]} {steps[-1]} {_value(link.r)}")
        steps.append(f"{name}_l" if link.skin else nodes[index + 1])
        lines.append(f"l{name} {steps[-2]} {steps[-1]} {_value(link.l)}")
        for branch, (resistance, inductance) in enumerate(link.skin):
            last = branch == len(link.skin) - 1
            steps.append(nodes[index + 1] if last else f"{name}_s{branch}")
            lines.append(f"r{name}s{branch} {steps[-2]} {steps[-1]} {_value(resistance)}")
            lines.append(f"l{name}s{branch} {steps[-2]} {steps[-1]} {_value(inductance)}")
    return lines


def netlist_text(description=None):
    description = description or rlgc.load_description()
    trace_count = section_count(description.trace, description)
    package_count = section_count(description.package, description)
    text = [
        "* Bench channel, FR4 trace and QFN package",
        "* Generated by channel/make_ladder.py from channel/description.toml.",
        "* Do not edit by hand: change the description and rerun the generator.",
        f"* Trace {description.trace.length * 1e3:.1f} mm in {trace_count} sections, "
        f"package trace {description.package.length * 1e3:.1f} mm in {package_count}, "
        f"{CELLS_PER_SECTION} LC cells a section",
        "",
        ".subckt channel far_p far_n pad_p pad_n vss",
    ]
    for side, start, end in (("p", "far_p", "pad_p"), ("n", "far_n", "pad_n")):
        text += side_lines(side, start, end, description)

    text += pad_lines(_value(description.pad_capacitance))
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser(description="Write the channel ladder netlist.")
    parser.add_argument("--description", default=rlgc.DESCRIPTION)
    parser.add_argument("--output", default=NETLIST)
    arguments = parser.parse_args()

    print(f"reading {arguments.description}")
    try:
        description = rlgc.load_description(arguments.description)
    except rlgc.ChannelError as error:
        raise SystemExit(f"make_ladder: {error}") from error
    text = netlist_text(description)
    Path(arguments.output).write_text(text)
    elements = sum(1 for line in text.splitlines() if line and line[0] in "rlc")
    print(f"wrote {arguments.output}: {elements} elements")

    target = [description.target_frequency]
    ladder = -20 * np.log10(np.abs(ladder_s21(target, description)[0]))
    model = rlgc.loss_db(target, description)[0]
    print(f"loss at {target[0] / 1e6:.0f} MHz: ladder {ladder:.3f} dB, RLGC model {model:.3f} dB")


if __name__ == "__main__":
    main()
