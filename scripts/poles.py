#!/usr/bin/env python3
"""Pole budget of the weak nodes"""

import argparse
import datetime
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from crossings import Corner, CrossingError, corner_header  # noqa: E402
from measure.data import DataError, spice_number as data_number  # noqa: E402
from measure.loopgain import find_subckt  # noqa: E402
from measure.drive import (HARNESS, TOP, join_lines, printed_values, read, run_ngspice,  # noqa: E402
                           top_cell, write_drive)

CONFIG = ROOT / "signoff" / "nowlan_quad.toml"
LIMITS = ROOT / "signoff" / "nowlan_quad.limits.toml"
# X and Y at +FS, ss_hot
CORNER = "ss_hot"
POINT = (("xd", 1.0), ("yd", 1.0))

# n U_T of the weak-inversion devices at 125 C, as in doc/design.md
SLOPE_VOLTAGE = 0.074

# The replica's capacitances are read at one frequency. The kit's models are quasi-static, so any
# frequency gives the same figure.
FREQUENCY = 1e5

# A replica of every device on a net at the operating point must balance its currents; a larger
# residue means a device or a voltage went missing on the way.
BALANCE = 0.01



@dataclass(frozen=True)
class Node:
    label: str
    about: str
    net: str
    carrier: tuple
    y_path: bool = True


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    roles: tuple
    model: str
    params: str


@dataclass(frozen=True)
class Capacitor:
    name: str
    nodes: tuple
    value: float
    extracted: bool


@dataclass
class Pole:
    node: Node
    current: float
    wiring: float
    devices: float
    other: float
    pole: float = 0.0
    conductance: float = 0.0
    resistance: float = 0.0
    parts: tuple = ()

    @property
    def total(self):
        return self.wiring + self.devices + self.other

    @property
    def model_pole(self):
        """The pole with the carriers' g from the kit's model at the op; R_L's pole stays."""
        if self.resistance:
            return self.pole
        return self.conductance / (2 * math.pi * self.total)


# The carrier of a node is the device whose current sets its conductance, found by the nets of its
# terminals: g (gate), ds (drain or source), b (body) and r (either end of a resistor).
NODES = (
    Node("BY", "weak Y diode", "by", (("g", "by"), ("ds", "by"))),
    Node("DP", "Y FVF drain, inside gm", "xgmy.dp", (("g", "xgmy.dp"), ("ds", "xgmy.sp"))),
    Node("S2", "weak quad source", "s2", (("ds", "s2"), ("b", "s2"))),
    Node("GP", "Y mirror input, inside gm", "xgmy.gp", (("g", "xgmy.gp"), ("ds", "xgmy.gp"))),
    Node("OUTN", "R_L and 2 pF", "outn", (("r", "outn"),)),
    Node("BX", "weak X diode, not in the Y path", "bx", (("g", "bx"), ("ds", "bx")), y_path=False),
)


class PoleError(RuntimeError):
    """An input or a run that cannot give the pole budget."""


def spice_number(text):
    """A SPICE value with its scale suffix, such as 2p, 2pF or 3.1e-13."""
    try:
        return data_number(text, units=True)
    except DataError as error:
        raise PoleError(str(error)) from None


def roles_of(model, count):
    """Terminal roles of a kit device by its model name."""
    name = model.lower()
    if "fet" in name and count == 4:
        return ("d", "g", "s", "b")
    if "res_" in name and count == 3:
        return ("r", "r", "b")
    return ("t",) * count


def subckt_body(text, cell):
    """Ports and body lines of one subcircuit, continuations folded in."""
    lines = [line for line in join_lines(text) if line.strip() and not line.lstrip().startswith("*")]
    try:
        start, end = find_subckt(lines, cell)
    except DataError as error:
        raise PoleError(str(error)) from None
    ports = [word for word in lines[start].split()[2:] if "=" not in word]
    return ports, lines[start + 1:end]


