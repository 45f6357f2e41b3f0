"""Jitter terms of the sampling clock"""

import math

import numpy as np
from scipy.special import erfc, erfcinv


class JitterError(ValueError):
    pass


def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
            or not math.isfinite(value) or value <= 0:
        raise JitterError(f"{name} must be a positive number, got {value!r}")
    return float(value)


def q_factor(ber):
    """Gaussian tail distance in sigma for a bit error ratio: 7.034 at 1e-12."""
    ber = _positive(ber, "ber")
    if ber >= 0.5:
        raise JitterError(f"ber must be below 0.5, got {ber}")
    return float(math.sqrt(2) * erfcinv(2 * ber))


def gaussian_tail(distance, sigma):
    """Probability that a Gaussian of sigma lies beyond distance on one side."""
    sigma = _positive(sigma, "sigma")
    return 0.5 * erfc(np.asarray(distance, dtype=float) / (sigma * math.sqrt(2)))


def total_jitter(deterministic, sigma, ber):
    """Dual-Dirac total jitter: deterministic peak-to-peak plus 2 Q sigma of random jitter."""
    if not math.isfinite(deterministic) or deterministic < 0:
        raise JitterError(f"deterministic jitter must be finite and not negative, got {deterministic!r}")
    if not math.isfinite(sigma) or sigma < 0:
        raise JitterError(f"sigma must be finite and not negative, got {sigma!r}")
    return deterministic + 2 * q_factor(ber) * sigma


def period_jitter(noise_psd, current, period):
    """Period jitter (s rms) of a ring whose delay is set by charging with current.

    White current noise of one-sided density noise_psd (A^2/Hz) integrated over
    a charging time tau moves the charge by sqrt(noise_psd tau / 2). Summed over
    the stage delays that make one period, as if every stage were this one,
    the period moves by sqrt(noise_psd period / 2) / current.
    """
    noise_psd = _positive(noise_psd, "noise_psd")
    current = _positive(current, "current")
    period = _positive(period, "period")
    return math.sqrt(noise_psd * period / 2) / current


def accumulated(sigma_period, elapsed, period):
    """Random jitter (s rms) after elapsed time of free running, growing as its square root."""
    if not math.isfinite(sigma_period) or sigma_period < 0:
        raise JitterError(f"period jitter must be finite and not negative, got {sigma_period!r}")
    if not math.isfinite(elapsed) or elapsed < 0:
        raise JitterError(f"elapsed time must be finite and not negative, got {elapsed!r}")
    return sigma_period * math.sqrt(elapsed / _positive(period, "period"))


def drift(frequency_error, elapsed):
    """Shift (s) of an edge after elapsed time of an oscillator off by frequency_error (ratio).

    A fast oscillator gives a negative shift: its edge comes early.
    """
    if not math.isfinite(frequency_error) or frequency_error <= -1:
        raise JitterError(f"frequency error must be above -1, got {frequency_error!r}")
    return elapsed * (1 / (1 + frequency_error) - 1)


def supply_shift(sensitivity, amplitude, frequency, duration):
    """Largest edge shift (s) after duration under a sine on the supply.

    sensitivity is the relative period change per volt, amplitude the sine's
    peak (V). The shift is the period change integrated over duration, at the
    worst phase of the sine.
    """
    if not math.isfinite(sensitivity):
        raise JitterError(f"sensitivity must be finite, got {sensitivity!r}")
    amplitude = _positive(amplitude, "amplitude")
    omega = 2 * math.pi * _positive(frequency, "frequency")
    if not math.isfinite(duration) or duration < 0:
        raise JitterError(f"duration must be finite and not negative, got {duration!r}")
    return abs(sensitivity) * amplitude * 2 / omega * abs(math.sin(omega * duration / 2))
