"""Tests of the start-up envelope"""

import math

import numpy as np
import pytest

from pqo.envelope import NoStartup, cycle_peaks, first_crossing, startup_time

FREQ = 978e6
ENABLE = 5e-9
TAU = 1.3e-9
KICK = 6e-3
FINAL = 1.0


def uneven_time(seed, stop=120e-9, mean_step=4e-12):
    """Time grid with steps spread like a transient solver's."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, int(1.2 * stop / mean_step)) * mean_step
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop - 0.3 * mean_step], stop)


def growing_tone(time, limit=FINAL, freq=FREQ):
    """Tone that grows exponentially from KICK at ENABLE and levels off at limit."""
    since = np.clip(time - ENABLE, 0.0, None)
    amplitude = limit / (1 + (limit / KICK - 1) * np.exp(-since / TAU))
    amplitude[time < ENABLE] = 0.0
    return amplitude * np.sin(2 * np.pi * freq * (time - ENABLE))


def expected_delay(fraction, limit=FINAL):
    """Time after ENABLE at which the growing tone reaches fraction of FINAL."""
    level = fraction * FINAL
    return TAU * math.log((limit / KICK - 1) / (limit / level - 1))


def test_known_startup_time():
    time = uneven_time(41)
    delay = startup_time(time, growing_tone(time), FINAL, ENABLE)
    print(f"delay {1e9 * delay:.3f} ns, expected {1e9 * expected_delay(0.9):.3f} ns")
    assert delay == pytest.approx(expected_delay(0.9), abs=0.2e-9)


def test_other_fraction():
    time = uneven_time(42)
    delay = startup_time(time, growing_tone(time), FINAL, ENABLE, fraction=0.5)
    assert delay == pytest.approx(expected_delay(0.5), abs=0.2e-9)


def test_sign_of_tone_does_not_matter():
    time = uneven_time(43)
    delay = startup_time(time, -growing_tone(time), FINAL, ENABLE)
    assert delay == pytest.approx(expected_delay(0.9), abs=0.2e-9)


def test_peaks_follow_amplitude():
    time = uneven_time(44)
    times, peaks = cycle_peaks(time, growing_tone(time))

    # Two peaks a cycle
    assert np.median(np.diff(times)) == pytest.approx(0.5 / FREQ, rel=1e-3)

    # Compare with the generated amplitude at each peak
    since = times - ENABLE
    amplitude = FINAL / (1 + (FINAL / KICK - 1) * np.exp(-since / TAU))
    assert np.max(np.abs(peaks - amplitude)) < 5e-3


def test_never_reaches_level():
    time = uneven_time(45)
    tone = growing_tone(time, limit=0.85 * FINAL)
    with pytest.raises(NoStartup, match="never"):
        startup_time(time, tone, FINAL, ENABLE)


def test_level_reached_before_start():
    time = uneven_time(46)
    with pytest.raises(ValueError, match="before start"):
        startup_time(time, growing_tone(time), FINAL, 60e-9)


def test_crossing_between_peaks():
    times = np.array([1e-9, 2e-9, 3e-9, 4e-9])
    peaks = np.array([0.1, 0.2, 0.6, 1.0])
    assert first_crossing(times, peaks, 0.4, 0.0) == pytest.approx(2.5e-9)
    assert first_crossing(times, peaks, 0.4, 2.8e-9) == pytest.approx(2.8e-9)


@pytest.mark.parametrize("time, values", [
    ([], []),
    ([0.0, 1.0, 2.0, 3.0], [0.1, -0.1, 0.1]),
    ([0.0, 1.0, 2.0, 3.0], [0.1, np.nan, 0.1, -0.1]),
    ([0.0, 2.0, 1.0, 3.0], [0.1, -0.1, 0.1, -0.1]),
    ([0.0, 1.0, 2.0, 3.0], [0.1, 0.2, 0.3, 0.2]),
])
def test_bad_input(time, values):
    with pytest.raises(ValueError):
        startup_time(time, values, FINAL, 0.0)
