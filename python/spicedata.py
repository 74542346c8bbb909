import math
import re

import numpy as np

NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
NOT_FINITE = re.compile(r"^[+-]?(nan|inf|infinity)$", re.IGNORECASE)
E_FORMAT = re.compile(r"^[+-]?\d\.(\d+)[eE][+-]\d{2,3}$")


class SpiceDataError(ValueError):
    pass


def parse_number(token, where):
    if NUMBER.match(token) and math.isfinite(float(token)):
        return float(token)
    if NOT_FINITE.match(token) or NUMBER.match(token):
        raise SpiceDataError(f"{where}: value '{token}' is not finite")
    raise SpiceDataError(f"{where}: '{token}' is not a number")


def _parse_values(tokens, where, digits=None):
    """Parse values that must all share one e-format, as ngspice writes them.

    A value cut short by a truncated file is still a number, so only its
    digit count gives it away.
    """
    values = []
    for token in tokens:
        value = parse_number(token, where)
        match = E_FORMAT.match(token)
        if not match or digits is not None and len(match.group(1)) != digits:
            raise SpiceDataError(f"{where}: '{token}' is cut short or not in ngspice's format")
        digits = len(match.group(1))
        values.append(value)
    return values, digits


def _read_lines(path):
    try:
        with open(path, encoding="ascii", errors="strict") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise SpiceDataError(f"{path}: file is missing") from None
    except UnicodeDecodeError:
        raise SpiceDataError(f"{path}: file is not plain text") from None
    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise SpiceDataError(f"{path}: file is empty")
    return lines


def read_parameters(path, required, optional=()):
    """Read a bench's "name = number" file, such as settle.par."""
    allowed = set(required) | set(optional)
    values = {}
    for number, line in enumerate(_read_lines(path), start=1):
        if not line.strip():
            continue
        key, equals, text = (part.strip() for part in line.partition("="))
        if not equals or key not in allowed:
            raise SpiceDataError(f"{path}:{number}: expected one of "
                                 f"{', '.join(sorted(allowed))} = number")
        if key in values:
            raise SpiceDataError(f"{path}:{number}: {key} given twice")
        values[key] = parse_number(text, f"{path}:{number}")
    missing = set(required) - set(values)
    if missing:
        raise SpiceDataError(f"{path}: no {', '.join(sorted(missing))}")
    return values


def _check_scale(path, name, scale, min_points):
    if len(scale) < min_points:
        raise SpiceDataError(
            f"{path}: {len(scale)} points, at least {min_points} are needed")
    steps = np.diff(scale)
    if np.any(steps <= 0):
        where = int(np.argmax(steps <= 0)) + 1
        raise SpiceDataError(
            f"{path}: scale {name} does not increase at point {where}")


def _pick(path, vectors, names):
    missing = [name for name in names if name not in vectors]
    if missing:
        raise SpiceDataError(
            f"{path}: no vector {', '.join(missing)} "
            f"(file has {', '.join(vectors) or 'none'})")


# WRDATA

def _columns(path, header):
    """Map each vector name to its column, or to a (real, imaginary) pair."""
    layout = {}
    column = 1
    while column < len(header):
        name = header[column]
        if name in layout or name == header[0]:
            raise SpiceDataError(f"{path}: vector {name} appears twice in the header")
        if column + 1 < len(header) and header[column + 1] == name:
            if column + 2 < len(header) and header[column + 2] == name:
                raise SpiceDataError(
                    f"{path}: vector {name} spans more than two columns")
            layout[name] = (column, column + 1)
            column += 2
        else:
            layout[name] = column
            column += 1
    return layout


def read_wrdata(path, names=(), scale_name=None, min_points=2):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns (scale, vectors), where vectors maps every name in the header to
    a real or complex array.
    """
    lines = _read_lines(path)
    header = lines[0].split()
    if not header or any(NUMBER.match(token) for token in header):
        raise SpiceDataError(f"{path}: first line is not a header of vector names")
    if scale_name is not None and header[0] != scale_name:
        raise SpiceDataError(
            f"{path}: scale is {header[0]}, expected {scale_name}")
    layout = _columns(path, header)

    rows = []
    digits = None
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if not tokens:
            raise SpiceDataError(f"{path}:{number}: blank line inside the data")
        if len(tokens) != len(header):
            raise SpiceDataError(
                f"{path}:{number}: {len(tokens)} values, header has {len(header)}")
        row, digits = _parse_values(tokens, f"{path}:{number}", digits)
        rows.append(row)
    if not rows:
        raise SpiceDataError(f"{path}: header but no data")

    table = np.array(rows, dtype=float)
    scale = table[:, 0]
    _check_scale(path, header[0], scale, min_points)

    vectors = {}
    for name, column in layout.items():
        if isinstance(column, tuple):
            vectors[name] = table[:, column[0]] + 1j * table[:, column[1]]
        else:
            vectors[name] = table[:, column]
    _pick(path, vectors, names)
    return scale, vectors


# ASCII RAW

def read_raw(path, min_points=2):
    """Read a real-valued ASCII raw file (set filetype=ascii, then write).

    Returns (plotname, variables), where variables is a list of
    (name, type, array) in file order. The scale is the first entry. Names
    may hold spaces and may repeat, which wrdata cannot carry.
    """
    lines = _read_lines(path)
    fields = {}
    position = 0
    while position < len(lines) and lines[position].strip() != "Variables:":
        key, colon, value = lines[position].partition(":")
        if not colon:
            raise SpiceDataError(f"{path}:{position + 1}: not a raw file header line")
        fields[key.strip()] = value.strip()
        position += 1
    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in fields:
            raise SpiceDataError(f"{path}: raw header has no '{key}' line")
    if fields["Flags"].split()[:1] != ["real"]:
        raise SpiceDataError(f"{path}: only real raw data is read, flags are {fields['Flags']}")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except ValueError:
        raise SpiceDataError(f"{path}: variable or point count is not an integer") from None
    if count < 2:
        raise SpiceDataError(f"{path}: raw file has no vectors")

    position += 1
    variables = []
    for index in range(count):
        if position + index >= len(lines):
            raise SpiceDataError(f"{path}: variable list ends early")
        parts = lines[position + index].strip().split("\t")
        if len(parts) != 3 or parts[0] != str(index) or not parts[2].split():
            raise SpiceDataError(
                f"{path}:{position + index + 1}: garbled variable line")
        variables.append((parts[1], parts[2].split()[0]))
    position += count
    if position >= len(lines) or lines[position].strip() != "Values:":
        raise SpiceDataError(f"{path}: no 'Values:' line after the variables")

    tokens = " ".join(lines[position + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise SpiceDataError(
            f"{path}: {len(tokens)} value tokens, expected {points * (count + 1)} "
            f"for {points} points of {count} vectors")
    table = np.empty((points, count))
    digits = None
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise SpiceDataError(f"{path}: point {point} carries index '{row[0]}'")
        table[point], digits = _parse_values(row[1:], f"{path}: point {point}", digits)

    _check_scale(path, variables[0][0], table[:, 0], min_points)
    return fields["Plotname"], [
        (name, kind, table[:, index]) for index, (name, kind) in enumerate(variables)]
