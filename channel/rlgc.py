"""FR4 trace and QFN package channel model"""

import math
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import brentq
from skrf.media import DefinedGammaZ0, DistributedCircuit
from skrf.vectorFitting import VectorFitting

DESCRIPTION = Path(__file__).with_name("description.toml")

# The channel itself is linear to DC, but the line admittance vanishes there,
# so DC is taken at 1 kHz, where the whole channel is a fraction of a degree long.
DC_PROXY = 1e3

UI = 800e-12
EDGE_20_80 = 80e-12
F_MAX = 20e9


class ChannelError(ValueError):
    pass


@dataclass(frozen=True)
class Line:
    length: float
    r_dc: float
    r_skin: float
    l: float
    c: float
    loss_tangent: float


@dataclass(frozen=True)
class Lumped:
    r_dc: float
    r_skin: float
    l: float


@dataclass(frozen=True)
class Description:
    reference_impedance: float
    target_frequency: float
    target_loss_db: float
    trace: Line
    package: Line
    bond_wire: Lumped
    pad_capacitance: float
    reference_frequency: float
    dielectric_low: float
    dielectric_high: float

    def with_trace_length(self, length):
        return replace(self, trace=replace(self.trace, length=length))


SCHEMA = {
    "channel": ("reference_impedance", "target_frequency", "target_loss_db"),
    "trace": ("length", "r_dc", "r_skin", "l", "c", "loss_tangent"),
    "package": ("length", "r_dc", "r_skin", "l", "c", "loss_tangent"),
    "bond_wire": ("r_dc", "r_skin", "l"),
    "pad": ("c",),
    "model": ("reference_frequency", "dielectric_low", "dielectric_high"),
}


