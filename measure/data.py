"""Tables written by ngspice's wrdata."""

import math
from pathlib import Path


class DataError(ValueError):
    """A table that is missing, empty or not numeric."""


def read_table(path, columns):
    """Return the rows of a wrdata file as lists of floats, each exactly `columns` long."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise DataError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise DataError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise DataError(f"{path}:{number}: not finite")
        rows.append(values)
    if not rows:
        raise DataError(f"{path}: no data")
    return rows


def columns(rows, *indices):
    """Return the given columns of rows as lists."""
    return [[row[index] for row in rows] for index in indices]


def print_figure(name, value):
    """Print one figure in the form that the sign-off reads."""
    if not math.isfinite(value):
        raise DataError(f"{name}: not finite")
    print(f"{name} = {value:.6g}")
