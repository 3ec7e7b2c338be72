#!/usr/bin/env python3
"""Core device gm/ID and divider slope budget"""

import datetime
import os
import re
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
LIBRARY = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"


class SweepError(RuntimeError):
    """A sweep that cannot give a gm/ID figure."""


@dataclass(frozen=True)
class Corner:
    name: str
    transistors: str
    temp: float
    resistors: str


@dataclass(frozen=True)
class Device:
    name: str
    length: int
    units: int
    current: float


@dataclass(frozen=True)
class Input:
    name: str
    diode: str
    driven: str
    modulation: float


# The combined library has no section with slow transistors and high resistors, so the resistor
# run takes hh or ll, whose transistors it does not use.
CORNERS = [Corner("tt", "tt", 27, "tt"), Corner("ss_hot", "ss", 125, "hh"),
           Corner("ss_cold", "ss", -40, "hh"), Corner("ff_cold", "ff", -40, "ll")]

RESISTOR_CORNERS = {"tt": "typical", "hh": "high", "ll": "low"}

UNIT_WIDTH = 1000
UNIT_FINGERS = 10
LENGTHS = (2, 4)

# per-device current at zero input, Z = 1.2 V, tt
DEVICES = {device.name: device for device in (
    Device("X diodes", 2, 4, 9.6e-6),
    Device("quad", 2, 4, 9.6e-6),
    Device("Y diodes", 4, 2, 26.9e-6),
    Device("lower pair", 4, 1, 13.45e-6),
)}
INPUTS = (Input("x", "X diodes", "quad", 0.833), Input("y", "Y diodes", "lower pair", 0.595))
TAIL = 26.9e-6
STANDING = 5.76e-6
Z_FULL = 1.2
Z_LOW = 0.4
WINDOW = 3.0

SWEEP_START = 0.2
SWEEP_STOP = 2.5
SWEEP_STEP = 1e-3
MIN_POINTS = 50
EDGE_POINTS = 3
UNIT_VOLTAGE = 0.12
WEAK_INVERSION = 0.1

SWEEP_DECK = """* core unit gm/ID sweep
.lib {library} {section}
.temp {temp}
vgate gate 0 {start}
vshort gate short 0
vlong gate long 0
xshort short short 0 0 sky130_fd_pr__nfet_g5v0d10v5 L={short} W={width} nf={fingers}
xlong long long 0 0 sky130_fd_pr__nfet_g5v0d10v5 L={long} W={width} nf={fingers}
.control
set num_threads=1
set wr_singlescale
dc vgate {start} {stop} {step}
wrdata {out} i(vshort) i(vlong)
.endc
.end
"""

RESISTOR_DECK = """* res_high_po unit of R_B
.lib {library} {section}
.temp {temp}
vunit unit 0 {voltage}
xunit unit 0 0 sky130_fd_pr__res_high_po_2p85 L=109 mult=1
.control
set num_threads=1
op
let resistance = {voltage} / -i(vunit)
echo "resistance = $&resistance"
.endc
.end
"""

NGSPICE_ERROR = re.compile(r"^\s*(Error|.*\berror\b|.*Simulation interrupted)", re.IGNORECASE)
FIGURE = re.compile(r"^resistance = ([-+0-9.eE]+)\s*$", re.MULTILINE)


# measurement

def thermal_voltage(temp):
    return BOLTZMANN_OVER_CHARGE * (temp + 273.15)


def check_sweep(vgs, current):
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    if vgs.ndim != 1 or vgs.shape != current.shape:
        raise SweepError("sweep columns differ in shape")
    if vgs.size < MIN_POINTS:
        raise SweepError(f"sweep has {vgs.size} points, fewer than {MIN_POINTS}")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(current))):
        raise SweepError("sweep holds a value that is not a number")
    if np.any(np.diff(vgs) <= 0):
        raise SweepError("VGS does not rise through the sweep")
    if current[0] <= 0 or np.any(np.diff(current) <= 0):
        raise SweepError("current does not rise with VGS through the sweep")
    return vgs, current


