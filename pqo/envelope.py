"""Oscillation envelope and start-up time"""

import numpy as np

from .samples import checked_samples


class NoStartup(ValueError):
    """Raised when the envelope never reaches the requested level."""


def cycle_peaks(t, v):
    """Return (times, peaks) of |v| in each half cycle of a zero-mean tone.

    A half cycle runs between two sign changes of v, so the partial half
    cycles at either end are left out. Each peak is refined by a parabola
    through the largest sample and its neighbours. ValueError is raised for
    empty, mismatched, non-finite or unsorted input, and for a waveform with
    fewer than two sign changes.
    """
    t, v = _checked(t, v)

    # Split at sign changes
    negative = np.signbit(v)
    edges = np.flatnonzero(negative[1:] != negative[:-1]) + 1
    if edges.size < 2:
        raise ValueError("waveform has fewer than two sign changes, so no whole half cycle")

    # Take the peak of each half cycle
    magnitude = np.abs(v)
    times = np.empty(edges.size - 1)
    peaks = np.empty(edges.size - 1)
    for number, (first, last) in enumerate(zip(edges[:-1], edges[1:])):
        index = first + int(np.argmax(magnitude[first:last]))
        times[number], peaks[number] = _vertex(t, magnitude, index, first, last)
    return times, peaks


def first_crossing(times, peaks, level, start):
    """Time after `start` at which the envelope first reaches `level`.

    The envelope is linear between consecutive peaks. NoStartup is raised
    when no peak after `start` reaches the level, and ValueError when the
    envelope is already at the level before `start`.
    """
    times, peaks = _checked(times, peaks)
    level = float(level)
    start = float(start)
    if not np.isfinite(level) or level <= 0:
        raise ValueError(f"level must be positive, not {level}")

    # Find first peak at the level
    reached = np.flatnonzero((peaks >= level) & (times >= start))
    if reached.size == 0:
        raise NoStartup(
            f"envelope peaks at {1e3 * np.max(peaks):.4g} mV, never {1e3 * level:.4g} mV after start")
    index = reached[0]
    if index == 0:
        return times[0]
    if peaks[index - 1] >= level:
        raise ValueError("envelope is already at the level before start")

    # Interpolate between peaks
    fraction = (level - peaks[index - 1]) / (peaks[index] - peaks[index - 1])
    crossing = times[index - 1] + fraction * (times[index] - times[index - 1])
    return max(crossing, start)


def startup_time(t, v, final_amplitude, start, fraction=0.9):
    """Time from `start` until the envelope of v reaches a fraction of final_amplitude."""
    final_amplitude = float(final_amplitude)
    if not np.isfinite(final_amplitude) or final_amplitude <= 0:
        raise ValueError(f"final amplitude must be positive, not {final_amplitude}")
    if not 0 < fraction <= 1:
        raise ValueError(f"fraction must lie in (0, 1], not {fraction}")
    times, peaks = cycle_peaks(t, v)
    return first_crossing(times, peaks, fraction * final_amplitude, start) - float(start)


def _checked(t, v):
    t, (v,) = checked_samples(t, [v], least=3)
    return t, v


def _vertex(t, y, index, first, last):
    # Keep the sample itself at a segment edge or a flat top
    if index <= first or index >= last - 1:
        return t[index], y[index]
    x0, x1, x2 = t[index - 1:index + 2] - t[index]
    y0, y1, y2 = y[index - 1:index + 2]
    if x1 - x0 <= 0 or x2 - x1 <= 0:
        return t[index], y[index]

    # Fit a parabola through three unevenly spaced points
    slope_left = (y1 - y0) / (x1 - x0)
    slope_right = (y2 - y1) / (x2 - x1)
    curvature = (slope_right - slope_left) / (x2 - x0)
    if curvature >= 0:
        return t[index], y[index]
    slope = slope_left + curvature * (x1 - x0)
    offset = float(np.clip(-slope / (2 * curvature), x0, x2))
    peak = y1 + slope * offset + curvature * offset ** 2
    return t[index] + offset, max(peak, y1)
