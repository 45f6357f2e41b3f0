"""Sampling clock of the gated oscillators"""

from dataclasses import dataclass

import numpy as np

MODES = ("half", "full")
POLARITIES = ("one", "zero")


class ClockingError(ValueError):
    pass


@dataclass(frozen=True)
class ClockPath:
    """Timing of the clock path against the data at the sampler pins.

    first_s[(polarity, phase)] is the time from the data edge that starts a run
    to the first sampling edge, both at the sampler pins. polarity is the run's
    value ("one" runs oscillator A, "zero" runs B), and phase 0 means that the
    first sampling edge is a rising ck, 1 a rising ckb. odd_s is the extra
    delay of the run's odd-numbered edges, which come from the other clock
    phase in half-rate mode. front_end_s[polarity] is the delay from the zero
    crossing at the pads to the crossing at the sampler's D pin, keyed by the
    value after the edge.
    """
    mode: str
    first_s: dict
    odd_s: dict
    front_end_s: dict

    def __post_init__(self):
        if self.mode not in MODES:
            raise ClockingError(f"mode must be one of {MODES}, got {self.mode!r}")
        phases = (0, 1) if self.mode == "half" else (0,)
        for table, name in ((self.first_s, "first_s"), (self.odd_s, "odd_s")):
            keys = {(polarity, phase) for polarity in POLARITIES for phase in phases}
            if not isinstance(table, dict) or set(table) != keys:
                raise ClockingError(f"{name} must be keyed by {sorted(keys)}")
            if not all(np.isfinite(value) for value in table.values()):
                raise ClockingError(f"{name} holds a value that is not finite")
        if not isinstance(self.front_end_s, dict) or set(self.front_end_s) != set(POLARITIES):
            raise ClockingError(f"front_end_s must be keyed by {POLARITIES}")


def step(mode, period):
    """Time between sampling edges of one oscillator: both edges at half rate, rising edges at full."""
    if mode not in MODES:
        raise ClockingError(f"mode must be one of {MODES}, got {mode!r}")
    if not period > 0:
        raise ClockingError(f"period must be positive, got {period!r}")
    return period / 2 if mode == "half" else period


def run_edges(start, count, polarity, phase, clock, period):
    """Sampling edges of one run of count bits whose data edge reaches the sampler at start.

    The oscillator restarts on the data edge, so its edges count from it and
    drift with its own period.
    """
    if count < 1:
        raise ClockingError(f"a run has at least one bit, got {count}")
    key = (polarity, phase if clock.mode == "half" else 0)
    index = np.arange(count)
    odd = (index % 2 == 1) if clock.mode == "half" else np.zeros(count, dtype=bool)
    return start + clock.first_s[key] + index * step(clock.mode, period) + odd * clock.odd_s[key]


def sampling_edges(edge_times, edge_signs, bit_times, clock, periods, phase0=0):
    """Sampling edges for every run between the data edges at the sampler pins.

    edge_signs is +1 where the data rises. bit_times are the nominal bit starts
    at the pins, which give each run its length and its first bit's number.
    periods is keyed "one" and "zero" (oscillators A and B). In half-rate mode
    the first bit of the burst is sampled by ck when phase0 is 0, by ckb when 1.
    """
    edge_times = np.asarray(edge_times, dtype=float)
    edge_signs = np.asarray(edge_signs)
    bit_times = np.asarray(bit_times, dtype=float)
    if edge_times.size == 0 or edge_times.shape != edge_signs.shape:
        raise ClockingError("edge times and signs must be equal, non-empty arrays")
    if bit_times.size < 2:
        raise ClockingError("need at least two bit times")
    ui = bit_times[1] - bit_times[0]
    ends = np.concatenate([edge_times[1:], [bit_times[-1] + ui]])

    edges = []
    for start, sign, end in zip(edge_times, edge_signs, ends):
        polarity = "one" if sign > 0 else "zero"
        first_bit = int(np.argmin(np.abs(bit_times - start)))
        count = max(1, int(round((end - start) / ui)))
        phase = (first_bit + phase0) % 2
        edges.append(run_edges(start, count, polarity, phase, clock, periods[polarity]))
    return np.unique(np.concatenate(edges))