def check_reach(current, at):
    at = np.atleast_1d(np.asarray(at, dtype=float))
    low, high = current[EDGE_POINTS], current[-1 - EDGE_POINTS]
    if np.any(at < low) or np.any(at > high):
        raise SweepError(f"sweep covers {low:.3g} A to {high:.3g} A, "
                         f"not {at.min():.3g} A to {at.max():.3g} A")
    return at


def gm_over_id(vgs, current, at):
    """gm/ID (1/V) of a swept I-V at the currents at, from d ln(I) / dVGS."""
    vgs, current = check_sweep(vgs, current)
    at = check_reach(current, at)
    logarithm = np.log(current)
    slope = np.gradient(logarithm, vgs)
    return np.interp(np.log(at), logarithm, slope)


def slope_factor(gmid, temp):
    return 1.0 / (thermal_voltage(temp) * np.asarray(gmid, dtype=float))


def specific_current(vgs, current, n, temp):
    """I_spec = 2 n muCox (W/L) U_T^2, with muCox W/L from the steepest sqrt(I) slope of the sweep."""
    vgs, current = check_sweep(vgs, current)

    # take the steepest sqrt(I) slope before mobility falls
    slope = np.gradient(np.sqrt(current), vgs)
    steepest = int(np.argmax(slope))
    if steepest < EDGE_POINTS or steepest > vgs.size - 1 - EDGE_POINTS:
        raise SweepError("sweep ends before the slope of sqrt(I) peaks in strong inversion")
    return (2.0 * np.asarray(n, dtype=float) * slope[steepest] * thermal_voltage(temp)) ** 2


def slope_match(n_diode, n_driven):
    """n of a diode pair against n of the pair it drives, less 1, in %."""
    return 100.0 * (np.asarray(n_diode, dtype=float) / np.asarray(n_driven, dtype=float) - 1.0)


def gain_change(match_full, match_low):
    """Small-signal gain change (%) from Z = 1.2 V to Z = 0.4 V, slope matches (%) of X and Y at each."""
    ratio_full = np.prod(1.0 + np.asarray(match_full, dtype=float) / 100.0)
    ratio_low = np.prod(1.0 + np.asarray(match_low, dtype=float) / 100.0)
    return 100.0 * (ratio_low / ratio_full - 1.0)


# large-signal core from the swept units

class Unit:
    """Diode-connected I-V of one unit, read as VGS against current."""

    def __init__(self, vgs, current):
        self.vgs, self.current = check_sweep(vgs, current)
        self.logarithm = np.log(self.current)

    def voltage(self, current):
        return self.vgs_of(check_reach(self.current, current))

    def split(self, total, drive, units):
        """Current of the first of two devices of units each, sharing total, with gates drive apart."""
        total = np.asarray(total, dtype=float)
        drive = np.asarray(drive, dtype=float)

        # bisect every point at once
        low = np.zeros_like(total)
        high = total.copy()
        for _ in range(80):
            middle = 0.5 * (low + high)
            apart = self.vgs_of(middle / units) - self.vgs_of((total - middle) / units)
            above = apart > drive
            high = np.where(above, middle, high)
            low = np.where(above, low, middle)
        first = 0.5 * (low + high)

        # reject a split that left the sweep
        check_reach(self.current, np.concatenate([first / units, (total - first) / units]))
        return first

    def vgs_of(self, current):
        floor = np.maximum(current, self.current[0] * 1e-3)
        return np.interp(np.log(floor), self.logarithm, self.vgs)


def core_output(short, long, scale, z, x, y):
    """Differential quad drain current at inputs x and y, every current scaled by the corner."""
    units = {name: device.units for name, device in DEVICES.items()}
    diode_x = DEVICES["X diodes"].current * scale * z / Z_FULL
    diode_y = DEVICES["Y diodes"].current * scale * z / Z_FULL
    tail = TAIL * scale
    standing = STANDING * scale

    # predistort both inputs
    drive_x = (short.voltage(diode_x * (1 + x) / units["X diodes"])
               - short.voltage(diode_x * (1 - x) / units["X diodes"]))
    drive_y = (long.voltage(diode_y * (1 + y) / units["Y diodes"])
               - long.voltage(diode_y * (1 - y) / units["Y diodes"]))

    # split the tail, then each quad source
    source_1 = long.split(np.full_like(drive_y, tail), drive_y, units["lower pair"])
    source_2 = tail - source_1
    quad_1 = short.split(source_1 + standing, drive_x, units["quad"])
    quad_2 = source_1 + standing - quad_1
    quad_4 = short.split(source_2 + standing, drive_x, units["quad"])
    quad_3 = source_2 + standing - quad_4
    return (quad_1 + quad_3) - (quad_2 + quad_4)


