"""Tests of the divider measurements"""

import numpy as np
import pytest

from pqo.divider import (ClockError, InputLoad, admittance, division, duty_cycles, duty_range,
                         edges, input_load, largest_load, least_resistance, top_frequency)

VDD = 1.2
LOW, HIGH = 0.2 * VDD, 0.8 * VDD
FREQ = 1.25e9


def times(stop, step):
    return np.linspace(0.0, stop, int(round(stop / step)) + 1)


def clock(freq_out, duty, stop=40e-9, step=2e-12, rise=40e-12, phase=0.3):
    """Clock between 0 and VDD with linear edges, high for duty of each period at VDD / 2."""
    t = times(stop, step)
    period = 1 / freq_out
    high_time = duty * period
    seconds = ((t * freq_out + phase) % 1.0) * period
    inside = np.minimum(seconds, high_time - seconds)
    outside = -np.minimum(seconds - high_time, period - seconds)
    distance = np.where(seconds < high_time, inside, outside)
    return t, VDD * np.clip(0.5 + distance / rise, 0.0, 1.0)


def test_edges_at_the_middle_level():
    t, y = clock(FREQ / 4, 0.5)
    rises = edges(t, y, LOW, HIGH)
    falls = edges(t, y, LOW, HIGH, rising=False)
    assert np.allclose(np.diff(rises), 4 / FREQ, atol=1e-13)
    assert np.allclose(falls[falls > rises[0]][:3] - rises[:3], 2 / FREQ, atol=1e-13)


def test_runt_pulse_gives_no_edge():
    t, y = clock(FREQ / 4, 0.5)
    runt = (t > 20.1e-9) & (t < 20.4e-9)
    y = np.where(runt & (y < 0.1), 0.6 * VDD, y)
    assert edges(t, y, LOW, HIGH).size == edges(*clock(FREQ / 4, 0.5), LOW, HIGH).size


@pytest.mark.parametrize("factor, exact", [(4, True), (3, False), (5, False), (8, False)])
def test_division_by_four_only(factor, exact):
    t, y = clock(FREQ / factor, 0.5)
    result = division(t, y, FREQ, 4, 5e-9, 40e-9, LOW, HIGH)
    assert result.exact is exact
    assert result.ratio == pytest.approx(factor, abs=1e-3)


def test_division_fails_on_a_clock_that_stops():
    t, y = clock(FREQ / 4, 0.5)
    y = np.where(t > 30e-9, 0.0, y)
    result = division(t, y, FREQ, 4, 5e-9, 40e-9, LOW, HIGH)
    assert not result.exact
    assert np.all(result.periods == pytest.approx(4, abs=1e-3))


def test_division_fails_on_a_dead_clock():
    t = times(40e-9, 2e-12)
    result = division(t, np.full(t.size, VDD), FREQ, 4, 5e-9, 40e-9, LOW, HIGH)
    assert not result.exact
    assert result.edges == 0
    assert np.isnan(result.ratio)


def test_division_one_swallowed_pulse():
    t, y = clock(FREQ / 4, 0.5)
    period = 4 / FREQ
    swallowed = (t % period > 0) & (np.floor(t / period) == 8)
    result = division(t, np.where(swallowed, 0.0, y), FREQ, 4, 5e-9, 40e-9, LOW, HIGH)
    assert not result.exact


@pytest.mark.parametrize("duty", [0.4, 0.6])
def test_duty_not_inverted(duty):
    t, y = clock(FREQ / 4, duty)
    duties = duty_cycles(t, y, 5e-9, 40e-9, LOW, HIGH)
    assert duties.size >= 9
    assert np.allclose(duties, duty, atol=1e-4)


def test_duty_needs_a_whole_period():
    t, y = clock(FREQ / 4, 0.5)
    with pytest.raises(ClockError):
        duty_cycles(t, np.zeros_like(y), 5e-9, 40e-9, LOW, HIGH)


@pytest.mark.parametrize("capacitance, resistance", [(10e-15, 20e3), (24e-15, 5e3)])
def test_input_load_from_the_fundamental(capacitance, resistance):
    t = times(20e-9, 2.5e-12)
    omega = 2 * np.pi * FREQ
    v = 1.2 + 0.375 * np.cos(omega * t + 0.4)
    i = (-capacitance * 0.375 * omega * np.sin(omega * t + 0.4) + (v - 1.2) / resistance
         + 20e-6 * np.cos(3 * omega * t) + 5e-6)
    load = input_load(t, v, i, FREQ, 2e-9, 20e-9)
    assert load.capacitance == pytest.approx(capacitance, rel=2e-3)
    assert load.resistance == pytest.approx(resistance, rel=2e-3)


