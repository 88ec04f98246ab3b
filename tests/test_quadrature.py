"""Tests of the quadrature measurement"""

import math

import numpy as np
import pytest

from pqo.quadrature import measure_channel, worst_of
from pqo.sinefit import NoOscillation

COMMON_MODE = 0.6
NOISE = 2e-3
T_START = 5e-9


def uneven_time(seed, stop=40e-9, mean_step=15e-12):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, int(1.2 * stop / mean_step)) * mean_step
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop - 0.3 * mean_step], stop)


def outputs(time, freq, i_amp, q_amp, i_lead_deg, seed, i_phase_deg=None):
    """Single-ended I and Q outputs with I ahead of Q by i_lead_deg.

    With i_phase_deg, I has that phase at T_START, where the fits take it.
    """
    rng = np.random.default_rng(seed)
    if i_phase_deg is None:
        phase = 2 * np.pi * freq * time + 0.7
    else:
        phase = 2 * np.pi * freq * (time - T_START) + math.radians(i_phase_deg)
    i_diff = i_amp * np.cos(phase)
    q_diff = q_amp * np.cos(phase - math.radians(i_lead_deg))
    wobble = 0.02 * np.cos(2 * np.pi * 0.05 * freq * time)

    # Split into single-ended pins around a common mode
    pins = []
    for diff in (i_diff, q_diff):
        pins.append(COMMON_MODE + wobble + diff / 2 + rng.normal(0.0, NOISE / 2, time.size))
        pins.append(COMMON_MODE + wobble - diff / 2 + rng.normal(0.0, NOISE / 2, time.size))
    return pins


def test_known_channel():
    time = uneven_time(21)
    i_p, i_n, q_p, q_n = outputs(time, 1090e6, 0.40, 0.36, 92.5, seed=1)
    result = measure_channel(time, i_p, i_n, q_p, q_n, floor=0.05, t_start=5e-9, t_stop=40e-9)

    # Compare with the generated outputs
    assert result.freq == pytest.approx(1090e6, rel=1e-5)
    assert result.i_amp == pytest.approx(0.40, rel=5e-3)
    assert result.q_amp == pytest.approx(0.36, rel=5e-3)
    assert result.phase_i_minus_q_deg == pytest.approx(92.5, abs=0.2)
    assert result.quad_error_deg == pytest.approx(2.5, abs=0.2)
    assert result.quad_error_mag_deg == pytest.approx(2.5, abs=0.2)
    assert result.imbalance_db == pytest.approx(20 * math.log10(0.40 / 0.36), abs=0.05)
    assert result.i_fit.freq == result.q_fit.freq


def test_negative_error_keeps_sign():
    time = uneven_time(22)
    i_p, i_n, q_p, q_n = outputs(time, 978e6, 0.30, 0.33, 88.8, seed=2)
    result = measure_channel(time, i_p, i_n, q_p, q_n, floor=0.05, t_start=5e-9, t_stop=40e-9)
    assert result.quad_error_deg == pytest.approx(-1.2, abs=0.2)
    assert result.quad_error_mag_deg == pytest.approx(1.2, abs=0.2)
    assert result.imbalance_db == pytest.approx(20 * math.log10(0.30 / 0.33), abs=0.05)
    assert result.imbalance_db < 0


def test_swapping_i_and_q():
    time = uneven_time(23)
    i_p, i_n, q_p, q_n = outputs(time, 1090e6, 0.40, 0.36, 92.5, seed=3)
    window = dict(floor=0.05, t_start=5e-9, t_stop=40e-9)
    straight = measure_channel(time, i_p, i_n, q_p, q_n, **window)

    # Swap outputs and expect Q to lead
    swapped = measure_channel(time, q_p, q_n, i_p, i_n, i_leads=False, **window)
    assert swapped.phase_i_minus_q_deg == pytest.approx(-straight.phase_i_minus_q_deg, abs=1e-6)
    assert swapped.quad_error_deg == pytest.approx(-2.5, abs=0.2)
    assert swapped.imbalance_db == pytest.approx(-straight.imbalance_db, abs=1e-9)

    # Swap outputs but still expect I to lead
    wrong = measure_channel(time, q_p, q_n, i_p, i_n, **window)
    assert wrong.quad_error_mag_deg == pytest.approx(177.5, abs=0.2)


def test_swapped_pins_of_one_output():
    time = uneven_time(24)
    i_p, i_n, q_p, q_n = outputs(time, 978e6, 0.40, 0.40, 90.0, seed=4)
    result = measure_channel(time, i_n, i_p, q_p, q_n, floor=0.05, t_start=5e-9, t_stop=40e-9)
    assert result.phase_i_minus_q_deg == pytest.approx(-90.0, abs=0.2)
    assert result.quad_error_mag_deg == pytest.approx(180.0, abs=0.2)