def transfer_errors(short, long, scale, z):
    """Best-fit gain error (%) and nonlinearity (% of FS) over the divider bench's input grid."""
    modulation_x, modulation_y = INPUTS[0].modulation, INPUTS[1].modulation
    x = np.linspace(-modulation_x, modulation_x, 21)

    # sweep x at four y values
    ideal, output = [], []
    for fraction in (1.0, -1.0, 0.5, -0.5):
        y = np.full_like(x, fraction * modulation_y)
        ideal.append(TAIL * scale * x * y)
        output.append(core_output(short, long, scale, z, x, y))

    # fit slope and offset
    ideal = np.concatenate(ideal)
    output = np.concatenate(output)
    slope, offset = np.polyfit(ideal, output, 1)
    residual = output - (slope * ideal + offset)
    full_scale = TAIL * scale * modulation_x * modulation_y
    return 100.0 * (slope - 1.0), 100.0 * float(np.max(np.abs(residual))) / full_scale


# simulation

def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SweepError("PDK_ROOT is not set")
    library = Path(root) / LIBRARY
    if not library.is_file():
        raise SweepError(f"{library}: missing")
    return library


def run_deck(deck, log):
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=600)
    log.write_text(result.stdout + result.stderr)
    errors = [line.strip() for line in (result.stdout + result.stderr).splitlines()
              if NGSPICE_ERROR.search(line)]
    if result.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit {result.returncode}"
        raise SweepError(f"{deck.name}: ngspice failed ({reason}), see {log}")
    return result.stdout


def read_sweep(path):
    if not Path(path).is_file():
        raise SweepError(f"{path}: missing")
    text = Path(path).read_text().splitlines()
    if not any(line.strip() for line in text):
        raise SweepError(f"{path}: empty")
    try:
        rows = np.loadtxt(text, ndmin=2)
    except ValueError as error:
        raise SweepError(f"{path}: unreadable ({error})") from error
    if rows.shape[0] == 0 or rows.shape[1] != 3:
        raise SweepError(f"{path}: expected three columns, found shape {rows.shape}")
    return rows


def sweep(folder, library, corner):
    out = folder / f"sweep_{corner.name}"
    deck = folder / f"sweep_{corner.name}.sp"
    deck.write_text(SWEEP_DECK.format(library=library, section=corner.transistors, temp=corner.temp,
                                      start=SWEEP_START, stop=SWEEP_STOP, step=SWEEP_STEP,
                                      short=LENGTHS[0], long=LENGTHS[1], width=UNIT_WIDTH,
                                      fingers=UNIT_FINGERS, out=out))
    run_deck(deck, folder / f"sweep_{corner.name}.log")
    rows = read_sweep(out)
    return {LENGTHS[0]: (rows[:, 0], rows[:, 1]), LENGTHS[1]: (rows[:, 0], rows[:, 2])}


def resistance(folder, library, corner):
    deck = folder / f"resistor_{corner.name}.sp"
    deck.write_text(RESISTOR_DECK.format(library=library, section=corner.resistors, temp=corner.temp,
                                         voltage=UNIT_VOLTAGE))
    found = FIGURE.findall(run_deck(deck, folder / f"resistor_{corner.name}.log"))
    if len(found) != 1:
        raise SweepError(f"{deck.name}: expected one resistance line, found {len(found)}")
    return float(found[0])


# figures of one corner

def operating_points(scale):
    """(device, label, Z, current per device) at zero input."""
    points = []
    for chain in INPUTS:
        diode = DEVICES[chain.diode]
        driven = DEVICES[chain.driven]
        points.append((diode, "Z = 1.2 V", Z_FULL, diode.current * scale))
        points.append((diode, "Z = 0.4 V", Z_LOW, diode.current * scale * Z_LOW / Z_FULL))
        points.append((driven, "any Z", None, driven.current * scale))
    return points


