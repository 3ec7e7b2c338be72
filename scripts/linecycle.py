#!/usr/bin/env python3
"""Line-current THD on the transistors and in the model"""

import argparse
import datetime
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.data import DataError, echoed  # noqa: E402
from measure.document import section_span, spliced, write  # noqa: E402
from measure.linecycle import shape_error  # noqa: E402
from measure.post import FULL_SCALE, LINECYCLE_Y  # noqa: E402
from model.equations import REFERENCE  # noqa: E402
from model.linecycle import reference, thd_pct  # noqa: E402
from model.parameters import ParameterError, read  # noqa: E402

HEADING = "## Line-current THD on the transistors"
FOLLOWING = "## Curves"
FIGURES = ("thd_pct", "shape_error_rms_pct", "gain_error_pct")


class LinecycleError(RuntimeError):
    """A corner without its transistor figures or its parameter file."""


@dataclass(frozen=True)
class Figures:
    thd_pct: float
    shape_error_rms_pct: float
    gain_error_pct: float


def transistor_figures(path):
    path = Path(path)
    if not path.is_file():
        raise LinecycleError(f"{path}: missing")
    try:
        text = path.read_text(errors="replace")
        return Figures(*(echoed(text, name, 1)[0] for name in FIGURES))
    except DataError as error:
        raise LinecycleError(f"{path}: {error}") from None


def model_figures(path, corner):
    """The model at the testbench's Y, without noise, since a transient carries no device noise."""
    try:
        p = read(path)
    except ParameterError as error:
        raise LinecycleError(f"model: {error}") from None
    if p.corner != corner:
        raise LinecycleError(f"{path}: parameters of {p.corner}, not {corner}")
    if abs(p.z - REFERENCE) > 1e-6:
        raise LinecycleError(f"{path}: Z = {p.z:g} V, not VREF")
    vy = LINECYCLE_Y * FULL_SCALE
    time, vx, ref = reference(p, vy, with_noise=False)
    gain, shape = shape_error(1.2 * vx * vy / REFERENCE, ref)
    return Figures(thd_pct(time, ref), shape, gain)


def section(rows, date):
    lines = [
        HEADING,
        "",
        "The linecycle testbench (`benches/linecycle.sp`) drives the whole multiplier with one rectified",
        "50 Hz cycle of FS on X, 10 ms long, at Y = +FS/2, after 100 us of settling from the operating point.",
        "The reference repeats every rectified cycle, so the cycle is resampled at 100 kHz and taken twice",
        "to make one line period, and its THD is computed with the model's definition above. The model",
        "runs at the same Y without its noise, because a transient carries no device noise. The shape",
        "error is what remains of the output once its least-squares gain against 1.2 Vx Vy / Vref is taken",
        "out, as rms in percent of the output's rms. What remains is orthogonal to the ideal product, and",
        "it keeps any offset, which distorts the line current, so the shape error comes close to the THD.",
        "",
        "| Corner | THD, transistors | THD, model | Shape error rms, transistors | Shape error rms, model |",
        "|---|---|---|---|---|",
    ]
    for corner, transistors, model in rows:
        lines.append(f"| {corner} | {transistors.thd_pct:.3f}% | {model.thd_pct:.3f}% | "
                     f"{transistors.shape_error_rms_pct:.3f}% | {model.shape_error_rms_pct:.3f}% |")
    corners = " and ".join(corner for corner, _, _ in rows)
    lines += [
        "",
        f"Written by `make linecycle` on {date}, which runs",
        "`signoff sim signoff/nowlan_quad.toml linecycle --corner CORNER` at " + corners + ". The",
        "transistor figures come from the extracted gmx, gm, core and out, with bias, levels and zconv from",
        "their schematics. The model figures use the parameter files in `model/corners/`. The testbench",
        "has no row, so the sign-off and CI leave it out.",
    ]
    return "\n".join(lines) + "\n"


def splice(document, text):
    """The document with its section replaced by text, or text placed before the curves."""
    lines = document.splitlines()
    new = text.rstrip("\n").splitlines()
    try:
        span = section_span(lines, HEADING)
    except ValueError as error:
        raise LinecycleError(str(error)) from None
    if span is None:
        following = [index for index, line in enumerate(lines) if line.rstrip() == FOLLOWING]
        if len(following) != 1:
            raise LinecycleError(f"the document holds {len(following)} sections '{FOLLOWING}', expected one")
        span = following[0], following[0]
    return spliced(lines, *span, new)


def main(argv):
    parser = argparse.ArgumentParser(description="line-current THD of the linecycle runs beside the model's")
    parser.add_argument("runs", help="folder with CORNER.figures, what the linecycle post printed for each corner")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--parameters", default=str(ROOT / "model" / "corners"), help="folder of CORNER.toml")
    parser.add_argument("--doc", help="splice the section into this document")
    args = parser.parse_args(argv[1:])

    try:
        rows = []
        for corner in args.corners:
            # read the transistor figures, then run the model
            print(f"linecycle: {corner}: reading {Path(args.runs) / (corner + '.figures')}")
            transistors = transistor_figures(Path(args.runs) / f"{corner}.figures")
            print(f"linecycle: {corner}: model at Y = {LINECYCLE_Y * FULL_SCALE:g} V, no noise")
            model = model_figures(Path(args.parameters) / f"{corner}.toml", corner)
            rows.append((corner, transistors, model))
            print(f"linecycle: {corner}: THD {transistors.thd_pct:.4g}% on the transistors, {model.thd_pct:.4g}% in the model; "
                  f"shape error {transistors.shape_error_rms_pct:.4g}% and {model.shape_error_rms_pct:.4g}% rms")

        # write the section into the document
        if args.doc:
            doc = Path(args.doc)
            if not doc.is_file():
                raise LinecycleError(f"{doc}: missing")
            today = datetime.datetime.now(datetime.timezone.utc).date()
            write(doc, splice(doc.read_text(), section(rows, today)))
            print(f"linecycle: wrote {doc}")
    except LinecycleError as error:
        print(f"linecycle: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
