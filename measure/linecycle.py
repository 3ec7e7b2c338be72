"""Line-current figures of one rectified line cycle."""

import math

import numpy as np

from model.linecycle import LINE_HZ, SAMPLE_HZ, thd_pct

from .data import DataError


def last_cycle(time, columns, sample_hz=SAMPLE_HZ, line_hz=LINE_HZ):
    """The last rectified cycle (half a line period) of a record, resampled at even steps.

    Returns the time from the cycle's start and each column at those times. The record's own steps
    must be no coarser than the new ones, so that linear interpolation loses nothing.
    """
    time = np.asarray(time, dtype=float)
    columns = [np.asarray(column, dtype=float) for column in columns]
    if time.ndim != 1 or time.size < 2 or any(column.shape != time.shape for column in columns):
        raise DataError("columns must share one time axis")
    if np.any(np.diff(time) <= 0):
        raise DataError("time does not rise")

    # fit a whole number of samples into the cycle
    span = 0.5 / line_hz
    count = span * sample_hz
    if not math.isclose(count, round(count), rel_tol=1e-9) or round(count) < 2:
        raise DataError(f"{sample_hz:g} Hz does not fit a whole number of samples in a rectified cycle")
    count = round(count)

    # check that the record holds the cycle at fine enough steps
    stop = time[-1]
    start = stop - span
    if time[0] > start + 1e-12:
        raise DataError(f"record starts at {1e6 * time[0]:.6g} us, after the last cycle's start at {1e6 * start:.6g} us")
    inside = time >= start - 1 / sample_hz
    widest = float(np.max(np.diff(time[inside])))
    if widest > (1 + 1e-6) / sample_hz:
        raise DataError(f"record steps up to {1e6 * widest:.4g} us, coarser than {1e6 / sample_hz:.4g} us")

    # resample, leaving out the end that repeats the start
    even = np.arange(count) / sample_hz
    return even, [np.interp(start + even, time, column) for column in columns]


def line_thd_pct(cycle, sample_hz=SAMPLE_HZ, line_hz=LINE_HZ):
    """THD (%) of the line current that one evenly sampled rectified cycle of the reference commands.

    The reference repeats every rectified cycle, so the cycle taken twice is one whole line period,
    which the model's thd_pct needs to put every harmonic on its own bin.
    """
    cycle = np.asarray(cycle, dtype=float)
    period = np.concatenate([cycle, cycle])
    time = np.arange(period.size) / sample_hz
    if not math.isclose(period.size / sample_hz, 1 / line_hz, rel_tol=1e-9):
        raise DataError(f"{cycle.size} samples at {sample_hz:g} Hz are not a rectified cycle of {line_hz:g} Hz")
    try:
        return thd_pct(time, period, cycles=1, line_hz=line_hz)
    except ValueError as error:
        raise DataError(str(error)) from None


def shape_error(ideal, measured):
    """Gain error (%) and rms shape error (% of the measured rms) of measured against ideal.

    The least-squares gain is taken out first, because a gain error scales the whole reference and
    adds no distortion. An offset stays in the shape error, because it distorts the line current.
    """
    ideal = np.asarray(ideal, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if ideal.shape != measured.shape or ideal.size < 3:
        raise DataError("shape error needs paired samples")
    power = float(np.dot(ideal, ideal))
    signal = math.sqrt(float(np.mean(measured**2)))
    if power == 0 or signal == 0:
        raise DataError("no signal")
    gain = float(np.dot(ideal, measured)) / power
    residual = measured - gain * ideal
    return 100.0 * (gain - 1.0), 100.0 * math.sqrt(float(np.mean(residual**2))) / signal
