"""Loop gain from injected tones and from AC probes"""

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import minimize_scalar

from pqo.raw import read_raw, vector

# Sign convention
# T is the gain once round the loop with the inversion of negative feedback taken out:
# T = -(signal returned) / (signal sent in), so a loop with negative feedback has T > 0 and
# a phase near 0 degrees at low frequency. The phase is unwrapped upwards from the lowest
# frequency, where it is taken in (-180, 180], and the phase margin is 180 degrees plus the
# phase of T where |T| crosses 1.

WHOLE_CYCLE_TOL = 1e-6
POINTS_PER_CYCLE = 40
MIN_POINTS = 2000
SETTLING_GRID = 60
OPPOSING_LIMIT_DEG = 120.0


class LoopGainError(ValueError):
    """The loop gain or its margin cannot be measured from the given signals."""


class MissingTone(LoopGainError):
    """A tone lies below the floor in the injected or the returned signal."""


class NoCrossover(LoopGainError):
    """|T| stays on one side of 1 over every frequency given."""

    def __init__(self, message, above):
        super().__init__(message)
        self.above = above


@dataclass(frozen=True)
class Margin:
    """Unity-gain crossover and phase margin of one loop."""

    crossover_hz: float
    phase_margin_deg: float
    crossings: int


@dataclass(frozen=True)
class LoopGain:
    """Complex loop gain T at a set of frequencies, in the sign convention above."""

    freq: np.ndarray
    gain: np.ndarray

    @property
    def magnitude_db(self):
        return 20 * np.log10(np.abs(self.gain))

    @property
    def phase_deg(self):
        return unwrapped_phase_deg(self.gain)

    def margin(self):
        return phase_margin(self.freq, self.gain)


# Tone fitting

def carrier_mean(t, y, period, grid):
    """Mean of y over the carrier period that ends at each grid time.

    The same moving average is applied to every signal whose tones are compared, so it
    leaves their ratio unchanged while it removes the carrier and all its harmonics.
    """
    integral = CubicSpline(t, y).antiderivative()
    return (integral(grid) - integral(grid - period)) / period


def tone_phasors(t, y, tones, t_start, t_stop, carrier_hz=None, settling=True):
    """Complex amplitude of each tone in y over a window of whole cycles of every tone.

    y is modelled as an offset, one exponential settling term whose time constant is searched
    (settling=True), and a cosine and a sine at each tone. A phasor c means Re(c exp(j w (t -
    t_start))). With carrier_hz, y is first averaged over one carrier period, which needs that
    much data before t_start.
    """
    t, y = _checked_signal(t, y)
    tones = _checked_tones(tones)
    t_start, t_stop = float(t_start), float(t_stop)
    span = t_stop - t_start
    if not span > 0:
        raise LoopGainError(f"the window {t_start:.6g} s to {t_stop:.6g} s is empty")

    # Check the window
    cycles = tones * span
    whole = np.round(cycles)
    off = np.abs(cycles - whole) > WHOLE_CYCLE_TOL * np.maximum(1.0, cycles)
    if np.any(off) or np.any(whole < 1):
        bad = tones[off | (whole < 1)][0]
        raise LoopGainError(f"the window of {span * 1e9:.6g} ns holds {bad * span:.6g} cycles of "
                            f"the {bad / 1e6:.6g} MHz tone, not a whole number")
    if carrier_hz is not None and not (np.isfinite(carrier_hz) and carrier_hz > 0):
        raise LoopGainError(f"carrier frequency must be positive, not {carrier_hz}")
    lead = 1.0 / carrier_hz if carrier_hz else 0.0
    if t_start - lead < t[0] - 1e-9 * span or t_stop > t[-1] + 1e-9 * span:
        raise LoopGainError(f"the window {t_start * 1e9:.6g} ns to {t_stop * 1e9:.6g} ns (with "
                            f"{lead * 1e9:.3g} ns before it) is not inside the data, "
                            f"{t[0] * 1e9:.6g} ns to {t[-1] * 1e9:.6g} ns")

    # Resample over whole cycles
    count = max(MIN_POINTS, int(np.ceil(POINTS_PER_CYCLE * tones.max() * span)))
    grid = t_start + span * np.arange(count) / count
    samples = carrier_mean(t, y, lead, grid) if carrier_hz else np.interp(grid, t, y)

    # Solve, searching the settling time constant
    tau = grid - t_start
    tone_columns = []
    for freq in tones:
        tone_columns += [np.cos(2 * np.pi * freq * tau), np.sin(2 * np.pi * freq * tau)]

    def solve(settle_s):
        columns = [np.ones_like(tau)]
        if settle_s is not None:
            columns.append(np.exp(-tau / settle_s))
        design = np.column_stack(columns + tone_columns)
        solution, *_ = np.linalg.lstsq(design, samples, rcond=None)
        residual = float(np.sum((samples - design @ solution) ** 2))
        return residual, solution[len(columns):]

    if settling:
        grid_s = np.geomspace(span / 50, 20 * span, SETTLING_GRID)
        residuals = [solve(value)[0] for value in grid_s]
        best = int(np.argmin(residuals))
        low, high = np.log(grid_s[max(best - 1, 0)]), np.log(grid_s[min(best + 1, grid_s.size - 1)])
        found = minimize_scalar(lambda x: solve(np.exp(x))[0], bounds=(low, high), method="bounded")
        _, solution = solve(float(np.exp(found.x)))
    else:
        _, solution = solve(None)
    return solution[0::2] - 1j * solution[1::2]


