"""Readers for ngspice output."""

import math
import re
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s+(?:at|from|targ|trig)\s*=.*)?\s*$", re.I)


class ReadError(ValueError):
    pass


def figures(path):
    """The last value of every 'name = number' line of a log, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        if match := FIGURE.match(line):
            found[match[1].lower()] = float(match[2])
    return found


def figure(found, name):
    """One named figure, which must be present and finite."""
    value = found.get(name.lower())
    if value is None or not math.isfinite(value):
        raise ReadError(f"the figure {name} is missing")
    return value


def table(path, columns):
    """A wrdata file as an array of rows. ngspice writes an x column before each vector."""
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not any(line.strip() for line in lines):
        raise ReadError(f"{path} is empty")
    try:
        data = np.loadtxt(lines, ndmin=2)
    except ValueError as error:
        raise ReadError(f"{path} is garbled: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise ReadError(f"{path} holds {data.shape[1]} columns in {data.shape[0]} rows, not {2 * columns}")
    if not np.all(np.isfinite(data)):
        raise ReadError(f"{path} holds a value that is not a number")
    return data


def raw(path):
    """An ngspice binary raw file as (plot name, {vector name: array}). Complex plots give complex arrays."""
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"{path} is missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ReadError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields, names, inside = {}, [], False
    for line in header:
        if inside:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise ReadError(f"{path} has a garbled variable line: {line!r}")
            names.append(parts[1])
        elif line.strip() == "Variables:":
            inside = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise ReadError(f"{path} has no variable or point count") from None
    if count != len(names) or count < 2 or points < 2:
        raise ReadError(f"{path} lists {len(names)} of {count} variables in {points} points")
    complex_values = "complex" in fields.get("flags", "").lower()
    width = 2 if complex_values else 1
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * width * count * points:
        raise ReadError(f"{path} holds {len(body)} bytes of data, not {8 * width * count * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count, width)
    values = values[..., 0] + 1j * values[..., 1] if complex_values else values[..., 0]
    if not np.all(np.isfinite(values)):
        raise ReadError(f"{path} holds a value that is not a number")
    return fields.get("plotname", ""), {name: values[:, index] for index, name in enumerate(names)}