def _number(table, section, key):
    if key not in table:
        raise ChannelError(f"description: [{section}] has no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ChannelError(f"description: [{section}] {key} = {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value) or value < 0:
        raise ChannelError(f"description: [{section}] {key} = {value} must be finite and >= 0")
    return value


def parse_description(text, source="description"):
    """Check a channel description (TOML text) and return it as a Description."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ChannelError(f"{source}: not valid TOML ({error})") from error

    # reject missing and unknown sections or keys
    unknown = set(data) - set(SCHEMA)
    if unknown:
        raise ChannelError(f"{source}: unknown sections {sorted(unknown)}")
    values = {}
    for section, keys in SCHEMA.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise ChannelError(f"{source}: missing section [{section}]")
        extra = set(table) - set(keys)
        if extra:
            raise ChannelError(f"{source}: unknown keys {sorted(extra)} in [{section}]")
        values[section] = [_number(table, section, key) for key in keys]

    # check what must be strictly positive
    channel = values["channel"]
    model = values["model"]
    trace = Line(*values["trace"])
    package = Line(*values["package"])
    for name, part in (("trace", trace), ("package", package)):
        if min(part.length, part.l, part.c) <= 0:
            raise ChannelError(f"{source}: [{name}] length, l and c must be > 0")
    if min(channel) <= 0 or min(model) <= 0:
        raise ChannelError(f"{source}: [channel] and [model] values must be > 0")
    if not model[1] < model[0] < model[2]:
        raise ChannelError(f"{source}: reference frequency must lie inside the dielectric band")

    return Description(*channel, trace, package, Lumped(*values["bond_wire"]),
                       values["pad"][0], *model)


def load_description(path=DESCRIPTION):
    path = Path(path)
    if not path.is_file():
        raise ChannelError(f"channel description not found: {path}")
    return parse_description(path.read_text(), str(path))


def series_impedance(part, f, description):
    """Series impedance of a line (ohm/m) or of a lumped part (ohm)."""
    f = np.asarray(f, dtype=float)
    # give the skin part equal resistance and internal reactance
    skin = part.r_skin * np.sqrt(2j * f / description.reference_frequency)
    return part.r_dc + skin + 2j * np.pi * f * part.l


def permittivity_shape(f, loss_tangent, description):
    """Relative permittivity normalized to 1 at the reference frequency (Djordjevic-Sarkar)."""
    low = 2 * np.pi * description.dielectric_low
    high = 2 * np.pi * description.dielectric_high

    def shape(frequency):
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        return np.log10((high + 1j * omega) / (low + 1j * omega))

    reference = shape(description.reference_frequency)
    slope = -loss_tangent / reference.imag
    return 1 - slope * reference.real + slope * shape(f)


def shunt_admittance(line, f, description):
    f = np.asarray(f, dtype=float)
    return 2j * np.pi * f * line.c * permittivity_shape(f, line.loss_tangent, description)


def front_delay(description):
    """Delay of the lines at infinite frequency, the part a fit can take out."""
    delay = 0.0
    for line in (description.trace, description.package):
        high = permittivity_shape(1e15, line.loss_tangent, description).real
        delay += line.length * math.sqrt(line.l * line.c * high)
    return delay


def _frequency(f):
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or f.size == 0 or np.any(f < 0):
        raise ChannelError("frequencies must be a non-empty list of values >= 0")
    return skrf.Frequency.from_f(np.maximum(f, DC_PROXY), unit="hz")


def line_network(line, frequency, description):
    f = frequency.f
    omega = 2 * np.pi * f
    z = series_impedance(line, f, description)
    y = shunt_admittance(line, f, description)
    media = DistributedCircuit(frequency, z0_port=description.reference_impedance,
                               R=z.real, L=z.imag / omega, G=y.real, C=y.imag / omega)
    return media.line(line.length, "m")


def channel_network(f=None, description=None, pad=True):
    """One side of the channel as an skrf 2-port in 50 ohm, far end at port 1.

    The pad capacitance belongs to the receiver pad, but it is part of the
    bench channel model, so it is included unless pad is False.
    """
    description = description or load_description()
    if f is None:
        f = default_frequencies()
    frequency = _frequency(f)
    lumped = DefinedGammaZ0(frequency, z0_port=description.reference_impedance,
                            z0=description.reference_impedance)

    # cascade trace, package trace, bond wire and pad
    network = line_network(description.trace, frequency, description)
    network = network ** line_network(description.package, frequency, description)
    network = network ** lumped.resistor(series_impedance(description.bond_wire,
                                                          frequency.f, description))
    if pad:
        network = network ** lumped.shunt_capacitor(description.pad_capacitance)
    network.name = "channel"
    return network


def default_frequencies(step=10e6, f_max=F_MAX):
    return np.arange(0.0, f_max + step / 2, step)


def s21(f, description=None, pad=True):
    return channel_network(f, description, pad).s[:, 1, 0]


def loss_db(f, description=None, pad=True):
    """Differential insertion loss, equal to the single-ended loss of one side."""
    return -20 * np.log10(np.abs(s21(f, description, pad)))


def solve_trace_length(description=None):
    """Trace length that gives the target loss of trace and package at the target frequency."""
    description = description or load_description()
    frequency = [description.target_frequency]

    def excess(length):
        trial = description.with_trace_length(length)
        return loss_db(frequency, trial, pad=False)[0] - description.target_loss_db

    return brentq(excess, 1e-3, 10.0, xtol=1e-7)


def pulse_spectrum(f, ui=UI, edge=EDGE_20_80, amplitude=1.0, start=0.0):
    """Spectrum of a trapezoid pulse, ui wide at 50 %, with linear edges of the given 20-80 % time."""
    f = np.asarray(f, dtype=float)
    ramp = edge / 0.6
    centre = start + ramp / 2 + ui / 2
    return (amplitude * ui * np.sinc(f * ui) * np.sinc(f * ramp)
            * np.exp(-2j * np.pi * f * centre))


def response_to_time(f, spectrum, oversample=8):
    """Inverse FFT of a one-sided spectrum on a uniform grid that starts at DC."""
    f = np.asarray(f, dtype=float)
    step = f[1] - f[0]
    if f[0] != 0 or not np.allclose(np.diff(f), step):
        raise ChannelError("spectrum grid must be uniform and start at DC")
    count = 2 * (len(f) - 1) * oversample
    wave = np.fft.irfft(spectrum, n=count) * count * step
    return np.arange(count) / (count * step), wave


def pulse_response(description=None, ui=UI, edge=EDGE_20_80, amplitude=1.0, start=0.0,
                   step=10e6, f_max=F_MAX, response=None):
    """Received pulse for an incident pulse of the given amplitude, by FFT of S21."""
    f = default_frequencies(step, f_max)
    transfer = s21(f, description) if response is None else response(f)
    return response_to_time(f, transfer * pulse_spectrum(f, ui, edge, amplitude, start))


def cursors(t, wave, ui=UI, before=1, after=5):
    """Samples a whole number of UIs around the pulse centre, with the centre time.

    The centre is midway between the 50 % crossings, which is steadier than the
    top of an 800 ps wide pulse.
    """
    t = np.asarray(t, dtype=float)
    wave = np.asarray(wave, dtype=float)
    peak = int(np.argmax(wave))
    half = wave[peak] / 2
    rise = np.nonzero(wave[:peak] < half)[0]
    fall = np.nonzero(wave[peak:] < half)[0]
    if len(rise) == 0 or len(fall) == 0:
        raise ChannelError("pulse does not cross half its peak on both sides")
    rise, fall = rise[-1], peak + fall[0] - 1

    # interpolate both 50 % crossings
    rising = np.interp(half, wave[rise:rise + 2], t[rise:rise + 2])
    falling = np.interp(-half, -wave[fall:fall + 2], t[fall:fall + 2])
    centre = (rising + falling) / 2
    times = centre + ui * np.arange(-before, after + 1)
    return centre, np.interp(times, t, wave)


def pulse_delay(description=None, ui=UI, edge=EDGE_20_80):
    """Delay from the centre of a sent pulse to the centre of the received one."""
    t, wave = pulse_response(description, ui, edge)
    centre, _ = cursors(t, wave, ui)
    return centre - (edge / 0.6 + ui) / 2


@dataclass
class Fit:
    fit: VectorFitting
    delay: float

    def response(self, f):
        f = np.asarray(f, dtype=float)
        model = self.fit.get_model_response(0, 0, f)
        return model * np.exp(-2j * np.pi * f * self.delay)


def fit_channel(description=None, poles_real=3, poles_complex=8, f_max=F_MAX):
    """Vector fit of S21 with the front delay taken out."""
    description = description or load_description()
    f = default_frequencies(f_max=f_max)
    delay = front_delay(description)
    residual = s21(f, description) * np.exp(2j * np.pi * f * delay)
    network = skrf.Network(frequency=_frequency(f), s=residual[:, None, None],
                           z0=description.reference_impedance)
    fit = VectorFitting(network)
    fit.vector_fit(n_poles_real=poles_real, n_poles_cmplx=poles_complex,
                   init_pole_spacing="log")
    return Fit(fit, delay)


if __name__ == "__main__":
    description = load_description()
    target = description.target_frequency
    print(f"trace length in description {description.trace.length * 1e3:.1f} mm, "
          f"solved {solve_trace_length(description) * 1e3:.2f} mm")
    print(f"loss at {target / 1e6:.0f} MHz: trace and package "
          f"{loss_db([target], description, pad=False)[0]:.3f} dB, "
          f"with pad {loss_db([target], description)[0]:.3f} dB")
    print(f"front delay {front_delay(description) * 1e12:.1f} ps, "
          f"pulse centre delay {pulse_delay(description) * 1e12:.1f} ps")

    t, wave = pulse_response(description)
    centre, samples = cursors(t, wave)
    print(f"FFT pulse peak {wave.max():.4f}, centre {centre * 1e12:.1f} ps, cursors "
          + " ".join(f"{value / wave.max():+.4f}" for value in samples))

    fit = fit_channel(description)
    print(f"vector fit rms error {fit.fit.get_rms_error():.2e}")
    t, wave = pulse_response(description, response=fit.response)
    centre, samples = cursors(t, wave)
    print(f"fit pulse peak {wave.max():.4f}, centre {centre * 1e12:.1f} ps, cursors "
          + " ".join(f"{value / wave.max():+.4f}" for value in samples))
