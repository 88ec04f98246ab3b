"""Sine fitting of transient waveforms"""

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import least_squares

from .samples import checked_samples


class NoOscillation(ValueError):
    """Raised when a waveform holds no usable tone."""


@dataclass(frozen=True)
class SineFit:
    """Tone y = offset + amplitude * cos(2 pi freq (t - t_ref) + phase)."""

    freq: float
    amplitude: float
    phase_deg: float
    offset: float
    rms_residual: float
    cycles: float
    t_ref: float


MIN_UNIFORM_POINTS = 4096
MAX_UNIFORM_POINTS = 1 << 18
GUESS_SPAN = 0.25


def fit_sine(t, y, freq_guess=None, floor=0.01, min_cycles=3.0,
             t_start=None, t_stop=None, t_ref=None, harmonics=3):
    """Fit one tone to a transient waveform.

    The fit covers whole cycles from `t_start` (default the first sample)
    up to `t_stop` (default the last sample). Phase is that of a cosine at
    `t_ref`, which defaults to the window start. When `freq_guess` is given,
    the spectral peak is searched within 25 % of it. The model carries the
    first `harmonics` harmonics, so a distorted waveform does not bias the
    fundamental, and rms_residual is what remains after all of them.
    NoOscillation is raised for an amplitude below `floor` (V), for fewer than
    `min_cycles` cycles in the window, and for empty, non-finite or unsorted
    input.
    """
    return _fit(t, [y], freq_guess, floor, min_cycles, t_start, t_stop, t_ref, harmonics)[0]


def fit_pair(t, y1, y2, freq_guess=None, floor=0.01, min_cycles=3.0,
             t_start=None, t_stop=None, t_ref=None, harmonics=3):
    """Fit two waveforms with one common frequency and a common t_ref.

    Arguments are those of fit_sine. Returns a pair of SineFit sharing freq,
    so their phases can be subtracted directly.
    """
    return tuple(_fit(t, [y1, y2], freq_guess, floor, min_cycles, t_start, t_stop, t_ref,
                      harmonics))


def phase_difference_deg(a, b):
    """Signed phase of a minus b in degrees, wrapped to (-180, 180].

    Either argument can be a SineFit or a phase in degrees. Two fits must
    share t_ref.
    """
    if isinstance(a, SineFit) and isinstance(b, SineFit) and a.t_ref != b.t_ref:
        raise ValueError("fits use different reference times, phases are not comparable")
    first = a.phase_deg if isinstance(a, SineFit) else float(a)
    second = b.phase_deg if isinstance(b, SineFit) else float(b)
    return wrap_deg(first - second)


def wrap_deg(angle):
    """Wrap an angle in degrees to (-180, 180]."""
    angle = float(angle)
    if not np.isfinite(angle):
        raise ValueError(f"angle is not finite: {angle}")
    wrapped = (angle + 180.0) % 360.0 - 180.0
    return 180.0 if wrapped == -180.0 else wrapped


def _fit(t, waveforms, freq_guess, floor, min_cycles, t_start, t_stop, t_ref, harmonics):
    # Check arguments
    if not np.isfinite(floor) or floor <= 0:
        raise ValueError(f"amplitude floor must be positive, not {floor}")
    if not np.isfinite(min_cycles) or min_cycles <= 0:
        raise ValueError(f"min_cycles must be positive, not {min_cycles}")
    if isinstance(harmonics, bool) or not isinstance(harmonics, int) or harmonics < 1:
        raise ValueError(f"harmonics must be a positive integer, not {harmonics!r}")
    if freq_guess is not None and (not np.isfinite(freq_guess) or freq_guess <= 0):
        raise ValueError(f"freq_guess must be positive, not {freq_guess}")
    t, waveforms = _checked_input(t, waveforms)

    # Select window
    t_start = float(t[0]) if t_start is None else float(t_start)
    t_stop = float(t[-1]) if t_stop is None else float(t_stop)
    if not (t[0] <= t_start < t_stop <= t[-1]):
        raise ValueError(
            f"window {t_start:.6g} s to {t_stop:.6g} s is not inside the data "
            f"({t[0]:.6g} s to {t[-1]:.6g} s)")
    t_ref = t_start if t_ref is None else float(t_ref)
    inside = (t >= t_start) & (t <= t_stop)
    if np.count_nonzero(inside) < 8:
        raise NoOscillation("fewer than 8 samples in the fit window")

    # Resample onto uniform grid
    span = t_stop - t_start
    step = min(np.median(np.diff(t[inside])), span / MIN_UNIFORM_POINTS)
    count = int(min(MAX_UNIFORM_POINTS, np.ceil(span / step) + 1))
    grid = np.linspace(t_start, t_stop, count)
    samples = [CubicSpline(t, y)(grid) for y in waveforms]

    # Estimate frequency from spectrum
    freq = _spectral_peak(grid, samples, freq_guess)
    cycles = span * freq
    if cycles < min_cycles:
        raise NoOscillation(
            f"only {cycles:.2f} cycles at {freq:.6g} Hz in the window, {min_cycles} needed")

    # Trim to whole cycles
    whole = np.floor(cycles)
    keep = grid <= t_start + whole / freq + 0.5 * (grid[1] - grid[0])
    grid = grid[keep]
    samples = [y[keep] for y in samples]
    t_mid = 0.5 * (grid[0] + grid[-1])

    # Refine by least squares
    # Leave out harmonics above the grid's Nyquist frequency,
    # because they would alias onto lower terms.
    harmonics = int(max(1, min(harmonics, 0.45 / (freq * (grid[1] - grid[0])))))
    offsets, cosines, sines, freq, residuals = _refine(grid - t_mid, samples, freq, harmonics)

    # Report at reference time
    fits = []
    length = grid[-1] - grid[0]
    for offset, cosine, sine, residual in zip(offsets, cosines, sines, residuals):
        amplitude = float(np.hypot(cosine, sine))
        if not np.isfinite(amplitude) or amplitude < floor:
            raise NoOscillation(
                f"amplitude {amplitude * 1e3:.3g} mV is below the floor of {floor * 1e3:.3g} mV")
        phase = np.degrees(np.arctan2(-sine, cosine) + 2 * np.pi * freq * (t_ref - t_mid))
        fits.append(SineFit(freq=float(freq), amplitude=amplitude, phase_deg=wrap_deg(phase),
                            offset=float(offset), rms_residual=float(residual),
                            cycles=float(freq * length), t_ref=t_ref))
    return fits


