"""Figures from the files that the benches write, printed for the sign-off.

Usage: python3 -m measure.post BENCH [FOLDER]   (FOLDER defaults to $SIGNOFF_DIR)
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import response, timing, transfer
from .data import DataError, print_figure, read_table

FULL_SCALE = 1.0
TRAN_WINDOWS = [(30e-6, 1.2e-3), (1.23e-3, 2.2e-3), (2.23e-3, 3.2e-3)]
STARTUP_CASES = {"ramp0": 9e-6, "ramp1": 9e-6, "en0": 10e-6, "en1": 10e-6}
STARTUP_SIGNALS = ("OUTP", "OUTN", "difference")
AC_POINTS = {"0": "bandwidth_khz", "0.5": "bandwidth_yhalf_khz", "-0.5": "bandwidth_yneghalf_khz",
             "1": "bandwidth_yfull_khz", "-1": "bandwidth_yneg_full_khz"}
PSR_POINTS = 7
YSWEEP_X = ("1", "-1", "0.5")
YSWEEP_GAINS = {"gain_tenth_pct": 0.1, "gain_half_pct": 0.5, "gain_full_pct": 1.0}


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


def startup(folder):
    worst = []
    for name, start in STARTUP_CASES.items():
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
    print_figure("settle_us", highest(worst))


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


BENCHES = {"dc": dc, "ysweep": ysweep, "mc": mc, "ac": ac, "psr": psr, "tran": tran, "startup": startup}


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
