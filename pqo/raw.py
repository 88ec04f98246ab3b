"""Reader for ngspice raw files"""

import re
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    """Raised when a raw file is missing, malformed or incomplete."""


_FLAGS = {"real", "complex", "padded", "forward", "log", "double"}
_IGNORED_KEYS = {"title", "date", "command", "option", "dimensions"}
_NEXT_HEADER = re.compile(rb"\n[A-Za-z]")


def read_raw(path, plot=0):
    """Return the vectors of one plot of an ngspice raw file.

    Both the `Binary:` and the `Values:` layouts are read. Keys are the
    variable names in lower case as ngspice writes them ('time', 'v(i_p)',
    'frequency'). A complex plot (AC) gives complex arrays, except that the
    scale vector is returned real when its imaginary part is zero throughout,
    as ngspice writes it. `plot` selects a plot by its position in the file,
    counting from 0.
    """
    if isinstance(plot, bool) or not isinstance(plot, int) or plot < 0:
        raise ValueError(f"plot index must be a non-negative integer, not {plot!r}")

    # Load file
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read raw file ({error.strerror})") from error
    if not data.strip():
        raise RawFileError(f"{path}: raw file is empty")

    # Walk plots
    position = 0
    index = 0
    while True:
        position = _skip_blank(data, position)
        if position >= len(data):
            raise RawFileError(f"{path}: plot {plot} requested, file holds {index} plot(s)")
        header, position = _parse_header(data, position, path)
        values, position = _parse_block(data, position, header, path)
        if index == plot:
            return _vectors(header, values, path)
        index += 1


def _skip_blank(data, position):
    while position < len(data) and data[position:position + 1] in (b"\n", b"\r", b" ", b"\t"):
        position += 1
    return position


def _next_line(data, position):
    end = data.find(b"\n", position)
    if end < 0:
        end = len(data)
    line = data[position:end].decode("latin-1").rstrip("\r")
    return line, min(end + 1, len(data)), end < len(data)


def _parse_header(data, position, path):
    header = {"names": []}
    while True:
        if position >= len(data):
            raise RawFileError(f"{path}: header ends before the data section")
        line, position, _ = _next_line(data, position)
        if not line.strip():
            continue
        label, separator, value = line.partition(":")
        key = label.strip().lower()
        value = value.strip()
        if not separator:
            raise RawFileError(f"{path}: garbled header line {line[:60]!r}")

        # Read scalar fields
        if key in _IGNORED_KEYS:
            continue
        if key == "plotname":
            header["plotname"] = value
        elif key == "flags":
            flags = value.lower().split()
            unknown = [flag for flag in flags if flag not in _FLAGS]
            if unknown:
                raise RawFileError(f"{path}: unsupported flags {' '.join(unknown)}")
            if ("real" in flags) == ("complex" in flags):
                raise RawFileError(f"{path}: flags must give exactly one of real and complex")
            header["complex"] = "complex" in flags
        elif key in ("no. variables", "no. points"):
            header[key] = _count(value, label.strip(), path)

        # Read variable list
        elif key == "variables":
            if "no. variables" not in header:
                raise RawFileError(f"{path}: variable list comes before 'No. Variables'")
            lines = [value] if value else []
            while len(lines) < header["no. variables"]:
                if position >= len(data):
                    raise RawFileError(f"{path}: variable list is incomplete")
                line, position, _ = _next_line(data, position)
                lines.append(line)
            header["names"] = _variable_names(lines, path)

        # Stop at data section
        elif key in ("values", "binary"):
            if value:
                raise RawFileError(f"{path}: unexpected text after '{key}:'")
            required = {"plotname": "Plotname", "complex": "Flags",
                        "no. variables": "No. Variables", "no. points": "No. Points"}
            missing = [label for name, label in required.items() if name not in header]
            if not header["names"]:
                missing.append("Variables")
            if missing:
                raise RawFileError(f"{path}: header lacks {', '.join(missing)}")
            header["binary"] = key == "binary"
            return header, position
        else:
            raise RawFileError(f"{path}: unknown header field {label.strip()!r}")


