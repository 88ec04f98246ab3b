"""Tests of the channel search"""

import math

import numpy as np
import pytest

from pqo.search import CHANNELS_HZ, find_setting, tune_margin, tune_margins, tuning_gain

V_LO = 0.15
V_HI = 1.05
MHZ = 1e6


def varactor_curve(center):
    """Steep below about 0.5 V and flat above, like a MOS varactor tank."""
    return lambda vtune: center + 80 * MHZ * np.tanh((vtune - 0.3) / 0.25)


def saturating_curve(start):
    """Asymmetric curve with a sharp rise and a long flat top."""
    return lambda vtune: start + 160 * MHZ * (1 - np.exp(-(vtune - V_LO) / 0.25))


def falling_curve(center):
    """Frequency falling with tuning voltage."""
    return lambda vtune: center - 60 * MHZ * np.tanh((vtune - 0.4) / 0.2)


class Counter:
    """Measurement stand-in that records every call."""

    def __init__(self, curve):
        self.curve = curve
        self.calls = []

    def __call__(self, band_word, vtune):
        self.calls.append((band_word, vtune))
        return float(self.curve(vtune))


def linear_guess(curve, target):
    f_lo, f_hi = curve(V_LO), curve(V_HI)
    return V_LO + (target - f_lo) * (V_HI - V_LO) / (f_hi - f_lo)


@pytest.mark.parametrize("curve, target", [
    (varactor_curve(1053 * MHZ), 1090 * MHZ),
    (varactor_curve(1000 * MHZ), 978 * MHZ),
    (saturating_curve(940 * MHZ), 978 * MHZ),
    (saturating_curve(1040 * MHZ), 1090 * MHZ),
    (falling_curve(1065 * MHZ), 1090 * MHZ),
])
def test_search_lands_on_target(curve, target):
    # Check the guard: a straight line misses by far
    assert abs(curve(linear_guess(curve, target)) - target) > 10 * MHZ

    # Search with two steps
    measure = Counter(curve)
    setting = find_setting(measure, 5, target, V_LO, V_HI, curve(V_LO), curve(V_HI), steps=2)
    assert abs(setting.f_reached - target) < 2 * MHZ
    assert setting.error_hz == pytest.approx(setting.f_reached - target)
    assert setting.f_reached == pytest.approx(curve(setting.vtune))
    assert V_LO <= setting.vtune <= V_HI
    assert len(measure.calls) <= 3
    assert all(word == 5 for word, _ in measure.calls)
    assert [vtune for _, vtune in measure.calls] == [vtune for vtune, _ in setting.history]


def test_first_point_is_linear():
    curve = varactor_curve(1053 * MHZ)
    measure = Counter(curve)
    setting = find_setting(measure, 2, 1090 * MHZ, V_LO, V_HI, curve(V_LO), curve(V_HI), steps=0)
    assert len(measure.calls) == 1
    assert setting.vtune == pytest.approx(linear_guess(curve, 1090 * MHZ))


def test_linear_curve_stops_early():
    def curve(vtune):
        return 950 * MHZ + 200 * MHZ * (vtune - V_LO) / (V_HI - V_LO)

    measure = Counter(curve)
    setting = find_setting(measure, 1, 978 * MHZ, V_LO, V_HI, curve(V_LO), curve(V_HI))
    assert len(measure.calls) == 1
    assert setting.f_reached == pytest.approx(978 * MHZ, abs=1.0)


def test_target_beyond_band_is_clipped():
    curve = varactor_curve(1000 * MHZ)
    measure = Counter(curve)
    setting = find_setting(measure, 1, 1200 * MHZ, V_LO, V_HI, curve(V_LO), curve(V_HI))
    assert setting.vtune == V_HI
    assert setting.error_hz < -100 * MHZ
    assert 1 <= len(measure.calls) <= 3


