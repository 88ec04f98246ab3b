"""Divider measurements"""

from dataclasses import dataclass

import numpy as np

from .samples import checked_samples


class ClockError(ValueError):
    """Raised when a waveform or a window cannot be measured."""


@dataclass(frozen=True)
class Division:
    """Output edges of a divider against its input cycles over one window."""

    edges: int
    expected: float
    periods: np.ndarray
    exact: bool

    @property
    def ratio(self):
        """Mean output period in input cycles, nan with fewer than two edges."""
        return float(np.mean(self.periods)) if self.periods.size else float("nan")


@dataclass(frozen=True)
class InputLoad:
    """Parallel capacitance and resistance at the drive's fundamental."""

    capacitance: float
    resistance: float


def _checked(t, waveforms, t_start=None, t_stop=None):
    t, arrays = checked_samples(t, waveforms, ClockError, least=2)
    if t_start is not None and not (t[0] <= t_start < t_stop <= t[-1]):
        raise ClockError(f"window {t_start:.6g} s to {t_stop:.6g} s is not inside the data "
                         f"({t[0]:.6g} s to {t[-1]:.6g} s)")
    return t, arrays


def _checked_levels(low, high):
    if not (np.isfinite(low) and np.isfinite(high) and low < high):
        raise ClockError(f"thresholds {low} and {high} are not increasing")
    return 0.5 * (low + high)


def edges(t, y, low, high, rising=True):
    """Times at which y crosses the middle of low and high, going all the way between them.

    A transition counts only once the waveform has been beyond one threshold and then
    reaches the other, so a runt pulse gives no edge. The time is interpolated at the
    last crossing of the middle level before the far threshold is reached.
    """
    level = _checked_levels(low, high)
    t, (y,) = _checked(t, [y])
    if not rising:
        y, low, high, level = -y, -high, -low, -level

    # Walk the sample states
    state = np.where(y <= low, -1, np.where(y >= high, 1, 0))
    marked = np.flatnonzero(state != 0)
    if marked.size < 2:
        return np.empty(0)
    states = state[marked]
    turns = np.flatnonzero((states[:-1] == -1) & (states[1:] == 1))

    # Interpolate at the middle level
    times = []
    for turn in turns:
        first, last = marked[turn], marked[turn + 1]
        span = y[first:last + 1]
        below = np.flatnonzero(span < level)
        k = first + below[-1]
        fraction = (level - y[k]) / (y[k + 1] - y[k])
        times.append(t[k] + fraction * (t[k + 1] - t[k]))
    return np.array(times)


def division(t, clock, freq, factor, t_start, t_stop, low, high):
    """Check that clock runs at exactly freq / factor over the window.

    Every output period must lie within half an input cycle of factor cycles, and the
    number of rising edges within one of the window's length in output periods, so a
    clock that stops inside the window fails too.
    """
    if not (np.isfinite(freq) and freq > 0):
        raise ClockError(f"input frequency must be positive, not {freq}")
    if isinstance(factor, bool) or not isinstance(factor, int) or factor < 1:
        raise ClockError(f"division factor must be a positive integer, not {factor!r}")
    _checked(t, [clock], t_start, t_stop)
    times = edges(t, clock, low, high)
    inside = times[(times >= t_start) & (times <= t_stop)]
    expected = (t_stop - t_start) * freq / factor
    if expected < 2:
        raise ClockError(f"the window holds {expected:.2f} output periods, at least 2 needed")
    periods = np.diff(inside) * freq
    exact = (periods.size > 0 and abs(inside.size - expected) <= 1
             and bool(np.all(np.abs(periods - factor) < 0.5)))
    return Division(edges=int(inside.size), expected=float(expected), periods=periods,
                    exact=bool(exact))


def duty_cycles(t, clock, t_start, t_stop, low, high):
    """High time over period for every whole period of clock in the window, rising edge to rising edge."""
    _checked(t, [clock], t_start, t_stop)
    rises = edges(t, clock, low, high)
    falls = edges(t, clock, low, high, rising=False)
    rises = rises[(rises >= t_start) & (rises <= t_stop)]
    duties = []
    for start, stop in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > start) & (falls < stop)]
        if fall.size != 1:
            raise ClockError(f"the period from {start:.6g} s holds {fall.size} falling edges")
        duties.append((fall[0] - start) / (stop - start))
    if not duties:
        raise ClockError("the window holds no whole clock period")
    return np.array(duties)


