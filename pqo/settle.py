"""Settling of oscillator transients"""

import math

import numpy as np
from scipy.optimize import curve_fit

from .samples import checked_samples
from .sinefit import fit_sine


# Longest time constant after start-up: node X on its 1.7 kOhm dividers, about 20 ns (the
# limiter threshold filter, Xlim_roff on Xlim_filter, is 12 ns). Drift estimates never take a
# shorter one.
SETTLING_TAU = 25e-9


class NotSettled(ValueError):
    """Raised when a waveform has not settled within the record."""


def cycle_envelope(t, y, freq, t_start=None, t_stop=None):
    """Half the peak-to-peak swing of each whole cycle from `t_start`.

    Returns (times, amplitudes): the middle of each cycle and half its
    peak-to-peak value, so an offset does not count. `freq` (Hz) sets the
    cycle length; cycles that do not fit before `t_stop` are left out.
    """
    t, y = _checked(t, y)
    period = _period(freq)
    t_start = float(t[0]) if t_start is None else float(t_start)
    t_stop = float(t[-1]) if t_stop is None else float(t_stop)
    count = int(math.floor((t_stop - t_start) / period + 1e-9))
    if count < 1:
        raise ValueError("the window holds no whole cycle")
    edges = t_start + period * np.arange(count + 1)
    index = np.searchsorted(t, edges)
    times, amplitudes = [], []
    for k in range(count):
        a, b = index[k], index[k + 1]
        if b - a < 2:
            raise ValueError(f"cycle {k} holds fewer than 2 samples")
        times.append(edges[k] + 0.5 * period)
        amplitudes.append(0.5 * (np.max(y[a:b]) - np.min(y[a:b])))
    return np.array(times), np.array(amplitudes)


def settling_time(t, y, freq, t_from, tol=0.02, final=None, t_stop=None):
    """Time after `t_from` from which every cycle's amplitude stays within tol of final.

    The amplitude of a cycle is half its peak-to-peak swing. `final` (V)
    defaults to the mean amplitude of the last ten cycles before `t_stop`.
    The time returned is the end of the last cycle outside the band,
    measured from `t_from` (0 when the first cycle is already inside).
    NotSettled is raised when the last cycle is still outside.
    """
    if not (0 < tol < 1):
        raise ValueError(f"tol must lie between 0 and 1, not {tol}")
    times, amplitudes = cycle_envelope(t, y, freq, t_start=t_from, t_stop=t_stop)
    if final is None:
        final = float(np.mean(amplitudes[-10:]))
    final = float(final)
    if not math.isfinite(final) or final <= 0:
        raise ValueError(f"final amplitude must be positive, not {final}")
    outside = np.flatnonzero(np.abs(amplitudes - final) > tol * final)
    if outside.size == 0:
        return 0.0
    if outside[-1] == amplitudes.size - 1:
        raise NotSettled(f"amplitude is still more than {100 * tol:.3g}% from "
                         f"{1e3 * final:.4g} mV at the end of the record")
    return float(times[outside[-1]] + 0.5 / freq - t_from)


def cycle_mean(t, y, freq, t_start, t_stop, cycles=5):
    """Mean of y over consecutive blocks of whole cycles.

    Averaging over whole cycles removes the oscillation from a node that
    carries it, leaving its slow drift. Returns (times, means), each time the
    middle of its block.
    """
    t, y = _checked(t, y)
    period = _period(freq)
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, not {cycles!r}")
    block = cycles * period
    count = int(math.floor((float(t_stop) - float(t_start)) / block + 1e-9))
    if count < 1:
        raise ValueError("the window holds no whole block of cycles")
    times, means = [], []
    for k in range(count):
        a = float(t_start) + k * block
        grid = np.linspace(a, a + block, 64 * cycles + 1)
        values = np.interp(grid, t, y)
        times.append(a + 0.5 * block)
        means.append(np.trapezoid(values, grid) / block)
    return np.array(times), np.array(means)


def time_constant(t, y):
    """Fit y = final + step exp(-(t - t[0]) / tau) and return (tau, final, step).

    For a drift that decays towards a final value. ValueError is raised when
    the fit does not converge or gives no decaying exponential.
    """
    t, y = _checked(t, y)
    if t.size < 4:
        raise ValueError("at least 4 points are needed")
    span = t[-1] - t[0]
    tau0 = span / 3
    final0 = y[-1]
    step0 = y[0] - y[-1]
    if step0 == 0:
        raise ValueError("the waveform does not drift")

    def model(time, tau, final, step):
        return final + step * np.exp(-(time - t[0]) / tau)

    try:
        (tau, final, step), _ = curve_fit(model, t, y, p0=[tau0, final0, step0], maxfev=5000)
    except RuntimeError as error:
        raise ValueError(f"exponential fit did not converge ({error})") from None
    if not (math.isfinite(tau) and tau > 0):
        raise ValueError(f"fit gives no decaying exponential (tau {tau:.3g} s)")
    return float(tau), float(final), float(step)


def drift_left(t, y, early, late, tau, floor=0.05):
    """Frequency drift still to go after the middle of the late window, in Hz.

    Each window (start, stop) is fitted whole. For a frequency settling as
    f_final + a exp(-t / tau), the change between the window middles, d, is
    followed by d / (exp(gap / tau) - 1) more. Two whole windows apart read
    far less fit noise than the two halves of one. Returns (residual_hz,
    change_hz); NoOscillation from the fit is passed on.
    """
    tau = float(tau)
    if not math.isfinite(tau) or tau <= 0:
        raise ValueError(f"tau must be positive, not {tau}")
    (a, b), (c, d) = early, late
    if not (b > a and d > c and c >= b):
        raise ValueError(f"windows {early} and {late} must be non-empty, in order, without overlap")
    first = fit_sine(t, y, floor=floor, t_start=a, t_stop=b)
    second = fit_sine(t, y, freq_guess=first.freq, floor=floor, t_start=c, t_stop=d)
    change = second.freq - first.freq
    gap = 0.5 * (c + d) - 0.5 * (a + b)
    return change / math.expm1(gap / tau), change


def _checked(t, y):
    t, (y,) = checked_samples(t, [y], least=2)
    return t, y


def _period(freq):
    freq = float(freq)
    if not math.isfinite(freq) or freq <= 0:
        raise ValueError(f"freq must be positive, not {freq}")
    return 1.0 / freq
