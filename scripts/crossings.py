#!/usr/bin/env python3
"""Benches at the corner crossings"""

import argparse
import datetime
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.data import DataError, ngspice_errors  # noqa: E402
from measure.drive import includes_drive, write_drive  # noqa: E402
CONFIG = ROOT / "signoff" / "nowlan_quad.toml"
LIMITS = ROOT / "signoff" / "nowlan_quad.limits.toml"
KIT = Path("sky130A") / "libs.tech" / "combined"
MODEL_PARTS = ("global", "fet", "bjt", "diodes", "resistors", "capacitors")


class CrossingError(RuntimeError):
    """A corner, bench or run that cannot give figures."""


@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temp: float
    rc: str
    about: str


@dataclass(frozen=True)
class Bench:
    name: str
    deck: Path
    base: Path
    whole: bool


# list tt first, as the reference for every crossing
CORNERS = {
    "tt": Corner("tt", 5.0, 27, "typical", "reference, as signed off"),
    "ss_cold": Corner("ss", 4.5, -40, "high", "slow transistors cold"),
    "ff_hot": Corner("ff", 4.5, 125, "low", "fast transistors hot at the low supply"),
    "ss_hot_rc_low": Corner("ss", 4.5, 125, "low", "ss_hot with low resistors and capacitors"),
    "ff_cold_rc_high": Corner("ff", 5.5, -40, "high", "ff_cold with high resistors and capacitors"),
}

FIGURE = re.compile(r"^\s*(\S.*?)\s+=\s+([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
                    r"(?:\s+(?:from|to|at)=\s*\S+)*\s*$")
PROSE = re.compile(r": |[A-Za-z]\s+[A-Za-z]")
NOT_A_NUMBER = re.compile(r"^\s*\S.*?\s+=\s+[-+]?(nan|inf)\S*\s*$", re.IGNORECASE)
FAILED_MEASURE = re.compile(r"^\s*meas\S*\s+\S+\s+(\S+)\s.*\bfailed!?\s*$")
CHATTER = re.compile(r"^\s*(Note:|Warning|Circuit:|Doing analysis|Using SPARSE|Using KLU|"
                     r"Reference value|No\. of Data Rows|Initial Transient Solution|Node\s|-+\s*$|"
                     r"Source\s|\S+\s+[-+]?\d\S*\s*$)")
VERDICT = re.compile(r"\bFAIL\b|\bnot monotonic\b")


def kit_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise CrossingError("PDK_ROOT is not set")
    models = Path(pdk) / KIT
    if not models.is_dir():
        raise CrossingError(f"no sky130A models under {models}")
    return models


def corner_header(name, models=None, corners=None):
    """Model, temperature and supply lines in the order of the sign-off run decks."""
    corners = CORNERS if corners is None else corners
    if name not in corners:
        raise CrossingError(f"unknown corner {name}; known: {', '.join(corners)}")
    corner = corners[name]
    models = Path(models) if models else kit_models()
    parameters = "nom" if corner.rc == "typical" else corner.rc

    # turn mismatch and process spread off
    lines = [f"* corner {name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, R and C {corner.rc}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    includes = [models / "continuous" / f"parameters_fet_{corner.process}.spice",
                models / "continuous" / f"parameters_res_{parameters}.spice",
                models / "continuous" / f"parameters_cap_{parameters}.spice"]
    includes += [models / "continuous" / f"models_{part}.spice" for part in MODEL_PARTS]
    includes += [models / "corners" / f"{corner.process}.spice",
                 models / "corners" / corner.process / "specialized_cells.spice",
                 models / "rescap" / f"res_{corner.rc}__cap_{corner.rc}.spice",
                 models / "rescap" / f"res_{corner.rc}__cap_{corner.rc}__lin.spice"]

    # refuse a kit that lacks a file
    missing = [str(path) for path in includes if not path.is_file()]
    if missing:
        raise CrossingError(f"corner {name}: kit files missing: {', '.join(missing)}")
    lines += [f".include {path}" for path in includes]
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return lines


def leaf_netlists(config=CONFIG):
    library = tomllib.loads(Path(config).read_text())["library"]
    netlists = [ROOT / library["schematic"].format(cell=cell) for cell in library["cells"]]
    missing = [str(path) for path in netlists if not path.is_file()]
    if missing:
        raise CrossingError(f"leaf netlists missing (run make netlist): {', '.join(missing)}")
    return netlists


def benches():
    """Block testbenches as make blocks runs them, then the whole multiplier's dc bench."""
    found = [Bench(path.name[:-len("_tb.sp")], path, ROOT / "build" / "blocks" / path.name[:-len("_tb.sp")],
                   False)
             for path in sorted((ROOT / "benches" / "blocks").glob("*_tb.sp"))]
    if not found:
        raise CrossingError("no block testbenches in benches/blocks")
    return found + [Bench("dc", ROOT / "benches" / "dc.sp", ROOT, True)]


