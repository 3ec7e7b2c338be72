"""Loop gain of a feedback loop inside a cell, by Tian's double injection.

A copy of the cell is made with device terminals cut from their net: one terminal of a named
instance, or, where the cell may be an extraction whose devices are renumbered, the gates of every
NMOS that a drain net and a gate net select. A zero-volt source (V(B) - V(A) = vs) joins the cut
terminals (B, loop input) to the net (A, driver side), and a zero-amp current source injects into
A. The product netlist is never changed.
"""

import numpy as np

from .data import DataError, ngspice_errors


def join_lines(text):
    """Return SPICE lines with '+' continuations folded in."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def find_subckt(lines, cell):
    """Return (start, end) line indices of .subckt cell ... .ends."""
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            start = index
        elif keyword == ".ends" and start is not None:
            return start, index
    raise DataError(f"no subcircuit {cell}")


def renamed_subckt(text, cell, new_name):
    """Lines of subcircuit cell, from .subckt to .ends, renamed new_name."""
    lines = join_lines(text)
    start, end = find_subckt(lines, cell)
    body = lines[start:end + 1]
    header = body[0].split()
    header[1] = new_name
    body[0] = " ".join(header)
    return body


def with_probes(body, probes):
    """Subcircuit text with probe k's zero-volt source from lbk_b to its net and its injection."""
    inserts = []
    for net, number in probes:
        inserts.append(f"vlb{number} lb{number}_b {net} dc 0 ac 0")
        inserts.append(f"ilb{number} 0 {net} dc 0 ac 0")
    return "\n".join(body[:-1] + inserts + body[-1:]) + "\n"


def break_loops(text, cell, breaks, new_name):
    """Copy subcircuit cell as new_name with each (instance, terminal) of breaks cut.

    Probe k joins the cut terminal (node lbk_b) to its old net through vlbk and injects
    through ilbk. Returns the new subcircuit text and the list of (net, probe index).
    """
    body = renamed_subckt(text, cell, new_name)
    probes = []
    for number, (instance, terminal) in enumerate(breaks):
        matches = [i for i, line in enumerate(body) if line.split() and line.split()[0].lower() == instance.lower()]
        if len(matches) != 1:
            raise DataError(f"{cell}: instance {instance} found {len(matches)} times")
        words = body[matches[0]].split()
        if not 1 <= terminal < len(words) or "=" in words[terminal]:
            raise DataError(f"{cell}: {instance} has no terminal {terminal}")
        net = words[terminal]
        words[terminal] = f"lb{number}_b"
        body[matches[0]] = " ".join(words)
        probes.append((net, number))
    return with_probes(body, probes), probes


def nmos_terminals(words):
    """Drain, gate, source of a MOS line whose model is an NMOS, or None."""
    if len(words) < 6 or words[0][:1].lower() not in ("x", "m") or "nfet" not in words[5].lower():
        return None
    return words[1], words[2], words[3]


def cut_gates(text, cell, cuts, new_name):
    """Copy subcircuit cell as new_name with the gates of each (drain, gate) cut of NMOS cut.

    Every NMOS whose gate is on the gate net and whose drain or source is on the drain net (an
    extraction may swap them) has its gate moved to node lbk_b, one node for each cut. Returns
    the new subcircuit text and the list of (gate net, probe index).
    """
    body = renamed_subckt(text, cell, new_name)
    probes = []
    for number, (drain, gate) in enumerate(cuts):
        hits = 0
        for index, line in enumerate(body):
            words = line.split()
            terminals = nmos_terminals(words)
            if terminals is None:
                continue
            d, g, s = (net.lower() for net in terminals)
            if g == gate.lower() and drain.lower() in (d, s):
                words[2] = f"lb{number}_b"
                body[index] = " ".join(words)
                hits += 1
        if hits == 0:
            raise DataError(f"{cell}: no NMOS with drain {drain} and gate {gate}")
        probes.append((gate, number))
    return with_probes(body, probes), probes