def parse_device(line):
    """Name, nodes, model and parameter text of a kit device line (X ... sky130_fd_pr__...)."""
    words = line.split()
    found = [index for index, word in enumerate(words) if word.lower().startswith("sky130_fd_pr__")]
    if not found or found[0] < 2:
        return None
    index = found[0]
    rest = line.split(None, index + 1)
    return words[0], tuple(words[1:index]), words[index], rest[index + 1] if len(rest) > index + 1 else ""


def flat_net(net, instance, pins):
    """Name of a cell's net in the flat circuit: a port takes its top net, node 0 stays 0."""
    lowered = net.lower()
    if lowered in ("0", "gnd"):
        return "0"
    if lowered in pins:
        return pins[lowered]
    return f"{instance}.{lowered}"


def flatten(top_text, harness_text, cells):
    """Every kit device and capacitor of the multiplier on flat nets.

    cells maps a cell name to (netlist text, extracted). Top nets keep their names in lower case,
    nets inside an instance become INSTANCE.NET, and VSS is node 0 as in the harness.
    """
    name, ports, instances = top_cell(top_text)
    _, harness_lines = subckt_body(harness_text, "harness")
    duts = [line.split() for line in harness_lines
            if line.split()[0].lower().startswith("x") and line.split()[-1].lower() == name.lower()]
    if len(duts) != 1:
        raise PoleError(f"harness holds {len(duts)} instances of {name}")
    top_of_harness = {net.lower(): port.lower() for net, port in zip(duts[0][1:-1], ports)}
    ground = [port.lower() for net, port in zip(duts[0][1:-1], ports) if net == "0"]

    def top_net(net):
        lowered = net.lower()
        return "0" if lowered in ground or lowered == "0" else lowered

    devices, capacitors = [], []
    for instance, nets, cell in instances:
        if cell.lower() not in cells:
            raise PoleError(f"no netlist for cell {cell} of {instance}")
        text, extracted = cells[cell.lower()]
        cell_ports, body = subckt_body(text, cell)
        if len(cell_ports) != len(nets):
            raise PoleError(f"{instance}: {len(nets)} nets for the {len(cell_ports)} ports of {cell}")
        pins = {port.lower(): top_net(net) for port, net in zip(cell_ports, nets)}
        prefix = instance.lower()
        for line in body:
            words = line.split()
            kind = words[0][0].lower()
            if kind == "c" and len(words) >= 4:
                nodes = tuple(flat_net(net, prefix, pins) for net in words[1:3])
                capacitors.append(Capacitor(f"{prefix}.{words[0].lower()}", nodes, spice_number(words[3]), extracted))
            elif kind == "x":
                parsed = parse_device(line)
                if parsed is None:
                    raise PoleError(f"{instance}: {words[0]} is not a kit device, "
                                    "and subcircuits inside cells are not flattened")
                device, nodes, model, params = parsed
                nodes = tuple(flat_net(net, prefix, pins) for net in nodes)
                devices.append(Device(f"{prefix}.{device.lower()}", nodes, roles_of(model, len(nodes)), model, params))

    # wiring estimates in the top cell and the load in the harness
    for line in join_lines(top_text):
        words = line.split()
        if words and words[0][0].lower() == "c" and len(words) >= 4:
            capacitors.append(Capacitor(words[0].lower(), tuple(top_net(net) for net in words[1:3]),
                                        spice_number(words[3]), False))
    for line in harness_lines:
        words = line.split()
        if words[0][0].lower() == "c" and len(words) >= 4:
            nodes = tuple("0" if net == "0" else top_of_harness.get(net.lower(), f"harness.{net.lower()}")
                          for net in words[1:3])
            capacitors.append(Capacitor(f"harness.{words[0].lower()}", nodes, spice_number(words[3]), False))
    return devices, capacitors