def admittance(t, v, i, freq, t_start, t_stop, harmonics=5, floor=1e-3):
    """Current over voltage at freq, from a least-squares fit over whole cycles of the window.

    The fit carries an offset and the first harmonics at the given frequency, so a distorted
    input current does not bias the fundamental. A voltage below floor (V) at the drive
    frequency raises ClockError.
    """
    if not (np.isfinite(freq) and freq > 0):
        raise ClockError(f"frequency must be positive, not {freq}")
    t, (v, i) = _checked(t, [v, i], t_start, t_stop)
    cycles = np.floor((t_stop - t_start) * freq)
    if cycles < 1:
        raise ClockError("the window holds no whole cycle")

    # Resample whole cycles
    stop = t_start + cycles / freq
    keep = np.append(np.diff(t) > 0, True)
    t, v, i = t[keep], v[keep], i[keep]
    inside = (t >= t_start) & (t <= stop)
    if np.count_nonzero(inside) < 8:
        raise ClockError("fewer than 8 samples in the window")
    step = min(np.median(np.diff(t[inside])), 1 / (16 * harmonics * freq))
    grid = np.linspace(t_start, stop, int(np.ceil((stop - t_start) / step)) + 1)
    voltage = np.interp(grid, t, v)
    current = np.interp(grid, t, i)

    # Fit both waveforms
    phase = 2 * np.pi * freq * np.outer(grid - t_start, np.arange(1, harmonics + 1))
    design = np.column_stack([np.ones_like(grid), np.cos(phase), np.sin(phase)])
    fit = np.linalg.lstsq(design, np.column_stack([voltage, current]), rcond=None)[0]
    v_fit, i_fit = fit[:, 0], fit[:, 1]
    v1 = v_fit[1] - 1j * v_fit[1 + harmonics]
    i1 = i_fit[1] - 1j * i_fit[1 + harmonics]
    if abs(v1) < floor:
        raise ClockError(f"the voltage is {1e3 * abs(v1):.3g} mV at the drive frequency, "
                         f"below the floor of {1e3 * floor:.3g} mV")
    return complex(i1 / v1)


def input_load(t, v, i, freq, t_start, t_stop):
    """Parallel capacitance and resistance of the current i drawn from the node v."""
    y = admittance(t, v, i, freq, t_start, t_stop)
    resistance = 1 / y.real if y.real else float("inf")
    return InputLoad(capacitance=y.imag / (2 * np.pi * freq), resistance=resistance)


def largest_load(loads):
    """(label, InputLoad) of the largest capacitance; on a tie the first in order wins."""
    if not loads:
        raise ClockError("no loads to compare")
    for label, load in loads.items():
        if not np.isfinite(load.capacitance):
            raise ClockError(f"the load of {label!r} is not finite")
    return max(loads.items(), key=lambda item: item[1].capacitance)


def least_resistance(loads):
    """(label, InputLoad) of the lowest parallel resistance; on a tie the first in order wins."""
    if not loads:
        raise ClockError("no loads to compare")
    for label, load in loads.items():
        if np.isnan(load.resistance):
            raise ClockError(f"the resistance of {label!r} is not a number")
    return min(loads.items(), key=lambda item: item[1].resistance)


def duty_range(duties):
    """Lowest and highest duty over every period of every label, each with its label."""
    if not duties:
        raise ClockError("no duty cycles to compare")
    lowest = highest = None
    for label, values in duties.items():
        values = np.asarray(values, dtype=float)
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise ClockError(f"the duty cycles of {label!r} are empty or not finite")
        if lowest is None or values.min() < lowest[1]:
            lowest = (label, float(values.min()))
        if highest is None or values.max() > highest[1]:
            highest = (label, float(values.max()))
    return lowest, highest


def top_frequency(divides, start, step, steps, halvings):
    """Highest frequency above start at which divides(freq) still holds.

    The search steps upward from start, which must divide, by a fixed step until the first
    failure, then halves the gap between the last pass and that failure. Returns the last
    passing frequency and whether a failure was found; without one, the answer is only a
    lower bound at the top of the steps.
    """
    if not (np.isfinite(start) and np.isfinite(step) and start > 0 and step > 0):
        raise ClockError(f"start {start} and step {step} must be positive")
    if steps < 1 or halvings < 0:
        raise ClockError(f"{steps} steps and {halvings} halvings cannot search")
    passed = start
    failed = None
    for count in range(1, steps + 1):
        freq = start + count * step
        if divides(freq):
            passed = freq
        else:
            failed = freq
            break
    if failed is None:
        return passed, False
    for _ in range(halvings):
        middle = 0.5 * (passed + failed)
        if divides(middle):
            passed = middle
        else:
            failed = middle
    return passed, True