def _checked_input(t, waveforms):
    t, arrays = checked_samples(t, waveforms, NoOscillation)
    steps = np.diff(t)

    # Drop repeated time points
    # Keep the later sample of a repeated time point,
    # because the spline needs strictly increasing time.
    distinct = np.append(steps > 0, True)
    t = t[distinct]
    arrays = [y[distinct] for y in arrays]
    if t.size < 8:
        raise NoOscillation("fewer than 8 distinct time points")
    return t, arrays


def _spectral_peak(grid, samples, freq_guess):
    # Window and pad
    count = grid.size
    step = grid[1] - grid[0]
    window = np.hanning(count)
    length = 1 << int(np.ceil(np.log2(count)) + 3)
    power = sum(np.abs(np.fft.rfft((y - y.mean()) * window, length)) ** 2 for y in samples)
    bins = np.fft.rfftfreq(length, step)

    # Limit search band
    allowed = bins > 1.5 / (count * step)
    if freq_guess is not None:
        allowed &= np.abs(bins - freq_guess) <= GUESS_SPAN * freq_guess
    if not np.any(allowed):
        raise NoOscillation("no spectral line in the search band")
    candidates = np.flatnonzero(allowed)
    peak = candidates[np.argmax(power[candidates])]
    if power[peak] <= 0:
        raise NoOscillation("waveform is constant")

    # Interpolate peak on log scale
    if 0 < peak < bins.size - 1:
        left, centre, right = np.log(power[peak - 1:peak + 2] + power[peak] * 1e-30)
        curvature = left - 2 * centre + right
        shift = 0.5 * (left - right) / curvature if curvature < 0 else 0.0
        return float(bins[peak] + np.clip(shift, -0.5, 0.5) * (bins[1] - bins[0]))
    return float(bins[peak])


def _refine(tau, samples, freq, harmonics):
    # Start from a linear fit at fixed frequency
    omega = 2 * np.pi * freq
    orders = np.arange(1, harmonics + 1)
    width = 1 + 2 * harmonics

    def basis(parameters):
        phase = np.outer(tau, orders) * (omega * (1 + parameters[-1]))
        return np.cos(phase), np.sin(phase)

    cosines, sines = basis([0.0])
    design = np.column_stack([np.ones_like(tau), cosines, sines])
    start = []
    for y in samples:
        start.extend(np.linalg.lstsq(design, y, rcond=None)[0])
    start.append(0.0)
    data = np.concatenate(samples)
    channels = len(samples)

    # Carry frequency as a relative deviation,
    # so every parameter has a similar scale.
    def model(parameters):
        cosines, sines = basis(parameters)
        values = []
        for k in range(channels):
            block = parameters[k * width:(k + 1) * width]
            values.append(block[0] + cosines @ block[1:1 + harmonics] + sines @ block[1 + harmonics:])
        return np.concatenate(values) - data

    def jacobian(parameters):
        cosines, sines = basis(parameters)
        matrix = np.zeros((data.size, width * channels + 1))
        for k in range(channels):
            block = parameters[k * width:(k + 1) * width]
            rows = slice(k * tau.size, (k + 1) * tau.size)
            columns = k * width
            matrix[rows, columns] = 1.0
            matrix[rows, columns + 1:columns + 1 + harmonics] = cosines
            matrix[rows, columns + 1 + harmonics:columns + width] = sines
            slope = (-sines * block[1:1 + harmonics] + cosines * block[1 + harmonics:]) @ orders
            matrix[rows, -1] = slope * omega * tau
        return matrix

    # Solve
    result = least_squares(model, np.array(start), jac=jacobian, method="lm",
                           xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if not result.success or not np.all(np.isfinite(result.x)):
        raise NoOscillation(f"sine fit did not converge ({result.message})")
    parameters = result.x
    residuals = result.fun.reshape(channels, tau.size)
    rms = np.sqrt(np.mean(residuals ** 2, axis=1))
    blocks = parameters[:-1].reshape(channels, width)
    return (blocks[:, 0], blocks[:, 1], blocks[:, 1 + harmonics],
            freq * (1 + parameters[-1]), rms)
