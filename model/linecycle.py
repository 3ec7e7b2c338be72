"""Current reference over line cycles, and its THD."""

import numpy as np

from .equations import FULL_SCALE, REFERENCE, output

LINE_HZ = 50.0
CYCLES = 10
SAMPLE_HZ = 100e3
HARMONICS = 40

# Y over the cycle: the range that a PFC's voltage loop uses
LEVELS = (("fs", 1.0), ("half", 0.5), ("tenth", 0.1))


def noise(p, count, sample_hz, seed):
    """Seeded output noise with the density of p's .noise table (V)."""
    rng = np.random.default_rng(seed)
    white = rng.standard_normal(count)
    frequency = np.fft.rfftfreq(count, 1 / sample_hz)

    # shape white noise of one-sided density 2 / fs into the table, log-log, held at its ends
    table_f = np.log(p.noise_frequency)
    table_d = np.log(np.maximum(p.noise_density, 1e-30))
    density = np.exp(np.interp(np.log(np.maximum(frequency, p.noise_frequency[0])), table_f, table_d))
    density[0] = 0.0
    return np.fft.irfft(np.fft.rfft(white) * density * np.sqrt(sample_hz / 2), count)


def reference(p, vy, cycles=CYCLES, line_hz=LINE_HZ, sample_hz=SAMPLE_HZ, seed=1, with_noise=True):
    """Time (s), X (V) and reference V(OUTP) - V(OUTN) (V) at the Z of p.

    X is a full-wave rectified sine of FS and Y is vy, both scaled by Z / VREF as the line's feed-forward
    scales them, so Z = 1.2 V and 0.4 V stand for 265 Vac and 90 Vac.
    """
    count = int(round(cycles * sample_hz / line_hz))
    time = np.arange(count) / sample_hz
    scale = p.z / REFERENCE
    vx = scale * FULL_SCALE * np.abs(np.sin(2 * np.pi * line_hz * time))
    ref = output(vx, np.full(count, scale * float(vy)), p)
    if with_noise:
        ref = ref + noise(p, count, sample_hz, seed)
    return time, vx, ref


def thd_pct(time, ref, cycles=CYCLES, line_hz=LINE_HZ, harmonics=HARMONICS):
    """THD of the line current that ref commands, harmonics 2 to 40 over the fundamental (%).

    The reference is unfolded by the sign of the line voltage, so an ideal rectified sine gives a pure
    sine and zero THD. The record must hold a whole number of cycles.
    """
    time = np.asarray(time, dtype=float)
    ref = np.asarray(ref, dtype=float)
    if time.shape != ref.shape or time.size < 4 * harmonics * cycles:
        raise ValueError("record too short for the harmonics asked")
    line = ref * np.sign(np.sin(2 * np.pi * line_hz * time))
    spectrum = np.abs(np.fft.rfft(line))
    bins = [cycles * h for h in range(1, harmonics + 1)]
    if bins[-1] >= spectrum.size:
        raise ValueError("sample rate too low for the harmonics asked")
    fundamental = spectrum[bins[0]]
    if fundamental <= 0:
        raise ValueError("no fundamental")
    return 100 * np.sqrt(np.sum(spectrum[bins[1:]] ** 2)) / fundamental
