"""Figures from the files that the benches write, printed for the sign-off.

Usage: python3 -m measure.post BENCH [FOLDER]   (FOLDER defaults to $SIGNOFF_DIR)
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import linecycle as cycle
from . import response, timing, transfer
from .data import DataError, print_figure, read_table

FULL_SCALE = 1.0
TRAN_WINDOWS = [(30e-6, 1.2e-3), (1.23e-3, 2.2e-3), (2.23e-3, 3.2e-3)]
STARTUP_CASES = {"ramp0": 9e-6, "ramp1": 9e-6, "en0": 10e-6, "en1": 10e-6}
STARTUP_SIGNALS = ("OUTP", "OUTN", "difference")
ZSTARTUP_CASES = {"rampz": 9e-6, "enz": 10e-6}
AC_POINTS = {"0": "bandwidth_khz", "0.5": "bandwidth_yhalf_khz", "-0.5": "bandwidth_yneghalf_khz",
             "1": "bandwidth_yfull_khz", "-1": "bandwidth_yneg_full_khz"}
PSR_POINTS = 7
YSWEEP_X = ("1", "-1", "0.5")
YSWEEP_GAINS = {"gain_tenth_pct": 0.1, "gain_half_pct": 0.5, "gain_full_pct": 1.0}
DIVIDER_Z = {"0.6": "z06", "0.8": "z08", "1.2": "z12"}
DIVIDER_LOW_Z = {"0.4": "z04"}
DIVIDER_Y = ("1", "-1", "0.5", "-0.5")
ZAC_Z = ("0.4", "0.6", "0.8", "1", "1.2")
ZAC_Y = ("0", "0.5", "-0.5", "1", "-1")
ZAC_LIMIT_KHZ = 300.0
LINECYCLE_Y = 0.5


def dc(folder):
    family, vref, vds, cascode = [], [], [], []
    for name in ("-1", "-0.5", "0", "0.5", "1"):
        rows = np.array(read_table(folder / f"dc_{name}", 20))
        family.append((float(np.mean(rows[:, 3])), rows[:, 1], rows[:, 7]))
        vref.append(rows[:, 5])
        vds.append(rows[:, 9:16:2])
        cascode.append(rows[:, 17:20:2])
    vref = np.concatenate(vref)
    if np.ptp(vref) > 1e-3:
        raise DataError("reference moved during the sweeps")
    reference = float(np.mean(vref))
    print_figure("gain_error_pct", transfer.gain_error_pct(family, reference))
    full = [sweep for sweep in family if abs(abs(sweep[0]) - FULL_SCALE) < 0.05]
    if len(full) != 2:
        raise DataError("Y = +FS and -FS sweeps not found")
    print_figure("nonlinearity_pct", transfer.nonlinearity_pct(full, FULL_SCALE, reference))
    print_figure("quad_vds_min_v", lowest(np.concatenate([v.ravel() for v in vds])))
    print_figure("cascode_vds_min_v", lowest(np.concatenate([v.ravel() for v in cascode])))


def ysweep(folder):
    gains = {name: [] for name in YSWEEP_GAINS}
    nonlinearity = []
    for name in YSWEEP_X:
        path = folder / f"ysweep_{name}"
        rows = np.array(read_table(path, 8))
        vx, vy, vref, vout = rows[:, 1], rows[:, 3], rows[:, 5], rows[:, 7]
        if np.ptp(vref) > 1e-3:
            raise DataError(f"{path}: reference moved during the sweep")
        try:
            for figure, fraction in YSWEEP_GAINS.items():
                gains[figure].append(transfer.symmetric_gain_pct(vy, vx, vref, vout, fraction * FULL_SCALE))
            nonlinearity.append(transfer.y_nonlinearity_pct(vy, vout, FULL_SCALE))
        except DataError as error:
            raise DataError(f"{path}: {error}") from None

    # print each Y magnitude, then the worst of all
    for figure, values in gains.items():
        print_figure(figure, timing.signed_worst(values))
    print_figure("gain_worst_pct", timing.signed_worst(sum(gains.values(), [])))
    print_figure("nonlinearity_pct", highest(nonlinearity))


def divider(folder, levels=None):
    gains, nonlinearity = [], []
    for z, tag in (levels or DIVIDER_Z).items():
        span = float(z) / 1.2 * FULL_SCALE
        ideal, measured = [], []
        for fraction in DIVIDER_Y:
            path = folder / f"divider_{z}_{fraction}"
            rows = np.array(read_table(path, 10))
            vx, vy, vref, vz, vout = rows[:, 1], rows[:, 3], rows[:, 5], rows[:, 7], rows[:, 9]
            if np.ptp(vref) > 1e-3 or np.ptp(vz) > 1e-3:
                raise DataError(f"{path}: reference or Z moved during the sweep")
            if abs(float(np.mean(vz)) - float(z)) > 0.01 * float(z):
                raise DataError(f"{path}: Z is {np.mean(vz):.4g} V, not {z} V")
            if np.min(vx) > -0.99 * span or np.max(vx) < 0.99 * span:
                raise DataError(f"{path}: X does not span +-{span:.4g} V")
            if abs(float(np.mean(vy)) - float(fraction) * span) > 0.01 * span:
                raise DataError(f"{path}: Y is {np.mean(vy):.4g} V, not {float(fraction) * span:.4g} V")
            ideal.append(transfer.ideal_quotient(vx, vy, vref, vz))
            measured.append(vout)
        gain, deviation = transfer.fit_errors(np.concatenate(ideal), np.concatenate(measured), FULL_SCALE)
        print_figure(f"gain_{tag}_pct", gain)
        print_figure(f"nonlinearity_{tag}_pct", deviation)
        gains.append(gain)
        nonlinearity.append(deviation)
    print_figure("gain_worst_pct", timing.signed_worst(gains))
    print_figure("nonlinearity_pct", highest(nonlinearity))


def divider_low(folder):
    divider(folder, DIVIDER_LOW_Z)


def mc(folder):
    rows = read_table(folder / "feedthrough.txt", 4)
    if len(rows) != 1:
        raise DataError("feedthrough.txt: expected one line of four operating points")
    print_figure("feedthrough_pct", 100.0 * timing.signed_worst(rows[0]) / FULL_SCALE)


def ac(folder):
    bandwidths = {}
    for point, name in AC_POINTS.items():
        rows = np.array(read_table(folder / f"ac_{point}", 2))
        bandwidths[name] = response.bandwidth_hz(rows[:, 0], rows[:, 1]) / 1e3
        print_figure(name, bandwidths[name])
    print_figure("bandwidth_worst_khz", lowest(bandwidths.values()))


def zac(folder):
    worst = []
    for z in ZAC_Z:
        bandwidths = []
        for fraction in ZAC_Y:
            rows = np.array(read_table(folder / f"zac_{z}_{fraction}", 2))
            bandwidths.append(response.bandwidth_hz(rows[:, 0], rows[:, 1]) / 1e3)
        worst.append(lowest(bandwidths))
        print_figure(f"bandwidth_z{z.replace('.', '')}_khz", worst[-1])
    print_figure("z_min_300khz_v", lowest_passing([float(z) for z in ZAC_Z], worst, ZAC_LIMIT_KHZ))


def lowest_passing(levels, figures, limit):
    """Smallest level from which every higher level keeps figure >= limit, found by linear interpolation.

    levels rise; the highest one must pass.
    """
    if len(levels) != len(figures) or len(levels) < 2 or any(b <= a for a, b in zip(levels, levels[1:])):
        raise DataError("levels must rise, with a figure for each")
    if figures[-1] < limit:
        raise DataError(f"the highest level {levels[-1]:g} misses {limit:g}")
    index = len(levels) - 1
    while index > 0 and figures[index - 1] >= limit:
        index -= 1
    if index == 0:
        return levels[0]
    low, high = figures[index - 1], figures[index]
    return levels[index - 1] + (limit - low) / (high - low) * (levels[index] - levels[index - 1])


def psr(folder):
    shifts = []
    for point in range(PSR_POINTS):
        rows = np.array(read_table(folder / f"psr_{point}.txt", 2))
        vdd, vout = rows[:, 0], rows[:, 1]
        if vdd[0] > 4.5 + 1e-6 or vdd[-1] < 5.5 - 1e-6:
            raise DataError(f"psr_{point}.txt: supply sweep does not span 4.5 to 5.5 V")
        shifts.append(float(np.max(vout) - np.min(vout)))
    print_figure("shift_pct", 100.0 * highest(shifts) / FULL_SCALE)


def tran(folder):
    rows = np.array(read_table(folder / "tran.txt", 8))
    time = rows[:, 0]
    error = timing.product_error_pct(time, rows[:, 1], rows[:, 3], rows[:, 5], rows[:, 7],
                                     TRAN_WINDOWS, FULL_SCALE)
    print_figure("product_error_pct", error)


def linecycle(folder):
    path = folder / "linecycle.txt"
    rows = np.array(read_table(path, 8))
    if not all(np.array_equal(rows[:, 0], rows[:, index]) for index in (2, 4, 6)):
        raise DataError(f"{path}: signals do not share one time axis")
    time, (vx, vy, vref, vout) = cycle.last_cycle(rows[:, 0], [rows[:, 1], rows[:, 3], rows[:, 5], rows[:, 7]])

    # check the drive: X a rectified sine of FS from the cycle's start, Y and VREF steady
    line = FULL_SCALE * np.abs(np.sin(2 * np.pi * cycle.LINE_HZ * time))
    if np.max(np.abs(vx - line)) > 0.01 * FULL_SCALE:
        raise DataError(f"{path}: X is not a rectified sine of FS over the last cycle")
    if np.max(np.abs(vy - LINECYCLE_Y * FULL_SCALE)) > 0.01 * FULL_SCALE:
        raise DataError(f"{path}: Y strays from {LINECYCLE_Y * FULL_SCALE:g} V")
    if np.ptp(vref) > 1e-3 or np.min(vref) <= 0:
        raise DataError(f"{path}: reference moved during the cycle")

    gain, shape = cycle.shape_error(transfer.ideal_product(vx, vy, vref), vout)
    print_figure("thd_pct", cycle.line_thd_pct(vout))
    print_figure("shape_error_rms_pct", shape)
    print_figure("gain_error_pct", gain)


def startup(folder):
    worst = settle_cases(folder, STARTUP_CASES)
    print_figure("settle_us", highest(worst))


def zstartup(folder):
    worst = settle_cases(folder, ZSTARTUP_CASES)
    print_figure("settle_us", highest(worst))


def settle_cases(folder, cases):
    """Print each case's settling time (us), the latest of OUTP, OUTN and their difference."""
    worst = []
    for name, start in cases.items():
        path = folder / f"startup_{name}.txt"
        rows = np.array(read_table(path, 2 * len(STARTUP_SIGNALS)))
        time = rows[:, 0]
        if not all(np.array_equal(time, rows[:, 2 * index]) for index in range(len(STARTUP_SIGNALS))):
            raise DataError(f"{path}: signals do not share one time axis")
        settle = []
        for index, signal in enumerate(STARTUP_SIGNALS):
            try:
                settle.append(timing.settle_time(time, rows[:, 2 * index + 1], start, 0.01 * FULL_SCALE))
            except DataError as error:
                raise DataError(f"{path}: {signal}: {error}") from None
        worst.append(highest(settle) * 1e6)
        print_figure(f"settle_{name}_us", worst[-1])
    return worst


def lowest(values):
    values = [float(v) for v in values]
    if not values:
        raise DataError("no values")
    return min(values)


def highest(values):
    values = [float(v) for v in values]
    if not values:
        raise DataError("no values")
    return max(values)


BENCHES = {"dc": dc, "ysweep": ysweep, "divider": divider, "divider_low": divider_low, "mc": mc,
           "ac": ac, "zac": zac, "psr": psr, "tran": tran, "linecycle": linecycle, "startup": startup,
           "zstartup": zstartup}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m measure.post {{{'|'.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir():
        print(f"measure.post: no folder {folder}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](folder)
    except DataError as error:
        print(f"measure.post: {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
