"""Readings of the band-select search on the whole circuit"""

import re
from dataclasses import dataclass

import numpy as np

WINDOW_LINE = re.compile(r"window word (\S+) start_ns (\S+) stop_ns (\S+) count (\S+) target (\S+)")


class BandselError(ValueError):
    """Raised when a reading of the search is missing or garbled."""


@dataclass(frozen=True)
class Window:
    word: int
    start_ns: float
    stop_ns: float
    count: int
    target: int


def target_count(freq, ref_hz, window_cycles):
    """Expected count of div_clk edges over a window at a channel, rounded half up."""
    if freq <= 0 or ref_hz <= 0 or window_cycles <= 0:
        raise BandselError("frequency, reference and window must be positive")
    return int(np.floor(freq * window_cycles / (4 * ref_hz) + 0.5))


def windows(output):
    """Every window the logic reported in a simulator's output, in order."""
    found = []
    for match in WINDOW_LINE.finditer(output):
        word, start, stop, count, target = match.groups()
        try:
            window = Window(int(word), float(start), float(stop), int(count), int(target))
        except ValueError:
            raise BandselError(f"unreadable window report '{match.group(0)}'") from None
        if not 0 <= window.word <= 3 or window.stop_ns <= window.start_ns or window.count < 0:
            raise BandselError(f"impossible window report '{match.group(0)}'")
        found.append(window)
    return found


def level_at(t, y, at, vdd):
    """Logic level of a bridged output at a time (s): 1 or 0; anything between raises."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.size < 2 or t.shape != y.shape or not t[0] <= at <= t[-1]:
        raise BandselError(f"no samples at {at * 1e9:.1f} ns")
    value = float(np.interp(at, t, y))
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    raise BandselError(f"an output sits at {value:.3f} V at {at * 1e9:.1f} ns, neither high nor low")


def reach_margin(channel, low, high):
    """Margin by which a band word reaches a channel from its two tuning ends (same unit)."""
    if not low < high:
        raise BandselError(f"the tuning ends {low} and {high} are not in rising order")
    return min(channel - low, high - channel)


def mean_power(t, current, vdd, start, stop):
    """Mean power (W) drawn by a supply current over a span of time (s)."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    span = (t >= start) & (t <= stop)
    if span.sum() < 2:
        raise BandselError(f"fewer than two samples from {start * 1e9:.1f} ns to {stop * 1e9:.1f} ns")
    times = t[span]
    return vdd * float(np.trapezoid(current[span], times)) / (times[-1] - times[0])