def _count(text, label, path):
    try:
        number = int(text)
    except ValueError:
        raise RawFileError(f"{path}: bad '{label}' value {text!r}") from None
    if number < 1:
        raise RawFileError(f"{path}: '{label}' must be at least 1, not {number}")
    return number


def _variable_names(lines, path):
    names = []
    for number, line in enumerate(lines):
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(number):
            raise RawFileError(f"{path}: bad variable line {line.strip()[:60]!r}")
        name = fields[1].lower()
        if name in names:
            raise RawFileError(f"{path}: variable {name!r} appears twice")
        names.append(name)
    return names


def _parse_block(data, position, header, path):
    points = header["no. points"]
    count = header["no. variables"]
    if header["binary"]:
        return _parse_binary(data, position, points, count, header["complex"], path)
    return _parse_ascii(data, position, points, count, header["complex"], path)


def _parse_binary(data, position, points, count, is_complex, path):
    width = 16 if is_complex else 8
    size = points * count * width
    available = len(data) - position
    if available < size:
        raise RawFileError(
            f"{path}: binary data is truncated ({available} of {size} bytes)")
    values = np.frombuffer(data, dtype="<f8", count=size // 8, offset=position)
    if is_complex:
        values = values.reshape(points, count, 2)
        values = values[:, :, 0] + 1j * values[:, :, 1]
    else:
        values = values.reshape(points, count)
    return values, position + size


def _parse_ascii(data, position, points, count, is_complex, path):
    # Cut block at next header
    match = _NEXT_HEADER.search(data, position)
    end = match.start() + 1 if match else len(data)
    tokens = data[position:end].split()

    # Check token count
    expected = points * (count + 1)
    if len(tokens) < expected:
        raise RawFileError(
            f"{path}: ASCII data is truncated ({len(tokens)} of {expected} fields)")
    if len(tokens) > expected:
        raise RawFileError(f"{path}: ASCII data holds more fields than the header gives")
    table = np.array(tokens, dtype=object).reshape(points, count + 1)

    # Check point numbers
    if any(field != str(number).encode() for number, field in enumerate(table[:, 0])):
        raise RawFileError(f"{path}: ASCII point numbers are out of sequence")

    # Convert values
    try:
        if is_complex:
            pairs = [field.split(b",") for field in table[:, 1:].ravel()]
            if any(len(pair) != 2 for pair in pairs):
                raise ValueError("complex value without two parts")
            values = np.array([complex(float(real), float(imag)) for real, imag in pairs])
        else:
            values = np.array([float(field) for field in table[:, 1:].ravel()])
    except ValueError as error:
        raise RawFileError(f"{path}: unreadable ASCII value ({error})") from None
    return values.reshape(points, count), end


def _vectors(header, values, path):
    vectors = {}
    for column, name in enumerate(header["names"]):
        vector = np.array(values[:, column])
        if not np.all(np.isfinite(vector)):
            raise RawFileError(f"{path}: vector {name!r} holds non-finite values")
        if column == 0 and np.iscomplexobj(vector) and not np.any(vector.imag):
            vector = vector.real.copy()
        vectors[name] = vector
    return vectors


def flat_name(name):
    """Name of an inner vector in a flat extracted netlist: v(xdut.x1.n) becomes v(xdut.x1_n)."""
    match = re.fullmatch(r"(\w+)\((\w+)\.(.+)\)", name)
    if not match:
        return name
    kind, instance, path = match.groups()
    return f"{kind}({instance}.{path.replace('.', '_')})"


def vector(run, name):
    """A vector by its schematic name, or by its name in a flat extracted netlist."""
    if name in run:
        return run[name]
    flat = flat_name(name)
    if flat in run:
        return run[flat]
    raise RawFileError(f"the raw file holds neither {name} nor {flat}")