def test_bad_measurement_raises():
    curve = varactor_curve(1053 * MHZ)
    with pytest.raises(ValueError, match="measured"):
        find_setting(lambda word, vtune: math.nan, 0, 1090 * MHZ, V_LO, V_HI,
                     curve(V_LO), curve(V_HI))
    with pytest.raises(ValueError):
        find_setting(Counter(curve), 0, 1090 * MHZ, V_LO, V_HI, 1e9, 1e9)
    with pytest.raises(ValueError):
        find_setting(Counter(curve), 0, 1090 * MHZ, V_HI, V_LO, curve(V_LO), curve(V_HI))


@pytest.mark.parametrize("ends, band, margin", [
    ({3: (1000 * MHZ, 1100 * MHZ), 4: (1060 * MHZ, 1180 * MHZ)}, 4, 30 * MHZ),
    ({4: (1060 * MHZ, 1180 * MHZ), 3: (1000 * MHZ, 1100 * MHZ)}, 4, 30 * MHZ),
    ({3: (1040 * MHZ, 1150 * MHZ), 4: (1000 * MHZ, 1105 * MHZ)}, 3, 50 * MHZ),
    ({4: (1000 * MHZ, 1105 * MHZ), 3: (1040 * MHZ, 1150 * MHZ)}, 3, 50 * MHZ),
    ({3: (1150 * MHZ, 1040 * MHZ), 4: (1105 * MHZ, 1000 * MHZ)}, 3, 50 * MHZ),
])
def test_margin_picks_widest(ends, band, margin):
    word, found = tune_margin(ends, 1090 * MHZ)
    assert word == band
    assert found == pytest.approx(margin)


@pytest.mark.parametrize("ends, band, margin", [
    ({1: (990 * MHZ, 1100 * MHZ), 2: (1010 * MHZ, 1120 * MHZ)}, 1, -12 * MHZ),
    ({2: (1010 * MHZ, 1120 * MHZ), 1: (990 * MHZ, 1100 * MHZ)}, 1, -12 * MHZ),
    ({1: (900 * MHZ, 960 * MHZ), 2: (1010 * MHZ, 1120 * MHZ)}, 1, -18 * MHZ),
])
def test_margin_outside_every_band(ends, band, margin):
    word, found = tune_margin(ends, 978 * MHZ)
    assert word == band
    assert found == pytest.approx(margin)
    assert found < 0


def test_margins_for_both_channels():
    ends = {0: (950 * MHZ, 1030 * MHZ), 1: (1040 * MHZ, 1120 * MHZ)}
    margins = tune_margins(ends)
    assert list(margins) == list(CHANNELS_HZ)
    assert margins[978 * MHZ] == (0, pytest.approx(28 * MHZ))
    assert margins[1090 * MHZ] == (1, pytest.approx(30 * MHZ))


def test_margin_bad_input():
    with pytest.raises(ValueError):
        tune_margin({}, 978 * MHZ)
    with pytest.raises(ValueError):
        tune_margin({0: (math.nan, 1e9)}, 978 * MHZ)
    with pytest.raises(ValueError):
        tune_margin({0: (950 * MHZ, 1e9)}, -978 * MHZ)


def test_tuning_gain_two_points():
    assert tuning_gain([(0.15, 1000 * MHZ), (1.05, 1180 * MHZ)], 0.6) == pytest.approx(200 * MHZ)


def test_tuning_gain_follows_curve():
    curve = saturating_curve(950 * MHZ)
    voltages = np.linspace(V_LO, V_HI, 10)
    points = [(v, curve(v)) for v in voltages]
    # Exact slope of the curve at 0.5 V
    exact = 160 * MHZ / 0.25 * np.exp(-(0.5 - V_LO) / 0.25)
    assert tuning_gain(points, 0.5) == pytest.approx(exact, rel=0.05)


def test_tuning_gain_later_point_wins_and_no_extrapolation():
    points = [(0.15, 1000 * MHZ), (1.05, 1100 * MHZ), (1.05, 1180 * MHZ)]
    assert tuning_gain(points, 0.6) == pytest.approx(200 * MHZ)
    with pytest.raises(ValueError):
        tuning_gain(points, 1.2)
    with pytest.raises(ValueError):
        tuning_gain([(0.5, 1000 * MHZ)], 0.5)
