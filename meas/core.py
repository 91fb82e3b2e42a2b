# ============================================================================
# core.py   Slave biquad two-port, damping budget and response
# ============================================================================
import numpy as np

from .frequency import response_centre
from .waveform import MeasureError


def _complex_records(freq, *records):
    freq = np.asarray(freq, float)
    out = [np.asarray(record, complex) for record in records]
    if freq.size < 4 or any(record.shape != freq.shape for record in out):
        raise MeasureError("two-port needs matching frequency and voltage records of 4 points or more")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("two-port needs a rising frequency sweep")
    if not all(np.all(np.isfinite(record)) for record in out):
        raise MeasureError("two-port records hold a value that is not finite")
    return freq, out


def admittances(freq, u11, u21, u12, u22, drive=0.5):
    """Differential two-port admittances of integrator nodes 1 and 2.

    u_jk is the differential voltage at node j with drive amperes pushed into
    the p side of node k and drawn from its n side. A floating admittance y
    then reads drive / y, so Y is drive times the inverse of the voltage
    matrix, and a shunt capacitance counts half.
    """
    freq, (u11, u21, u12, u22) = _complex_records(freq, u11, u21, u12, u22)
    det = u11 * u22 - u12 * u21
    if np.any(np.abs(det) == 0):
        raise MeasureError("two-port voltage matrix is singular")
    return {
        "y11": drive * u22 / det,
        "y12": -drive * u12 / det,
        "y21": -drive * u21 / det,
        "y22": drive * u11 / det,
    }


def at_frequency(freq, values, f):
    """Complex values interpolated at f, which must lie inside the sweep."""
    freq = np.asarray(freq, float)
    values = np.asarray(values, complex)
    if not freq[0] <= f <= freq[-1]:
        raise MeasureError(f"{f / 1e6:.4f} MHz lies outside the sweep "
                           f"{freq[0] / 1e6:.4f}..{freq[-1] / 1e6:.4f} MHz")
    return complex(np.interp(f, freq, values.real), np.interp(f, freq, values.imag))


# ----------------------------------------------------------------------------
# Damping budget from the two-port
# ----------------------------------------------------------------------------
def damping(y, y11_without_gq, f):
    """Transconductance, losses, excess phase and the Q and f0 they predict.

    Node 1 is the bandpass output with Gq, node 2 the second integrator.
    With Y11 = g1 + jwC1, Y22 = g2 + jwC2, Y21 = -G2 exp(-j phi2) and
    Y12 = G3 exp(-j phi3), the loop's characteristic equation is
    Y11 Y22 - Y12 Y21 = 0. At w, P = -Y12 Y21 = Pr - j Pi, and the -j Pi part
    acts as an s term of -Pi/w, so

        s^2 C1 C2 + s (g1 C2 + g2 C1 - Pi/w) + g1 g2 + Pr = 0.

    Hence w0 = Geff / sqrt(C1 C2) with Geff^2 = g1 g2 + Pr, and
    1/Q = (g1 sqrt(C2/C1) + g2 sqrt(C1/C2) - Pi / (w sqrt(C1 C2))) / Geff,
    which is (g1 + g2 - G phi) / G for equal integrators. Damping is given
    as percent of Geff, losses and Gq as plain percent of G.
    Phases are lags, positive when they raise Q.
    """
    w = 2 * np.pi * f
    y11, y12, y21, y22 = (complex(y[name]) for name in ("y11", "y12", "y21", "y22"))
    y11_without_gq = complex(y11_without_gq)
    g1, g1_loss, g2 = y11.real, y11_without_gq.real, y22.real
    c1, c2 = y11.imag / w, y22.imag / w
    if not (c1 > 0 and c2 > 0):
        raise MeasureError(f"integrator capacitances {c1:.3g} F and {c2:.3g} F, both must be positive")
    g2m, g3m = abs(y21), abs(y12)
    g = np.sqrt(g2m * g3m)
    product = -y12 * y21
    geff_squared = g1 * g2 + product.real
    if not (g > 0 and geff_squared > 0):
        raise MeasureError("the two-port has no loop gain, Gm2 or Gm3 reads zero or inverted")
    geff = np.sqrt(geff_squared)
    root = np.sqrt(c1 * c2)
    weight1, weight2 = np.sqrt(c2 / c1), np.sqrt(c1 / c2)
    enhancement = -product.imag / (w * root)
    damping_net = g1_loss * weight1 + g2 * weight2 - enhancement
    damping_total = damping_net + (g1 - g1_loss) * weight1
    if damping_total <= 0:
        raise MeasureError("the two-port predicts no damping, the slave would oscillate")
    return {
        "g_us": g * 1e6,
        "g2_us": g2m * 1e6,
        "g3_us": g3m * 1e6,
        "c1_pf": c1 * 1e12,
        "c2_pf": c2 * 1e12,
        "gq_pct": 100 * (g1 - g1_loss) / g,
        "loss1_pct": 100 * g1_loss / g,
        "loss2_pct": 100 * g2 / g,
        "phase2_deg": -np.degrees(np.angle(-y21)),
        "phase3_deg": -np.degrees(np.angle(y12)),
        "damping_pct": 100 * damping_net / geff,
        "gq_eff_pct": 100 * damping_total / geff,
        "q_twoport": geff / damping_total,
        "f0_twoport_mhz": geff / root / (2 * np.pi) / 1e6,
    }


# ----------------------------------------------------------------------------
# Slave response
# ----------------------------------------------------------------------------
def _level_crossing(freq, magnitude, level, indices):
    for a, b in zip(indices[:-1], indices[1:]):
        if (magnitude[a] - level) * (magnitude[b] - level) <= 0 and magnitude[a] != magnitude[b]:
            share = (level - magnitude[a]) / (magnitude[b] - magnitude[a])
            return freq[a] + share * (freq[b] - freq[a])
    return None


def response(freq, h):
    """Centre (phase zero), Q from the 3 dB points and gain at the centre of
    a bandpass response h = output / input."""
    freq, (h,) = _complex_records(freq, h)
    if np.any(h == 0):
        raise MeasureError("response holds a zero")
    magnitude_db = 20 * np.log10(np.abs(h))
    peak = int(np.argmax(magnitude_db))
    if peak in (0, freq.size - 1):
        raise MeasureError("response peaks at the end of the sweep")

    # centre searched only near the peak, where extra poles cannot turn the phase
    near = magnitude_db > magnitude_db[peak] - 20
    first, last = peak, peak
    while first > 0 and near[first - 1]:
        first -= 1
    while last < freq.size - 1 and near[last + 1]:
        last += 1
    f0 = response_centre(freq[first:last + 1], h[first:last + 1])

    level = magnitude_db[peak] - 10 * np.log10(2)
    low = _level_crossing(freq, magnitude_db, level, np.arange(peak, -1, -1))
    high = _level_crossing(freq, magnitude_db, level, np.arange(peak, freq.size))
    if low is None or high is None:
        raise MeasureError("a 3 dB point of the response lies outside the sweep")
    centre = at_frequency(freq, h, f0)
    return {
        "f0_mhz": f0 / 1e6,
        "q": np.sqrt(low * high) / (high - low),
        "gain_db": 20 * np.log10(abs(centre)),
    }


def worst(values, largest):
    """Largest (or smallest) of the values; refuses none or a missing one."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise MeasureError("worst case needs finite values")
    return max(values) if largest else min(values)
