#!/usr/bin/env python3
"""Feedthrough over mismatch samples"""

import argparse
import datetime
import math
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.data import DataError, echoed, read_table  # noqa: E402
from measure.document import section_span, spliced, write  # noqa: E402
from measure.post import FULL_SCALE  # noqa: E402

FIGURE = "feedthrough_pct"
# the order in which the feedthrough benches write feedthrough.txt
POINTS = (("X", "+"), ("X", "-"), ("Y", "+"), ("Y", "-"))
HEADING = "## Divider feedthrough at Z = 0.4 V"
DIVIDER_INPUT = "FS/3"
LIMIT_PCT = 3.0


class MismatchError(RuntimeError):
    """A run folder that does not hold exactly the samples asked for, each with its figure."""


@dataclass(frozen=True)
class Sample:
    number: int
    feedthrough_pct: float
    outputs: tuple

    @property
    def worst_point(self):
        return max(range(len(POINTS)), key=lambda index: abs(self.outputs[index]))


@dataclass(frozen=True)
class Spread:
    mean: float
    sigma: float
    three_sigma: float

    @property
    def low(self):
        return self.mean - 3 * self.sigma

    @property
    def high(self):
        return self.mean + 3 * self.sigma


@dataclass(frozen=True)
class Result:
    samples: list
    overall: Spread
    points: list
    worst_point: int

    def worst_count(self, index):
        return sum(sample.worst_point == index for sample in self.samples)


def point_name(index, scale="full scale"):
    driven, sign = POINTS[index]
    other = "Y" if driven == "X" else "X"
    return f"{driven} = {sign}{scale}, {other} = 0"


def spread(values):
    """Mean, sigma and the sign-off's 3sigma statistic of values.

    This is the definition of the sign-off's statistic = "3sigma": the sample standard deviation
    (n - 1) about the mean, and of mean - 3 sigma and mean + 3 sigma the one farthest from zero,
    with its sign, because that is the end which the feedthrough row's limits of -3 and +3 judge.
    """
    if len(values) < 2:
        raise MismatchError(f"{len(values)} values, and a sigma needs 2 or more")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return Spread(mean, sigma, max((mean - 3 * sigma, mean + 3 * sigma), key=abs))


def sample_folders(run, bench, corner, count):
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise MismatchError(f"{folder}: missing, so {run} holds no samples of bench {bench}")
    found = {}
    for path in folder.iterdir():
        match = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", path.name)
        if match and path.is_dir():
            found[int(match[1])] = path
    if len(found) != count:
        raise MismatchError(f"{folder}: {len(found)} samples at {corner}, expected {count}")
    if sorted(found) != list(range(1, count + 1)):
        raise MismatchError(f"{folder}: samples at {corner} are numbered {sorted(found)}, expected 1 to {count}")
    return [found[number] for number in range(1, count + 1)]


def read_sample(number, folder):
    post = folder / "post.log"
    if not post.is_file():
        raise MismatchError(f"{post}: missing")
    try:
        [figure] = echoed(post.read_text(errors="replace"), FIGURE, 1)
        rows = read_table(folder / "feedthrough.txt", len(POINTS))
    except DataError as error:
        raise MismatchError(f"sample {number}: {error}") from None
    if len(rows) != 1:
        raise MismatchError(f"{folder / 'feedthrough.txt'}: {len(rows)} lines, expected one of {len(POINTS)} outputs")
    sample = Sample(number, figure, tuple(rows[0]))

    # check the figure against its points
    expected = 100.0 * sample.outputs[sample.worst_point] / FULL_SCALE
    if not math.isclose(figure, expected, rel_tol=1e-5, abs_tol=1e-9):
        raise MismatchError(f"sample {number}: {FIGURE} = {figure:.6g} in {post}, but feedthrough.txt gives {expected:.6g}")
    return sample


def measure(run, bench, corner, count):
    folders = sample_folders(run, bench, corner, count)
    samples = [read_sample(number, folder) for number, folder in enumerate(folders, 1)]
    figures = [sample.feedthrough_pct for sample in samples]
    if len(set(figures)) == 1:
        raise MismatchError(f"all {count} samples gave {FIGURE} = {figures[0]:.6g}, so mismatch did not act")
    overall = spread(figures)
    points = [spread([100.0 * sample.outputs[index] / FULL_SCALE for sample in samples]) for index in range(len(POINTS))]

    # pick the point that reaches farthest on the side of the overall figure
    side = math.copysign(1.0, overall.three_sigma)
    worst = max(range(len(POINTS)), key=lambda index: side * points[index].mean + 3 * points[index].sigma)
    return Result(samples, overall, points, worst)


def check_printed(result, text, bench, corner):
    """Compare the figures with the min..max and sigma that signoff sim printed for the same runs."""
    pattern = rf"^{re.escape(bench)} {re.escape(corner)} mismatch: .*\b{FIGURE}=(\S+?)\.\.(\S+?)\(sigma (\S+?)\)"
    match = re.search(pattern, text, re.MULTILINE)
    if not match:
        raise MismatchError(f"signoff sim printed no line '{bench} {corner} mismatch: {FIGURE}=MIN..MAX(sigma S)'")
    figures = [sample.feedthrough_pct for sample in result.samples]
    ours = (f"{min(figures):.5g}", f"{max(figures):.5g}", f"{result.overall.sigma:.3g}")
    if ours != match.groups():
        raise MismatchError(f"signoff sim printed {match[1]}..{match[2]} (sigma {match[3]}), "
                            f"but the samples read give {ours[0]}..{ours[1]} (sigma {ours[2]})")


