"""Sampling margins after runs of identical bits"""

from dataclasses import dataclass

import numpy as np

from model import clocking, isi, jitter, measure, pulse

RUN_LENGTH = 7
IDLE_BITS = 8


class EyeError(ValueError):
    pass


@dataclass(frozen=True)
class DataEdges:
    """Data crossings at the sampler's D pin and the nominal bit starts there.

    channel_offsets are the zero crossings at the pads less their nominal
    times, before the front end adds its delay for each direction.
    """
    times: np.ndarray
    signs: np.ndarray
    bit_times: np.ndarray
    channel_offsets: np.ndarray


@dataclass(frozen=True)
class Estimate:
    """Margin and jitter at a bit error ratio, with the terms they assume (s)."""
    margin_ui: float
    setup_ui: float
    hold_ui: float
    jitter_ui: float
    deterministic_s: float
    sigma_s: float
    drift_s: float
    supply_s: float
    isi_s: float
    early: list
    late: list


def data_edges(t_pulse, received, bits, ui, clock, edge=pulse.EDGE_20_80):
    """Crossings of a burst at the sampler's D pin, the front end taken as a limiting stage.

    Each zero crossing at the pads reaches the D pin after the front end's
    measured delay for its direction.
    """
    # cross zero at the pads
    time, voltage = isi.waveform(t_pulse, received, bits, ui, IDLE_BITS)
    times, signs = isi.crossings(time, voltage)
    if times.size == 0:
        raise EyeError("the received burst never crosses zero")

    # delay each direction by the front end
    delays = np.where(signs > 0, clock.front_end_s["one"], clock.front_end_s["zero"])
    pins = times + delays

    # place the nominal bit starts on the pins
    boundaries = ((IDLE_BITS + np.arange(len(bits))) * ui + pulse.launch_offset(edge)
                  + pulse.delay(t_pulse, received, ui, edge))
    ends = np.append(boundaries, boundaries[-1] + ui)
    channel = isi.edge_offsets(times, ends)
    offset = np.median(channel) + np.mean(delays)
    return DataEdges(pins, signs, boundaries + offset, channel - np.median(channel))


def periods_at(frequencies):
    """Oscillator periods keyed by run polarity, from frequencies keyed a and b."""
    return {"one": 1.0 / frequencies["a"], "zero": 1.0 / frequencies["b"]}


def run_margins(edges, bits, ui, clock, periods, setup, hold, phase0=0):
    """Setup and hold margins (UI) on every run of seven, as the lane bench measures them."""
    clock_edges = clocking.sampling_edges(edges.times, edges.signs, edges.bit_times, clock,
                                          periods, phase0)
    return measure.run_margins(edges.times, clock_edges, bits, edges.bit_times, ui,
                               setup, hold, RUN_LENGTH)


def worst_margins(edges, bits, ui, clock, periods, setup, hold):
    """Smallest setup and hold margins over both clock phases of the burst's first bit."""
    phases = (0, 1) if clock.mode == "half" else (0,)
    results = [run_margins(edges, bits, ui, clock, periods, setup, hold, phase0)
               for phase0 in phases]
    return min(result.setup_ui for result in results), min(result.hold_ui for result in results)


def positions(edges, bits, ui, clock, periods):
    """Clock position in each run-of-seven window (s from its start), with the run's polarity."""
    zero = {"one": 0.0, "zero": 0.0}
    found = []
    for phase0 in ((0, 1) if clock.mode == "half" else (0,)):
        result = run_margins(edges, bits, ui, clock, periods, zero, zero, phase0)
        found += [(run.polarity, run.setup_ui * ui) for run in result.runs]
    return found


def seventh_edge_time(clock, period):
    """Time from the run's data edge to the edge that samples its 7th bit."""
    first = np.mean(list(clock.first_s.values()))
    return first + (RUN_LENGTH - 1) * clocking.step(clock.mode, period)


def estimate(edge_sets, ui, clock, nominal_period, setup, hold, sigma_period, supply_per_volt,
             ripple_amplitude, ripple_hz, trim_limit, ber, isi_s):
    """Margin and total jitter at ber, by the dual-Dirac model.

    edge_sets holds (edges, bits) for the patterns. Oscillators A and B sit
    at the trim limit, both fast or both slow, and the supply ripple shifts
    the clock either way. The spread of clock positions over all runs of
    seven and these cases is the deterministic jitter. Random jitter
    accumulates from the restart to the 7th sampling edge.
    """
    elapsed = seventh_edge_time(clock, nominal_period)
    sigma = jitter.accumulated(sigma_period, elapsed, nominal_period)
    shift = jitter.supply_shift(supply_per_volt, ripple_amplitude, ripple_hz, elapsed)
    q = jitter.q_factor(ber)

    # place the clock at the trim limit, both ways
    found = []
    for error in (trim_limit, -trim_limit):
        period = nominal_period / (1 + error)
        for edges, bits in edge_sets:
            found += positions(edges, bits, ui, clock, {"one": period, "zero": period})
    if not found:
        raise EyeError("no run of seven in the patterns")

    # shift by the supply either way, then take the random tails
    early = [(polarity, place - shift) for polarity, place in found]
    late = [(polarity, place + shift) for polarity, place in found]
    setup_s = min(place - setup[polarity] for polarity, place in early) - q * sigma
    hold_s = min(ui - place - hold[polarity] for polarity, place in late) - q * sigma
    places = [place for _, place in early + late]
    deterministic = max(places) - min(places)
    return Estimate(
        margin_ui=min(setup_s, hold_s) / ui, setup_ui=setup_s / ui, hold_ui=hold_s / ui,
        jitter_ui=jitter.total_jitter(deterministic, sigma, ber) / ui,
        deterministic_s=deterministic, sigma_s=sigma,
        drift_s=abs(jitter.drift(trim_limit, elapsed)), supply_s=shift, isi_s=isi_s,
        early=early, late=late)


def isi_jitter(edges):
    """Peak-to-peak spread (s) of the channel's zero crossings against their nominal times."""
    return float(np.max(edges.channel_offsets) - np.min(edges.channel_offsets))


def bathtub(early, late, ui, setup, hold, sigma, offsets):
    """Error ratio against a clock moved by each offset (s), from clock positions in runs of seven.

    early and late hold (polarity, position) pairs with the supply shift
    taken toward setup and toward hold. Each side's ratio is the Gaussian
    tail beyond its smallest margin, as in the estimate.
    """
    offsets = np.asarray(offsets, dtype=float)
    setup_side = min(place - setup[polarity] for polarity, place in early)
    hold_side = min(ui - place - hold[polarity] for polarity, place in late)
    return (jitter.gaussian_tail(setup_side + offsets, sigma)
            + jitter.gaussian_tail(hold_side - offsets, sigma))
