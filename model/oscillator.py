"""Oscillator frequency model"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

NOMINAL_HZ = 625e6
COARSE_BITS = 7
TRIM_BITS = 7
COARSE_TOP = (1 << COARSE_BITS) - 1
TRIM_TOP = (1 << TRIM_BITS) - 1
# trim code from which calibration starts, and the replica's during the coarse search
REPLICA_TRIM = 42
M_GRID = (10.0, 40.0, 150.0, 600.0)
OSCILLATORS = ("rep", "a", "b")
PARAMETERS = ("t0_ns", "k_ns", "beta", "m")


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class Oscillator:
    t0_ns: float
    k_ns: float
    beta: float
    m: float

    def plusargs(self, name):
        return {f"{name}_{key}": getattr(self, key) for key in PARAMETERS}


def _code(value, top, name):
    array = np.asarray(value)
    if not np.issubdtype(array.dtype, np.number) or np.any(array < 0) or np.any(array > top) \
            or np.any(array != np.round(array)):
        raise FitError(f"{name} must be whole codes 0..{top}, got {value!r}")
    return array.astype(float)


def current_share(coarse, trim, m):
    """Bias current against code 64 and the reference trim: (64 + c)/128 (m + t)/(m + 42).

    m is the trim's main in seven-bit trim codes (210 on the drawn pair).
    """
    coarse = _code(coarse, COARSE_TOP, "coarse")
    trim = _code(trim, TRIM_TOP, "trim")
    return (64 + coarse) / 128 * (m + trim) / (m + REPLICA_TRIM)


def period_ns(oscillator, coarse, trim):
    share = current_share(coarse, trim, oscillator.m)
    return oscillator.t0_ns + oscillator.k_ns * share ** (-oscillator.beta)


def frequency_hz(oscillator, coarse, trim):
    return 1e9 / period_ns(oscillator, coarse, trim)


def error_pct(frequency, target_hz=NOMINAL_HZ):
    """Frequency error (%), positive when fast."""
    return 100.0 * (np.asarray(frequency, dtype=float) / target_hz - 1.0)


def _points(points):
    array = np.asarray(points, dtype=float)
    if array.ndim != 2 or array.shape[1] != 3:
        raise FitError(f"points must be rows of (coarse, trim, hz), got shape {array.shape}")
    if not np.all(np.isfinite(array)) or np.any(array[:, 2] <= 0):
        raise FitError("points hold a missing or non-positive frequency")
    coarse = _code(array[:, 0], COARSE_TOP, "coarse")
    trim = _code(array[:, 1], TRIM_TOP, "trim")
    if len(set(zip(coarse, trim))) < len(PARAMETERS) + 1:
        raise FitError(f"need at least {len(PARAMETERS) + 1} distinct codes, got {len(array)}")
    if len(set(coarse)) < 3 or len(set(trim)) < 2:
        raise FitError("need three coarse codes and two trim codes to separate the parameters")
    return coarse, trim, array[:, 2]


def _linear_part(shares, periods, beta):
    """t0 and k by least squares for a fixed beta."""
    basis = np.column_stack([np.ones_like(shares), shares ** (-beta)])
    (t0, k), *_ = np.linalg.lstsq(basis, periods, rcond=None)
    return t0, k


def fit(points):
    """Oscillator parameters fitted to (coarse, trim, hz) points, and the largest residual (%).

    beta and m are searched by least squares on the relative period error, with
    t0 and k solved linearly inside, started from a grid so that the answer
    does not hang on one starting point.
    """
    coarse, trim, hz = _points(points)
    periods = 1e9 / hz

    def residual(x):
        beta, m = x[0], math.exp(x[1])
        shares = current_share(coarse, trim, m)
        t0, k = _linear_part(shares, periods, beta)
        return (t0 + k * shares ** (-beta)) / periods - 1.0

    # start from a grid of beta and m, whose middle points bracket the drawn pair's main of 210
    best = None
    for beta in (0.5, 1.0, 1.5, 2.0):
        for m in M_GRID:
            trial = least_squares(residual, [beta, math.log(m)],
                                  bounds=([0.05, math.log(0.5)], [4.0, math.log(1e5)]),
                                  x_scale=[0.1, 0.5], xtol=1e-14, ftol=1e-14, gtol=1e-14)
            if best is None or trial.cost < best.cost:
                best = trial

    beta, m = best.x[0], math.exp(best.x[1])
    t0, k = _linear_part(current_share(coarse, trim, m), periods, beta)
    if k <= 0:
        raise FitError(f"fitted k = {k:.4g} ns: frequency does not rise with current")
    oscillator = Oscillator(float(t0), float(k), float(beta), float(m))
    worst = float(np.max(np.abs(residual(best.x)))) * 100.0
    return oscillator, worst


def logic_parameters(oscillators):
    """Plusarg names and values for the logic bench, from a dict keyed rep, a and b."""
    missing = [name for name in OSCILLATORS if name not in oscillators]
    if missing:
        raise FitError("no fit for " + ", ".join(missing))
    params = {}
    for name in OSCILLATORS:
        params.update(oscillators[name].plusargs(name))
    return params


def plusarg_text(params):
    """Parameter file text, one plusarg a line."""
    lines = []
    for name, value in params.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FitError(f"{name} = {value!r} is not a finite number")
        lines.append(f"+{name}={value:.9g}")
    return "\n".join(lines) + "\n"