def window(scale, length):
    """Per-unit currents that a sweep of one length must cover: 3:1 beyond every operating point."""
    per_unit = [total / device.units for device, _, _, total in operating_points(scale)
                if device.length == length]
    return min(per_unit) / WINDOW, max(per_unit) * WINDOW


def peak(vgs, current, floor):
    """Highest gm/ID above the current floor, and the current where it lies."""
    vgs, current = check_sweep(vgs, current)
    gmid = np.gradient(np.log(current), vgs)
    above = np.flatnonzero(current >= floor)
    if above.size == 0:
        raise SweepError(f"sweep never reaches {floor:.3g} A")
    top = above[int(np.argmax(gmid[above]))]
    if top > current.size - 1 - EDGE_POINTS:
        raise SweepError("gm/ID still rises at the end of the sweep")
    return float(gmid[top]), float(current[top])


@dataclass
class Result:
    rows: list
    peaks: dict
    matches: dict
    change: float
    transfer: dict


def corner_result(corner, curves, scale):
    # check the window, find each length's peak
    peaks = {}
    for length, (vgs, current) in curves.items():
        low, high = window(scale, length)
        check_reach(check_sweep(vgs, current)[1], [low, high])
        gmid, at = peak(vgs, current, low)
        n = float(slope_factor(gmid, corner.temp))
        peaks[length] = {"gmid": gmid, "at": at, "n": n,
                         "specific": float(specific_current(vgs, current, n, corner.temp))}

    # read every operating point
    rows = []
    for device, label, z, total in operating_points(scale):
        vgs, current = curves[device.length]
        per_unit = total / device.units
        gmid = float(gm_over_id(vgs, current, per_unit)[0])
        n = float(slope_factor(gmid, corner.temp))
        rows.append({"device": device.name, "label": label, "z": z, "total": total, "unit": per_unit,
                     "gmid": gmid, "n": n, "against_peak": gmid / peaks[device.length]["gmid"],
                     "inversion": per_unit / peaks[device.length]["specific"]})

    def n_of(name, z):
        return next(row["n"] for row in rows if row["device"] == name and row["z"] in (z, None))

    # compare each diode pair with its pair
    matches = {}
    for chain in INPUTS:
        for z in (Z_FULL, Z_LOW):
            matches[(chain.name, z)] = float(slope_match(n_of(chain.diode, z), n_of(chain.driven, z)))
    change = float(gain_change([matches[("x", Z_FULL)], matches[("y", Z_FULL)]],
                               [matches[("x", Z_LOW)], matches[("y", Z_LOW)]]))

    # fit the large-signal core
    short = Unit(*curves[LENGTHS[0]])
    long = Unit(*curves[LENGTHS[1]])
    transfer = {z: transfer_errors(short, long, scale, z) for z in (Z_FULL, Z_LOW)}
    return Result(rows, peaks, matches, change, transfer)


# document

def signed(value, digits=2):
    text = f"{value:+.{digits}f}"
    return text if text.strip("+-0.") else text.lstrip("+-")


def span(values, digits=2, unit="%"):
    """Least and greatest of a {corner: value} map, with their corners."""
    low = min(values, key=values.get)
    high = max(values, key=values.get)
    return f"{signed(values[low], digits)}{unit} ({low}) to {signed(values[high], digits)}{unit} ({high})"


def table(header, rows):
    return ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)] + \
        ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]


