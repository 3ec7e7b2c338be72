"""DC transfer figures of the multiplier."""

import numpy as np

from .data import DataError


def ideal_product(vx, vy, vref=1.2):
    """Return 1.2*Vx*Vy/Vref."""
    return 1.2 * np.asarray(vx) * np.asarray(vy) / vref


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
