"""Oscillator equation and its fit"""

import numpy as np
import pytest

from model import oscillator

SWEEP = [(coarse, 42) for coarse in (0, 40, 80, 127)] + [(40, trim) for trim in (0, 84, 127)]


def synthetic(true, codes=SWEEP):
    return [(coarse, trim, float(oscillator.frequency_hz(true, coarse, trim))) for coarse, trim in codes]


def test_current_share_at_the_reference_codes():
    assert oscillator.REPLICA_TRIM == 42 and oscillator.TRIM_TOP == 127
    assert oscillator.current_share(64, 42, 210) == pytest.approx(1.0)
    assert oscillator.current_share(0, 42, 210) == pytest.approx(0.5)
    assert oscillator.current_share(64, 0, 210) == pytest.approx(210 / 252)
    assert oscillator.current_share(64, 127, 210) == pytest.approx(337 / 252)
    assert oscillator.current_share(127, 127, 210) == pytest.approx(191 / 128 * 337 / 252)


def test_fit_grid_brackets_the_drawn_main():
    below = [m for m in oscillator.M_GRID if m < 210]
    above = [m for m in oscillator.M_GRID if m > 210]
    assert below and above and min(above) / max(below) < 5


def test_frequency_rises_with_both_codes():
    osc = oscillator.Oscillator(0.61, 0.93, 0.78, 210)
    assert oscillator.frequency_hz(osc, 41, 42) > oscillator.frequency_hz(osc, 40, 42)
    assert oscillator.frequency_hz(osc, 40, 43) > oscillator.frequency_hz(osc, 40, 42)
    assert oscillator.frequency_hz(osc, 40, 127) > oscillator.frequency_hz(osc, 40, 126)
    assert oscillator.period_ns(osc, 64, 42) == pytest.approx(0.61 + 0.93)


# the main of the drawn pair (210 codes) and mains well below and above it, inside the fit's grid
@pytest.mark.parametrize("true", [oscillator.Oscillator(0.61, 0.93, 0.78, 210),
                                  oscillator.Oscillator(0.2, 1.3, 1.2, 30),
                                  oscillator.Oscillator(0.87, 0.52, 1.07, 131.6),
                                  oscillator.Oscillator(0.55, 1.0, 0.9, 420)])
def test_fit_returns_the_parameters_it_was_made_from(true):
    print(f"fit of synthetic data from {true}")
    fit, residual = oscillator.fit(synthetic(true))
    assert fit.t0_ns == pytest.approx(true.t0_ns, rel=1e-4)
    assert fit.k_ns == pytest.approx(true.k_ns, rel=1e-4)
    assert fit.beta == pytest.approx(true.beta, rel=1e-4)
    assert fit.m == pytest.approx(true.m, rel=1e-3)
    assert residual < 1e-6


def test_fit_residual_shows_a_bad_point():
    points = synthetic(oscillator.Oscillator(0.61, 0.93, 0.78, 210))
    coarse, trim, hz = points[2]
    points[2] = (coarse, trim, hz * 1.01)
    _, residual = oscillator.fit(points)
    assert 0.2 < residual < 1.0


def test_fit_refuses_too_few_or_garbled_points():
    points = synthetic(oscillator.Oscillator(0.61, 0.93, 0.78, 210))
    with pytest.raises(oscillator.FitError):
        oscillator.fit(points[:4])
    with pytest.raises(oscillator.FitError):
        oscillator.fit(points[:4] + [(40, 42, -1.0)] + points[5:])
    with pytest.raises(oscillator.FitError):
        oscillator.fit([(coarse, 42, hz) for coarse, _, hz in points])
    with pytest.raises(oscillator.FitError):
        oscillator.fit([(128, 42, 6e8)] + points)
    with pytest.raises(oscillator.FitError):
        oscillator.fit([(40, 128, 6e8)] + points)
    with pytest.raises(oscillator.FitError):
        oscillator.fit([row[:2] for row in points])


def test_error_sign_and_scale():
    assert oscillator.error_pct(637.5e6) == pytest.approx(2.0)
    assert oscillator.error_pct(612.5e6) == pytest.approx(-2.0)


def test_logic_parameters_and_file():
    osc = oscillator.Oscillator(0.61, 0.93, 0.78, 210)
    params = oscillator.logic_parameters({"rep": osc, "a": osc, "b": osc})
    assert params["a_k_ns"] == 0.93 and params["rep_m"] == 210 and len(params) == 12
    text = oscillator.plusarg_text(params)
    assert "+a_beta=0.78\n" in text and text.count("\n") == 12
    with pytest.raises(oscillator.FitError):
        oscillator.logic_parameters({"rep": osc, "a": osc})
    with pytest.raises(oscillator.FitError):
        oscillator.plusarg_text({"a_m": float("nan")})


def test_codes_out_of_range_are_refused():
    osc = oscillator.Oscillator(0.61, 0.93, 0.78, 210)
    assert oscillator.frequency_hz(osc, 10, 127) > 0
    with pytest.raises(oscillator.FitError):
        oscillator.frequency_hz(osc, 128, 42)
    with pytest.raises(oscillator.FitError):
        oscillator.frequency_hz(osc, 10, 128)
    with pytest.raises(oscillator.FitError):
        oscillator.frequency_hz(osc, 10, -1)
    with pytest.raises(oscillator.FitError):
        oscillator.frequency_hz(osc, np.array([10.5]), 42)
