"""ngspice noise summaries"""

import math
import re

_LINE = re.compile(r"^\s*((?:onoise|inoise)_.*?)\s+=\s+(\S+)\s*$")


def read_noise_print(text):
    """Return {name: value} from the 'print all' of a one-point noise plot.

    Names are kept as ngspice writes them ('onoise_spectrum',
    'onoise_rtune', 'onoise_n.xdut.x1.nr1_body thermal noise'), values in
    V/sqrt(Hz) (or A/sqrt(Hz) for an input-referred current). Lines of other
    plots are skipped. ValueError is raised when a value is not a number or
    when no onoise_spectrum is found.
    """
    found = {}
    for line in text.splitlines():
        match = _LINE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise ValueError(f"noise value of {match[1]!r} is not a number: {match[2]!r}") from None
        found[match[1]] = value
    if "onoise_spectrum" not in found:
        raise ValueError("no onoise_spectrum in the noise print")
    return found


def device_totals(noise):
    """Return {device: output noise} from a noise print, one entry a device.

    ngspice prints each device's total as onoise_DEVICE and its parts as
    onoise_DEVICE_PART. Parts, the spectra and input-referred entries are
    dropped, and the 'onoise_' prefix is taken off.
    """
    names = sorted(name for name in noise
                   if name.startswith("onoise_") and name != "onoise_spectrum")
    totals = {}
    for name in names:
        part = any(other != name and name.startswith(other + "_") for other in names)
        if not part:
            totals[name[len("onoise_"):]] = noise[name]
    return totals


def instance_of(device):
    """Instance path of a device's noise entry ('n.xdut.xm19.nsg13_lv_pmos' is 'xdut.xm19').

    Entries of top-level elements (a bench resistor such as 'rtune') have none.
    """
    if not device.startswith("n.") or device.count(".") < 2:
        return None
    return device[2:].rsplit(".", 1)[0]


def group_totals(totals, group_of):
    """Power sum of device totals in groups: {group: density}.

    group_of maps an instance path to a group name, or to None for a device
    that belongs to none; a group with no device is absent.
    """
    groups = {}
    for device, density in totals.items():
        density = float(density)
        if not math.isfinite(density) or density < 0:
            raise ValueError(f"noise of {device} is not a density: {density}")
        path = instance_of(device)
        group = group_of(path) if path else None
        if group is not None:
            groups[group] = groups.get(group, 0.0) + density ** 2
    return {group: math.sqrt(power) for group, power in groups.items()}


def remove_share(total, share):
    """Noise density left when an uncorrelated share is taken out of a total."""
    total = float(total)
    share = float(share)
    if not (math.isfinite(total) and math.isfinite(share)) or total < 0 or share < 0:
        raise ValueError(f"densities must be finite and non-negative, not {total} and {share}")
    if share > total * (1 + 1e-9):
        raise ValueError(f"share {share:.4g} exceeds total {total:.4g}")
    return math.sqrt(max(total ** 2 - share ** 2, 0.0))
