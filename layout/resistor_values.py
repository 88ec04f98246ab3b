"""Drawn rppd values against the schematic"""

import sys
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))
from pqo.netlist import NetlistError, subcircuit  # noqa: E402
from rppd import ohms  # noqa: E402

LIMIT = 0.5  # percent, at the typical corner
TOP = "pqo_top"


def micrometres(text):
    """A length such as 11.75u or 1.2e-05, in um."""
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    try:
        if text[-1].lower() in scale:
            return float(text[:-1]) * scale[text[-1].lower()]
        return float(text) * 1e6
    except (ValueError, IndexError):
        raise NetlistError(f"cannot read the length {text!r}") from None


def parameters(fields):
    found = {}
    for field in fields:
        if field.startswith("$"):
            break
        if "=" in field:
            key, value = field.split("=", 1)
            found[key.lower()] = value
    return found


def terminals(fields):
    """Nets and model of an instance line: the fields before the first parameter or comment."""
    plain = []
    for field in fields[1:]:
        if "=" in field or field.startswith("$"):
            break
        plain.append(field.lower())
    if len(plain) < 2:
        raise NetlistError(f"instance {fields[0]} has no model")
    return plain[:-1], plain[-1]


def rppd_size(fields):
    """w and l in um of an rppd instance; a bent one (b other than 0) is refused."""
    values = parameters(fields)
    if "w" not in values or "l" not in values:
        raise NetlistError(f"rppd {fields[0]} has no w or no l")
    if values.get("b", "0") not in ("0", "0.0"):
        raise NetlistError(f"rppd {fields[0]} is bent (b={values['b']}), which this check does not model")
    return micrometres(values["w"]), micrometres(values["l"])


def ports(text, name):
    for line in text.splitlines():
        fields = line.lower().split()
        if len(fields) > 1 and fields[0] == ".subckt" and fields[1] == name:
            return fields[2:]
    raise NetlistError(f"the netlist defines no {name}")


def schematic_resistors(text, top=TOP):
    """Every rppd under top as (path, ends, w, l), its nets named as the flat extraction names them.

    An inner net of xvco.xbias is xvco_xbias_net, and a port takes the name of the net above it.
    """
    defined = {line.split()[1].lower() for line in text.splitlines()
               if line.lower().startswith(".subckt") and len(line.split()) > 1}
    found = []

    def walk(name, nets, path, depth):
        if depth > 10:
            raise NetlistError(f"{name} nests more than ten levels deep")
        prefix = "_".join(path) + "_" if path else ""
        local = dict(zip(ports(text, name), nets)) if path else {}
        for fields in subcircuit(text, name):
            if not fields[0].upper().startswith("X"):
                continue
            ends, model = terminals(fields)
            ends = [local.get(net, prefix + net) for net in ends]
            instance = fields[0].lower()
            if model == "rppd":
                w, l = rppd_size(fields)
                found.append((".".join(path + [instance]), tuple(ends[:2]), w, l))
            elif model in defined:
                walk(model, ends, path + [instance], depth + 1)

    walk(top, ports(text, top), [], 0)
    if not found:
        raise NetlistError(f"the schematic of {top} holds no rppd")
    return found


def drawn_columns(text, top=TOP):
    """rppd columns of a flat extracted top as (name, ends, w, l), and the nets of every other terminal."""
    columns, others = [], set(ports(text, top))
    for fields in subcircuit(text, top):
        if not fields[0].upper().startswith("X"):
            continue
        ends, model = terminals(fields)
        if model == "rppd":
            if len(ends) != 3:
                raise NetlistError(f"rppd {fields[0]} has {len(ends)} terminals, not 3")
            w, l = rppd_size(fields)
            columns.append((fields[0], tuple(ends[:2]), w, l))
            others.add(ends[2])
        else:
            others.update(ends)
    if not columns:
        raise NetlistError(f"the extracted {top} holds no rppd")
    return columns, others