def injection_loop_gain(t, injected, returned, tones, t_start, t_stop, carrier_hz=None,
                        floor=0.01):
    """Loop gain at each tone from a current injected into a node and the current returned.

    injected is the tone current into the node (i_t), and returned is the current that the
    loop's return path drives into the same node (i_d). The load of the node then carries
    i_t + i_d and T = -i_d / (i_t + i_d), whatever else (a gate, wiring) loads the node beside
    the path that is sensed. A tone below floor times the strongest injected tone, or below
    floor times its own injected tone in the returned current, raises MissingTone.
    """
    sent = tone_phasors(t, injected, tones, t_start, t_stop, carrier_hz)
    back = tone_phasors(t, returned, tones, t_start, t_stop, carrier_hz)
    tones = _checked_tones(tones)

    # Check every tone is present
    strongest = np.max(np.abs(sent))
    for freq, a, b in zip(tones, sent, back):
        if strongest == 0 or not abs(a) >= floor * strongest:
            raise MissingTone(f"the {freq / 1e6:.6g} MHz tone is missing from the injected current "
                              f"({abs(a):.3g} A against {strongest:.3g} A)")
        if not abs(b) >= floor * abs(a):
            raise MissingTone(f"the {freq / 1e6:.6g} MHz tone is missing from the returned current "
                              f"({abs(b):.3g} A against {abs(a):.3g} A injected)")
    return LoopGain(tones, -back / (sent + back))


def envelope_tones(t, v, tones, t_start, t_stop, carrier_hz):
    """Mean amplitude of a carrier over the window, and the largest move that the tones add.

    The amplitude is sqrt(2) times the rms over one carrier period. The move is the sum of
    the tones' amplitudes in it, its peak if they all lined up.
    """
    t, v = _checked_signal(t, v)
    if not (carrier_hz and np.isfinite(carrier_hz) and carrier_hz > 0):
        raise LoopGainError(f"carrier frequency must be positive, not {carrier_hz}")
    if t_start - 1.0 / carrier_hz < t[0] or t_stop > t[-1]:
        raise LoopGainError("the window and one carrier period before it are not inside the data")
    grid = np.linspace(t_start, t_stop, 4 * MIN_POINTS + 1)
    envelope = np.sqrt(2 * np.maximum(carrier_mean(t, v * v, 1.0 / carrier_hz, grid), 0.0))
    phasors = tone_phasors(grid, envelope, tones, t_start, t_stop)
    return float(np.mean(envelope)), float(np.sum(np.abs(phasors)))


# Double injection (AC)

def double_injection(v_forward, v_return, i_forward, i_return):
    """Middlebrook's loop gain from a voltage injection and a current injection at one point.

    The voltage run puts a series source between the return side and the forward side of the
    break (v_forward = v_return + v_injected) and gives the two node voltages. The current run
    shorts that source, injects a current into the node, and gives i_forward, the current from
    the node into the forward side, and i_return, the current from the return side into the
    node. Neither side need have a high or low impedance.
    """
    arrays = [np.asarray(value, dtype=complex) for value in (v_forward, v_return, i_forward, i_return)]
    if any(array.shape != arrays[0].shape for array in arrays):
        raise LoopGainError("the four probe vectors differ in length")
    v_forward, v_return, i_forward, i_return = arrays
    if np.any(v_forward == 0) or np.any(i_forward == 0):
        raise LoopGainError("the forward side of the probe carries no signal")
    voltage_ratio = -v_return / v_forward
    current_ratio = -i_return / i_forward
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


