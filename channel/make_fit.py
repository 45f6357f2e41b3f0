"""Vector-fitted channel netlist generator"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf
from skrf.vectorFitting import VectorFitting

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from channel import make_ladder, rlgc  # noqa: E402

NETLIST = Path(__file__).with_name("channel_fit.spice")

# real and complex starting poles of each fit
POLES = {"s21": (3, 8), "s22": (2, 6)}
RMS_LIMIT = {"s21": 1e-3, "s22": 3e-3}

# State nodes carry the state times its pole's magnitude on 1 pF, so every
# node swings about as much as the line and the conductances stay between
# microsiemens and tens of millisiemens, which ngspice's tolerances suit.
STATE_CAPACITANCE = 1e-12

# The T line sets a breakpoint where its input slope changes by more than
# rel; 10 drops the breakpoints that the far end's PWL corners would add.
T_LINE_REL = 10


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class Rational:
    """constant + sum of residue / (s - pole); a complex pole stands for its conjugate pair too."""
    poles: np.ndarray
    residues: np.ndarray
    constant: float
    rms_error: float

    def response(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        total = np.full(s.shape, self.constant, dtype=complex)
        for pole, residue in zip(self.poles, self.residues):
            total += residue / (s - pole)
            if pole.imag:
                total += np.conj(residue) / (s - np.conj(pole))
        return total


@dataclass(frozen=True)
class Model:
    delay: float
    s21: Rational
    s22: Rational


def lines_network(f, description):
    """Trace and package trace of one side as an skrf 2-port in the reference impedance."""
    frequency = rlgc._frequency(f)
    network = rlgc.line_network(description.trace, frequency, description)
    return network ** rlgc.line_network(description.package, frequency, description)


def fit_response(f, response, poles_real, poles_complex, z0):
    network = skrf.Network(frequency=rlgc._frequency(f), s=response[:, None, None], z0=z0)
    fit = VectorFitting(network)
    fit.vector_fit(n_poles_real=poles_real, n_poles_cmplx=poles_complex, init_pole_spacing="log")
    poles = np.array(fit.poles, dtype=complex)
    residues = np.array(fit.residues[0], dtype=complex)
    if np.any(poles.real >= 0):
        raise FitError("a fitted pole is not in the left half plane")

    # keep each complex pole with its positive imaginary part
    flip = poles.imag < 0
    poles[flip] = np.conj(poles[flip])
    residues[flip] = np.conj(residues[flip])
    return Rational(poles, residues, float(np.real(fit.constant_coeff[0])), float(fit.get_rms_error()))


def fit_frequencies():
    """The model's grid with log-spaced points below its first step, which hold the fit near DC."""
    grid = rlgc.default_frequencies()
    return np.unique(np.concatenate([np.logspace(4, np.log10(grid[1]), 13), grid]))


def fit_lines(description=None):
    """Fits of the lines' S21 with the front delay taken out, and of S22 at the package end."""
    description = description or rlgc.load_description()
    f = fit_frequencies()
    network = lines_network(f, description)
    delay = rlgc.front_delay(description)
    z0 = description.reference_impedance
    s21 = fit_response(f, network.s[:, 1, 0] * np.exp(2j * np.pi * f * delay), *POLES["s21"], z0)
    s22 = fit_response(f, network.s[:, 1, 1], *POLES["s22"], z0)
    for name, fit in (("S21", s21), ("S22", s22)):
        if fit.rms_error > RMS_LIMIT[name.lower()]:
            raise FitError(f"{name} fit rms error {fit.rms_error:.2e} over {RMS_LIMIT[name.lower()]}")

    # a reflection larger than the wave that caused it would make the port active
    wide = np.logspace(3, 12, 2000)
    if np.max(np.abs(s22.response(wide))) >= 1:
        raise FitError("the S22 fit reflects more than it receives")
    return Model(delay, s21, s22)


def model_s21(f, model, description=None):
    """S21 in the reference impedance of one side as the netlist builds it, pad included."""
    description = description or rlgc.load_description()
    f = np.asarray(f, dtype=float)
    s = 2j * np.pi * np.maximum(f, rlgc.DC_PROXY)
    z0 = description.reference_impedance
    lines = model.s21.response(f) * np.exp(-2j * np.pi * f * model.delay)
    s22 = model.s22.response(f)

    # Thevenin source of the lines at the package end, then bond wire and pad into z0
    source = lines / (1 - s22)
    z_out = z0 * (1 + s22) / (1 - s22)
    wire = make_ladder.link_impedance(make_ladder.Link(description.bond_wire.r_dc,
                                                       description.bond_wire.l,
                                                       list(make_ladder.skin_branches(
                                                           description.bond_wire, description))), s)
    load = 1 / (1 / z0 + s * description.pad_capacitance)
    return 2 * source * load / (z_out + wire + load)


def _value(number):
    return f"{number:.9g}"


