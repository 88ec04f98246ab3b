"""Devices of pqo_top netlists, flat or hierarchical"""

import re
from pathlib import Path

from pqo.raw import flat_name


class NetlistError(ValueError):
    """A netlist lacks a subcircuit, or a device is not found exactly once."""


def _spans(lines, name):
    """Indices of the first body line and of the .ends line of every definition of a subcircuit."""
    spans = []
    start = None
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if start is None and keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
            start = index + 1
        elif start is not None and keyword == ".ends":
            spans.append((start, index))
            start = None
    if not spans:
        raise NetlistError(f"the netlist defines no {name}")
    return spans


def subcircuit(text, name):
    """Fields of every instance line of a subcircuit's first definition, continuation lines joined.

    ngspice keeps the first definition of a subcircuit and ignores the rest.
    """
    lines = text.splitlines()
    start, stop = _spans(lines, name)[0]
    found = []
    for line in lines[start:stop]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == "+" and found:
            found[-1].extend(fields[1:])
        else:
            found.append(fields)
    return found


def is_flat(text):
    """True for an extracted pqo_top, which holds its devices itself, False for the schematic."""
    return not any(fields[0].lower() == "xvco" for fields in subcircuit(text, "pqo_top"))


MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def flat_devices(netlist, devices):
    """Map schematic device paths to flat instance paths, or {} for a hierarchical pqo_top.

    devices maps a schematic path (xdut.xvco.xbias.xtail_main) to its model, its gate net and
    its two other ends in the flat netlist, for example ("sg13_lv_nmos", "nbias",
    ("xvco_xbias_main_drain", "vss")). Drain and source match either way round, because the
    extraction may swap them; a resistor has no gate (None) and its two ends. Exactly one device
    must match.
    """
    text = Path(netlist).read_text(errors="replace")
    if not is_flat(text):
        return {}
    lines = subcircuit(text, "pqo_top")
    found = {}
    for schematic, (model, gate, ends) in devices.items():
        hits = [fields[0].lower() for fields in lines if matches(fields, model, gate, ends)]
        if len(hits) != 1:
            raise NetlistError(f"the flat pqo_top holds {len(hits)} {model} with gate {gate} between "
                               f"{' and '.join(ends)}, not one, for {schematic}")
        found[schematic] = "xdut." + hits[0]
    return found


def matches(fields, model, gate, ends):
    """Whether an instance line is a device of this model, gate and two other ends."""
    if model in MOS:
        return (len(fields) > 5 and fields[5] == model and fields[2] == gate
                and sorted((fields[1], fields[3])) == sorted(ends))
    return len(fields) > 4 and fields[4] == model and sorted(fields[1:3]) == sorted(ends)


def probe(text, devices, flat=None):
    """Rewrite the schematic device and node names of a deck for a flat netlist.

    A device path becomes its flat instance, and any other xdut.a.b.net becomes xdut.a_b_net,
    the name that the extraction gives that net. flat defaults to whether devices is empty.
    """
    flat = bool(devices) if flat is None else flat
    for schematic, instance in devices.items():
        text = text.replace(schematic + ".", instance + ".")
    if flat:
        inside = tuple(instance + "." for instance in devices.values())

        def node(match):
            name = match.group(0)
            return name if inside and name.startswith(inside) else flat_name(f"v({name})")[2:-1]
        text = re.sub(r"\bxdut\.[a-z0-9_.]+?(?=[),\s])", node, text)
    return text