# Margins

def unwrapped_phase_deg(gain):
    """Phase of T in degrees, unwrapped from the first point, which is taken in (-180, 180]."""
    return np.degrees(np.unwrap(np.angle(np.asarray(gain, dtype=complex))))


def phase_margin(freq, gain):
    """Crossover and phase margin of T, interpolated in log frequency between points.

    Both |T| in dB and the phase are taken as straight lines in log frequency between the two
    points around a crossing. With several crossings the least margin is returned. NoCrossover
    is raised when |T| stays above or below 1 over all the points. A phase beyond 120 degrees
    either way at the lowest frequency means the loop does not oppose there (a reversed sense or
    probe, or positive feedback), and raises LoopGainError rather than give a margin.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 2:
        raise LoopGainError("the loop gain needs at least two points, one gain per frequency")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise LoopGainError("the loop gain holds non-finite values")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise LoopGainError("frequencies must be positive and rising")
    if np.any(gain == 0):
        raise LoopGainError("the loop gain is zero at some frequency")

    # Find the crossings
    level = 20 * np.log10(np.abs(gain))
    phase = unwrapped_phase_deg(gain)
    if abs(phase[0]) > OPPOSING_LIMIT_DEG:
        raise LoopGainError(f"T has a phase of {phase[0]:+.1f} deg at {freq[0] / 1e6:.6g} MHz, so the "
                            "loop does not oppose there; check the sign of the probe")
    log_freq = np.log(freq)
    found = []
    for k in range(freq.size - 1):
        if level[k] == 0:
            found.append((freq[k], phase[k]))
        elif level[k] * level[k + 1] < 0:
            share = level[k] / (level[k] - level[k + 1])
            crossing = np.exp(log_freq[k] + share * (log_freq[k + 1] - log_freq[k]))
            found.append((crossing, phase[k] + share * (phase[k + 1] - phase[k])))
    if level[-1] == 0:
        found.append((freq[-1], phase[-1]))
    if not found:
        above = bool(level[0] > 0)
        raise NoCrossover(f"|T| stays {'above' if above else 'below'} 1 from {freq[0] / 1e6:.6g} MHz "
                          f"to {freq[-1] / 1e6:.6g} MHz ({level.min():+.2f} dB to "
                          f"{level.max():+.2f} dB)", above)

    # Keep the least margin
    crossing, at = min(found, key=lambda item: item[1])
    return Margin(float(crossing), float(180.0 + at), len(found))


def least_margin(margins):
    """Name and Margin with the least phase margin, from a dict or (name, Margin) pairs."""
    items = list(margins.items() if isinstance(margins, dict) else margins)
    if not items:
        raise LoopGainError("no loop margin to compare")
    return min(items, key=lambda item: item[1].phase_margin_deg)


# Raw files

def read_injection(path, injected, returned, others=()):
    """Time, injected current, returned current and other vectors of a run, from a raw file.

    The returned current is the sum of the vectors named in returned. A missing, truncated or
    garbled raw file, or a missing vector, raises pqo.raw.RawFileError.
    """
    run = read_raw(path)
    names = [returned] if isinstance(returned, str) else list(returned)
    total = sum(vector(run, name) for name in names)
    return (run["time"], vector(run, injected), total, *(vector(run, name) for name in others))


# Input checks

def _checked_signal(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.size < 8 or y.shape != t.shape:
        raise LoopGainError("time and signal must be one-dimensional, of one length, 8 points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise LoopGainError("the signal holds non-finite values")
    steps = np.diff(t)
    if np.any(steps < 0):
        raise LoopGainError("time is not sorted")
    keep = np.append(steps > 0, True)
    return t[keep], y[keep]


def _checked_tones(tones):
    tones = np.asarray(tones, dtype=float).ravel()
    if tones.size == 0 or not np.all(np.isfinite(tones)) or np.any(tones <= 0):
        raise LoopGainError("tones must be positive frequencies")
    if np.any(np.diff(tones) <= 0):
        raise LoopGainError("tones must be distinct and rising")
    return tones
