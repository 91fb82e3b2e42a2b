# ============================================================================
# ringdown.py   Centre frequency and Q from a damped ring
# ============================================================================
import numpy as np

from .waveform import MeasureError, half_cycle_peaks


def fit_ringdown(t, v, floor=0.05):
    """Natural frequency (Hz) and Q of v = A exp(-a t) sin(wd t + p) + c.

    The ring is used from its first full cycle until its envelope falls to
    floor times the first peak.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size < 64:
        raise MeasureError("ring-down record too short")
    v = v - np.median(v[-max(8, t.size // 8):])

    # Cut the tail once the ring is under the floor. There the record is
    # solver noise, whose fast zero crossings say nothing about the ring.
    loud = np.nonzero(np.abs(v) >= floor * np.abs(v).max())[0]
    after = np.nonzero(np.sign(v[loud[-1]:-1]) * np.sign(v[loud[-1] + 1:]) < 0)[0]
    if after.size:
        t, v = t[:loud[-1] + after[0] + 2], v[:loud[-1] + after[0] + 2]
    zeros, peak_t, peak_a = half_cycle_peaks(t, v)
    if zeros.size < 8:
        raise MeasureError(f"ring-down has {zeros.size} zero crossings, needs 8 or more")

    # skip the edge's first half cycle, stop at the floor
    keep = np.arange(peak_a.size) >= 1
    keep &= peak_a >= floor * peak_a[1]
    last = np.argmin(keep[1:]) + 1 if not keep[1:].all() else peak_a.size
    keep[last:] = False
    if np.count_nonzero(keep) < 6:
        raise MeasureError("ring decays too fast to fit (under 6 usable half cycles)")

    used = zeros[1:last + 1]
    half_period = np.polyfit(np.arange(used.size), used, 1)[0]
    omega_d = np.pi / half_period
    alpha = -np.polyfit(peak_t[keep], np.log(peak_a[keep]), 1)[0]
    if alpha <= 0:
        raise MeasureError("ring grows instead of decaying")
    omega_0 = np.hypot(omega_d, alpha)
    return omega_0 / (2 * np.pi), omega_0 / (2 * alpha)
