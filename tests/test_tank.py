"""Tests of the tank resonance"""

import numpy as np
import pytest

from pqo.tank import resonance

L_DIFF = 8e-9
C_DIFF = 2.6e-12
R_PAR = 500.0


def parallel_rlc(freq, r=R_PAR, l=L_DIFF, c=C_DIFF):
    omega = 2 * np.pi * freq
    return 1 / (1 / r + 1 / (1j * omega * l) + 1j * omega * c)


def test_known_parallel_tank():
    freq = np.linspace(0.7e9, 1.5e9, 801)
    found = resonance(freq, parallel_rlc(freq))
    f0 = 1 / (2 * np.pi * np.sqrt(L_DIFF * C_DIFF))
    assert found.freq == pytest.approx(f0, rel=1e-3)
    assert found.r_peak == pytest.approx(R_PAR, rel=1e-3)
    assert found.q == pytest.approx(R_PAR / (2 * np.pi * f0 * L_DIFF), rel=1e-2)


def test_peak_at_edge_raises():
    freq = np.linspace(1.2e9, 1.5e9, 301)
    with pytest.raises(ValueError):
        resonance(freq, parallel_rlc(freq))


def test_half_power_outside_raises():
    freq = np.linspace(1.08e9, 1.13e9, 201)
    with pytest.raises(ValueError):
        resonance(freq, parallel_rlc(freq))
