"""Checks of sampled waveforms"""

import numpy as np


def checked_samples(t, waveforms, error=ValueError, least=1):
    """Time and waveforms as float arrays, once shape, finiteness and time order hold.

    `error` is the exception class raised, and `least` the fewest time points accepted.
    """
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < least:
        raise error(f"time vector is not one-dimensional with at least {least} points")
    arrays = []
    for y in waveforms:
        y = np.asarray(y, dtype=float)
        if y.shape != t.shape:
            raise error(f"waveform has shape {y.shape}, time has {t.shape}")
        arrays.append(y)
    if not np.all(np.isfinite(t)) or not all(np.all(np.isfinite(y)) for y in arrays):
        raise error("input holds non-finite values")
    if np.any(np.diff(t) < 0):
        raise error("time vector is not sorted")
    return t, arrays
