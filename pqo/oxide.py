"""Gate-oxide voltage of a device while it is off"""

import math

import numpy as np

# Constant-current threshold of the kit's low-voltage devices: a device is off while its
# drain current stays below this much per square of channel (W/L)
OFF_PER_SQUARE_A = 100e-9

# A channel in deep triode carries almost no current while its drain and source meet, yet it is
# inverted and shields the gate from the substrate. A device therefore also counts as on while
# its gate stands this far above the lower of its source and drain, well above the kit's largest
# threshold (0.55 V for a short channel) with the body bias of the tail node.
INVERSION_V = 1.0


class DeviceStateError(ValueError):
    """A device's current or gate voltage is missing, truncated or not finite."""


def _samples(values, what):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise DeviceStateError(f"{what} holds no samples")
    if not np.all(np.isfinite(array)):
        raise DeviceStateError(f"{what} holds non-finite samples")
    return array


def off_points(current, squares, per_square=OFF_PER_SQUARE_A):
    """Mask of the samples at which a device carries less than per_square amperes a square.

    Drain and source may be swapped by the extraction, so the sign of the current is ignored.
    """
    if not (isinstance(squares, (int, float)) and math.isfinite(squares) and squares > 0):
        raise DeviceStateError(f"{squares!r} is not a channel's number of squares")
    return np.abs(_samples(current, "the drain current")) < per_square * squares


def off_state_peak(gate_to_bulk, current, squares, gate_over_channel, per_square=OFF_PER_SQUARE_A,
                   inversion_v=INVERSION_V):
    """Largest |VGB| over the samples at which the device is off, and how many samples those are.

    gate_over_channel is the gate less the lower of source and drain. A sample is off while the
    current is below per_square a square and gate_over_channel is at most inversion_v. A device
    that never turns off gives (0.0, 0).
    """
    voltage = _samples(gate_to_bulk, "the gate-to-bulk voltage")
    over = _samples(gate_over_channel, "the gate over the channel")
    off = off_points(current, squares, per_square)
    if off.size != voltage.size or over.size != voltage.size:
        raise DeviceStateError(f"{off.size} current and {over.size} channel samples against "
                               f"{voltage.size} voltage samples")
    off &= over <= inversion_v
    if not off.any():
        return 0.0, 0
    return float(np.max(np.abs(voltage[off]))), int(np.count_nonzero(off))


def worst(peaks):
    """Name and value of the largest of a mapping of peaks."""
    if not peaks:
        raise DeviceStateError("no peaks to compare")
    for name, value in peaks.items():
        if not math.isfinite(value):
            raise DeviceStateError(f"the peak of {name} is not finite")
    name = max(peaks, key=peaks.get)
    return name, peaks[name]