def report(result, bench, corner):
    overall, count = result.overall, len(result.samples)
    print(f"mismatch: {bench} at {corner}, {count} samples")
    print(f"mismatch: mean {overall.mean:.4g} % of FS, sigma {overall.sigma:.4g} % of FS")
    print(f"mismatch: 3 sigma {overall.three_sigma:.4g} % of FS")
    for index, figures in enumerate(result.points):
        print(f"mismatch: {point_name(index)}: mean {figures.mean:.4g}, sigma {figures.sigma:.4g}, "
              f"mean +- 3 sigma {figures.low:.4g} to {figures.high:.4g} % of FS, "
              f"worst in {result.worst_count(index)} of {count} samples")
    print(f"mismatch: worst point {point_name(result.worst_point)}")


def section(result, command, date, corner="tt"):
    overall, count = result.overall, len(result.samples)
    verdict = "inside" if abs(overall.three_sigma) <= LIMIT_PCT else "outside"
    lines = [
        HEADING,
        "",
        "In divider mode each input is held within +-FS Z / 1.2 V, so at Z = 0.4 V the feedthrough",
        f"points drive X or Y to +-{DIVIDER_INPUT} (0.333 V) with the other input at zero. Z = 0.4 V is the",
        "lowest Z, where the inputs are smallest and every offset weighs most against them. The output is",
        "given in percent of the 1 V full scale, as in the multiplier's feedthrough row.",
        "",
        f"Written by `make mcz` on {date}, with gmx, gm, core and out extracted. It ran {count} fixed-seed",
        f"mismatch samples at {corner}:",
        "",
        f"    {command}",
        "",
        "The 3 sigma figure is the sign-off's 3sigma statistic. Of the mean plus and minus 3 sample sigmas,",
        "it is the end farthest from zero, with its sign.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| Samples | {count} |",
        f"| Mean | {overall.mean:.3f} % of FS |",
        f"| Sigma | {overall.sigma:.3f} % of FS |",
        f"| 3 sigma | {overall.three_sigma:.3f} % of FS |",
        f"| Worst point | {point_name(result.worst_point, DIVIDER_INPUT)} |",
        "",
        "The table below gives each point on its own, in percent of FS. The worst point is the one whose",
        "mean plus or minus 3 sigma reaches farthest on the side of the 3 sigma figure. The last column",
        "counts the samples in which the point gave the output farthest from zero.",
        "",
        "| Point | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Worst in samples |",
        "|---|---|---|---|---|---|",
    ]
    for index, figures in enumerate(result.points):
        lines.append(f"| {point_name(index, DIVIDER_INPUT)} | {figures.mean:.3f} | {figures.sigma:.3f} | "
                     f"{figures.low:.3f} | {figures.high:.3f} | {result.worst_count(index)} of {count} |")
    if abs(overall.three_sigma) > max(max(abs(figures.low), abs(figures.high)) for figures in result.points):
        lines += [
            "",
            "The 3 sigma figure reaches farther than any point on its own. Each sample's figure is the output",
            "farthest from zero of its four points, so the figures fall on both sides of zero and their sigma",
            "is wider than that of one point.",
        ]
    lines += [
        "",
        "The specification sets no limit for the divider's feedthrough. The figure is compared with the",
        f"multiplier's feedthrough row, 3 sigma of 30 samples at tt within +-{LIMIT_PCT:g} % of FS, and it is {verdict}",
        "that limit.",
        "",
        "The mcz testbench has no row, so `signoff run` leaves it out and CI does not run it. `make mc200`",
        "rewrites the sections above and keeps this one.",
    ]
    return "\n".join(lines) + "\n"


def splice(document, text):
    """The document with its divider section replaced by text, or text appended. Every other line is kept."""
    lines = document.splitlines()
    new = text.rstrip("\n").splitlines()
    try:
        span = section_span(lines, HEADING)
    except ValueError as error:
        raise MismatchError(str(error)) from None
    if span is None:
        while lines and not lines[-1].strip():
            lines.pop()
        return "\n".join(lines + [""] * bool(lines) + new) + "\n"
    return spliced(lines, *span, new)


def main(argv):
    parser = argparse.ArgumentParser(description="feedthrough statistics over the mismatch samples of one signoff sim run")
    parser.add_argument("run", help="the --out folder of signoff sim")
    parser.add_argument("--bench", default="mcz")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, required=True, help="the number of samples asked for")
    parser.add_argument("--printed", help="what signoff sim printed, checked against the samples read")
    parser.add_argument("--command", help="the signoff sim command, quoted in the section")
    parser.add_argument("--section", help="write the divider section here")
    parser.add_argument("--doc", help="splice the divider section into this document")
    args = parser.parse_args(argv[1:])
    if (args.section or args.doc) and not args.command:
        parser.error("--section and --doc need --command")

    try:
        # read every sample
        print(f"mismatch: reading {args.samples} samples of {args.bench} at {args.corner} in {args.run}")
        result = measure(args.run, args.bench, args.corner, args.samples)

        # compare with the sim's own summary
        if args.printed:
            printed = Path(args.printed)
            if not printed.is_file():
                raise MismatchError(f"{printed}: missing")
            check_printed(result, printed.read_text(errors="replace"), args.bench, args.corner)
            print(f"mismatch: min, max and sigma agree with {printed}")
        report(result, args.bench, args.corner)

        # write the section and the document
        today = datetime.datetime.now(datetime.timezone.utc).date()
        text = section(result, args.command, today, args.corner) if args.command else ""
        if args.section:
            write(args.section, text)
            print(f"mismatch: wrote {args.section}")
        if args.doc:
            doc = Path(args.doc)
            if not doc.is_file():
                raise MismatchError(f"{doc}: missing, and it must hold the 200-sample record of make mc200")
            write(doc, splice(doc.read_text(), text))
            print(f"mismatch: wrote {doc}")
    except MismatchError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
