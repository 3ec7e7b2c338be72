"""python3 -m model PARAMETERS ...: THD of the current reference at each Y, for each file."""

import argparse
import sys

from .linecycle import CYCLES, LEVELS, LINE_HZ, reference, thd_pct
from .parameters import ParameterError, read


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model")
    parser.add_argument("parameters", nargs="+")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)

    # read every file before the first figure
    sets = []
    for path in args.parameters:
        try:
            sets.append((path, read(path)))
        except ParameterError as error:
            print(f"model: {error}", file=sys.stderr)
            return 1

    for path, p in sets:
        print(f"model: {path}, {p.corner} at Z = {p.z:.4g} V, {CYCLES} cycles of {LINE_HZ:g} Hz, seed {args.seed}")
        for name, vy in LEVELS:
            time, _, ref = reference(p, vy, seed=args.seed)
            print(f"thd_pct_{name}_z{p.z:.3g} = {thd_pct(time, ref):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