def test_input_load_sign_follows_the_current():
    t = times(20e-9, 2.5e-12)
    omega = 2 * np.pi * FREQ
    v = 0.375 * np.cos(omega * t)
    i = -10e-15 * 0.375 * omega * np.sin(omega * t)
    assert input_load(t, v, -i, FREQ, 0.0, 20e-9).capacitance == pytest.approx(-10e-15, rel=2e-3)
    assert admittance(t, v, i, FREQ, 0.0, 20e-9).imag > 0


@pytest.mark.parametrize("case", ["short", "nan", "unsorted", "window", "flat", "frequency"])
def test_input_load_bad_input(case):
    t = times(20e-9, 2.5e-12)
    v = 0.375 * np.cos(2 * np.pi * FREQ * t)
    i = 1e-4 * np.sin(2 * np.pi * FREQ * t)
    freq, window = FREQ, (0.0, 20e-9)
    if case == "short":
        i = i[:-5]
    elif case == "nan":
        v = v.copy()
        v[100] = np.nan
    elif case == "unsorted":
        t = t[::-1]
    elif case == "window":
        window = (5e-9, 30e-9)
    elif case == "flat":
        v = np.zeros_like(t)
    elif case == "frequency":
        freq = -FREQ
    with pytest.raises(ClockError):
        input_load(t, v, i, freq, *window)


@pytest.mark.parametrize("case", ["short", "levels", "window", "factor", "empty"])
def test_division_bad_input(case):
    t, y = clock(FREQ / 4, 0.5)
    low, high, window, factor = LOW, HIGH, (5e-9, 40e-9), 4
    if case == "short":
        y = y[:-1]
    elif case == "levels":
        low, high = HIGH, LOW
    elif case == "window":
        window = (5e-9, 41e-9)
    elif case == "factor":
        factor = 0
    elif case == "empty":
        t, y = np.array([]), np.array([])
    with pytest.raises(ClockError):
        division(t, y, FREQ, factor, *window, low, high)


@pytest.mark.parametrize("loads, label", [
    ({"tank_p": InputLoad(8e-15, 20e3), "tank_n": InputLoad(9e-15, 19e3)}, "tank_n"),
    ({"tank_p": InputLoad(9e-15, 19e3), "tank_n": InputLoad(8e-15, 20e3)}, "tank_p"),
])
def test_largest_and_least(loads, label):
    assert largest_load(loads)[0] == label
    assert least_resistance(loads)[0] == label
    assert largest_load(loads)[1].capacitance == 9e-15


def test_duty_range_both_orders():
    first = {0.8e9: [0.49, 0.50], 1.35e9: [0.46, 0.53]}
    second = dict(reversed(list(first.items())))
    for duties in (first, second):
        assert duty_range(duties) == ((1.35e9, 0.46), (1.35e9, 0.53))
    assert duty_range({0.8e9: [0.47], 1.35e9: [0.52]}) == ((0.8e9, 0.47), (1.35e9, 0.52))
    assert duty_range({0.8e9: [0.52], 1.35e9: [0.47]}) == ((1.35e9, 0.47), (0.8e9, 0.52))
    with pytest.raises(ClockError):
        duty_range({0.8e9: []})
    with pytest.raises(ClockError):
        largest_load({})


def test_top_frequency_bisects_to_the_step():
    tried = []

    def divides(freq):
        tried.append(freq)
        return freq <= 2.37e9

    top, bounded = top_frequency(divides, 1.35e9, 0.4e9, 7, 3)
    assert bounded
    assert 2.37e9 - 0.05e9 <= top <= 2.37e9
    assert len(tried) == 6


def test_top_frequency_ceiling_and_first_step():
    assert top_frequency(lambda freq: True, 1.35e9, 0.4e9, 7, 3) == (pytest.approx(4.15e9), False)
    top, bounded = top_frequency(lambda freq: freq < 1.4e9, 1.35e9, 0.4e9, 7, 3)
    assert bounded and top == pytest.approx(1.35e9)
    with pytest.raises(ClockError):
        top_frequency(lambda freq: True, 1.35e9, 0.0, 7, 3)
