# ============================================================================
# lock.py   Lock time from master clock edges and tuning current
# ============================================================================
import numpy as np

from .waveform import MeasureError, window_mean


def settle_time(t, x, final, tolerance):
    """First time after which x stays within tolerance (relative) of final."""
    t = np.asarray(t, float)
    outside = np.abs(np.asarray(x, float) - final) > tolerance * abs(final)
    if outside[-1]:
        raise MeasureError("signal is outside its band at the end of the record")
    if not outside.any():
        return t[0]
    return t[np.nonzero(outside)[0][-1] + 1]


def lock_time(edges, fref, t_current, current, t_enable, t_stop,
              final_window, freq_tol=0.005, current_tol=0.01):
    """Time from enable until the master stays within freq_tol of fref and
    the tuning current within current_tol of its final value.

    edges are the master clock's rising edges; the frequency of each period
    is dated at the period's end. The final current is the mean over
    final_window (start, stop). Both conditions are judged up to t_stop.
    """
    edges = np.asarray(edges, float)
    edges = edges[(edges > t_enable) & (edges <= t_stop)]
    if edges.size < 16:
        raise MeasureError(f"only {edges.size} master clock edges after enable")
    freq = 1.0 / np.diff(edges)
    off = np.abs(freq / fref - 1.0) > freq_tol
    if off[-8:].any():
        raise MeasureError("master is off the reference at the end of the record "
                           f"({freq[-1] / 1e6:.4f} MHz against {fref / 1e6:.4f} MHz)")
    t_freq = edges[np.nonzero(off)[0][-1] + 1] if off.any() else edges[0]

    t_current = np.asarray(t_current, float)
    current = np.asarray(current, float)
    in_final = (t_current >= final_window[0]) & (t_current <= final_window[1])
    if np.count_nonzero(in_final) < 2:
        raise MeasureError("final window holds no current samples")
    final = window_mean(t_current, current, *final_window)
    judged = (t_current >= t_enable) & (t_current <= t_stop)
    t_curr = settle_time(t_current[judged], current[judged], final, current_tol)
    return max(t_freq, t_curr) - t_enable, final


def amplitude_after(t, v, time, period):
    """Peak of |v| over the one period that ends at time."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if period <= 0 or time - period < t[0] or time > t[-1]:
        raise MeasureError(f"no record over {time - period:.4g}..{time:.4g} s")
    inside = (t >= time - period) & (t <= time)
    if np.count_nonzero(inside) < 8:
        raise MeasureError("too few samples in the amplitude window")
    return float(np.max(np.abs(v[inside])))
