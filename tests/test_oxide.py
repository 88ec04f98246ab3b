"""Tests of the off-state gate-to-bulk reading"""

import numpy as np
import pytest

from pqo.oxide import INVERSION_V, OFF_PER_SQUARE_A, DeviceStateError, off_points, off_state_peak, worst

SQUARES = 60e-6 / 0.13e-6


def pair_cycle(points=400, vdd=1.2, amplitude=0.55, on_current=2.2e-3):
    """One cycle of a pair device: gate high while it conducts, low while it is off."""
    phase = np.linspace(0, 2 * np.pi, points, endpoint=False)
    gate = vdd + amplitude * np.sin(phase)
    current = np.where(np.sin(phase) > -0.2, on_current * (1 + np.sin(phase)), 1e-9)
    return gate, current


def test_known_off_state_peak():
    # Off below sin = -0.2, where the gate is at most 1.2 - 0.55 * 0.2 V
    gate, current = pair_cycle()
    peak, count = off_state_peak(gate, current, SQUARES, gate - 0.3)
    off = np.sin(np.linspace(0, 2 * np.pi, 400, endpoint=False)) <= -0.2
    assert count == np.count_nonzero(off)
    assert peak == pytest.approx(np.max(gate[off]))
    assert peak < 1.2 - 0.55 * 0.2 + 1e-9
    assert peak < np.max(gate) - 0.5


def test_threshold_is_per_square():
    limit = OFF_PER_SQUARE_A * SQUARES
    current = np.array([0.9 * limit, 1.1 * limit, -0.9 * limit, -1.1 * limit])
    assert off_points(current, SQUARES).tolist() == [True, False, True, False]
    # The same currents in a channel of ten times the squares are all off
    assert off_points(current, 10 * SQUARES).all()
    # and in a tenth of the squares all on
    assert not off_points(current, SQUARES / 10).any()


def test_sign_of_current_ignored_but_sign_of_voltage_kept_as_magnitude():
    gate = np.array([1.5, -1.7, 0.3])
    current = np.array([-1e-9, 1e-9, 1.0])
    low = np.zeros(3)
    assert off_state_peak(gate, current, SQUARES, low) == (pytest.approx(1.7), 2)
    assert off_state_peak(-gate, -current, SQUARES, low) == (pytest.approx(1.7), 2)


def test_never_off_gives_zero():
    gate = np.full(10, 1.9)
    current = np.full(10, 1e-3)
    assert off_state_peak(gate, current, SQUARES, gate - 0.5) == (0.0, 0)


def test_worst_in_both_orders():
    assert worst({"pair": 1.2, "follower": 1.4}) == ("follower", 1.4)
    assert worst({"follower": 1.4, "pair": 1.2}) == ("follower", 1.4)
    assert worst({"pair": 1.6, "follower": 1.4}) == ("pair", 1.6)


@pytest.mark.parametrize("gate, current", [
    (np.ones(5), np.ones(4)),
    (np.ones(4), np.ones(5)),
    (np.array([]), np.array([])),
    (np.ones(3), np.array([1.0, np.nan, 1.0])),
    (np.array([1.0, np.inf, 1.0]), np.ones(3)),
    (np.ones(3), None),
])
def test_missing_or_truncated_input_fails(gate, current):
    with pytest.raises((DeviceStateError, TypeError)):
        off_state_peak(gate, current, SQUARES, np.zeros(3))


def test_channel_samples_must_match():
    with pytest.raises(DeviceStateError):
        off_state_peak(np.ones(3), np.zeros(3), SQUARES, np.zeros(4))


def test_inverted_channel_with_no_current_counts_on():
    # Drain and source meet with the gate 1.3 V above them: no current, but inverted
    gate = np.array([1.85, 0.9, 1.1])
    current = np.zeros(3)
    ends = np.array([0.55, 0.55, 0.55])
    peak, count = off_state_peak(gate, current, SQUARES, gate - ends)
    assert count == 2
    assert peak == pytest.approx(1.1)
    # At the rule's own edge the sample is still off, just above it on
    assert off_state_peak(np.array([1.5]), np.zeros(1), SQUARES, np.array([INVERSION_V]))[1] == 1
    assert off_state_peak(np.array([1.5]), np.zeros(1), SQUARES, np.array([INVERSION_V + 1e-3]))[1] == 0


@pytest.mark.parametrize("squares", [0, -3.0, float("nan"), None])
def test_bad_size_fails(squares):
    with pytest.raises(DeviceStateError):
        off_points(np.ones(3), squares)


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(DeviceStateError):
        worst({})
    with pytest.raises(DeviceStateError):
        worst({"pair": float("nan"), "follower": 1.0})
