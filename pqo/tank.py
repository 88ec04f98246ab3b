"""Tank resonance from an impedance sweep"""

import math
from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Resonance:
    """Peak of a parallel resonance: frequency (Hz), |Z| there (ohm) and loaded Q."""

    freq: float
    r_peak: float
    q: float
    bandwidth: float


def resonance(freq, z):
    """Find the parallel resonance of an impedance sweep.

    `freq` (Hz, increasing) and complex `z` (ohm) come from an AC run that
    drives the tank with a unit current. The peak of |Z| is refined by a
    parabola through its three highest points; Q is the peak frequency over
    the bandwidth between the two points where |Z| falls to peak / sqrt(2),
    each interpolated linearly. ValueError is raised when the peak or either
    half-power point lies outside the sweep.
    """
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(z))
    if freq.ndim != 1 or freq.shape != magnitude.shape or freq.size < 5:
        raise ValueError("freq and z must be one-dimensional, of equal length, with 5 points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(magnitude))):
        raise ValueError("input holds non-finite values")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("freq must increase")

    # Locate the peak
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == freq.size - 1:
        raise ValueError("the peak lies at the edge of the sweep")
    f3 = freq[peak - 1:peak + 2]
    m3 = magnitude[peak - 1:peak + 2]
    a, b, c = np.polyfit(f3 - f3[1], m3, 2)
    shift = -b / (2 * a) if a < 0 else 0.0
    shift = float(np.clip(shift, f3[0] - f3[1], f3[2] - f3[1]))
    f_peak = float(f3[1] + shift)
    r_peak = float(max(m3[1], a * shift ** 2 + b * shift + c))

    # Half-power points
    level = r_peak / math.sqrt(2)
    below = np.flatnonzero(magnitude[:peak] < level)
    above = np.flatnonzero(magnitude[peak:] < level)
    if below.size == 0 or above.size == 0:
        raise ValueError("a half-power point lies outside the sweep")
    k = below[-1]
    f_low = float(np.interp(level, [magnitude[k], magnitude[k + 1]], [freq[k], freq[k + 1]]))
    k = peak + above[0]
    f_high = float(np.interp(level, [magnitude[k], magnitude[k - 1]], [freq[k], freq[k - 1]]))
    bandwidth = f_high - f_low
    return Resonance(freq=f_peak, r_peak=r_peak, q=f_peak / bandwidth, bandwidth=bandwidth)
