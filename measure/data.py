"""Tables written by ngspice's wrdata."""

import math
import re
import sys
from pathlib import Path

# lines of an ngspice log that mean the run failed or stopped early
NGSPICE_ERROR = re.compile(r"^\s*error\b|\bfatal\b|timestep too small|singular matrix|no such vector|"
                           r"could not find|aborted|simulation interrupted|no simulations run|"
                           r"is not available or has zero length", re.IGNORECASE)


# scale suffixes of SPICE numbers; a value may carry a unit after its suffix (2pF) where units is set
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?([a-z]*)$", re.IGNORECASE)


class DataError(ValueError):
    """A table that is missing, empty or not numeric."""


def numbers(fields, count, where):
    """Return fields as finite floats, exactly count of them."""
    if len(fields) != count:
        raise DataError(f"{where}: {len(fields)} fields, expected {count}")
    try:
        values = [float(field) for field in fields]
    except ValueError as error:
        raise DataError(f"{where}: {error}") from None
    if not all(math.isfinite(value) for value in values):
        raise DataError(f"{where}: not finite")
    return values


def echoed(log, name, count):
    """The numbers of the one line 'name = a b ...' of a log, exactly count of them."""
    found = [line for line in log.splitlines() if line.split("=")[0].strip() == name]
    if len(found) != 1:
        raise DataError(f"'{name} =' printed {len(found)} times")
    return numbers(found[0].split("=", 1)[1].split(), count, f"'{name} ='")


def spice_number(text, units=False):
    """A SPICE value with its scale suffix, such as 2p, 1.34274k or 3.1e-13 (2pF too with units)."""
    match = SPICE_NUMBER.match(text.strip())
    if not match or (match.group(3) and not units):
        raise DataError(f"not a SPICE number: {text!r}")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def read_table(path, columns):
    """Return the rows of a wrdata file as lists of floats, each exactly `columns` long."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        rows.append(numbers(line.split(), columns, f"{path}:{number}"))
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


def ngspice_errors(log):
    """The lines of an ngspice log that report an error or an interrupted simulation."""
    return [line.strip() for line in log.splitlines() if NGSPICE_ERROR.search(line)]


def main(argv=None):
    """python3 -m measure.data LOG: exit 1 when the ngspice log reports an error, 2 when it is missing."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m measure.data LOG", file=sys.stderr)
        return 2
    path = Path(argv[0])
    if not path.is_file():
        print(f"{path}: missing", file=sys.stderr)
        return 2
    errors = ngspice_errors(path.read_text(errors="replace"))
    for line in errors:
        print(f"{path}: {line}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
