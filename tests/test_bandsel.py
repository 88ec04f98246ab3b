"""Readings of the band-select search"""

import numpy as np
import pytest

from pqo.bandsel import BandselError, level_at, mean_power, reach_margin, target_count, windows

OUTPUT = """ Reference value :  1.27234e-07 Reference value :  4.0e-07window word 0 start_ns 175.060 stop_ns 375.060 count 54 target 55
window word 1 start_ns 525.060 stop_ns 725.060 count 51 target 55
"""


def test_targets_of_both_channels_round_half_up():
    assert target_count(978e6, 40e6, 8) == 49
    assert target_count(1090e6, 40e6, 8) == 55
    assert target_count(1090e6, 10e6, 1024) == 27904
    assert target_count(1350e6, 10e6, 1024) == 34560


def test_target_refuses_a_zero_reference():
    with pytest.raises(BandselError):
        target_count(1090e6, 0, 8)


def test_windows_are_read_even_behind_progress_text():
    found = windows(OUTPUT)
    assert [w.word for w in found] == [0, 1]
    assert found[0].start_ns == pytest.approx(175.06)
    assert found[1].stop_ns == pytest.approx(725.06)
    assert [w.count for w in found] == [54, 51]
    assert found[1].target == 55


def test_garbled_window_raises():
    with pytest.raises(BandselError):
        windows("window word 0 start_ns 175.0 stop_ns 375.0 count x target 55")
    with pytest.raises(BandselError):
        windows("window word 5 start_ns 175.0 stop_ns 375.0 count 3 target 55")
    with pytest.raises(BandselError):
        windows("window word 1 start_ns 375.0 stop_ns 175.0 count 3 target 55")


def test_levels_high_low_and_between():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    y = np.array([0.0, 0.0, 1.2, 1.2])
    assert level_at(t, y, 0.5e-9, 1.2) == 0
    assert level_at(t, y, 2.5e-9, 1.2) == 1
    with pytest.raises(BandselError):
        level_at(t, y, 1.5e-9, 1.2)
    with pytest.raises(BandselError):
        level_at(t, y, 4e-9, 1.2)


def test_reach_margin_takes_the_nearer_end_either_way():
    assert reach_margin(1090.0, 1001.5, 1230.0) == pytest.approx(88.5)
    assert reach_margin(1090.0, 1040.0, 1100.0) == pytest.approx(10.0)
    assert reach_margin(978.0, 990.0, 1100.0) == pytest.approx(-12.0)
    with pytest.raises(BandselError):
        reach_margin(1090.0, 1230.0, 1001.5)


def test_mean_power_of_a_step_current():
    t = np.linspace(0, 10e-9, 1001)
    current = np.where(t < 5e-9, 1e-3, 3e-3)
    assert mean_power(t, current, 1.2, 0, 10e-9) == pytest.approx(2.4e-3, rel=1e-2)
    assert mean_power(t, current, 1.2, 6e-9, 10e-9) == pytest.approx(3.6e-3, rel=1e-6)
    with pytest.raises(BandselError):
        mean_power(t, current, 1.2, 20e-9, 30e-9)
