"""Reading the tables that ngspice writes with wrdata."""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file is missing, empty or not what the bench should have written."""


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from vector name to array; the first column is stored under
    its own name (time or frequency). A complex vector, which wrdata writes as
    two columns under one name, comes back as a complex array.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveformError(f"{path}: empty waveform file")
    names = lines[0].split()
    if not names or _is_number(names[0]):
        raise WaveformError(f"{path}: no header line of vector names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} columns where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two rows of data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: the data holds nan or inf")

    table = {}
    column = 0
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    scale = table[names[0]].real
    if np.any(np.diff(scale) < 0):
        raise WaveformError(f"{path}: the scale column {names[0]} is not monotonic")
    return table


def column(table, name, path="waveform"):
    """One vector of a table, with a clear error when the bench did not write it."""
    try:
        return table[name]
    except KeyError:
        raise WaveformError(f"{path}: no vector {name!r} (has {', '.join(table)})") from None


def read_values(path):
    """Read 'name = value' lines, as ngspice's print writes scalars to a file."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        if not equals:
            raise WaveformError(f"{path}:{number}: not a 'name = value' line: {line.strip()!r}")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if not values:
        raise WaveformError(f"{path}: no values")
    return values


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
