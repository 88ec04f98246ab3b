"""Tests of the phase noise estimates"""

import math

import pytest

from pqo.leeson import (BOLTZMANN, combine_dbc, fm_noise_dbc_hz, leeson_dbc_hz,
                        leeson_share_dbc_hz, rael_abidi_noise_factor, tail_noise_term,
                        tank_power_w)

TANK = dict(f0=1090e6, offset=1e6, q_loaded=8, power_w=1.25e-3, noise_factor=3)
TUNING = dict(kv_hz_per_v=65e6, vn_v_per_rthz=9e-9, offset=1e6, sides=2)


def test_leeson_known_value():
    assert leeson_dbc_hz(**TANK) == pytest.approx(-130.35, abs=0.1)


def test_fm_noise_known_value():
    assert fm_noise_dbc_hz(**TUNING) == pytest.approx(-124.66, abs=0.1)


@pytest.mark.parametrize("name", ["f0", "offset", "q_loaded", "power_w", "noise_factor"])
def test_leeson_sees_factor_of_two(name):
    reference = leeson_dbc_hz(**TANK)
    changed = leeson_dbc_hz(**{**TANK, name: TANK[name] * 2})
    assert abs(changed - reference) > 2.5


def test_leeson_temperature():
    reference = leeson_dbc_hz(**TANK)
    assert leeson_dbc_hz(**TANK, temp_k=2 * 300.15) == pytest.approx(reference + 3.01, abs=0.01)


@pytest.mark.parametrize("name", ["kv_hz_per_v", "vn_v_per_rthz", "offset", "sides"])
def test_fm_noise_sees_factor_of_two(name):
    reference = fm_noise_dbc_hz(**TUNING)
    changed = fm_noise_dbc_hz(**{**TUNING, name: TUNING[name] * 2})
    assert abs(changed - reference) > 2.5


def test_one_side_is_three_db_lower():
    assert fm_noise_dbc_hz(**{**TUNING, "sides": 1}) == pytest.approx(-127.67, abs=0.02)


def test_combine():
    assert combine_dbc(-130.0, -130.0) == pytest.approx(-126.99, abs=0.01)
    assert combine_dbc(-130.35, -124.66) == pytest.approx(-123.62, abs=0.02)
    assert combine_dbc(-120.0) == pytest.approx(-120.0)


@pytest.mark.parametrize("name", ["f0", "offset", "q_loaded", "power_w", "noise_factor", "temp_k"])
@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, math.inf])
def test_leeson_rejects_bad_input(name, value):
    with pytest.raises(ValueError):
        leeson_dbc_hz(**{**TANK, "temp_k": 300.15, name: value})


def test_leeson_rejects_noise_factor_below_one():
    with pytest.raises(ValueError):
        leeson_dbc_hz(**{**TANK, "noise_factor": 0.5})


@pytest.mark.parametrize("name", ["kv_hz_per_v", "vn_v_per_rthz", "offset"])
@pytest.mark.parametrize("value", [0.0, -1.0, math.nan])
def test_fm_noise_rejects_bad_input(name, value):
    with pytest.raises(ValueError):
        fm_noise_dbc_hz(**{**TUNING, name: value})


def test_bad_sides_and_levels():
    for sides in (0, -2, 1.5):
        with pytest.raises(ValueError):
            fm_noise_dbc_hz(**{**TUNING, "sides": sides})
    with pytest.raises(ValueError):
        combine_dbc()
    with pytest.raises(ValueError):
        combine_dbc(-120.0, math.nan)


def test_rael_abidi_current_limited():
    # In the current-limited regime V0 = (4 / pi) I R, so the pair term is gamma.
    current, resistance = 3.4e-3, 500.0
    amplitude = 4 / math.pi * current * resistance
    factor = rael_abidi_noise_factor(current, resistance, amplitude, gamma=2 / 3)
    assert factor == pytest.approx(1 + 2 / 3)


def test_rael_abidi_tail_term():
    without = rael_abidi_noise_factor(3.4e-3, 500.0, 1.2, gamma=1.0)
    with_tail = rael_abidi_noise_factor(3.4e-3, 500.0, 1.2, gamma=1.0, gm_bias_s=0.045)
    assert with_tail - without == pytest.approx(4 / 9 * 0.045 * 500.0)
    with pytest.raises(ValueError):
        rael_abidi_noise_factor(3.4e-3, 500.0, 1.2, gm_bias_s=-1e-3)


def test_tank_power():
    assert tank_power_w(1.0, 500.0) == pytest.approx(1e-3)
    with pytest.raises(ValueError):
        tank_power_w(0.0, 500.0)


def test_tail_noise_term_matches_a_tail_device():
    # A device of 4 k T gamma gm at the tail gives Rael and Abidi's gamma (4/9) gm R.
    temp_k = 300.0
    density = 4 * BOLTZMANN * temp_k * 0.045
    assert tail_noise_term(density, 500.0, temp_k) == pytest.approx(4 / 9 * 0.045 * 500.0)


def test_noise_factor_with_limiter_term():
    # Limiter worth a 0.6 S device at the tail beside 40 mS of mirror legs, R = 200 ohm
    temp_k = 300.0
    unit = 4 * BOLTZMANN * temp_k
    pair = rael_abidi_noise_factor(3.4e-3, 200.0, 4 / math.pi * 3.4e-3 * 200.0)
    legs = tail_noise_term(unit * 0.040, 200.0, temp_k)
    limiter = tail_noise_term(unit * 0.6, 200.0, temp_k)
    assert pair == pytest.approx(2.0)
    assert legs == pytest.approx(3.5556, abs=1e-3)
    assert limiter == pytest.approx(53.333, abs=1e-3)
    assert pair + legs + limiter == pytest.approx(58.889, abs=1e-3)


def test_leeson_shares_add_to_the_whole():
    shares = {"tank": 1.0, "pair": 1.0, "tail": 1.5}
    parts = [leeson_share_dbc_hz(TANK["f0"], TANK["offset"], TANK["q_loaded"], TANK["power_w"], value)
             for value in shares.values()]
    whole = leeson_dbc_hz(**{**TANK, "noise_factor": sum(shares.values())})
    assert combine_dbc(*parts) == pytest.approx(whole, abs=1e-9)
    assert parts[0] == pytest.approx(leeson_dbc_hz(**{**TANK, "noise_factor": 1.0}))


def test_tail_noise_term_rejects_bad_input():
    for density in (-1e-22, math.nan):
        with pytest.raises(ValueError):
            tail_noise_term(density, 200.0)
    with pytest.raises(ValueError):
        tail_noise_term(1e-22, 0.0)
    with pytest.raises(ValueError):
        leeson_share_dbc_hz(1090e6, 1e6, 8, 1e-3, 0.0)