def on_net(devices, net):
    """Devices with a terminal on net, leaving out those wholly on it, which carry no signal."""
    return [device for device in devices if net in device.nodes and set(device.nodes) != {net}]


def wiring(capacitors, net):
    """Extracted and other capacitance on a net, each summed over its capacitors."""
    extracted = other = 0.0
    for capacitor in capacitors:
        if capacitor.nodes.count(net) == 1:
            if capacitor.extracted:
                extracted += capacitor.value
            else:
                other += capacitor.value
    return extracted, other


def carries(device, carrier):
    """Index of the terminal that carries the node's current, if the device fits the carrier."""
    terminal = None
    for role, net in carrier:
        if role == "ds":
            matches = [index for index, (found, node) in enumerate(zip(device.roles, device.nodes))
                       if found in ("d", "s") and node == net]
        else:
            matches = [index for index, (found, node) in enumerate(zip(device.roles, device.nodes))
                       if found == role and node == net]
        if not matches:
            return None
        if role in ("ds", "r") and terminal is None:
            terminal = matches[0]
    return terminal


def inner_nets(devices):
    """Nets inside instances that the devices touch, as instance: nets for the drive."""
    inner = {}
    for device in devices:
        for node in device.nodes:
            if "." in node:
                instance, net = node.split(".", 1)
                inner.setdefault(instance, [])
                if net not in inner[instance]:
                    inner[instance].append(net)
    return {instance: tuple(nets) for instance, nets in inner.items()}


def voltage(values, node):
    """Operating-point voltage of a flat net from the drive's values."""
    if node == "0":
        return 0.0
    key = "v_" + node.replace(".", "_")
    if key not in values:
        raise PoleError(f"the operating point has no voltage for {node}")
    return values[key]


def replica_deck(header, groups, values, frequency=FREQUENCY):
    """Every device on each net, alone, at its operating-point voltages, with the net driven in ac.

    groups is a list of (net, devices). Returns the deck and the names that it prints.
    """
    lines = ["* devices of the weak nodes at the operating point", f".include {header}"]
    control = [".control", "set num_threads=1", "set numdgt=9", "op"]
    currents, capacitances = [], []
    for group, (net, devices) in enumerate(groups):
        for number, device in enumerate(devices):
            terminals = []
            driven = []
            for index, node in enumerate(device.nodes):
                tag = f"{group}_{number}_{index}"
                level = voltage(values, node)
                lines.append(f"v{tag} n{tag} 0 dc {level:.9g} ac {1 if node == net else 0}")
                terminals.append(f"n{tag}")
                control.append(f"let idc_{tag} = -i(v{tag})")
                currents.append(f"idc_{tag}")
                if node == net:
                    driven.append(f"i(v{tag})")
            lines.append(f"x{group}_{number} {' '.join(terminals)} {device.model} {device.params}".rstrip())
            capacitances.append((f"cap_{group}_{number}", driven))
    control += [f"print {name}" for name in currents]
    control.append(f"ac lin 1 {frequency:g} {frequency:g}")
    omega = 2 * math.pi * frequency
    for name, driven in capacitances:
        control.append(f"let {name} = -imag({' + '.join(driven)}) / {omega:.9g}")
        control.append(f"print {name}")
    conductances = [name.replace("idc_", "gac_") for name in currents]
    for name in conductances:
        control.append(f"let {name} = -real(i(v{name[4:]}))")
        control.append(f"print {name}")
    control.append(".endc")
    names = currents + [name for name, _ in capacitances] + conductances
    return "\n".join(lines + control + [".end"]) + "\n", names


def weak_pole(current, capacitance, slope_voltage=SLOPE_VOLTAGE):
    """Pole of a weak-inversion node: g = I / (n U_T) over its capacitance."""
    if current <= 0 or capacitance <= 0:
        raise PoleError(f"no pole for {current:g} A on {capacitance:g} F")
    return current / (2 * math.pi * slope_voltage * capacitance)