def move_terminal(text, subckt, model, nets, position, net):
    """Netlist text with one terminal of one device moved to another net.

    The device is the one instance of model in subckt whose terminals at the given positions
    (1 for the first terminal) are on the given nets; its terminal at position goes to net. For
    a MOS model, drain and source (terminals 1 and 3) may be written either way round, as an
    extractor chooses, so a device that matches with them swapped is found too and its swapped
    terminal is moved. A subcircuit defined more than once is changed in every definition.
    """
    lines = text.splitlines(keepends=True)
    wanted = {int(key): value.lower() for key, value in nets.items()}
    orders = [(wanted, position)]
    if model.lower() in MOS:
        swap = {1: 3, 3: 1}
        orders.append(({swap.get(key, key): value for key, value in wanted.items()},
                       swap.get(position, position)))
    described = ", ".join(f"terminal {key} on {value}" for key, value in sorted(wanted.items()))
    for start, stop in _spans(lines, subckt.lower()):
        hits = []
        for index in range(start, stop):
            fields = lines[index].split()
            if len(fields) <= max(wanted) or fields[0].startswith("*") or fields[0] == "+":
                continue
            if model.lower() not in (field.lower() for field in fields):
                continue
            for terminals, moved in orders:
                if len(fields) > max(terminals) and all(fields[key].lower() == value
                                                        for key, value in terminals.items()):
                    hits.append((index, moved))
                    break
        if len(hits) != 1:
            raise NetlistError(f"{subckt} holds {len(hits)} {model} with {described}, not one")
        index, moved = hits[0]
        fields = lines[index].split()
        if moved < 1 or moved >= len(fields) or fields[moved].lower() == model.lower():
            raise NetlistError(f"{fields[0]} has no terminal {moved}")
        fields[moved] = net
        lines[index] = " ".join(fields) + "\n"
    return "".join(lines)


def spice_number(text):
    """A SPICE value with its scale suffix (4n, 2.6, 17.7u, 60.0000u)."""
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.lower())
    if not match:
        raise NetlistError(f"'{text}' is not a SPICE number")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15, None: 1.0}[match.group(2)]
    return float(match.group(1)) * scale


def instance_line(text, top, path):
    """Fields of the instance at a dotted path below a subcircuit (xvco.xcore.xpair_p in pqo_top).

    Each step but the last must be a subcircuit instance, whose cell is its last field that is
    not a parameter.
    """
    cell = top.lower()
    names = path.lower().split(".")
    for depth, name in enumerate(names):
        hits = [fields for fields in subcircuit(text, cell) if fields[0].lower() == name]
        if len(hits) != 1:
            raise NetlistError(f"{cell} holds {len(hits)} instances named {name}, not one")
        fields = hits[0]
        if depth < len(names) - 1:
            cell = [field for field in fields[1:] if "=" not in field][-1].lower()
    return fields


def squares(fields):
    """W/L of a MOS instance line (the kit's w is the width of all fingers together)."""
    values = {}
    for field in fields[1:]:
        key, separator, value = field.partition("=")
        if separator:
            values[key.lower()] = value
    if "w" not in values or "l" not in values:
        raise NetlistError(f"{fields[0]} gives no w and l")
    width, length = spice_number(values["w"]), spice_number(values["l"])
    if not (width > 0 and length > 0):
        raise NetlistError(f"{fields[0]} has w {values['w']} and l {values['l']}")
    return width / length


def resistor_chain_ends(lines, model="rppd"):
    """For each resistor instance, the nets at the two ends of the series chain that holds it.

    lines are instance fields as subcircuit() gives them, a resistor as name, two ends, body
    and model. A net that only two resistors of the model touch, and no other device, is a
    joint inside a folded resistor, so the chain runs on through it; wiring capacitors (C
    lines) do not break a chain. A chain with no end (a
    closed loop of joints) raises NetlistError.
    """
    resistors, touched = {}, {}
    for fields in lines:
        if not fields[0].lower().startswith("x"):
            continue
        for net in fields[1:]:
            if "=" in net:
                break
            touched[net] = touched.get(net, 0) + 1
        if len(fields) > 4 and fields[4].lower() == model:
            resistors[fields[0].lower()] = (fields[1], fields[2])
    count = {}
    for ends in resistors.values():
        for net in ends:
            count[net] = count.get(net, 0) + 1
    joints = {net for net, seen in count.items() if seen == 2 and touched.get(net) == 2}
    by_net = {}
    for name, ends in resistors.items():
        for net in ends:
            by_net.setdefault(net, []).append(name)

    found = {}
    for name in resistors:
        if name in found:
            continue
        chain, ends, stack = {name}, set(), [name]
        while stack:
            for net in resistors[stack.pop()]:
                if net not in joints:
                    ends.add(net)
                    continue
                for other in by_net[net]:
                    if other not in chain:
                        chain.add(other)
                        stack.append(other)
        if not ends:
            raise NetlistError(f"the resistors {', '.join(sorted(chain))} close a loop with no end")
        for member in chain:
            found[member] = tuple(sorted(ends))
    return found
