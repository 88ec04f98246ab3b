"""Tests of the sine fitter"""

import numpy as np
import pytest

from pqo.sinefit import NoOscillation, fit_pair, fit_sine, phase_difference_deg, wrap_deg

FREQ = 1.000e9
AMPLITUDE = 0.3
PHASE_DEG = 37.0
OFFSET = 0.05
NOISE = 2e-3


def uneven_time(seed, stop=60e-9, mean_step=20e-12):
    """Time grid with steps spread like a transient solver's."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, int(1.2 * stop / mean_step)) * mean_step
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop - 0.3 * mean_step], stop)


def tone(time, amplitude=AMPLITUDE, phase_deg=PHASE_DEG, freq=FREQ, offset=OFFSET, seed=1):
    rng = np.random.default_rng(seed)
    clean = offset + amplitude * np.cos(2 * np.pi * freq * time + np.radians(phase_deg))
    return clean + rng.normal(0.0, NOISE, time.size)


def test_known_tone():
    time = uneven_time(11)
    fit = fit_sine(time, tone(time))

    # Compare with the generated tone
    assert fit.freq == pytest.approx(FREQ, rel=1e-3)
    assert abs(fit.freq / FREQ - 1) < 1e-5
    assert fit.amplitude == pytest.approx(AMPLITUDE, rel=5e-3)
    assert abs(phase_difference_deg(fit.phase_deg, PHASE_DEG)) < 0.2
    assert fit.offset == pytest.approx(OFFSET, abs=1e-3)
    assert fit.rms_residual == pytest.approx(NOISE, rel=0.2)
    assert fit.t_ref == 0.0
    assert 55 <= fit.cycles <= 60


def test_phase_follows_reference_time():
    time = uneven_time(12)
    y = tone(time)

    # Shift reference by a quarter cycle
    fit = fit_sine(time, y, t_ref=0.25e-9)
    assert abs(phase_difference_deg(fit.phase_deg, PHASE_DEG + 90.0)) < 0.2

    # Start the window later, reference at its start
    fit = fit_sine(time, y, t_start=10.3e-9, t_stop=50e-9)
    expected = PHASE_DEG + 360.0 * FREQ * 10.3e-9
    assert abs(phase_difference_deg(fit.phase_deg, expected)) < 0.2
    assert fit.t_ref == 10.3e-9
    assert 39 <= fit.cycles <= 40


def test_frequency_guess_picks_fundamental():
    time = uneven_time(13)
    y = tone(time, amplitude=0.1) + 0.25 * np.cos(2 * np.pi * 2 * FREQ * time)

    # Check the guard: the harmonic dominates without a guess
    assert fit_sine(time, y).freq == pytest.approx(2 * FREQ, rel=1e-3)

    # Check the guided fit
    fit = fit_sine(time, y, freq_guess=0.9e9)
    assert fit.freq == pytest.approx(FREQ, rel=1e-5)
    assert fit.amplitude == pytest.approx(0.1, rel=5e-3)
    assert abs(phase_difference_deg(fit.phase_deg, PHASE_DEG)) < 0.2


def test_distorted_pair():
    time = uneven_time(20)
    omega = 2 * np.pi * FREQ
    rng = np.random.default_rng(8)

    # Add odd harmonics as a limiting stage would
    first = 0.4 * np.cos(omega * time + 0.3) - 0.08 * np.cos(3 * omega * time + 0.9)
    second = 0.4 * np.cos(omega * time + 0.3 - np.radians(92.0)) + 0.06 * np.cos(3 * omega * time)
    first = first + rng.normal(0.0, NOISE, time.size)
    second = second + rng.normal(0.0, NOISE, time.size)

    # Compare fundamentals
    fit_first, fit_second = fit_pair(time, first, second)
    assert fit_first.freq == pytest.approx(FREQ, rel=1e-5)
    assert fit_first.amplitude == pytest.approx(0.4, rel=5e-3)
    assert fit_second.amplitude == pytest.approx(0.4, rel=5e-3)
    assert phase_difference_deg(fit_first, fit_second) == pytest.approx(92.0, abs=0.2)
    assert fit_first.rms_residual < 1.5 * NOISE


def test_pair_shares_frequency():
    time = uneven_time(14)
    first = tone(time, seed=2)
    second = tone(time, amplitude=0.2, phase_deg=PHASE_DEG - 90.0, offset=0.0, seed=3)
    fit_first, fit_second = fit_pair(time, first, second)
    assert fit_first.freq == fit_second.freq
    assert fit_first.freq == pytest.approx(FREQ, rel=1e-5)
    assert fit_second.amplitude == pytest.approx(0.2, rel=5e-3)
    assert phase_difference_deg(fit_first, fit_second) == pytest.approx(90.0, abs=0.2)
    assert phase_difference_deg(fit_second, fit_first) == pytest.approx(-90.0, abs=0.2)


def test_amplitude_floor():
    time = uneven_time(15)
    y = tone(time, amplitude=5e-3, seed=4)

    # Check the guard: the tone is found with a lower floor
    assert fit_sine(time, y, floor=1e-3).amplitude == pytest.approx(5e-3, rel=0.1)
    with pytest.raises(NoOscillation, match="below the floor"):
        fit_sine(time, y, floor=10e-3)


def test_noise_only_raises():
    time = uneven_time(16)
    y = np.random.default_rng(5).normal(0.0, NOISE, time.size)
    with pytest.raises(NoOscillation):
        fit_sine(time, y, floor=10e-3)


def test_pair_floor_on_either_output():
    time = uneven_time(17)
    strong = tone(time, seed=6)
    weak = tone(time, amplitude=4e-3, seed=7)
    for first, second in ((strong, weak), (weak, strong)):
        with pytest.raises(NoOscillation, match="below the floor"):
            fit_pair(time, first, second, floor=10e-3)


def test_too_few_cycles():
    time = uneven_time(18, stop=2.5e-9)
    with pytest.raises(NoOscillation, match="cycles"):
        fit_sine(time, tone(time), min_cycles=3)
    assert fit_sine(time, tone(time), min_cycles=2).freq == pytest.approx(FREQ, rel=2e-3)


def test_bad_input_raises():
    time = uneven_time(19)
    y = tone(time)
    with pytest.raises(NoOscillation):
        fit_sine([], [])
    with pytest.raises(NoOscillation, match="non-finite"):
        fit_sine(time, np.where(np.arange(time.size) == 100, np.nan, y))
    with pytest.raises(NoOscillation, match="not sorted"):
        fit_sine(time[::-1], y)
    with pytest.raises(NoOscillation):
        fit_sine(time, y[:-1])
    with pytest.raises(ValueError):
        fit_sine(time, y, t_start=-1e-9)
    with pytest.raises(ValueError):
        fit_sine(time, y, floor=0)


def test_wrap():
    assert wrap_deg(180.0) == 180.0
    assert wrap_deg(-180.0) == 180.0
    assert wrap_deg(540.0) == 180.0
    assert wrap_deg(-190.0) == pytest.approx(170.0)
    assert phase_difference_deg(170.0, -170.0) == pytest.approx(-20.0)
    assert phase_difference_deg(-170.0, 170.0) == pytest.approx(20.0)
    assert phase_difference_deg(10.0, 100.0) == pytest.approx(-90.0)
    assert phase_difference_deg(100.0, 10.0) == pytest.approx(90.0)
