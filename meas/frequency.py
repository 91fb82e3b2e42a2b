# ============================================================================
# frequency.py   Frequencies counted from crossings, centre of a response
# ============================================================================
import numpy as np

from .waveform import MeasureError, crossings

LEAST_CYCLES = 8


def counted_frequency(t, v, start, stop, least=LEAST_CYCLES):
    """Frequency (Hz) and peak amplitude (V) of v between start and stop.

    The frequency is the number of whole periods between the first and the
    last rising zero crossing in the window, over the time between them, so
    it needs no nominal value and no rounding.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size < 2 or t.size != v.size:
        raise MeasureError("frequency needs matching time and value records")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:.4g}..{stop:.4g} s lies outside the record "
                           f"{t[0]:.4g}..{t[-1]:.4g} s")
    inside = (t >= start) & (t <= stop)
    rises = crossings(t[inside], v[inside], 0.0, "rise")
    if rises.size < least + 1:
        raise MeasureError(f"{max(rises.size - 1, 0)} whole cycles in the window, "
                           f"at least {least} needed")
    periods = rises.size - 1
    return periods / (rises[-1] - rises[0]), float(np.max(np.abs(v[inside])))


def centre_step(freq, values, direction):
    """Index of the one step over which values' imaginary part changes sign in
    direction (+1 rising, -1 falling) where its real part is positive.

    A sweep with no such step, or with any other sign change, is refused.
    """
    imag = values.imag
    found = np.nonzero((direction * imag[:-1] < 0) & (direction * imag[1:] >= 0)
                       & (values.real[:-1] > 0))[0]
    any_sign = np.nonzero(np.sign(imag[:-1]) * np.sign(imag[1:]) < 0)[0]
    if found.size != 1 or any_sign.size != 1:
        raise MeasureError(f"{found.size} centre crossings in the sweep "
                           f"{freq[0] / 1e6:.3f}..{freq[-1] / 1e6:.3f} MHz, one expected")
    return found[0]


def response_centre(freq, response):
    """Frequency where a bandpass response's phase passes through zero.

    The response must be positive real at its centre; an inverted output, or
    no crossing or more than one in the sweep, is refused.
    """
    freq = np.asarray(freq, float)
    response = np.asarray(response, complex)
    if freq.size < 2 or freq.size != response.size:
        raise MeasureError("centre needs matching frequency and response records")
    imag = response.imag
    k = centre_step(freq, response, -1)
    w = imag[k] / (imag[k] - imag[k + 1])
    return freq[k] + w * (freq[k + 1] - freq[k])


def offset_pct(master, slave):
    """Master frequency against the slave centre, signed, in percent."""
    if not (master > 0 and slave > 0):
        raise MeasureError(f"offset needs two positive frequencies, got {master} and {slave}")
    return (master - slave) / slave * 100


def inverse_centre(freq, response):
    """Frequency where a bandpass response's phase passes through zero, found
    on its inverse.

    Near the centre 1/H has no resonance and is close to linear in frequency,
    so a cubic through the four points around the sign change of its imaginary
    part places the zero well inside the step of a coarse sweep. The response
    must be positive real at its centre, and a sweep with no crossing or more
    than one is refused, as in response_centre.
    """
    freq = np.asarray(freq, float)
    response = np.asarray(response, complex)
    if freq.size < 4 or freq.size != response.size:
        raise MeasureError("centre needs matching frequency and response records of 4 points or more")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("centre needs a rising frequency sweep")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise MeasureError("centre needs a finite, nonzero response")

    inverse = 1 / response
    imag = inverse.imag

    # cubic on the step coordinate, so the bracketing step is 0..1
    k = centre_step(freq, inverse, +1)
    first = min(max(k - 1, 0), freq.size - 4)
    step = freq[k + 1] - freq[k]
    x = (freq[first:first + 4] - freq[k]) / step
    roots = np.roots(np.polyfit(x, imag[first:first + 4], 3))
    roots = roots[np.abs(roots.imag) < 1e-9].real
    roots = roots[(roots >= -1e-9) & (roots <= 1 + 1e-9)]
    if roots.size == 0:
        raise MeasureError("no zero of the fitted inverse response inside its step")
    linear = imag[k] / (imag[k] - imag[k + 1])
    x0 = roots[np.argmin(np.abs(roots - linear))]
    return freq[k] + x0 * step
