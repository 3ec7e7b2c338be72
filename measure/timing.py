"""Time-domain figures: product error and settling."""

import numpy as np

from .data import DataError


def product_error_pct(time, vx, vy, vref, vout, windows, full_scale=1.0):
    """Worst |vout - 1.2*vx*vy/vref| inside the judged windows, in % of full scale.

    windows is a list of (start, stop) times; every sample inside one of them is judged.
    """
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(a, dtype=float) for a in (vx, vy, vref, vout)]
    if any(a.shape != time.shape for a in arrays) or time.size < 2:
        raise DataError("waveforms must share one time axis")
    vx, vy, vref, vout = arrays
    if np.any(vref <= 0):
        raise DataError("reference not positive")
    judged = np.zeros(time.shape, dtype=bool)
    for start, stop in windows:
        judged |= (time >= start) & (time <= stop)
    if not judged.any():
        raise DataError("no sample inside the judged windows")
    error = vout - 1.2 * vx * vy / vref
    worst = np.max(np.abs(error[judged]))
    return 100.0 * float(worst) / full_scale


def settle_time(time, value, start, tolerance, hold_fraction=0.2):
    """Time from start until value stays within tolerance of its last value.

    The value must stay settled for at least hold_fraction of the span after start, so that a
    waveform still moving at the end of the run is not taken as settled.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise DataError("waveform needs a time axis and values of one length")
    if not time[0] <= start < time[-1]:
        raise DataError("start lies outside the waveform")
    outside = np.nonzero(np.abs(value - value[-1]) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1 or time[-1] - time[last + 1] < hold_fraction * (time[-1] - start):
        raise DataError("never settles")
    return max(0.0, float(time[last + 1] - start))


def signed_worst(values):
    """The value farthest from zero, with its sign."""
    values = [float(v) for v in values]
    if not values:
        raise DataError("no values")
    return max(values, key=abs)