def rc_pole(resistance, capacitance):
    """Pole of a resistor and the capacitance on its node."""
    if resistance <= 0 or capacitance <= 0:
        raise PoleError(f"no pole for {resistance:g} ohm on {capacitance:g} F")
    return 1 / (2 * math.pi * resistance * capacitance)


def root_sum_square(poles):
    """One pole that stands for a chain of real poles: 1 / sqrt(sum of 1 / f^2)."""
    if not poles or min(poles) <= 0:
        raise PoleError("root-sum-square of no poles")
    return 1 / math.sqrt(sum(1 / pole ** 2 for pole in poles))


def budget(nodes, devices, capacitors, values, replica):
    """Current, capacitance and pole of each node from the drive's values and the replica's figures."""
    rows = []
    for group, node in enumerate(nodes):
        members = on_net(devices, node.net)
        extracted, other = wiring(capacitors, node.net)
        parts = tuple((device.name, replica[f"cap_{group}_{number}"]) for number, device in enumerate(members))

        # check the balance of the net's currents
        flows = [replica[f"idc_{group}_{number}_{index}"] for number, device in enumerate(members)
                 for index, found in enumerate(device.nodes) if found == node.net]
        residue = abs(sum(flows))
        if residue > BALANCE * max(abs(flow) for flow in flows):
            raise PoleError(f"{node.label}: the currents into {node.net} leave {residue:.3g} A unbalanced")

        row = Pole(node, 0.0, extracted, sum(value for _, value in parts), other, parts=parts)
        for number, device in enumerate(members):
            terminal = carries(device, node.carrier)
            if terminal is not None:
                row.current += abs(replica[f"idc_{group}_{number}_{terminal}"])
                row.conductance += replica[f"gac_{group}_{number}_{terminal}"]
        if not row.current:
            raise PoleError(f"{node.label}: no device on {node.net} carries its current")

        if any(role == "r" for role, _ in node.carrier):
            row.resistance = voltage(values, node.net) / row.current
            row.pole = rc_pole(row.resistance, row.total)
        else:
            row.pole = weak_pole(row.current, row.total)
        rows.append(row)
    return rows