def write_document(target, results, scales, resistances, seconds):
    today = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
    windows = []
    for length in LENGTHS:
        edges = [window(scales[name], length) for name in scales]
        low = min(edge[0] for edge in edges)
        high = max(edge[1] for edge in edges)
        windows.append(f"{low * 1e6:.2f} to {high * 1e6:.1f} uA a unit at L = {length} um")
    peak_ics = [top["at"] / top["specific"] for result in results.values() for top in result.peaks.values()]
    peak_text = f"{min(peak_ics):.2f} to {max(peak_ics):.2f}"
    if f"{min(peak_ics):.2f}" == f"{max(peak_ics):.2f}":
        peak_text = f"{min(peak_ics):.2f} (both lengths, every corner)"

    # design and currents
    lines = [
        "# Core device gm/ID", "",
        f"Written by `make gmid` (`scripts/gmid.py`) on {today} from ngspice runs of the kit's combined",
        f"library, in {seconds:.0f} s. One device run is one unit of a core device (W = {UNIT_WIDTH} um,",
        f"nf = {UNIT_FINGERS}, L = {LENGTHS[0]} um or {LENGTHS[1]} um), diode-connected with its body on its",
        f"source, its gate and drain swept from {SWEEP_START} V to {SWEEP_STOP} V in",
        f"{SWEEP_STEP * 1e3:.0f} mV steps.", "",
        "Every core device is built of these units, and every core current is a ratio of",
        "I_U = Vref / R_B. With Z = 1.2 V each diode pair runs at the current density of the pair it",
        "drives, so n U_T cancels between them. In the divider mode the diode currents follow Z while",
        "the quad and the lower pair keep theirs, so at Z = 0.4 V each diode pair runs at a third of",
        "its pair's density and its slope factor parts from theirs. If you change a core size or",
        "current, update DEVICES, TAIL and STANDING in `scripts/gmid.py` and rerun `make gmid`.", "",
        "## Currents", ""]
    lines += table(["Device", "Units per device", "L (um)",
                    "Current per device at zero input, tt, Z = 1.2 V (uA)"],
                   [(device.name, device.units, device.length, f"{device.current * 1e6:.2f}")
                    for device in DEVICES.values()])
    lines += [
        "", "At Z = 0.4 V the X and Y diode currents are a third of these. At the other corners every",
        "current is scaled by R_B at tt over R_B at the corner, from a run of one res_high_po unit",
        f"with {UNIT_VOLTAGE} V across it, the tenth of Vref that it carries in R_B.", ""]
    lines += table(["Corner", "Transistors", "Temperature (C)", "Resistors", "Unit of R_B (kohm)",
                    "Current scale"],
                   [(corner.name, corner.transistors, f"{corner.temp:g}", RESISTOR_CORNERS[corner.resistors],
                     f"{resistances[corner.name] / 1e3:.2f}", f"{scales[corner.name]:.3f}")
                    for corner in CORNERS])

    # sweeps and their peaks
    lines += [
        "", "## Sweeps", "",
        "gm/ID is d ln(I) / dVGS of the swept unit, and the local slope factor is",
        "n = 1 / (U_T gm/ID). The inversion coefficient is IC = I / I_spec with",
        "I_spec = 2 n muCox (W/L) U_T^2, where muCox W/L comes from the steepest slope of sqrt(I) in",
        "strong inversion of the same sweep and n is the slope factor at the peak of gm/ID (table",
        f"below). A device is in weak inversion below IC = {WEAK_INVERSION:g}. Each sweep is checked to",
        "cover three times below the lowest and three times above the highest operating point of its",
        "length, " + " and ".join(windows) + " over the four corners.", "",
        "The kit's gm/ID does not level off in weak inversion. It rises slowly with current to a peak",
        f"at IC = {peak_text} and falls beyond it, so n falls as the density rises across the whole",
        "window. The peak is searched above the low end of the window.", ""]
    lines += table(["Corner", "L (um)", "Peak gm/ID (1/V)", "At I per unit (uA)", "n at the peak",
                    "I_spec per unit (uA)", "IC at the peak"],
                   [(corner.name, length, f"{top['gmid']:.2f}", f"{top['at'] * 1e6:.1f}", f"{top['n']:.3f}",
                     f"{top['specific'] * 1e6:.0f}", f"{top['at'] / top['specific']:.3f}")
                    for corner in CORNERS for length, top in results[corner.name].peaks.items()])

    # operating points
    lines += ["", "## Operating points", ""]
    lines += table(["Corner", "Device", "Point", "I per device (uA)", "I per unit (uA)", "gm/ID (1/V)", "n",
                    "nU_T (mV)", "gm/ID against the peak", "IC"],
                   [(corner.name, row["device"], row["label"], f"{row['total'] * 1e6:.2f}",
                     f"{row['unit'] * 1e6:.3f}", f"{row['gmid']:.2f}", f"{row['n']:.3f}",
                     f"{row['n'] * thermal_voltage(corner.temp) * 1e3:.1f}", f"{row['against_peak']:.3f}",
                     f"{row['inversion']:.4f}")
                    for corner in CORNERS for row in results[corner.name].rows])

    # slope match
    lines += [
        "", "## Slope match", "",
        "The slope match is n of a diode pair over n of the pair it drives, less 1, each taken at",
        "zero input. The small-signal gain goes as the product of the two ratios, so the gain change",
        "is that product at Z = 0.4 V over the product at Z = 1.2 V, less 1.", ""]
    rows = []
    for corner in CORNERS:
        result = results[corner.name]
        rows.append((corner.name, *(signed(result.matches[(name, z)]) for name in ("x", "y")
                                    for z in (Z_FULL, Z_LOW)), signed(result.change)))
    lines += table(["Corner", "X, Z = 1.2 V (%)", "X, Z = 0.4 V (%)", "Y, Z = 1.2 V (%)", "Y, Z = 0.4 V (%)",
                    "Gain change, Z = 0.4 V against 1.2 V (%)"], rows)

    # large-signal core
    lines += [
        "", "## Large-signal core", "",
        "The swept units also give the core's whole transfer. The X and Y diode voltages come from",
        "I_O (1 +- x) and I_O (1 +- y), the lower pair splits I_EE to match the Y drive, and each",
        "quad pair splits its source current plus I_B to match the X drive. x is swept over",
        f"+-{INPUTS[0].modulation:g} at y = +-{INPUTS[1].modulation:g} and +-{INPUTS[1].modulation / 2:.4g},",
        "the grid of the divider bench, and the quad's differential drain current is fitted against",
        "I_EE x y with slope and offset. Nothing outside the core enters. Note that the quad and the",
        "lower pair are modelled by the diode-connected unit. Their drains do not follow their gates,",
        "so in the core their gm/ID lacks the small share that drain-induced barrier lowering adds to",
        "a diode's.", ""]
    rows = []
    for corner in CORNERS:
        transfer = results[corner.name].transfer
        (gain_full, flat_full), (gain_low, flat_low) = transfer[Z_FULL], transfer[Z_LOW]
        rows.append((corner.name, signed(gain_full), signed(gain_low), signed(gain_low - gain_full),
                     f"{flat_full:.3f}", f"{flat_low:.3f}"))
    lines += table(["Corner", "Gain error, Z = 1.2 V (%)", "Gain error, Z = 0.4 V (%)", "Change (%)",
                    "Nonlinearity, Z = 1.2 V (% of FS)", "Nonlinearity, Z = 0.4 V (% of FS)"], rows)

    lines += ["", "## Budget", ""] + budget(results)
    Path(target).write_text("\n".join(wrap(lines)) + "\n")