def chains(columns, others, named):
    """Series chains of columns between named nets: {(start, end): [[column, ...], ...]}.

    A joint is a net that the schematic does not name, on exactly two column ends and nothing else.
    """
    at = {}
    for column in columns:
        for net in column[1]:
            at.setdefault(net, []).append(column)
    for net, touching in at.items():
        if net not in named and (len(touching) != 2 or net in others):
            raise NetlistError(f"the unnamed net {net} joins {len(touching)} rppd ends and "
                               f"{'other devices' if net in others else 'nothing else'}")
    found, used = {}, set()
    for column in columns:
        for start in column[1]:
            if start not in named or column[0] in used or column[1][0] == column[1][1]:
                continue
            run, net, current = [column], start, column
            for _ in range(len(columns)):
                net = current[1][1] if current[1][0] == net else current[1][0]
                if net in named:
                    break
                current = next(c for c in at[net] if c is not current)
                run.append(current)
            used.update(c[0] for c in run)
            found.setdefault((start, net), []).append(run)
    return found


def compare(schematic_text, extracted_text, sheet=None):
    """Rows of (path, columns, schematic ohms, drawn ohms, error in percent), one a schematic rppd."""
    model = (lambda w, l: ohms(w, l)) if sheet is None else (lambda w, l: ohms(w, l, sheet))
    resistors = schematic_resistors(schematic_text)
    named = {net for _, ends, _, _ in resistors for net in ends}
    columns, others = drawn_columns(extracted_text)
    found = chains(columns, others, named)
    rows, matched = [], set()
    for path, (start, end), w, l in resistors:
        runs = found.get((start, end), []) + found.get((end, start), [])
        if len(runs) != 1:
            raise NetlistError(f"{len(runs)} drawn chains run from {start} to {end}, not one, for {path}")
        run = runs[0]
        matched.update(column[0] for column in run)
        widths = {column[2] for column in run}
        if any(abs(width - w) > 1e-6 for width in widths):
            raise NetlistError(f"{path} is {w} um wide but drawn {' and '.join(map(str, sorted(widths)))} um")
        wanted = model(w, l)
        drawn = sum(model(column[2], column[3]) for column in run)
        rows.append((path, len(run), wanted, drawn, 100.0 * (drawn / wanted - 1.0)))

    # Refuse a drawn resistor that no schematic one explains; shorted dummies are dropped
    extra = [column[0] for column in columns if column[0] not in matched and column[1][0] != column[1][1]]
    if extra:
        raise NetlistError(f"the drawing holds rppd {' '.join(extra)}, which no schematic rppd explains")
    return rows


def schematic_text(folder):
    files = sorted(Path(folder).glob("*.spice"))
    if not files:
        raise NetlistError(f"{folder} holds no .spice files")
    return "\n".join(path.read_text(errors="replace") for path in files)


def main(folder, extracted):
    print(f"resistor_values: schematic {folder}/*.spice, drawn {extracted}, rppd at 260 ohm/sq, {date.today()}")
    try:
        rows = compare(schematic_text(folder), Path(extracted).read_text(errors="replace"))
    except (OSError, NetlistError) as error:
        print(f"resistor_values: FAIL, {error}")
        return 1
    print(f"{'device':28} {'columns':>7} {'schematic':>11} {'drawn':>11} {'error':>8}")
    for path, count, wanted, drawn, error in rows:
        print(f"{path:28} {count:7d} {wanted:9.1f} ohm {drawn:9.1f} ohm {error:+7.3f} %")
    worst = max(rows, key=lambda row: abs(row[4]))
    verdict = "PASS" if abs(worst[4]) <= LIMIT else "FAIL"
    print(f"resistor_values: {verdict}, {len(rows)} rppd, worst {worst[0]} at {worst[4]:+.3f} % "
          f"against {LIMIT} %")
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: resistor_values.py SCHEMATIC_FOLDER EXTRACTED_NETLIST")
        sys.exit(2)
    sys.exit(main(*sys.argv[1:3]))
