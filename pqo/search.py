"""Band word and tuning voltage search"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator

CHANNELS_HZ = (978e6, 1090e6)
V_TUNE_LO = 0.15
V_TUNE_HI = 1.05


@dataclass(frozen=True)
class Setting:
    """Tuning voltage found for one band word and target frequency."""

    band_word: object
    target: float
    vtune: float
    f_reached: float
    error_hz: float
    history: tuple


def tune_margin(ends, target):
    """Return (band_word, margin_hz) of the band that best contains target.

    `ends` maps each band word to the frequencies (Hz) measured at the low
    and high tuning voltage, in either order. The margin is the distance
    from the target to the nearer end of the span. When no span contains
    the target the margin is negative and the band with the least shortfall
    is returned. On a tie the first band in order wins.
    """
    target = _positive(target, "target")
    if not ends:
        raise ValueError("no band words to search")
    best_word = None
    best = -math.inf
    for word, pair in ends.items():
        low, high = sorted(_positive(value, f"frequency of band {word!r}") for value in pair)
        margin = min(target - low, high - target)
        if margin > best:
            best_word, best = word, margin
    return best_word, best


def tune_margins(ends, targets=CHANNELS_HZ):
    """Return {target: (band_word, margin_hz)} for every target."""
    return {target: tune_margin(ends, target) for target in targets}


def find_setting(measure, band_word, target, v_lo, v_hi, f_lo, f_hi, steps=2, tol_hz=100e3):
    """Find the tuning voltage that puts one band word on target.

    The first point is interpolated linearly between the band ends
    (`f_lo` at `v_lo`, `f_hi` at `v_hi`). Each further step is a secant step
    through the measured points around the target. With more than two
    points the secant is replaced by a monotone cubic (PCHIP) of tuning
    voltage against frequency through every point, which follows the bend
    of a varactor tuning curve far better than a straight line. Every point
    is clipped to [v_lo, v_hi]. `measure(band_word, vtune)` returns the
    frequency in Hz and is called at most 1 + steps times. The search stops
    early once a point is within `tol_hz`. The best point measured is
    returned.
    """
    # Check arguments
    target = _positive(target, "target")
    f_lo = _positive(f_lo, "f_lo")
    f_hi = _positive(f_hi, "f_hi")
    if not (math.isfinite(v_lo) and math.isfinite(v_hi) and v_lo < v_hi):
        raise ValueError(f"tuning range {v_lo} V to {v_hi} V is not valid")
    if f_lo == f_hi:
        raise ValueError("band ends have the same frequency, the band does not tune")
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 0:
        raise ValueError(f"steps must be a non-negative integer, not {steps!r}")
    tol_hz = _positive(tol_hz, "tol_hz")

    # Interpolate between ends
    vtune = float(np.clip(v_lo + (target - f_lo) * (v_hi - v_lo) / (f_hi - f_lo), v_lo, v_hi))
    known = [(float(v_lo), f_lo), (float(v_hi), f_hi)]
    history = []

    # Measure and refine
    for attempt in range(1 + steps):
        if attempt:
            vtune = _next_vtune(known, history, target, v_lo, v_hi)
            if vtune is None:
                break
        freq = measure(band_word, vtune)
        freq = _positive(freq, f"frequency measured at {vtune:.4f} V")
        history.append((vtune, freq))
        known.append((vtune, freq))
        if abs(freq - target) <= tol_hz:
            break

    # Keep best point
    vtune, freq = min(history, key=lambda point: abs(point[1] - target))
    return Setting(band_word=band_word, target=target, vtune=vtune, f_reached=freq,
                   error_hz=freq - target, history=tuple(history))


def tuning_gain(points, vtune):
    """Slope df/dvtune (Hz/V) at `vtune` through measured (vtune, freq) points.

    Points at the same voltage are merged, the later one winning. With three
    or more points the slope is that of a monotone cubic (PCHIP) of frequency
    against voltage; with two it is the straight line through them. The
    slope is not extrapolated: `vtune` must lie within the points.
    """
    merged = {}
    for voltage, freq in points:
        merged[float(voltage)] = _positive(freq, f"frequency at {voltage} V")
    if len(merged) < 2:
        raise ValueError("at least two points at different voltages are needed")
    voltages = np.array(sorted(merged))
    freqs = np.array([merged[voltage] for voltage in voltages])
    vtune = float(vtune)
    if not voltages[0] <= vtune <= voltages[-1]:
        raise ValueError(f"{vtune} V lies outside the points ({voltages[0]} V to {voltages[-1]} V)")
    if voltages.size == 2:
        return float((freqs[1] - freqs[0]) / (voltages[1] - voltages[0]))
    return float(PchipInterpolator(voltages, freqs).derivative()(vtune))


def _positive(value, name):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, not {value}")
    return value


def _next_vtune(known, history, target, v_lo, v_hi):
    # Order points by voltage
    # A later measurement at the same voltage replaces the earlier one,
    # so a band end measured again takes over from the value passed in.
    merged = {}
    for vtune, freq in known:
        merged[vtune] = freq
    voltages = np.array(sorted(merged))
    freqs = np.array([merged[vtune] for vtune in voltages])
    steps = np.diff(freqs)
    monotonic = np.all(steps > 0) or np.all(steps < 0)

    # Pick candidate voltage
    inside = freqs.min() <= target <= freqs.max()
    if monotonic and inside and voltages.size > 2:
        order = np.argsort(freqs)
        candidate = float(PchipInterpolator(freqs[order], voltages[order])(target))
    else:
        candidate = _secant(voltages, freqs, target)
    candidate = float(np.clip(candidate, v_lo, v_hi))

    # Skip points already measured
    resolution = 1e-9 * (v_hi - v_lo)
    if any(abs(candidate - vtune) <= resolution for vtune, _ in history):
        return None
    return candidate


def _secant(voltages, freqs, target):
    # Prefer adjacent pair around target
    sides = np.sign(freqs - target)
    pairs = [k for k in range(freqs.size - 1) if sides[k] * sides[k + 1] <= 0]
    if pairs:
        nearest = np.argmin(np.abs(freqs - target))
        k = min(pairs, key=lambda k: min(abs(k - nearest), abs(k + 1 - nearest)))
        first, second = k, k + 1
    else:
        first, second = np.argsort(np.abs(freqs - target))[:2]
    if freqs[first] == freqs[second]:
        return float(voltages[first])
    slope = (voltages[second] - voltages[first]) / (freqs[second] - freqs[first])
    return float(voltages[first] + (target - freqs[first]) * slope)
