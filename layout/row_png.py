#!/usr/bin/env python3
"""Drawn cells side by side in one picture: $PYTHON_EXE layout/row_png.py PNG GDS... [--width PX]."""

import argparse
import os
import sys
import tempfile

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import png  # noqa: E402

GAP_UM = 40.0


def row(paths, target):
    """Write target, a GDS whose top cell ROW holds each file's top cell, bottoms aligned, left to right."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ROW")
    x = 0.0
    for path in paths:
        source = db.Layout()
        source.read(path)
        cells = source.top_cells()
        if len(cells) != 1:
            raise SystemExit(f"row_png: {path} has {len(cells)} top cells")
        name = os.path.splitext(os.path.basename(path))[0].upper()
        copy = layout.create_cell(name)
        copy.copy_tree(cells[0])
        box = copy.dbbox()
        top.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM
    layout.write(target)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="row_png.py")
    parser.add_argument("png")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args(argv)
    missing = [path for path in args.gds if not os.path.isfile(path)]
    if missing:
        print(f"row_png: missing {', '.join(missing)}", file=sys.stderr)
        return 1
    with tempfile.TemporaryDirectory() as folder:
        target = os.path.join(folder, "row.gds")
        row(args.gds, target)
        png.main(target, "ROW", args.png, args.width)
    print(f"row_png: {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
