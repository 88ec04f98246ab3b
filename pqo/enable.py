"""Settling of a bias current after enable"""

import math

import numpy as np

from .samples import checked_samples
from .settle import NotSettled


def relative_error(t, y, final, t_start, t_stop):
    """Largest |y / final - 1| over [t_start, t_stop], with the time where it falls.

    The window must lie inside the record, so a truncated record raises ValueError
    instead of reading a shorter window.
    """
    t, y, final = _checked(t, y, final)
    t_start, t_stop = _window(t, t_start, t_stop)
    inside = (t >= t_start) & (t <= t_stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError("the window holds fewer than 2 samples")
    error = y[inside] / final - 1
    index = int(np.argmax(np.abs(error)))
    return float(error[index]), float(t[inside][index])


def settling_time(t, y, final, t_from, tol, t_stop):
    """Time after `t_from` from which y stays within tol (a fraction) of final until t_stop.

    The time is where y, linear between samples, last enters the band. 0 is returned
    when y is inside from t_from on, and NotSettled is raised when it is still outside
    at t_stop.
    """
    t, y, final = _checked(t, y, final)
    tol = float(tol)
    if not (0 < tol < 1):
        raise ValueError(f"tol must lie between 0 and 1, not {tol}")
    t_from, t_stop = _window(t, t_from, t_stop)

    # Find the last sample outside the band
    inside = (t >= t_from) & (t <= t_stop)
    times, error = t[inside], np.abs(y[inside] / final - 1)
    if times.size < 2:
        raise ValueError("the window holds fewer than 2 samples")
    outside = np.flatnonzero(error > tol)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == times.size - 1:
        raise NotSettled(f"still {100 * error[-1]:.3g} % from the final value at the end of the window")

    # Interpolate the entry into the band
    a, b = error[last], error[last + 1]
    entry = times[last] + (times[last + 1] - times[last]) * (a - tol) / (a - b)
    return float(entry - t_from)


def crossing_time(t, y, level, t_from, falling=True):
    """First time after t_from at which y crosses level (falling or rising), interpolated.

    ValueError is raised when y never crosses it.
    """
    t, (y,) = checked_samples(t, [y], least=2)
    after = np.flatnonzero(t >= float(t_from))
    if after.size < 2:
        raise ValueError("fewer than 2 samples after t_from")
    segment, values = t[after], y[after] - float(level)
    crossed = (values[:-1] > 0) & (values[1:] <= 0) if falling else (values[:-1] < 0) & (values[1:] >= 0)
    found = np.flatnonzero(crossed)
    if found.size == 0:
        raise ValueError(f"the waveform does not cross {level:g} after {t_from:g} s")
    k = found[0]
    return float(segment[k] + (segment[k + 1] - segment[k]) * values[k] / (values[k] - values[k + 1]))


def _checked(t, y, final):
    t, (y,) = checked_samples(t, [y], least=2)
    final = float(final)
    if not math.isfinite(final) or final <= 0:
        raise ValueError(f"final value must be positive, not {final}")
    return t, y, final


def _window(t, start, stop):
    start, stop = float(start), float(stop)
    if not stop > start:
        raise ValueError(f"window {start:g} s to {stop:g} s is empty")
    if start < t[0] or stop > t[-1] * (1 + 1e-12):
        raise ValueError(f"window {start:g} s to {stop:g} s is not inside the record "
                         f"({t[0]:g} s to {t[-1]:g} s)")
    return start, stop
