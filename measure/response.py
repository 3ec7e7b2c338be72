"""Small-signal figures: -3 dB bandwidth and loop phase margin."""

import numpy as np

from .data import DataError


def bandwidth_hz(frequency, magnitude):
    """Frequency where |H| first falls 3 dB below its value at the lowest frequency."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    _check_sweep(frequency, magnitude)
    if magnitude[0] <= 0:
        raise DataError("no low-frequency gain")
    level = magnitude[0] / np.sqrt(2.0)
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0:
        raise DataError("response never falls 3 dB inside the sweep")
    index = below[0]
    return _log_crossing(frequency, 20 * np.log10(magnitude), index, 20 * np.log10(level))


def phase_margin_deg(frequency, loop_gain):
    """Phase margin of a negative-feedback loop from its complex loop gain T (T > 0 at DC)."""
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    _check_sweep(frequency, loop_gain)
    if loop_gain[0].real <= 1:
        raise DataError("loop gain is not above 1 with positive sign at the lowest frequency")
    magnitude_db = 20 * np.log10(np.abs(loop_gain))
    below = np.nonzero(magnitude_db < 0)[0]
    if below.size == 0:
        raise DataError("loop gain never crosses 0 dB inside the sweep")
    index = below[0]
    crossing = _log_crossing(frequency, magnitude_db, index, 0.0)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    at_crossing = np.interp(np.log10(crossing), np.log10(frequency[index - 1:index + 1]),
                            phase[index - 1:index + 1])
    return 180.0 + float(at_crossing)


def _check_sweep(frequency, values):
    if frequency.size < 3 or frequency.shape != values.shape:
        raise DataError("sweep needs at least three paired points")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise DataError("frequencies must rise from above zero")


def _log_crossing(frequency, level_db, index, target_db):
    if index == 0:
        raise DataError("already below the level at the first point")
    low, high = index - 1, index
    fraction = (level_db[low] - target_db) / (level_db[low] - level_db[high])
    logf = np.log10(frequency[low]) + fraction * (np.log10(frequency[high]) - np.log10(frequency[low]))
    return float(10 ** logf)