def budget(results):
    names = [corner.name for corner in CORNERS]
    tt = results["tt"]

    # gather the figures of the text
    x_low = {name: results[name].matches[("x", Z_LOW)] for name in names}
    y_low = {name: results[name].matches[("y", Z_LOW)] for name in names}
    changes = {name: results[name].change for name in names}
    steps = {name: results[name].transfer[Z_LOW][0] - results[name].transfer[Z_FULL][0] for name in names}
    rises = {name: results[name].transfer[Z_LOW][1] - results[name].transfer[Z_FULL][1] for name in names}
    worst_rise = max(rises, key=rises.get)

    def inversion(name, device):
        return next(row["inversion"] for row in results[name].rows
                    if row["device"] == device and row["z"] in (Z_FULL, None))

    short = {name: max(inversion(name, "X diodes"), inversion(name, "quad")) for name in names}
    long = {name: max(inversion(name, "Y diodes"), inversion(name, "lower pair")) for name in names}
    short_top = max(short, key=short.get)
    long_low = min(long, key=long.get)
    long_top = max(long, key=long.get)
    ratio = inversion("tt", "Y diodes") / inversion("tt", "X diodes")

    # gain and nonlinearity at low Z
    if all(value > 0 for value in list(x_low.values()) + list(y_low.values())):
        text = ["A diode pair at a third of its pair's density has the larger n at every corner, because n",
                "falls with density across the window."]
    else:
        text = ["n does not fall with density at every corner, so the slope matches differ in sign."]
    text += [f"At Z = 0.4 V the slope match moves to {span(x_low)} for X and {span(y_low)} for Y."]
    if all(y_low[name] > x_low[name] for name in names):
        text += [f"Y takes the larger share at every corner, because its L = {LENGTHS[1]} um units run at",
                 f"about {ratio:.0f} times the IC of the X units, nearer the peak of gm/ID, where n falls",
                 "faster with density."]
    text += [
        f"The small-signal gain rises by {span(changes)}. Over the divider bench's inputs the core's",
        f"best-fit gain rises by {span(steps)}, and its nonlinearity by {span(rises, unit=' points')} of",
        "FS, most at " + worst_rise + ". This is what the 3:1 density gap costs at Z = 0.4 V. With",
        "Z = 1.2 V each diode pair and its pair share one density at zero input, so the sweep predicts",
        "a slope match of zero there. Read the large-signal core for its change with Z rather than its",
        f"level: it models the quad and the lower pair by diode-connected units ({tt.transfer[Z_FULL][1]:.2f}%",
        "of FS of nonlinearity at Z = 1.2 V, tt).", ""]

    # depth of weak inversion
    text += [
        "At Z = 1.2 V the X diodes and the quad stay deep in weak inversion, at IC up to",
        f"{short[short_top]:.3f} ({short_top}). The Y diodes and the lower pair run at IC",
        f"{long[long_low]:.3f} ({long_low}) to {long[long_top]:.3f} ({long_top}), close to the IC of the",
        "kit's gm/ID peak, so they sit at the edge of weak inversion rather than deep in it."]
    return text


