"""DC transfer figures of the multiplier."""

import numpy as np

from .data import DataError


def ideal_product(vx, vy, vref=1.2):
    """Return 1.2*Vx*Vy/Vref."""
    return 1.2 * np.asarray(vx) * np.asarray(vy) / vref


def ideal_quotient(vx, vy, vref, vz):
    """Return 1.2*Vx*Vy*Vref/Z^2, the divider's output."""
    vz = np.asarray(vz, dtype=float)
    if np.any(vz <= 0):
        raise DataError("Z not positive")
    return 1.2 * np.asarray(vx) * np.asarray(vy) * np.asarray(vref) / vz**2


def fit_errors(ideal, measured, full_scale=1.0):
    """Best-fit gain error (%) and worst deviation from the fitted line (% of full scale)."""
    slope, offset = best_fit(ideal, measured)
    residual = np.asarray(measured, dtype=float) - (slope * np.asarray(ideal, dtype=float) + offset)
    return 100.0 * (slope - 1.0), 100.0 * float(np.max(np.abs(residual))) / full_scale


def best_fit(ideal, measured):
    """Return slope and offset of the least-squares line measured = slope*ideal + offset."""
    ideal = np.asarray(ideal, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if ideal.shape != measured.shape or ideal.size < 3:
        raise DataError("fit needs at least three paired points")
    if np.ptp(ideal) == 0:
        raise DataError("fit needs more than one ideal value")
    slope, offset = np.polyfit(ideal, measured, 1)
    return float(slope), float(offset)


def gain_error_pct(family, vref=1.2):
    """Best-fit slope error, in %, of a family of (vy, vx[], vout[]) sweeps."""
    ideal, measured = _stack(family, vref)
    slope, _ = best_fit(ideal, measured)
    return 100.0 * (slope - 1.0)


def nonlinearity_pct(family, full_scale=1.0, vref=1.2):
    """Worst deviation from the best-fit product, in % of full scale."""
    ideal, measured = _stack(family, vref)
    slope, offset = best_fit(ideal, measured)
    residual = measured - (slope * ideal + offset)
    return 100.0 * float(np.max(np.abs(residual))) / full_scale


def symmetric_gain_pct(vy, vx, vref, vout, magnitude):
    """Gain error, in %, of the step in vout between Y = -magnitude and Y = +magnitude.

    Every column is interpolated at exactly +-magnitude on the measured Y axis, so an output
    offset cancels. The sweep must reach both ends.
    """
    vy, vx, vref, vout = _sweep(vy, vx, vref, vout)
    if magnitude <= 0:
        raise DataError("Y magnitude must be positive")
    if vy[0] > -magnitude or vy[-1] < magnitude:
        raise DataError(f"Y sweep from {vy[0]:.4g} to {vy[-1]:.4g} V does not reach +-{magnitude:g} V")
    ends = np.array([-magnitude, magnitude])
    ideal = ideal_product(np.interp(ends, vy, vx), ends, np.interp(ends, vy, vref))
    if ideal[1] == ideal[0]:
        raise DataError("X is zero, so the ideal step is zero")
    measured = np.interp(ends, vy, vout)
    return 100.0 * float((measured[1] - measured[0]) / (ideal[1] - ideal[0]) - 1.0)


def y_nonlinearity_pct(vy, vout, full_scale=1.0):
    """Worst deviation of vout from its best-fit line over Y from -FS to +FS, in % of full scale."""
    vy, vout = _sweep(vy, vout)
    if vy[0] > -full_scale or vy[-1] < full_scale:
        raise DataError(f"Y sweep from {vy[0]:.4g} to {vy[-1]:.4g} V does not reach +-{full_scale:g} V")

    # judge the span from -FS to +FS, its ends interpolated
    # Samples within 1 uV of FS give way to the interpolated ends, to avoid weighing an end twice.
    inside = np.abs(vy) < full_scale - 1e-6
    ends = np.array([-full_scale, full_scale])
    span = np.concatenate([ends[:1], vy[inside], ends[1:]])
    output = np.concatenate([np.interp(ends[:1], vy, vout), vout[inside], np.interp(ends[1:], vy, vout)])

    slope, offset = best_fit(span, output)
    residual = output - (slope * span + offset)
    return 100.0 * float(np.max(np.abs(residual))) / full_scale


def _sweep(vy, *columns):
    vy = np.asarray(vy, dtype=float)
    columns = [np.asarray(column, dtype=float) for column in columns]
    if vy.ndim != 1 or vy.size < 3 or any(column.shape != vy.shape for column in columns):
        raise DataError("Y sweep needs at least three points and columns of one length")
    if np.any(np.diff(vy) <= 0):
        raise DataError("measured Y does not rise through the sweep")
    return [vy, *columns]


def _stack(family, vref):
    if not family:
        raise DataError("no sweeps")
    ideal, measured = [], []
    for vy, vx, vout in family:
        if len(vx) != len(vout):
            raise DataError(f"sweep at Y = {vy}: {len(vx)} X points, {len(vout)} outputs")
        ideal.append(ideal_product(vx, vy, vref))
        measured.append(np.asarray(vout, dtype=float))
    return np.concatenate(ideal), np.concatenate(measured)