def test_output_under_floor():
    time = uneven_time(25)
    i_p, i_n, q_p, q_n = outputs(time, 1090e6, 0.40, 0.02, 90.0, seed=5)

    # Check the guard: the weak output is measured with a lower floor
    result = measure_channel(time, i_p, i_n, q_p, q_n, floor=0.01, t_start=5e-9, t_stop=40e-9)
    assert result.q_amp == pytest.approx(0.02, rel=0.05)
    with pytest.raises(NoOscillation, match="below the floor"):
        measure_channel(time, i_p, i_n, q_p, q_n, floor=0.05, t_start=5e-9, t_stop=40e-9)


def test_q_leading_reads_180():
    time = uneven_time(26)
    i_p, i_n, q_p, q_n = outputs(time, 1090e6, 0.40, 0.40, -90.0, seed=6)
    result = measure_channel(time, i_p, i_n, q_p, q_n, floor=0.05, t_start=T_START,
                             t_stop=40e-9, i_leads=True)
    assert result.phase_i_minus_q_deg == pytest.approx(-90.0, abs=0.2)
    assert result.quad_error_mag_deg == pytest.approx(180.0, abs=0.2)


@pytest.mark.parametrize("i_phase_deg, i_lead_deg, q_phase_deg, error_deg", [
    (-170.0, 91.5, 98.5, 1.5),
    (-135.0, 88.5, 136.5, -1.5),
])
def test_error_across_the_wrap(i_phase_deg, i_lead_deg, q_phase_deg, error_deg):
    time = uneven_time(27)
    i_p, i_n, q_p, q_n = outputs(time, 978e6, 0.35, 0.35, i_lead_deg, seed=7,
                                 i_phase_deg=i_phase_deg)
    result = measure_channel(time, i_p, i_n, q_p, q_n, floor=0.05, t_start=T_START,
                             t_stop=40e-9)

    # Check that the fitted phases straddle +-180 degrees
    assert result.i_fit.phase_deg == pytest.approx(i_phase_deg, abs=0.3)
    assert result.q_fit.phase_deg == pytest.approx(q_phase_deg, abs=0.3)

    # Expect the small error, not 360 degrees less it
    assert result.quad_error_deg == pytest.approx(error_deg, abs=0.2)
    assert result.quad_error_mag_deg == pytest.approx(abs(error_deg), abs=0.2)


def test_lag_past_90_wraps_once():
    time = uneven_time(28)
    i_p, i_n, q_p, q_n = outputs(time, 1090e6, 0.40, 0.40, -100.0, seed=8)
    result = measure_channel(time, i_p, i_n, q_p, q_n, floor=0.05, t_start=T_START,
                             t_stop=40e-9)
    assert result.quad_error_deg == pytest.approx(170.0, abs=0.2)
    assert result.quad_error_mag_deg == pytest.approx(170.0, abs=0.2)


@pytest.mark.parametrize("leads, worst", [
    ({978e6: 91.2, 1090e6: 87.5}, (1090e6, 2.5)),
    ({978e6: 87.5, 1090e6: 91.2}, (978e6, 2.5)),
    ({978e6: 91.2, 1090e6: -90.0}, (1090e6, 180.0)),
    ({978e6: -90.0, 1090e6: 91.2}, (978e6, 180.0)),
])
def test_worst_channel(leads, worst):
    errors = {}
    for number, (freq, lead) in enumerate(leads.items()):
        time = uneven_time(30 + number)
        pins = outputs(time, freq, 0.40, 0.40, lead, seed=10 + number)
        result = measure_channel(time, *pins, floor=0.05, t_start=T_START, t_stop=40e-9)
        errors[freq] = result.quad_error_deg
    label, value = worst_of(errors)
    assert label == worst[0]
    assert value == pytest.approx(worst[1], abs=0.2)


@pytest.mark.parametrize("values, label", [
    ({978: 1.2, 1090: -2.5}, 1090),
    ({978: -2.5, 1090: 1.2}, 978),
    ({978: 2.5, 1090: -1.2}, 978),
    ({978: -1.2, 1090: 2.5}, 1090),
])
def test_worst_of(values, label):
    assert worst_of(values) == (label, 2.5)


def test_worst_of_bad_input():
    with pytest.raises(ValueError):
        worst_of({})
    with pytest.raises(ValueError):
        worst_of({978: 1.0, 1090: math.nan})
