"""Intersymbol interference of the received data"""

import numpy as np
from scipy.signal import fftconvolve


class IsiError(ValueError):
    pass


def _bits(bits):
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0 or not np.all(np.isin(array, (0, 1))):
        raise IsiError("bits must be a non-empty sequence of 0 and 1")
    return array.astype(int)


def symbols(bits):
    """NRZ levels, +1 for a one and -1 for a zero."""
    return 2 * _bits(bits) - 1


def voltage_density(cursor_values, main_index, amplitude=1.0, resolution=1e-3):
    """Density of the sampled voltage for a sent one, as (voltages, probabilities).

    Every cursor but the main one adds +c or -c with equal odds, so the density
    is the main cursor convolved with one two-point density per cursor.
    """
    values = np.asarray(cursor_values, dtype=float) * amplitude
    if values.ndim != 1 or not 0 <= main_index < values.size or not np.all(np.isfinite(values)):
        raise IsiError("cursors must be finite values with the main cursor among them")
    if not resolution > 0:
        raise IsiError(f"resolution must be positive, got {resolution!r}")

    # convolve one two-point density per cursor on a common grid
    others = np.delete(values, main_index)
    span = int(np.ceil(np.sum(np.abs(others)) / resolution))
    density = np.zeros(2 * span + 1)
    density[span] = 1.0
    for value in others:
        shift = int(round(value / resolution))
        density = 0.5 * (np.roll(density, shift) + np.roll(density, -shift))
    voltages = values[main_index] + resolution * np.arange(-span, span + 1)
    keep = density > 0
    return voltages[keep], density[keep]


def support(pulse, fraction=1e-4):
    """Samples from the pulse's start to the last one above fraction of its peak."""
    pulse = np.asarray(pulse, dtype=float)
    peak = np.max(np.abs(pulse))
    if pulse.ndim != 1 or pulse.size == 0 or not peak > 0:
        raise IsiError("pulse must be a non-empty waveform that is not all zero")
    return int(np.nonzero(np.abs(pulse) > fraction * peak)[0][-1]) + 1


def samples_per_ui(t_pulse, ui):
    dt = t_pulse[1] - t_pulse[0]
    per_ui = int(round(ui / dt))
    if per_ui < 4 or abs(per_ui * dt - ui) > 1e-6 * ui:
        raise IsiError(f"the pulse grid of {dt:.4g} s does not divide the UI of {ui:.4g} s")
    return per_ui


def waveform(t_pulse, pulse, bits, ui, idle_bits=0):
    """Received voltage for a burst, by superposition of pulses.

    The far end holds a zero before and after the burst. The result starts
    idle_bits before the first bit, with time zero at the start of that
    idle bit's pulse, and ends idle_bits after the last bit.
    """
    t_pulse = np.asarray(t_pulse, dtype=float)
    per_ui = samples_per_ui(t_pulse, ui)
    pulse = np.asarray(pulse, dtype=float)[:support(pulse)]

    # lead with enough zeros that the line has settled when the record starts
    lead = -(-pulse.size // per_ui) + idle_bits
    levels = np.concatenate([-np.ones(lead), symbols(bits), -np.ones(idle_bits)])
    train = np.zeros(levels.size * per_ui)
    train[::per_ui] = levels
    voltage = fftconvolve(train, pulse)[:train.size]
    first = (lead - idle_bits) * per_ui
    voltage = voltage[first:]
    return (t_pulse[1] - t_pulse[0]) * np.arange(voltage.size), voltage


def crossings(time, voltage):
    """Zero crossings of a waveform, as (times, +1 rising or -1 falling)."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or time.size < 2:
        raise IsiError("time and voltage must be equal arrays of two points or more")
    above = voltage >= 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = voltage[index], voltage[index + 1]
    times = t0 - v0 * (t1 - t0) / (v1 - v0)
    signs = np.where(above[index + 1], 1, -1)
    return times, signs


def edge_offsets(crossing_times, boundaries):
    """Each crossing less its nearest bit boundary (s)."""
    crossing_times = np.asarray(crossing_times, dtype=float)
    boundaries = np.asarray(boundaries, dtype=float)
    if crossing_times.size == 0 or boundaries.size == 0:
        raise IsiError("no crossings or no boundaries")
    nearest = np.argmin(np.abs(crossing_times[:, None] - boundaries[None, :]), axis=1)
    return crossing_times - boundaries[nearest]


def crossing_density(offsets, resolution=1e-12):
    """Density of crossing-time offsets on a grid, as (times, probabilities)."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size == 0 or not np.all(np.isfinite(offsets)):
        raise IsiError("offsets must be finite and not empty")
    bins = np.round(offsets / resolution).astype(int)
    values, counts = np.unique(bins, return_counts=True)
    return values * resolution, counts / counts.sum()