def compose(bench, header, netlists=()):
    """The bench with the corner header in place of corner.spice and its includes made absolute."""
    if not bench.deck.is_file():
        raise CrossingError(f"bench {bench.name}: no deck {bench.deck}")
    lines = bench.deck.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise CrossingError(f"bench {bench.name}: {bench.deck} has no title line")
    deck = [lines[0]]
    if bench.whole:
        deck += header + [f".include {path}" for path in netlists]
    placed = bench.whole

    # resolve includes from where the bench is normally run
    for line in lines[1:]:
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include":
            path = fields[1].strip("\"'")
            if path == "corner.spice":
                deck += header
                placed = True
                continue
            if path == "drive.spice":
                deck.append(line)
                continue
            if not os.path.isabs(path):
                path = os.path.normpath(bench.base / path)
            if not Path(path).is_file():
                raise CrossingError(f"bench {bench.name}: included file {fields[1]} not found at {path}")
            deck.append(f".include {path}")
        else:
            deck.append(line)
    if not placed:
        raise CrossingError(f"bench {bench.name}: the deck includes no corner.spice")
    return deck


def read_figures(text):
    """Figures printed as name = number; a repeated name is qualified by the bench's line before it."""
    printed, context = [], ""
    for line in text.splitlines():
        if NOT_A_NUMBER.match(line):
            raise CrossingError(f"figure is not a number: {line.strip()}")
        match = FIGURE.match(line)
        if match and not PROSE.search(match.group(1)):
            value = float(match.group(2))
            if not math.isfinite(value):
                raise CrossingError(f"figure {match.group(1)} is not finite")
            printed.append((match.group(1), context, value))
        elif line.strip() and not CHATTER.match(line):
            context = line.split(": ")[0].strip()

    # keep every figure under a name of its own
    counts = {}
    for name, _, _ in printed:
        counts[name] = counts.get(name, 0) + 1
    figures = {}
    for name, context, value in printed:
        key = name if counts[name] == 1 else f"{name} ({context})"
        while key in figures:
            key += "'"
        figures[key] = value
    return figures


def judge_log(text, reference):
    """Words for failed measures and the bench's own failure lines; CrossingError for an error."""
    lines = text.splitlines()
    failed = [match.group(1) for line in lines if (match := FAILED_MEASURE.match(line))]
    errors = ngspice_errors(text)
    if failed and reference:
        raise CrossingError(f"measure {', '.join(failed)} failed at the reference corner")
    if errors and not failed:
        raise CrossingError(f"simulator error: {errors[0]}")
    if reference and any(VERDICT.search(line) for line in lines):
        raise CrossingError("the bench reports a failure at the reference corner")
    words = [("stops", f"measure {name} failed") for name in failed]
    words += [("stops", line.strip()) for line in lines if VERDICT.search(line)]
    return words


def spec_rows(limits=LIMITS):
    """Rows of the specification that judge a dc figure at every corner."""
    rows = []
    for row in tomllib.loads(Path(limits).read_text()).get("spec", []):
        if row.get("figure", "").startswith("dc.") and "corners" not in row:
            rows.append(row)
    return rows


def judge_dc(figures, rows):
    words = []
    for row in rows:
        name = row["figure"].split(".", 1)[1]
        if name not in figures:
            raise CrossingError(f"dc printed no {name}")
        value = figures[name]
        if value < row.get("min", -math.inf) or value > row.get("max", math.inf):
            kind = "stretch goal" if row.get("stretch") else "limit"
            words.append(("misses", f"misses {row['name']} ({value:.3g} {row.get('unit', '')}, {kind})"))
    return words


