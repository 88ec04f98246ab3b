"""Tests of the settling after enable"""

import math

import numpy as np
import pytest

from pqo.enable import NotSettled, crossing_time, relative_error, settling_time
from pqo.raw import RawFileError, read_raw

FINAL = 4.0e-3
ENABLE = 5e-9
TAU = 20e-9
STOP = 3e-6


def enable_step(first=0.05, step=1e-9, glitch=None):
    """Current that settles from (1 + first) FINAL with TAU, and an optional later glitch."""
    t = np.arange(0.0, STOP + step / 2, step)
    since = np.clip(t - ENABLE, 0.0, None)
    y = FINAL * (1 + first * np.exp(-since / TAU))
    y[t < ENABLE] = 0.0
    if glitch is not None:
        at, size, width = glitch
        y += FINAL * size * np.exp(-np.abs(t - at) / width)
    return t, y


def test_known_settling_time():
    print("enable: 5 % step settling with 20 ns to 1 %")
    t, y = enable_step()
    expected = TAU * math.log(5)
    assert settling_time(t, y, FINAL, ENABLE, 0.01, STOP) == pytest.approx(expected, abs=0.2e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_sign_of_the_step_does_not_matter(sign):
    print(f"enable: step of sign {sign:+d}")
    t, y = enable_step(first=sign * 0.05)
    assert settling_time(t, y, FINAL, ENABLE, 0.01, STOP) == pytest.approx(TAU * math.log(5), abs=0.2e-9)
    error, when = relative_error(t, y, FINAL, ENABLE + 100e-9, STOP)
    assert error == pytest.approx(sign * 0.05 * math.exp(-100e-9 / TAU), rel=1e-6)
    assert when == pytest.approx(ENABLE + 100e-9)


def test_late_glitch_sets_the_time_and_the_error():
    print("enable: a -2 % glitch at 1 us")
    t, y = enable_step(glitch=(1e-6, -0.02, 30e-9))
    settle = settling_time(t, y, FINAL, ENABLE, 0.01, STOP)
    assert 1e-6 - ENABLE < settle < 1e-6 - ENABLE + 30e-9
    error, when = relative_error(t, y, FINAL, ENABLE + 100e-9, STOP)
    assert error == pytest.approx(-0.02, abs=1e-4)
    assert when == pytest.approx(1e-6, abs=1e-9)


def test_tolerance_is_a_fraction():
    print("enable: 1 % against 0.1 %")
    t, y = enable_step()
    assert settling_time(t, y, FINAL, ENABLE, 0.001, STOP) == pytest.approx(TAU * math.log(50), abs=0.2e-9)
    with pytest.raises(ValueError):
        settling_time(t, y, FINAL, ENABLE, 1.0, STOP)


def test_wrong_final_value_fails_to_settle():
    print("enable: final value off by 2 %")
    t, y = enable_step()
    with pytest.raises(NotSettled):
        settling_time(t, y, 1.02 * FINAL, ENABLE, 0.01, STOP)
    with pytest.raises(ValueError):
        settling_time(t, y, -FINAL, ENABLE, 0.01, STOP)


def test_truncated_record_fails():
    print("enable: record ending at 2 us, window to 3 us")
    t, y = enable_step()
    short = t <= 2e-6
    with pytest.raises(ValueError):
        settling_time(t[short], y[short], FINAL, ENABLE, 0.01, STOP)
    with pytest.raises(ValueError):
        relative_error(t[short], y[short], FINAL, ENABLE + 100e-9, STOP)


def test_missing_or_broken_input_fails(tmp_path):
    print("enable: empty, non-finite and unreadable input")
    with pytest.raises(ValueError):
        settling_time(np.array([]), np.array([]), FINAL, ENABLE, 0.01, STOP)
    t, y = enable_step()
    y[500] = math.nan
    with pytest.raises(ValueError):
        relative_error(t, y, FINAL, ENABLE, STOP)
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "bias_enable.raw")


def test_crossing_time():
    print("enable: falling edge of a ramp")
    t = np.linspace(0.0, 1e-6, 1001)
    y = 1.2 - 1.2 * t / 1e-6
    assert crossing_time(t, y, 0.6, 0.0) == pytest.approx(0.5e-6, rel=1e-9)
    with pytest.raises(ValueError):
        crossing_time(t, y, 0.6, 0.0, falling=False)