class Writer:
    """Elements of one side, named after the side and a running index."""

    def __init__(self, side):
        self.side = side
        self.lines = []
        self.count = 0

    def add(self, kind, nodes, value):
        self.count += 1
        self.lines.append(f"{kind}{self.side}{self.count} {nodes} {_value(value)}")

    def inject(self, node, inputs, gain):
        """Current gain * u into node, where u is the weighted sum of inputs."""
        for kind, control, weight in inputs:
            if kind == "v":
                self.add("g", f"vss {node} {control} vss", gain * weight)
            else:
                self.add("f", f"vss {node} {control}", gain * weight)

    def states(self, tag, rational, inputs, output, output_gain):
        """State networks of a rational function of u, with output_gain times its value into output."""
        c = STATE_CAPACITANCE
        self.inject(output, inputs, output_gain * rational.constant)
        for index, (pole, residue) in enumerate(zip(rational.poles, rational.residues)):
            size = abs(pole)
            node = f"{self.side}_{tag}{index}"
            if not pole.imag:
                self.add("c", f"{node} vss", c)
                self.add("r", f"{node} vss", 1 / (size * c))
                self.inject(node, inputs, size * c)
                self.add("g", f"vss {output} {node} vss", output_gain * residue.real / size)
                continue

            # a complex pair as two real states, each the part of the pole's state times size
            real, imaginary = f"{node}r", f"{node}i"
            for state in (real, imaginary):
                self.add("c", f"{state} vss", c)
                self.add("r", f"{state} vss", 1 / (-pole.real * c))
            self.add("g", f"{real} vss {imaginary} vss", pole.imag * c)
            self.add("g", f"vss {imaginary} {real} vss", pole.imag * c)
            self.inject(real, inputs, size * c)
            self.add("g", f"vss {output} {real} vss", output_gain * 2 * residue.real / size)
            self.add("g", f"vss {output} {imaginary} vss", -output_gain * 2 * residue.imag / size)


def side_lines(side, start, end, model, description):
    z0 = description.reference_impedance
    writer = Writer(side)
    line, port, inner = f"{side}_t", f"{side}_o", f"{side}_s"

    # delay: a matched lossless line, so the far end sees z0 and u1 is the arriving wave
    writer.lines.append(f"t{side} {start} vss {line} vss z0={_value(z0)} td={_value(model.delay)} "
                        f"rel={T_LINE_REL}")
    writer.add("r", f"{line} vss", z0)

    # package-end port: b2 = S21 u1 / sqrt(z0) + S22 a2, as a current 2 b2 / sqrt(z0) beside z0
    sense = f"v{side}_port"
    writer.lines.append(f"{sense} {port} {inner} 0")
    writer.add("r", f"{inner} vss", z0)
    writer.states("a", model.s21, [("v", line, 1.0)], inner, 2 / z0)
    writer.states("b", model.s22, [("v", port, 0.5), ("i", sense, z0 / 2)], inner, 2 / z0)

    # bond wire to the pad
    wire = description.bond_wire
    writer.add("r", f"{port} {side}_w", wire.r_dc)
    nodes = [f"{side}_w"]
    skin = make_ladder.skin_branches(wire, description)
    writer.add("l", f"{nodes[-1]} {side}_l" if skin else f"{nodes[-1]} {end}", wire.l)
    nodes.append(f"{side}_l")
    for index, (resistance, inductance) in enumerate(skin):
        following = end if index == len(skin) - 1 else f"{side}_k{index}"
        writer.add("r", f"{nodes[-1]} {following}", resistance)
        writer.add("l", f"{nodes[-1]} {following}", inductance)
        nodes.append(following)
    return writer.lines


def order(rational):
    pairs = int(np.count_nonzero(rational.poles.imag))
    return f"{len(rational.poles) - pairs} real poles and {pairs} pairs"


def netlist_text(model, description=None):
    description = description or rlgc.load_description()
    text = [
        "* Bench channel, FR4 trace and QFN package, vector fit",
        "* Generated by channel/make_fit.py from channel/description.toml.",
        "* Do not edit by hand: change the description and rerun the generator.",
        f"* Lines: delay {model.delay * 1e12:.1f} ps, S21 fit {order(model.s21)} "
        f"(rms {model.s21.rms_error:.1e}), S22 fit {order(model.s22)} (rms {model.s22.rms_error:.1e})",
        "",
        ".subckt channel far_p far_n pad_p pad_n vss",
    ]
    for side, start, end in (("p", "far_p", "pad_p"), ("n", "far_n", "pad_n")):
        text += ["", f"* {side} side"] + side_lines(side, start, end, model, description)
    text += make_ladder.pad_lines(_value(description.pad_capacitance))
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser(description="Write the vector-fitted channel netlist.")
    parser.add_argument("--description", default=rlgc.DESCRIPTION)
    parser.add_argument("--output", default=NETLIST)
    arguments = parser.parse_args()

    print(f"reading {arguments.description}")
    try:
        description = rlgc.load_description(arguments.description)
        model = fit_lines(description)
    except (rlgc.ChannelError, FitError) as error:
        raise SystemExit(f"make_fit: {error}") from error
    print(f"fits: S21 rms {model.s21.rms_error:.2e}, S22 rms {model.s22.rms_error:.2e}, "
          f"delay {model.delay * 1e12:.1f} ps")
    Path(arguments.output).write_text(netlist_text(model, description))
    print(f"wrote {arguments.output}")

    target = [description.target_frequency]
    loss = -20 * np.log10(np.abs(model_s21(target, model, description)[0]))
    print(f"loss at {target[0] / 1e6:.0f} MHz: fit {loss:.3f} dB, "
          f"RLGC model {rlgc.loss_db(target, description)[0]:.3f} dB")


if __name__ == "__main__":
    main()
