"""Fits that turn block runs into parameters of the Verilog-A model"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares


class FitError(ValueError):
    """Raised when the data cannot carry a fit."""


@dataclass
class GateCurve:
    """Gate capacitance of a MOS-diode varactor against gate-to-channel voltage V.

    C(V) = low + slope V + (high - low) sigmoid(u) q / (kappa + q), with u = (V - mid) / width and
    q = softplus(u). The onset is exponential, as in weak inversion, and C approaches high as
    1 - kappa / u in strong inversion; slope carries the depletion region.
    """

    low: float
    high: float
    mid: float
    width: float
    kappa: float
    slope: float

    def __call__(self, v):
        v = np.asarray(v, dtype=float)
        u = (v - self.mid) / self.width
        q = softplus(u, 1.0)
        sigmoid = 0.5 * (1 + np.tanh(0.5 * u))
        return self.low + self.slope * v + (self.high - self.low) * sigmoid * q / (self.kappa + q)


FIELDS = ("low", "high", "mid", "width", "kappa", "slope")


def fit_gate(v, c, c_couple):
    """Fit a GateCurve, judged on the branch capacitance that the coupling cap leaves."""
    v, c = _pair(v, c, 7)
    if c.max() - c.min() <= 0 or c.min() <= 0:
        raise FitError("the gate capacitance does not rise over the sweep")
    rising = 0.5 * (c.min() + c.max())
    guess = np.array([c.min(), c.max(), float(v[np.argmin(np.abs(c - rising))]), 0.05, 1.0, 0.0])
    scale = np.array([c.max(), c.max(), 1.0, 0.05, 1.0, c.max()])
    branch = series(c_couple, c)

    def residual(p):
        return series(c_couple, GateCurve(*(p * scale))(v)) / branch - 1

    lower = np.array([-np.inf, -np.inf, -np.inf, 1e-3, 1e-3, -np.inf]) / scale
    result = least_squares(residual, guess / scale, bounds=(lower, np.inf), max_nfev=5000)
    if not result.success:
        raise FitError(f"the gate curve fit did not converge ({result.message})")
    return GateCurve(*(result.x * scale))


def fit_quadratic(x, y):
    """Coefficients (c0, c1, c2) of y = c0 + c1 x + c2 x^2."""
    x, y = _pair(x, y, 3)
    c2, c1, c0 = np.polyfit(x, y, 2)
    return float(c0), float(c1), float(c2)


def quadratic(coefficients, x):
    c0, c1, c2 = coefficients
    return c0 + x * (c1 + x * c2)


def fit_pair(v, current):
    """Peak current and v_sat of diff = -0.5 i_peak tanh(v / v_sat) for a cross-coupled pair."""
    v, current = _pair(v, current, 5)
    near = np.abs(v) <= np.sort(np.abs(v))[2]
    slope = np.polyfit(v[near], current[near], 1)[0]
    peak = 2 * float(np.max(np.abs(current)))
    if slope >= 0 or peak <= 0:
        raise FitError("the pair shows no negative conductance about zero")
    guess = [peak, 0.5 * peak / -slope]

    def residual(p):
        return (-0.5 * p[0] * np.tanh(v / p[1]) - current) / peak

    result = least_squares(residual, guess, bounds=([0, 1e-4], np.inf))
    if not result.success:
        raise FitError(f"the pair fit did not converge ({result.message})")
    return float(result.x[0]), float(result.x[1])


def softplus(x, soft):
    """soft ln(1 + exp(x / soft)), without overflow."""
    u = np.asarray(x, dtype=float) / soft
    return soft * (np.maximum(u, 0) + np.log1p(np.exp(-np.abs(u))))


def fit_limiter(amplitude, tail_low, tail_high):
    """(i_low, i_high, g, a_on, soft) of tail = i_0 - g softplus(amplitude - a_on, soft).

    The two tail steps share the limiter, so g, a_on and soft are common to both.
    """
    amplitude, tail_low = _pair(amplitude, tail_low, 4)
    _, tail_high = _pair(amplitude, tail_high, 4)
    drop = tail_low[0] - tail_low[-1]
    if drop <= 0 or tail_high[0] - tail_high[-1] <= 0:
        raise FitError("the tail current does not fall with the amplitude")
    span = amplitude[-1] - amplitude[0]
    guess = np.array([tail_low[0], tail_high[0], drop / span, amplitude[0], 0.1 * span])
    scale = guess.copy()
    scale[3] = 1.0

    def residual(p):
        i_low, i_high, g, on, soft = p * scale
        bend = g * softplus(amplitude - on, soft)
        return np.concatenate([(i_low - bend - tail_low) / tail_low[0],
                               (i_high - bend - tail_high) / tail_high[0]])

    lower = np.array([0, 0, 0, -np.inf, 1e-3]) / scale
    result = least_squares(residual, guess / scale, bounds=(lower, np.inf))
    if not result.success:
        raise FitError(f"the limiter fit did not converge ({result.message})")
    return tuple(float(value) for value in result.x * scale)


def series(a, b):
    return a * b / (a + b)


def _pair(x, y, least):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise FitError("x and y must be 1-D arrays of one length")
    if len(x) < least:
        raise FitError(f"{len(x)} points, at least {least} are needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError("the data hold a value that is not finite")
    order = np.argsort(x)
    return x[order], y[order]


__all__ = ["FIELDS", "FitError", "GateCurve", "fit_gate", "fit_limiter", "fit_pair", "fit_quadratic",
           "quadratic", "series", "softplus"]