def table(rows):
    """The pole budget as a markdown table."""
    lines = ["| Node (weak side) | Current | C wiring and wells, extracted | C devices at the op | C load "
             "| C total | Pole |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        current = f"{row.current * 1e6:.2f} uA"
        if row.resistance:
            current += f" in R_L = {row.resistance / 1e3:.1f} kohm"
        capacitances = " | ".join(f"{value * 1e12:.2f} pF" for value in (row.wiring, row.devices, row.other, row.total))
        lines.append(f"| {row.node.label}, {row.node.about} | {current} | {capacitances} | {row.pole / 1e3:,.0f} kHz |")
    return "\n".join(lines)


def remarks(rows):
    """The largest device parts of each node, the carriers' g at the op and the root-sum-squares."""
    lines = []
    for row in rows:
        largest = sorted(row.parts, key=lambda part: -part[1])[:3]
        parts = ", ".join(f"{name} {value * 1e12:.2f} pF" for name, value in largest)
        lines.append(f"{row.node.label} devices: {parts}")
    for row in rows:
        if not row.resistance:
            ratio = row.conductance * SLOPE_VOLTAGE / row.current
            lines.append(f"{row.node.label} carrier g at the op: {row.conductance * 1e6:.1f} uS, "
                         f"{ratio:.2f} of I / n U_T, pole {row.model_pole / 1e3:,.0f} kHz")
    path = [row for row in rows if row.node.y_path]
    names = ", ".join(row.node.label for row in path)
    formula = root_sum_square([row.pole for row in path])
    model = root_sum_square([row.model_pole for row in path])
    lines.append(f"root-sum-square of the Y path ({names}): {formula / 1e3:.0f} kHz")
    lines.append(f"root-sum-square with g at the op: {model / 1e3:.0f} kHz")
    return "\n".join(lines)


def signoff_corner(name, limits=LIMITS):
    """A corner of the sign-off's limits as a Corner of the crossings script."""
    for corner in tomllib.loads(Path(limits).read_text()).get("corner", []):
        if corner.get("name") == name:
            rc = corner.get("res", "typical")
            if corner.get("cap", rc) != rc:
                raise PoleError(f"corner {name}: resistors and capacitors at different corners")
            return Corner(corner["process"], corner["vdd"], corner["temp"], rc, f"sign-off corner {name}")
    raise PoleError(f"no corner {name} in {limits}")


def cell_netlists(config=CONFIG, root=ROOT):
    """Netlist text of every cell and whether it is an extraction, as the sign-off simulates them."""
    settings = tomllib.loads(Path(config).read_text())
    library = settings["library"]
    extracted = {cell["name"]: cell["extracted"] for cell in settings.get("cell", []) if cell.get("extracted")}
    cells = {}
    for cell in library["cells"]:
        path = Path(root) / (extracted.get(cell) or library["schematic"].format(cell=cell))
        if not path.is_file():
            raise PoleError(f"{path}: missing (run make netlist layout extracted)")
        cells[cell.lower()] = (path.read_text(), cell in extracted)
    return cells, [Path(root) / extracted[cell] for cell in library["cells"] if cell in extracted]


def measure(folder, header, nodes=NODES, point=POINT, root=ROOT, config=CONFIG):
    """Run the operating point and the replica in folder, and return the pole budget."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(header).resolve()
    cells, drawn = cell_netlists(config, root)
    netlist = folder / "cells.spice"
    netlist.write_text("".join(path.read_text() + "\n" for path in drawn))
    devices, capacitors = flatten(read(Path(root) / TOP), read(Path(root) / HARNESS), cells)

    groups = []
    for node in nodes:
        members = on_net(devices, node.net)
        if not members:
            raise PoleError(f"{node.label}: no device on net {node.net}")
        groups.append((node.net, members))
    touched = [device for _, members in groups for device in members]

    print(f"poles: operating point of the whole multiplier in {folder}", flush=True)
    values = write_drive(folder, str(header), str(netlist) if drawn else "", Path(root), point, inner_nets(touched))
    print(f"poles: {len(touched)} devices on {len(nodes)} nets at their operating point", flush=True)
    deck, names = replica_deck(header, groups, values)
    deck_path = folder / "replica.sp"
    deck_path.write_text(deck)
    replica = printed_values(run_ngspice(deck_path, folder), names)
    return budget(nodes, devices, capacitors, values, replica)


def main(argv=None):
    parser = argparse.ArgumentParser(description="pole budget of the weak nodes at Y = +FS, X = +FS")
    parser.add_argument("--out", default="build/poles", help="run folder")
    parser.add_argument("--corner", default=CORNER, help="corner of signoff/nowlan_quad.limits.toml")
    parser.add_argument("--header", help="a sign-off run's header.spice in place of the corner's own")
    args = parser.parse_args(argv)

    folder = (ROOT / args.out).resolve()
    try:
        folder.mkdir(parents=True, exist_ok=True)
        if args.header:
            header = Path(args.header).resolve()
            if not header.is_file():
                raise PoleError(f"{header}: missing")
        else:
            header = folder / "header.spice"
            corner = signoff_corner(args.corner)
            header.write_text("\n".join(corner_header(args.corner, corners={args.corner: corner})) + "\n")
        rows = measure(folder, header)
    except (PoleError, CrossingError, DataError) as error:
        print(f"poles: FAILED: {error}", file=sys.stderr)
        return 1
    print(f"poles: {args.corner}, X = +FS, Y = +FS, extracted cells, {datetime.date.today().isoformat()}")
    print(table(rows))
    print(remarks(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