def tian_loop_gain(va_v, vb_v, isrc_i):
    """Loop gain T from a voltage-injection run (_v) and a current-injection run (_i).

    va_v, vb_v are the voltages at the driver side A and the loop input B in the voltage run;
    isrc_i is the current through the zero-volt source from B to A in the current run.
    """
    va_v, vb_v, isrc_i = (np.asarray(x, dtype=complex) for x in (va_v, vb_v, isrc_i))
    if va_v.shape != vb_v.shape or va_v.shape != isrc_i.shape or va_v.size == 0:
        raise DataError("probe runs differ in length")
    if np.any(vb_v == 0):
        raise DataError("voltage run gave no signal at the loop input")
    voltage_ratio = -va_v / vb_v

    # Middlebrook's (Tv*Ti - 1)/(Tv + Ti + 2) with Ti = (1 + i)/(-i), multiplied through by -i
    # so that a loop input drawing no current (i = 0) gives T = Tv.
    numerator = voltage_ratio * (1 + isrc_i) + isrc_i
    denominator = 1 - isrc_i - voltage_ratio * isrc_i
    if np.any(denominator == 0):
        raise DataError("loop gain undefined")
    return numerator / denominator


def replace_instance_cell(text, instance, old_cell, new_cell):
    """Return netlist text with one instance of old_cell switched to new_cell."""
    lines = join_lines(text)
    hits = 0
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == instance.lower():
            if words[-1].lower() != old_cell.lower():
                raise DataError(f"{instance} is not an instance of {old_cell}")
            words[-1] = new_cell
            lines[index] = " ".join(words)
            hits += 1
    if hits != 1:
        raise DataError(f"instance {instance} found {hits} times")
    return "\n".join(lines) + "\n"


def without_includes(text):
    """Drop .include and .end lines, which the generated deck supplies itself."""
    kept = []
    for line in text.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word in (".include", ".end", ".lib"):
            continue
        kept.append(line)
    return "\n".join(kept) + "\n"


def control_block(loops, points, sweep, folder):
    """ngspice commands for every loop at every operating point."""
    commands = [".control", "set num_threads=1", "save all"]
    for point_index, point in enumerate(points):
        for source, value in point:
            commands.append(f"alter {source} dc = {value}")
        for loop_index, (path, net, probe) in enumerate(loops):
            name = f"p{point_index}_l{loop_index}"
            vprobe = f"v.{path}.vlb{probe}"
            iprobe = f"i.{path}.ilb{probe}"
            commands += [
                f"alter @{vprobe}[acmag] = 1",
                f"ac {sweep}",
                f"let va = v({path}.{net})",
                f"let vb = v({path}.lb{probe}_b)",
                f"wrdata {folder}/{name}_v real(va) imag(va) real(vb) imag(vb)",
                f"alter @{vprobe}[acmag] = 0",
                f"alter @{iprobe}[acmag] = 1",
                f"ac {sweep}",
                f"let isrc = i({vprobe})",
                f"wrdata {folder}/{name}_i real(isrc) imag(isrc)",
                f"alter @{iprobe}[acmag] = 0",
            ]
    commands += [".endc", ".end"]
    return "\n".join(commands) + "\n"


def margins(folder, loop_count, point_count):
    """Phase margin of every loop at every point, from the files that control_block wrote."""
    from .data import read_table
    from .response import phase_margin_deg
    result = {}
    for point_index in range(point_count):
        for loop_index in range(loop_count):
            name = f"p{point_index}_l{loop_index}"
            voltages = np.array(read_table(folder / f"{name}_v", 8))
            currents = np.array(read_table(folder / f"{name}_i", 4))
            if voltages.shape[0] != currents.shape[0]:
                raise DataError(f"{name}: runs differ in length")
            frequency = voltages[:, 0]
            gain = tian_loop_gain(voltages[:, 1] + 1j * voltages[:, 3],
                                  voltages[:, 5] + 1j * voltages[:, 7],
                                  currents[:, 1] + 1j * currents[:, 3])
            result[name] = phase_margin_deg(frequency, gain)
    return result