def wrap(lines, width=100):
    """Rewrap paragraphs of prose to width, leaving tables, headings and blank lines alone."""
    out, paragraph = [], []
    for line in lines + [""]:
        if line and not line.startswith(("|", "#")):
            paragraph.append(line)
            continue
        if paragraph:
            row = ""
            for word in " ".join(paragraph).split():
                if row and len(row) + 1 + len(word) > width:
                    out.append(row)
                    row = word
                else:
                    row = f"{row} {word}" if row else word
            out.append(row)
            paragraph = []
        out.append(line)
    return out[:-1]


# run

def main(target):
    start = time.monotonic()
    library = kit_library()
    with tempfile.TemporaryDirectory(prefix="gmid_") as name:
        folder = Path(name)

        # sweep every corner, two ngspice runs at a time
        with ThreadPoolExecutor(max_workers=2) as pool:
            def job(kind, corner):
                print(f"gmid: {kind} at {corner.name}", flush=True)
                if kind == "sweep":
                    return sweep(folder, library, corner)
                return resistance(folder, library, corner)
            sweeps = {corner.name: pool.submit(job, "sweep", corner) for corner in CORNERS}
            resistors = {corner.name: pool.submit(job, "resistor", corner) for corner in CORNERS}
            curves = {name: future.result() for name, future in sweeps.items()}
            resistances = {name: future.result() for name, future in resistors.items()}

        # figures of every corner
        scales = {name: resistances["tt"] / value for name, value in resistances.items()}
        results = {}
        for corner in CORNERS:
            print(f"gmid: figures at {corner.name}, current scale {scales[corner.name]:.3f}", flush=True)
            result = corner_result(corner, curves[corner.name], scales[corner.name])
            results[corner.name] = result
            print(f"gmid: {corner.name} slope match at Z 0.4 V: x {result.matches[('x', Z_LOW)]:+.2f}% "
                  f"y {result.matches[('y', Z_LOW)]:+.2f}%, gain change {result.change:+.2f}%", flush=True)

    write_document(target, results, scales, resistances, time.monotonic() - start)
    print(f"gmid: wrote {target} in {time.monotonic() - start:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "doc/gmid.md"))
