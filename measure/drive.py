"""Drive of a block bench from an operating point of the whole multiplier.

A bench that stands in for a cell's neighbours takes its bias from the whole multiplier at the same
corner, in its own run. The operating point is written as .param lines into drive.spice:
v_NET for every net of the top cell, v_INSTANCE_NET for a few nets inside cells (more on request), and i_INSTANCE_PIN for the current into every signal pin of
every instance (SPICE sign), and the bench includes that file.
"""

import re
import subprocess
from pathlib import Path

from .data import DataError, ngspice_errors
from .loopgain import find_subckt, join_lines, without_includes

TOP = "netlist/nowlan_quad.spice"
HARNESS = "benches/harness.spice"
SCHEMATICS = "build/xschem"
# Supply and bias pins carry no probe: zero-volt sources on them sent the operating point from
# dynamic to true gmin stepping (4 minutes instead of 2 s at tt), and no bench needs their currents.
UNPROBED = {"vdd", "vss", "pb", "pc", "pbz", "nc", "en", "vref", "z", "inp", "inn"}
# nets inside cells that a bench needs, printed as v_INSTANCE_NET
INNER = {"xgmx": ("sp", "sn"), "xgmy": ("sp", "sn")}
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def read(path):
    """Text of a file; a missing one is a DataError."""
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from None


def subckt_ports(text):
    """Ports of every subcircuit defined in text, by lower-case name."""
    ports = {}
    for line in join_lines(text):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1].lower()] = [word for word in words[2:] if "=" not in word]
    return ports


def top_cell(text):
    """Name, ports and instances (name, nets, cell) of the one subcircuit in the top netlist."""
    lines = join_lines(text)
    names = [line.split()[1] for line in lines if line.split()[:1] and line.split()[0].lower() == ".subckt"]
    if len(names) != 1:
        raise DataError(f"top netlist defines {len(names)} subcircuits, expected one")
    start, end = find_subckt(lines, names[0])
    ports = lines[start].split()[2:]
    instances = []
    for line in lines[start + 1:end]:
        words = line.split()
        if words and words[0].lower().startswith("x"):
            instances.append((words[0], words[1:-1], words[-1]))
    if not instances:
        raise DataError(f"top cell {names[0]} has no instances")
    return names[0], ports, instances


