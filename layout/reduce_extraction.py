"""Reduce an extracted netlist for simulation"""

import re
import sys
from collections import OrderedDict, defaultdict

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
AREA = ("ad", "as", "pd", "ps")
SMALL_F = 1e-15
GROUND = "vss"

# Newton starting values
# Start these nets near their working voltage. At zero bias nothing conducts into them, so the
# first Newton steps of the operating point ran to kilovolts, where the kit's models, which limit
# no step, did not recover. A nodeset is released before the answer is taken, so it moves nothing.
START = {
    "iref": 0.9,                    # ideal 20 uA into the cascode drain and the helper gate
    "xvco_xbias_lim_det": 0.93,     # limiter mirror diode, about 15 nA in DC
    "xbuffer_cascode_src_p": 0.22,  # between the output cascode and the enable switch
    "xbuffer_cascode_src_n": 0.22,
}


def value(text):
    """SPICE number with an optional scale suffix, in base units."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text)
    if not match:
        raise ValueError(f"cannot read the number {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def merge(lines):
    """Return the lines with every set of parallel fingers written as one device."""
    out, devices = [], OrderedDict()
    for line in lines:
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MOS:
            out.append(line)
            continue
        drain, gate, source, body, model = fields[1:6]
        params = dict(f.split("=", 1) for f in fields[6:])
        length = params["l"]

        # Align each finger with the first one seen on the same nets
        key = (model, gate, body, length, frozenset((drain, source)))
        if key not in devices:
            devices[key] = {"nets": (drain, gate, source, body), "w": 0.0, "ng": 0,
                            **{name: 0.0 for name in AREA}, "extra": params, "at": len(out)}
            out.append(None)
        device = devices[key]
        flipped = drain != device["nets"][0]
        device["w"] += value(params["w"])
        device["ng"] += int(params.get("ng", "1"))
        for name in AREA:
            other = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[name] if flipped else name
            device[name] += value(params.get(other, "0"))

    # Write the merged devices where their first finger stood
    for number, (key, device) in enumerate(devices.items()):
        model, length = key[0], key[3]
        extra = " ".join(f"{k}={v}" for k, v in device["extra"].items()
                         if k not in ("w", "l", "ng", "m") + AREA)
        out[device["at"]] = (f"Xm{number} {' '.join(device['nets'])} {model} w={device['w'] * 1e6:.4f}u "
                             f"l={length} ng={device['ng']} ad={device['ad'] * 1e12:.5f}p "
                             f"as={device['as'] * 1e12:.5f}p pd={device['pd'] * 1e6:.4f}u "
                             f"ps={device['ps'] * 1e6:.4f}u {extra}".rstrip() + "\n")
    return out, len(devices)


def lump(lines):
    """Move coupling caps under SMALL_F to ground at their named ends.

    Sub-femtofarad caps, many on the nets between resistor segments, made the transient
    steps several times shorter. Their share on a named net is kept as a cap to ground,
    and the share on a segment net (net_...) is dropped.
    """
    out, grounded, dropped, total = [], defaultdict(float), 0.0, 0.0
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].startswith("Cw"):
            out.append(line)
            continue
        farads = value(fields[3])
        total += farads
        if farads >= SMALL_F:
            out.append(line)
            continue
        for net in fields[1:3]:
            if net.startswith("net_"):
                dropped += farads
            elif net != GROUND:
                grounded[net] += farads
    end = max(i for i, line in enumerate(out) if line.lower().startswith(".ends"))
    out[end:end] = [f"Cl{i} {net} {GROUND} {farads:.5e}\n" for i, (net, farads) in
                    enumerate(sorted(grounded.items()))]
    return out, total, sum(grounded.values()), dropped


def nets(lines):
    """Every net named on the subcircuit line or by a device, resistor or capacitor."""
    found = set()
    for line in lines:
        fields = [f for f in line.split() if "=" not in f]
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            found.update(fields[2:])
        elif fields[0][0].upper() == "X":
            found.update(fields[1:-1])
        elif fields[0][0].upper() in "RC":
            found.update(fields[1:3])
    return found


def start(lines, values):
    """Return the lines with a nodeset for each net of values, written before .ends."""
    missing = sorted(set(values) - nets(lines))
    if missing:
        raise ValueError(f"the netlist has no net {' '.join(missing)} to start")
    end = max(i for i, line in enumerate(lines) if line.lower().startswith(".ends"))
    settings = " ".join(f"v({net})={volts:g}" for net, volts in values.items())
    return lines[:end] + [f".nodeset {settings}\n"] + lines[end:]


def main(source, target):
    with open(source) as handle:
        lines = handle.readlines()
    fingers = sum(1 for line in lines if len(line.split()) > 5 and line.split()[5] in MOS)
    merged, count = merge(lines)
    reduced, total, grounded, dropped = lump(merged)
    if not fingers or not count or not total:
        print("reduce_extraction: the netlist holds no MOS fingers or no wiring caps")
        return 1
    started = start(reduced, START)
    with open(target, "w") as handle:
        handle.write(f"* {source} reduced by layout/reduce_extraction.py: parallel MOS fingers merged, "
                     f"coupling caps under {SMALL_F * 1e15:g} fF moved to ground, "
                     f"{len(START)} nets given Newton starting values\n")
        handle.writelines(started)
    print(f"reduce_extraction: {fingers} fingers written as {count} devices in {target}")
    print(f"reduce_extraction: of {total * 1e15:.1f} fF of wiring caps, {grounded * 1e15:.1f} fF "
          f"moved to ground and {dropped * 1e15:.2f} fF on segment nets dropped")
    print(f"reduce_extraction: starting values for {' '.join(START)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
