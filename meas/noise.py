# ============================================================================
# noise.py   Output noise in the passband, and dynamic range
# ============================================================================
import numpy as np

from .waveform import MeasureError

# one 20 mV pp differential tone of the IM3 row, rms at 0 dB gain
TONE_RMS = 20e-3 / 2 / np.sqrt(2)


def _sweep(freq, values, what):
    freq = np.asarray(freq, float)
    values = np.asarray(values)
    if freq.ndim != 1 or freq.size < 3 or freq.size != values.size:
        raise MeasureError(f"{what} needs matching frequency and value records of 3 points or more")
    if not np.all(np.isfinite(freq)) or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError(f"{what} needs a rising, positive frequency sweep")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{what}: the record holds a value that is not finite")
    return freq, values


def passband(freq, response):
    """Peak gain (linear) and the lower and upper 3 dB edges (Hz) of a
    bandpass response.

    Each edge is where |H|^2 falls to half of the peak's, interpolated
    linearly between the two points around it, nearest to the peak on its
    side. An edge outside the sweep is refused.
    """
    freq, response = _sweep(freq, response, "passband")
    power = np.abs(response) ** 2
    peak = int(np.argmax(power))
    if not power[peak] > 0:
        raise MeasureError("passband: the response is zero everywhere")
    if not 0 < peak < freq.size - 1:
        raise MeasureError("passband: the peak lies at an end of the sweep")

    # vertex of the parabola through the peak and its neighbours
    fit = np.polyfit(freq[peak - 1:peak + 2] - freq[peak], power[peak - 1:peak + 2], 2)
    top = max(power[peak], fit[2] - fit[1] ** 2 / (4 * fit[0])) if fit[0] < 0 else power[peak]
    half = top / 2

    below = np.nonzero(power[:peak] < half)[0]
    above = np.nonzero(power[peak + 1:] < half)[0]
    if below.size == 0 or above.size == 0:
        raise MeasureError(f"passband: a 3 dB edge lies outside the sweep "
                           f"{freq[0] / 1e6:.3f}..{freq[-1] / 1e6:.3f} MHz")
    k = below[-1]
    low = freq[k] + (half - power[k]) / (power[k + 1] - power[k]) * (freq[k + 1] - freq[k])
    k = peak + above[0]
    high = freq[k - 1] + (half - power[k - 1]) / (power[k] - power[k - 1]) * (freq[k] - freq[k - 1])
    return float(np.sqrt(top)), float(low), float(high)


def density_at(freq, density, where):
    """Noise density at one frequency, interpolated in power."""
    freq, density = _sweep(freq, density, "density")
    if np.any(density < 0):
        raise MeasureError("density: the record holds a negative density")
    if not freq[0] <= where <= freq[-1]:
        raise MeasureError(f"density: {where / 1e6:.4f} MHz lies outside the sweep")
    # parabola in power through the three nearest points
    nearest = np.sort(np.argsort(np.abs(freq - where))[:3])
    fit = np.polyfit(freq[nearest] - where, density[nearest] ** 2, 2)
    return float(np.sqrt(max(fit[2], 0.0)))


def band_noise(freq, density, low, high):
    """rms of a noise density (per root hertz) integrated from low to high.

    The power density is taken as linear between the points of the sweep,
    and the ends are interpolated, so the band needs no grid point on its
    edges.
    """
    freq, density = _sweep(freq, density, "band noise")
    if np.any(density < 0):
        raise MeasureError("band noise: the record holds a negative density")
    if not freq[0] <= low < high <= freq[-1]:
        raise MeasureError(f"band noise: band {low / 1e6:.4f}..{high / 1e6:.4f} MHz "
                           f"lies outside the sweep {freq[0] / 1e6:.4f}..{freq[-1] / 1e6:.4f} MHz")
    power = density ** 2
    inside = (freq > low) & (freq < high)
    grid = np.concatenate(([low], freq[inside], [high]))
    values = np.interp(grid, freq, power)
    return float(np.sqrt(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))))


def dynamic_range_db(noise_rms, signal_rms=TONE_RMS):
    """Signal over in-band noise, both rms, in dB."""
    if not (np.isfinite(noise_rms) and noise_rms > 0 and np.isfinite(signal_rms) and signal_rms > 0):
        raise MeasureError(f"dynamic range needs two positive rms values, got {signal_rms} and {noise_rms}")
    return float(20 * np.log10(signal_rms / noise_rms))
