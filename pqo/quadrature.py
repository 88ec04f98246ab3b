"""Quadrature error and I/Q imbalance"""

import math
from dataclasses import dataclass

import numpy as np

from .sinefit import SineFit, fit_pair, wrap_deg


@dataclass(frozen=True)
class ChannelResult:
    """I/Q figures of one channel, amplitudes as peak differential volts."""

    freq: float
    i_amp: float
    q_amp: float
    phase_i_minus_q_deg: float
    quad_error_deg: float
    quad_error_mag_deg: float
    imbalance_db: float
    i_fit: SineFit
    q_fit: SineFit


def measure_channel(t, i_p, i_n, q_p, q_n, floor, t_start, t_stop, i_leads=True,
                    freq_guess=None, min_cycles=3.0):
    """Measure frequency, quadrature error and imbalance of one channel.

    I (i_p - i_n) and Q (q_p - q_n) are fitted together with one frequency
    over whole cycles from `t_start`. The quadrature error is the phase of I
    minus the phase of Q, less +90 degrees when I is expected to lead
    (`i_leads`) or -90 degrees when it is expected to lag, wrapped to
    (-180, 180]. The imbalance is 20 log10(i_amp / q_amp). NoOscillation is
    raised when either output is below `floor` (V, peak differential).
    """
    # Form differential outputs
    t = np.asarray(t, dtype=float)
    i_diff = np.asarray(i_p, dtype=float) - np.asarray(i_n, dtype=float)
    q_diff = np.asarray(q_p, dtype=float) - np.asarray(q_n, dtype=float)

    # Fit both with one frequency
    i_fit, q_fit = fit_pair(t, i_diff, q_diff, freq_guess=freq_guess, floor=floor,
                            min_cycles=min_cycles, t_start=t_start, t_stop=t_stop,
                            t_ref=t_start)

    # Compare phases and amplitudes
    lead = wrap_deg(i_fit.phase_deg - q_fit.phase_deg)
    error = wrap_deg(lead - (90.0 if i_leads else -90.0))
    return ChannelResult(
        freq=i_fit.freq,
        i_amp=i_fit.amplitude,
        q_amp=q_fit.amplitude,
        phase_i_minus_q_deg=lead,
        quad_error_deg=error,
        quad_error_mag_deg=abs(error),
        imbalance_db=20.0 * math.log10(i_fit.amplitude / q_fit.amplitude),
        i_fit=i_fit,
        q_fit=q_fit,
    )


def worst_of(values):
    """Return (label, magnitude) of the entry with the largest magnitude.

    On a tie the first entry in order wins.
    """
    if not values:
        raise ValueError("no values to compare")
    worst_label = None
    worst = -1.0
    for label, value in values.items():
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"value for {label!r} is not finite: {value}")
        if abs(value) > worst:
            worst_label, worst = label, abs(value)
    return worst_label, worst