def run(bench, corner, folder, netlists, rows):
    """Run one bench at one corner; return its figures and its words."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.iterdir():
        if stale.is_file():
            stale.unlink()
    deck = compose(bench, corner_header(corner), netlists)
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")

    # match the simulator settings of the sign-off runs; nested includes are read from the project root
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                       f"set ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")

    # take a stand-in drive from the whole multiplier at the same corner
    if includes_drive(deck):
        (folder / "header.spice").write_text("\n".join(corner_header(corner)) + "\n")
        try:
            write_drive(folder, str(folder / "header.spice"), "", ROOT)
        except DataError as error:
            raise CrossingError(f"drive: {error}") from None

    # keep the streams apart, because interleaved output can split a printed line
    with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as err:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=err,
                                stdin=subprocess.DEVNULL)
    text = (folder / "run.log").read_text()
    if result.returncode != 0:
        raise CrossingError(f"ngspice exited with {result.returncode}; see {folder / 'run.err'}")
    words = judge_log(text + "\n" + (folder / "run.err").read_text(), corner == "tt")
    figures = read_figures(text)

    # read the whole multiplier's figures from its post-processing
    if bench.whole:
        post = subprocess.run([sys.executable, "-m", "measure.post", bench.name, str(folder)], cwd=ROOT,
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
        (folder / "post.log").write_text(post.stdout + post.stderr)
        if post.returncode != 0:
            raise CrossingError(f"measure.post {bench.name} failed: {post.stderr.strip()}")
        figures.update(read_figures(post.stdout))
        words += judge_dc(figures, rows)
    if not figures:
        raise CrossingError(f"no figures printed; see {folder / 'run.log'}")
    return figures, words


def number(value):
    return f"{value:.4g}"


def write_document(target, command, results, corners, rows):
    today = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
    lines = ["# Corner crossings", "",
             "The sign-off corners pair slow transistors with high resistors and capacitors at 4.5 V, hot",
             "and cold, and fast transistors with low resistors and capacitors at 5.5 V and -40 C. The",
             "specification's ranges also allow the crossings below, where a transistor corner meets a",
             "temperature, supply or resistor corner that it is not signed off with. Every block testbench",
             "in `benches/blocks` and the dc testbench of the whole multiplier are run once at each",
             "crossing, outside CI, before the corners count as closed. The tt column is the reference.", "",
             f"Written by `{command}` (`scripts/crossings.py`) on {today}, from the schematic (leaf netlists",
             "in `build/xschem`). The corner header of each deck is built as in the sign-off run decks, from",
             "the continuous models of the kit, and the testbench supply follows the corner's VDD.", "",
             "| Corner | Transistors | VDD (V) | Temperature (C) | R and C | Purpose |",
             "|---|---|---|---|---|---|"]
    for name in corners:
        corner = CORNERS[name]
        lines.append(f"| {name} | {corner.process} | {corner.vdd:g} | {corner.temp:g} | {corner.rc} | "
                     f"{corner.about} |")
    lines += ["", "A block testbench prints its figures without limits. The status row reads `runs` where the",
              "testbench ran to its end, and `stops working` where a measurement found no crossing point or",
              "the testbench printed its own failure words. A figure that tt prints and a crossing does not",
              "is named after `prints no`. The stand-ins of the block testbenches (the",
              "unit current, NC and the PC offset) keep their tt values, so a block figure follows the",
              "corner of the block's own devices and resistors only. The dc figures are held to the",
              "specification's rows " + ", ".join(f"`{row['name']}`" for row in rows) + ", and a figure",
              "outside its row is marked `misses`."]

    # write one table for each bench
    for bench, by_corner in results.items():
        names = []
        for name in corners:
            for key in by_corner[name][0]:
                if key not in names:
                    names.append(key)
        lines += ["", f"## {bench}", "", "| Figure | " + " | ".join(corners) + " |",
                  "|---|" + "---|" * len(corners)]
        for key in names:
            cells = [number(by_corner[name][0][key]) if key in by_corner[name][0] else "not printed"
                     for name in corners]
            lines.append(f"| {key.replace('|', '/')} | " + " | ".join(cells) + " |")
        status = []
        for name in corners:
            words = by_corner[name][1]
            stops = [text for kind, text in words if kind == "stops"]
            others = [text for kind, text in words if kind != "stops"]
            absent = [key for key in by_corner[corners[0]][0] if key not in by_corner[name][0]]
            if absent:
                others.append("prints no " + ", ".join(absent))
            if stops:
                status.append("stops working: " + "; ".join(stops + others))
            elif others:
                status.append("; ".join(others))
            else:
                status.append("runs")
        lines.append("| status | " + " | ".join(word.replace("|", "/") for word in status) + " |")
    Path(target).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="block and dc benches at the corner crossings")
    parser.add_argument("document", help="markdown file to write, such as doc/crossings.md")
    parser.add_argument("--out", default="build/crossings", help="folder for the runs")
    parser.add_argument("--corner", action="append", help="run only these corners (tt is always run)")
    parser.add_argument("--command", default="make crossings", help="command named in the document")
    args = parser.parse_args(argv)

    corners = ["tt"] + [name for name in (args.corner or CORNERS) if name != "tt"]
    try:
        for name in corners:
            corner_header(name)
        netlists = leaf_netlists()
        rows = spec_rows()
        results = {}
        for bench in benches():
            results[bench.name] = {}
            for name in corners:
                print(f"crossings: {bench.name} at {name}", flush=True)
                folder = (ROOT / args.out / name / bench.name).resolve()
                try:
                    figures, words = run(bench, name, folder, netlists, rows)
                except CrossingError as error:
                    raise CrossingError(f"{bench.name} at {name}: {error}") from None
                results[bench.name][name] = (figures, words)
                for _, text in words:
                    print(f"crossings: {bench.name} at {name}: {text}", flush=True)
    except CrossingError as error:
        print(f"crossings: FAILED: {error}", file=sys.stderr)
        return 1
    write_document(args.document, args.command, results, corners, rows)
    print(f"crossings: wrote {args.document}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
