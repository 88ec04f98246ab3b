"""Tests of the model parameter fits"""

import numpy as np
import pytest

from pqo.modelfit import (FitError, GateCurve, fit_gate, fit_limiter, fit_pair, fit_quadratic,
                          quadratic, series, softplus)

C_COUPLE = 10e-12
CURVE = GateCurve(low=1.0e-12, high=4.7e-12, mid=0.28, width=0.044, kappa=1.7, slope=-4e-14)


def test_gate_curve_limits():
    assert CURVE(-1.0) == pytest.approx(1.0e-12 + 4e-14, rel=1e-3)
    # C approaches high as 1 - kappa / u far into inversion
    u = (5.0 - CURVE.mid) / CURVE.width
    expected = CURVE.low - 4e-14 * 5.0 + (CURVE.high - CURVE.low) * (1 - CURVE.kappa / u)
    assert CURVE(5.0) == pytest.approx(expected, rel=2e-3)


def test_gate_fit_recovers_curve():
    v = np.linspace(-0.7, 1.4, 30)
    found = fit_gate(v, CURVE(v), C_COUPLE)
    assert found.mid == pytest.approx(CURVE.mid, abs=1e-4)
    assert found.high == pytest.approx(CURVE.high, rel=1e-3)
    assert np.max(np.abs(series(C_COUPLE, found(v)) / series(C_COUPLE, CURVE(v)) - 1)) < 1e-4


def test_gate_fit_refuses_flat_curve():
    v = np.linspace(-0.7, 1.4, 30)
    with pytest.raises(FitError):
        fit_gate(v, np.full_like(v, 1e-12), C_COUPLE)


def test_gate_fit_refuses_nan():
    v = np.linspace(-0.7, 1.4, 30)
    c = CURVE(v)
    c[3] = np.nan
    with pytest.raises(FitError):
        fit_gate(v, c, C_COUPLE)


def test_quadratic_round_trip():
    x = np.array([0.15, 0.3, 0.6, 1.05])
    coefficients = fit_quadratic(x, 1.0 + 0.2 * x - 0.5 * x**2)
    assert coefficients == pytest.approx((1.0, 0.2, -0.5), abs=1e-9)
    assert quadratic(coefficients, 0.45) == pytest.approx(1.0 + 0.09 - 0.10125)


def test_pair_fit():
    v = np.linspace(-0.8, 0.8, 81)
    current = -0.5 * 3.4e-3 * np.tanh(v / 0.23)
    peak, v_sat = fit_pair(v, current)
    assert peak == pytest.approx(3.4e-3, rel=1e-4)
    assert v_sat == pytest.approx(0.23, rel=1e-4)


def test_pair_fit_refuses_positive_conductance():
    v = np.linspace(-0.8, 0.8, 81)
    with pytest.raises(FitError):
        fit_pair(v, 1e-3 * np.tanh(v / 0.2))


def test_softplus_is_finite_far_out():
    assert softplus(1e4, 0.1) == pytest.approx(1e4)
    assert softplus(-1e4, 0.1) == pytest.approx(0.0, abs=1e-30)


def test_limiter_fit_shares_the_knee():
    amplitude = np.array([0.5, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2])
    bend = 6e-3 * softplus(amplitude - 0.84, 0.15)
    i_low, i_high, g, a_on, soft = fit_limiter(amplitude, 3.9e-3 - bend, 5.0e-3 - bend)
    assert (i_low, i_high) == pytest.approx((3.9e-3, 5.0e-3), rel=1e-3)
    assert g == pytest.approx(6e-3, rel=1e-2)
    assert a_on == pytest.approx(0.84, abs=2e-3)
    assert soft == pytest.approx(0.15, rel=2e-2)


def test_limiter_fit_refuses_rising_tail():
    amplitude = np.array([0.5, 0.7, 0.9, 1.1])
    with pytest.raises(FitError):
        fit_limiter(amplitude, 3e-3 + amplitude * 1e-4, 4e-3 - amplitude * 1e-4)