def probed_top(text, cell_ports):
    """The top cell with a zero-volt source in series with every signal pin of every instance.

    Returns the subcircuit text, its nets and a list of (parameter, source) for the pin currents.
    """
    name, ports, instances = top_cell(text)
    lines = [f".subckt {name} {' '.join(ports)}"]
    nets = {port.lower() for port in ports}
    probes = []
    for instance, pins, cell in instances:
        names = cell_ports.get(cell.lower())
        if names is None:
            raise DataError(f"no subcircuit {cell} for {instance}")
        if len(names) != len(pins):
            raise DataError(f"{instance}: {len(pins)} nets for the {len(names)} ports of {cell}")
        inner = []
        for pin, net in zip(names, pins):
            tag = f"{instance}_{pin}".lower()
            if net != "0":
                nets.add(net.lower())
            if pin.lower() in UNPROBED:
                inner.append(net)
                continue
            inner.append(f"{net}__{tag}")
            lines.append(f"vp_{tag} {net} {net}__{tag} 0")
            probes.append((f"i_{tag}", f"vp_{tag}"))
        lines.append(f"{instance} {' '.join(inner)} {cell}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", sorted(nets), probes


def harness_nodes(harness_text, top_name, top_ports, harness_name, harness_nets):
    """Deck node of each top port, through the harness instance xh and its instance of the top."""
    ports = subckt_ports(harness_text).get(harness_name.lower())
    if ports is None:
        raise DataError(f"no harness {harness_name}")
    if len(ports) != len(harness_nets):
        raise DataError(f"harness {harness_name}: {len(harness_nets)} nets for {len(ports)} ports")
    outer = dict(zip((port.lower() for port in ports), harness_nets))
    lines = join_lines(harness_text)
    start, end = find_subckt(lines, harness_name)
    found = [line.split() for line in lines[start + 1:end]
             if line.split() and line.split()[0].lower().startswith("x") and line.split()[-1].lower() == top_name.lower()]
    if len(found) != 1:
        raise DataError(f"harness {harness_name} holds {len(found)} instances of {top_name}")
    words = found[0]
    if len(words) - 2 != len(top_ports):
        raise DataError(f"harness instance of {top_name} has {len(words) - 2} nets for {len(top_ports)} ports")
    nodes = {}
    for port, net in zip(top_ports, words[1:-1]):
        net = net.lower()
        if net == "0":
            nodes[port.lower()] = "0"
        elif net in outer:
            nodes[port.lower()] = outer[net]
        else:
            nodes[port.lower()] = f"xh.{net}"
    return nodes, f"xh.{words[0].lower()}"


def needed_cells(netlist_text, instances, root):
    """Schematic netlists of the cells that the given netlist does not define."""
    defined = subckt_ports(netlist_text)
    paths = []
    for _, _, cell in instances:
        if cell.lower() in defined:
            continue
        path = root / SCHEMATICS / f"{cell}.spice"
        if not path.is_file():
            raise DataError(f"{path}: missing (run make netlist)")
        if path not in paths:
            paths.append(path)
    return paths


def operating_point_deck(header, netlist, root, point, inner=INNER):
    """Deck of the whole multiplier's operating point that prints every net and pin current.

    inner maps an instance of the top cell to the nets inside it that are printed as well.
    """
    netlist_text = read(netlist) if netlist else ""
    top_text = read(root / TOP)
    harness_text = read(root / HARNESS)
    _, _, instances = top_cell(top_text)
    schematics = needed_cells(netlist_text, instances, root)
    cell_ports = subckt_ports(netlist_text)
    for path in schematics:
        cell_ports.update(subckt_ports(read(path)))
    top, nets, probes = probed_top(top_text, cell_ports)
    name, ports, _ = top_cell(top_text)
    harness_nets = ["vdd", "vdd", "xd", "yd", "outp", "outn"]
    nodes, path = harness_nodes(harness_text, name, ports, "harness", harness_nets)

    control = [".control", "set num_threads=1", "set numdgt=9", "op"]
    prints = []
    for net in nets:
        node = nodes.get(net, f"{path}.{net}")
        value = "0" if node == "0" else f"v({node})"
        control.append(f"let v_{net} = {value}")
        prints.append(f"v_{net}")
    for instance, names in inner.items():
        if any(found.lower() == instance.lower() for found, _, _ in instances):
            for net in names:
                name = f"v_{instance}_{net}".lower()
                control.append(f"let {name} = v({path}.{instance}.{net})")
                prints.append(name)
    for parameter, source in probes:
        control.append(f"let {parameter} = i(v.{path}.{source})")
        prints.append(parameter)
    control += [f"print {item}" for item in prints] + [".endc"]

    values = dict(point)
    deck = [
        "* whole multiplier at one operating point",
        f".include {header}",
        *([f".include {netlist}"] if netlist else []),
        *[f".include {path}" for path in schematics],
        ".option klu itl2=12 noopiter",
        top,
        without_includes(harness_text),
        "vdd vdd 0 {vdd}",
        "xh vdd vdd xd yd outp outn harness",
        f"vxd xd 0 {values.get('xd', 0)}",
        f"vyd yd 0 {values.get('yd', 0)}",
        *control,
        ".end",
    ]
    return "\n".join(deck) + "\n", prints


def printed_values(log, names):
    """The value of each name from 'name = value' lines of a log; every name exactly once."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).lower() in names:
            name = match.group(1).lower()
            if name in found:
                raise DataError(f"'{name} =' printed twice")
            try:
                found[name] = float(match.group(2))
            except ValueError:
                raise DataError(f"'{name} =' is not a number: {match.group(2)}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise DataError(f"operating point printed no {', '.join(missing[:4])}")
    return found


def run_ngspice(deck_path, folder):
    """Run a deck in folder, and return its log; fail on any ngspice error."""
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    deck_path.with_suffix(".log").write_text(log)
    errors = ngspice_errors(log)
    if result.returncode != 0 or errors:
        first = errors[0] if errors else f"exit {result.returncode}"
        raise DataError(f"{deck_path.name}: ngspice failed ({first}), see {deck_path.with_suffix('.log')}")
    return log


def drive_text(values):
    """drive.spice: one .param line a value."""
    lines = ["* operating point of the whole multiplier, written by measure.drive"]
    lines += [f".param {name}={value:.9g}" for name, value in sorted(values.items())]
    return "\n".join(lines) + "\n"


def write_drive(folder, header, netlist, root, point=(), inner=INNER):
    """Run the operating point in folder, write drive.spice there, and return the values."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck, names = operating_point_deck(header, netlist, Path(root), point, inner)
    deck_path = folder / "drive_op.sp"
    deck_path.write_text(deck)
    values = printed_values(run_ngspice(deck_path, folder), names)
    (folder / "drive.spice").write_text(drive_text(values))
    return values


def includes_drive(lines):
    """True when deck lines include drive.spice."""
    return any(line.split()[:2] == [".include", "drive.spice"] for line in lines)


def bench_deck(deck_text, header, netlist, schematics):
    """The block bench behind the models and cells; its own includes of drive.spice are kept."""
    lines = deck_text.splitlines()
    if not lines:
        raise DataError("empty bench deck")
    kept = [line for line in lines[1:] if not line.split()[:1] or line.split()[0].lower() not in (".lib",)]
    kept = [line for line in kept
            if not (line.split()[:1] and line.split()[0].lower() == ".include" and "drive.spice" not in line)]
    return "\n".join([lines[0], f".include {header}", *([f".include {netlist}"] if netlist else []),
                      *[f".include {path}" for path in schematics], *kept]) + "\n"


def parse_point(text):
    """SOURCE=VALUE[,SOURCE=VALUE] as (name, float) pairs."""
    pairs = []
    for item in filter(None, text.split(",")):
        name, sign, value = item.partition("=")
        try:
            pairs.append((name.strip().lower(), float(value)))
        except ValueError:
            raise DataError(f"point {text}: expected SOURCE=VALUE") from None
        if not sign or name.strip().lower() not in ("xd", "yd"):
            raise DataError(f"point {text}: only xd and yd can be set")
    return pairs


def main(argv=None):
    import argparse
    import os

    parser = argparse.ArgumentParser(prog="python3 -m measure.drive")
    parser.add_argument("--deck", help="block bench that includes drive.spice; without it only drive.spice is written")
    parser.add_argument("--point", default="", help="harness inputs as xd=VALUE,yd=VALUE (default 0, 0)")
    parser.add_argument("--header", help="models, corner and vdd (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="cells that replace their schematics (default $SIGNOFF_NETLIST)")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    header = args.header or os.environ.get("SIGNOFF_HEADER")
    netlist = args.netlist if args.netlist is not None else os.environ.get("SIGNOFF_NETLIST")
    out = args.out or os.environ.get("SIGNOFF_DIR")
    if not header or not out:
        raise DataError("a header and a run folder are needed (--header and --out, or the sign-off's variables)")
    root = Path.cwd()
    folder = Path(out).resolve()
    header = str(Path(header).resolve())
    netlist = str(Path(netlist).resolve()) if netlist else ""

    print(f"drive: operating point of the whole multiplier in {folder}", flush=True)
    values = write_drive(folder, header, netlist, root, parse_point(args.point))
    print(f"drive: {len(values)} values in {folder / 'drive.spice'}", flush=True)
    if not args.deck:
        return 0

    _, _, instances = top_cell(read(root / TOP))
    schematics = needed_cells(read(netlist) if netlist else "", instances, root)
    deck_path = folder / Path(args.deck).name
    deck_path.write_text(bench_deck(read(args.deck), header, netlist, schematics))
    log = run_ngspice(deck_path, folder)
    figures = [line.strip() for line in log.splitlines() if FIGURE.match(line)]
    if not figures:
        raise DataError(f"{args.deck} printed no figures")
    print("\n".join(figures))
    return 0


if __name__ == "__main__":
    import sys
    try:
        sys.exit(main())
    except DataError as error:
        print(f"drive: {error}", file=sys.stderr)
        sys.exit(1)