def instance_cells(items, default_cell):
    """(instance, cell) for each INSTANCE or INSTANCE=CELL item."""
    pairs = []
    for item in items:
        instance, sign, cell = item.partition("=")
        if not instance or (sign and not cell):
            raise DataError(f"instance {item}: expected INSTANCE or INSTANCE=CELL")
        pairs.append((instance, cell or default_cell))
    return pairs


def main(argv=None):
    import argparse
    import os
    import subprocess
    from pathlib import Path
    from .data import print_figure
    from .post import lowest

    parser = argparse.ArgumentParser(prog="python3 -m measure.loopgain")
    parser.add_argument("--deck", required=True, help="testbench without a control section")
    parser.add_argument("--top", required=True, help="netlist that instantiates the cell")
    parser.add_argument("--harness", required=True, help="harness that includes the top netlist")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--path", required=True, help="hierarchy down to the top netlist, such as xh.xdut")
    parser.add_argument("--instance", action="append", required=True,
                        help="instance of the cell in the top, or INSTANCE=CELL for another cell")
    parser.add_argument("--break", dest="breaks", action="append", default=[],
                        help="INSTANCE:TERMINAL inside the cell, terminal counted from 1")
    parser.add_argument("--cut", dest="cuts", action="append", default=[],
                        help="DRAIN:GATE, the gates of every NMOS on those nets inside the cell")
    parser.add_argument("--point", action="append", default=[],
                        help="operating point as SOURCE=VALUE[,SOURCE=VALUE]")
    parser.add_argument("--sweep", default="dec 20 1 10G")
    parser.add_argument("--figure", default="phase_margin_deg")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "build/loopgain"))
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise DataError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the models and cells")

    breaks = []
    for item in args.breaks:
        instance, _, terminal = item.partition(":")
        if not terminal.isdigit():
            raise DataError(f"break {item}: expected INSTANCE:TERMINAL")
        breaks.append((instance, int(terminal)))
    cuts = []
    for item in args.cuts:
        drain, _, gate = item.partition(":")
        if not drain or not gate:
            raise DataError(f"cut {item}: expected DRAIN:GATE")
        cuts.append((drain, gate))
    if bool(breaks) == bool(cuts):
        raise DataError("give either --break or --cut")
    points = []
    for item in args.point or [""]:
        pairs = [pair.split("=") for pair in item.split(",") if pair]
        if any(len(pair) != 2 for pair in pairs):
            raise DataError(f"point {item}: expected SOURCE=VALUE")
        points.append(pairs)

    # cut copy of each cell and a top that uses it for the chosen instances
    cells = Path(netlist).read_text()
    top = Path(args.top).read_text()
    broken, loops = [], []
    for instance, cell in instance_cells(args.instance, args.cell):
        broken_name = f"{cell}_loopbreak"
        if cuts:
            text, probes = cut_gates(cells, cell, cuts, broken_name)
        else:
            text, probes = break_loops(cells, cell, breaks, broken_name)
        if text not in broken:
            broken.append(text)
        top = replace_instance_cell(top, instance, cell, broken_name)
        path = f"{args.path}.{instance}".lower()
        loops += [(path, net.lower(), probe) for net, probe in probes]

    deck = "\n".join([
        "* loop gain by double injection",
        f".include {header}",
        f".include {netlist}",
        *broken,
        without_includes(top),
        without_includes(Path(args.harness).read_text()),
        without_includes(Path(args.deck).read_text()),
        control_block(loops, points, args.sweep, folder),
    ])
    deck_path = folder / "loopgain.sp"
    deck_path.write_text(deck)
    print(f"loopgain: {len(loops)} loops at {len(points)} points, deck {deck_path}")
    result = subprocess.run(["ngspice", "-b", str(deck_path)], capture_output=True, text=True)
    (folder / "loopgain.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or ngspice_errors(result.stdout + result.stderr):
        raise DataError(f"ngspice failed, see {folder / 'loopgain.log'}")

    found = margins(folder, len(loops), len(points))
    for name, margin in found.items():
        print_figure(f"{args.figure}_{name}", margin)
    print_figure(args.figure, lowest(found.values()))
    return 0


if __name__ == "__main__":
    import sys
    try:
        sys.exit(main())
    except DataError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        sys.exit(1)
