"""Tests of the settling measures"""

import numpy as np
import pytest

from pqo.settle import NotSettled, cycle_envelope, cycle_mean, drift_left, settling_time, time_constant
from pqo.sinefit import NoOscillation

FREQ = 1e9
TAU = 60e-9


def ringing_start(stop=300e-9, step=5e-12, settle_tau=8e-9, offset=0.3):
    """Tone whose amplitude rises from 0.2 V to 1 V with a known time constant."""
    t = np.arange(0.0, stop, step)
    envelope = 1.0 - 0.8 * np.exp(-t / settle_tau)
    return t, offset + envelope * np.sin(2 * np.pi * FREQ * t)


def test_envelope_ignores_offset():
    t, y = ringing_start()
    times, amplitudes = cycle_envelope(t, y, FREQ, t_start=200e-9, t_stop=210e-9)
    assert times.size == 10
    assert times[0] == pytest.approx(200.5e-9)
    assert np.all(np.abs(amplitudes - 1.0) < 1e-3)


def test_settling_time_matches_envelope():
    t, y = ringing_start()
    # The envelope is within 1 % once 0.8 exp(-t / 8 ns) < 0.01, at 35.06 ns;
    # the answer is the end of the cycle holding that time.
    settle = settling_time(t, y, FREQ, t_from=0.0, tol=0.01)
    assert 34e-9 <= settle <= 37e-9
    assert settling_time(t, y, FREQ, t_from=0.0, tol=0.05) < settle


def test_settling_time_after_start_point():
    t, y = ringing_start()
    assert settling_time(t, y, FREQ, t_from=100e-9, tol=0.01) == 0.0


def test_not_settled_raises():
    t = np.arange(0.0, 100e-9, 5e-12)
    y = (0.1 + t / 100e-9) * np.sin(2 * np.pi * FREQ * t)
    with pytest.raises(NotSettled):
        settling_time(t, y, FREQ, t_from=0.0, tol=0.01)


def test_drift_time_constant_through_cycle_means():
    t = np.arange(0.0, 400e-9, 5e-12)
    drift = 0.93 - 0.02 * np.exp(-t / TAU)
    y = drift + 0.4 * np.sin(2 * np.pi * FREQ * t)
    times, means = cycle_mean(t, y, FREQ, 50e-9, 400e-9, cycles=5)
    assert times.size == 70
    tau, final, step = time_constant(times, means)
    assert tau == pytest.approx(TAU, rel=1e-3)
    assert final == pytest.approx(0.93, abs=1e-5)
    assert step == pytest.approx(-0.02 * np.exp(-times[0] / TAU), rel=1e-2)


def test_time_constant_rejects_flat_input():
    with pytest.raises(ValueError):
        time_constant(np.arange(5.0), np.ones(5))


@pytest.mark.parametrize("freq", [0.0, -1e9, float("nan")])
def test_bad_frequency(freq):
    t, y = ringing_start(stop=20e-9)
    with pytest.raises(ValueError):
        cycle_envelope(t, y, freq)


def settling_tone(start_offset_hz, tau, stop=200e-9, step=5e-12, final=1.09e9):
    """Tone whose frequency settles as final + a exp(-t / tau), phase integrated exactly."""
    t = np.arange(0.0, stop, step)
    phase = 2 * np.pi * (final * t + start_offset_hz * tau * (1 - np.exp(-t / tau)))
    return t, 0.9 * np.sin(phase)


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_left_of_a_known_settling(sign):
    # 2 MHz above the final value at t = 0 with tau 20 ns still has to fall by
    # 2 MHz exp(-162.5 / 20) = 0.59 kHz past the middle of a 155 ns to 170 ns window;
    # with tau 50 ns by 77.6 kHz.
    for tau, left in ((20e-9, 2e6 * np.exp(-162.5 / 20)), (50e-9, 2e6 * np.exp(-162.5 / 50))):
        t, y = settling_tone(sign * 2e6, tau)
        residual, change = drift_left(t, y, (130e-9, 145e-9), (155e-9, 170e-9), tau)
        assert residual == pytest.approx(-sign * left, rel=0.03, abs=0.1e3)
        assert np.sign(change) == -sign


def test_drift_left_takes_the_assumed_time_constant():
    # A longer assumed tau gives a larger estimate from the same change.
    t, y = settling_tone(2e6, 20e-9)
    short, _ = drift_left(t, y, (130e-9, 145e-9), (155e-9, 170e-9), 20e-9)
    long, _ = drift_left(t, y, (130e-9, 145e-9), (155e-9, 170e-9), 49e-9)
    assert abs(long) > 2 * abs(short)


def test_drift_left_rejects_bad_input():
    t, y = settling_tone(2e6, 20e-9)
    with pytest.raises(ValueError):
        drift_left(t, y, (130e-9, 145e-9), (155e-9, 170e-9), 0.0)
    with pytest.raises(ValueError):
        drift_left(t, y, (155e-9, 170e-9), (130e-9, 145e-9), 20e-9)
    with pytest.raises(ValueError):
        drift_left(t, y, (130e-9, 160e-9), (155e-9, 170e-9), 20e-9)
    with pytest.raises(NoOscillation):
        drift_left(t, 0.001 * y, (130e-9, 145e-9), (155e-9, 170e-9), 20e-9)
