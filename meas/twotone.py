# ============================================================================
# twotone.py   Third-order intermodulation from a coherent two-tone record
# ============================================================================
import numpy as np

from .waveform import MeasureError, resample


def tone_levels(t, v, start, length, freqs, points=4096):
    """Amplitudes of v at freqs, from a rectangular record of exactly length s.

    Each level is the record's Fourier sum at that exact frequency. Over a
    rectangular window, a component at f adds nothing to the sum at g when
    (f - g) and (f + g) are whole multiples of 1 / length, its negative-
    frequency image included. That holds for every pair when all f * length
    are whole numbers (FFT bins) or all are half-way between them (the two
    tones 200 kHz apart round 21.4 MHz in a 5 us window, with all their
    odd-order products). A component off that grid, such as a harmonic on a
    whole bin, leaks into a half-way sum as 1 / (pi d) at a distance of d bins.
    """
    step = length / points
    grid, samples = resample(t, v, start, start + length - step / 2, step)
    if grid.size != points:
        raise MeasureError(f"resampled {grid.size} points, expected {points}")
    freqs = np.asarray(freqs, dtype=float)
    cycles = freqs * length
    if np.any(freqs <= 0) or np.any(freqs >= 0.5 / step):
        raise MeasureError("a frequency lies outside the record's band")
    # every sum and difference whole: all twice-cycles whole, one shared fraction
    for offset in (2 * cycles, cycles - cycles[0]):
        if np.any(np.abs(offset - np.round(offset)) > 1e-6):
            raise MeasureError(f"{freqs[0] / 1e6:.4f} to {freqs[-1] / 1e6:.4f} MHz are not orthogonal "
                               f"on the grid of a {length * 1e6:.3f} us window")
    phase = 2 * np.pi * np.outer(freqs, grid - start)
    centred = samples - samples.mean()
    return np.abs(np.exp(-1j * phase) @ centred) * 2 / points


def im3_dbc(t, v, f1, f2, start, length, points=4096):
    """Worse third-order product against the weaker tone, in dBc."""
    lo, hi = 2 * f1 - f2, 2 * f2 - f1
    a1, a2, p_lo, p_hi = tone_levels(t, v, start, length, [f1, f2, lo, hi], points)
    if min(a1, a2) <= 0:
        raise MeasureError("a tone is missing from the output")
    return 20 * np.log10(max(p_lo, p_hi, 1e-30) / min(a1, a2))
