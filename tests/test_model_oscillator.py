"""Oscillator equation and its fit"""

import numpy as np
import pytest

from model import oscillator

SWEEP = [(coarse, 21) for coarse in (0, 40, 80, 127)] + [(40, trim) for trim in (0, 42, 63)]


def synthetic(true, codes=SWEEP):
    return [(coarse, trim, float(oscillator.frequency_hz(true, coarse, trim))) for coarse, trim in codes]


def test_current_share_at_the_reference_codes():
    assert oscillator.current_share(64, 21, 144) == pytest.approx(1.0)
    assert oscillator.current_share(0, 21, 144) == pytest.approx(0.5)
    assert oscillator.current_share(64, 0, 144) == pytest.approx(144 / 165)


def test_frequency_rises_with_both_codes():
    osc = oscillator.Oscillator(0.61, 0.93, 0.78, 144)
    assert oscillator.frequency_hz(osc, 41, 21) > oscillator.frequency_hz(osc, 40, 21)
    assert oscillator.frequency_hz(osc, 40, 22) > oscillator.frequency_hz(osc, 40, 21)
    assert oscillator.period_ns(osc, 64, 21) == pytest.approx(0.61 + 0.93)


@pytest.mark.parametrize("true", [oscillator.Oscillator(0.61, 0.93, 0.78, 144),
                                  oscillator.Oscillator(0.2, 1.3, 1.2, 30),
                                  oscillator.Oscillator(0.87, 0.52, 1.07, 131.6)])
def test_fit_returns_the_parameters_it_was_made_from(true):
    print(f"fit of synthetic data from {true}")
    fit, residual = oscillator.fit(synthetic(true))
    assert fit.t0_ns == pytest.approx(true.t0_ns, rel=1e-4)
    assert fit.k_ns == pytest.approx(true.k_ns, rel=1e-4)
    assert fit.beta == pytest.approx(true.beta, rel=1e-4)
    assert fit.m == pytest.approx(true.m, rel=1e-3)
    assert residual < 1e-6


def test_fit_residual_shows_a_bad_point():
    points = synthetic(oscillator.Oscillator(0.61, 0.93, 0.78, 144))
    coarse, trim, hz = points[2]
    points[2] = (coarse, trim, hz * 1.01)
    _, residual = oscillator.fit(points)
    assert 0.2 < residual < 1.0


def test_fit_refuses_too_few_or_garbled_points():
    points = synthetic(oscillator.Oscillator(0.61, 0.93, 0.78, 144))
    with pytest.raises(oscillator.FitError):
        oscillator.fit(points[:4])
    with pytest.raises(oscillator.FitError):
        oscillator.fit(points[:4] + [(40, 21, -1.0)] + points[5:])
    with pytest.raises(oscillator.FitError):
        oscillator.fit([(coarse, 21, hz) for coarse, _, hz in points])
    with pytest.raises(oscillator.FitError):
        oscillator.fit([(128, 21, 6e8)] + points)
    with pytest.raises(oscillator.FitError):
        oscillator.fit([row[:2] for row in points])


def test_error_sign_and_scale():
    assert oscillator.error_pct(637.5e6) == pytest.approx(2.0)
    assert oscillator.error_pct(612.5e6) == pytest.approx(-2.0)


def test_logic_parameters_and_file():
    osc = oscillator.Oscillator(0.61, 0.93, 0.78, 144)
    params = oscillator.logic_parameters({"rep": osc, "a": osc, "b": osc})
    assert params["a_k_ns"] == 0.93 and params["rep_m"] == 144 and len(params) == 12
    text = oscillator.plusarg_text(params)
    assert "+a_beta=0.78\n" in text and text.count("\n") == 12
    with pytest.raises(oscillator.FitError):
        oscillator.logic_parameters({"rep": osc, "a": osc})
    with pytest.raises(oscillator.FitError):
        oscillator.plusarg_text({"a_m": float("nan")})


def test_codes_out_of_range_are_refused():
    osc = oscillator.Oscillator(0.61, 0.93, 0.78, 144)
    with pytest.raises(oscillator.FitError):
        oscillator.frequency_hz(osc, 128, 21)
    with pytest.raises(oscillator.FitError):
        oscillator.frequency_hz(osc, 10, 64)
    with pytest.raises(oscillator.FitError):
        oscillator.frequency_hz(osc, np.array([10.5]), 21)
