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
