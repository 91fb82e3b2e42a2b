# ============================================================================
# waveform.py   Read ngspice wrdata files, find crossings
# ============================================================================
import numpy as np


class MeasureError(RuntimeError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The first name is the scale and must be real and monotonic. A complex
    vector comes back as one complex column.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            lines = [line for line in handle if line.strip()]
        if not lines:
            raise MeasureError(f"{path}: no data rows")
        rows = np.loadtxt(lines, ndmin=2)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line: {error}") from error
    if len(header) != rows.shape[1]:
        raise MeasureError(f"{path}: {len(header)} names for {rows.shape[1]} columns")

    # ngspice writes a complex vector as two columns, real then imaginary, under one name
    columns = {}
    index = 0
    while index < len(header):
        key = header[index].lower()
        if key in columns:
            raise MeasureError(f"{path}: '{header[index]}' is named more than once")
        if index + 1 < len(header) and header[index + 1].lower() == key:
            columns[key] = rows[:, index] + 1j * rows[:, index + 1]
            index += 2
        else:
            columns[key] = rows[:, index]
            index += 1

    out = {}
    for name in names:
        key = name.lower()
        if key not in columns:
            raise MeasureError(f"{path}: no vector '{name}' (has {', '.join(header)})")
        out[name] = columns[key]
    if np.iscomplexobj(out[names[0]]) or np.any(np.diff(out[names[0]]) < 0):
        raise MeasureError(f"{path}: '{names[0]}' is not monotonic")
    return out


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, linearly interpolated."""
    t = np.asarray(t, float)
    v = np.asarray(v, float) - level
    if edge == "rise":
        idx = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    elif edge == "fall":
        idx = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    elif edge == "both":
        idx = np.nonzero(np.sign(v[:-1]) * np.sign(v[1:]) < 0)[0]
    else:
        raise ValueError(f"unknown edge '{edge}'")
    frac = v[idx] / (v[idx] - v[idx + 1])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def resample(t, v, start, stop, step):
    """Uniform samples of v between start and stop."""
    t = np.asarray(t, float)
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start:.4g}..{stop:.4g} s lies outside the record {t[0]:.4g}..{t[-1]:.4g} s")
    grid = np.arange(start, stop, step)
    return grid, np.interp(grid, t, v)


def window_mean(t, v, start, stop):
    """Time average of v between start and stop; a simulator's time points
    crowd at edges, so a plain mean of the samples would weight them."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:.4g}..{stop:.4g} s lies outside the record {t[0]:.4g}..{t[-1]:.4g} s")
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(grid, t, v)
    return np.sum((values[1:] + values[:-1]) * np.diff(grid)) / (2 * (stop - start))


def half_cycle_peaks(t, v, refine=False):
    """Time and magnitude of the largest |v| in each half cycle about zero.

    With refine, a parabola through the largest sample and its two
    neighbours gives the peak between time points, so a coarse time step
    does not read the peak low.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    zeros = crossings(t, v, 0.0, "both")
    peak_t, peak_a = [], []
    for left, right in zip(zeros[:-1], zeros[1:]):
        inside = np.nonzero((t > left) & (t < right))[0]
        if inside.size < 3:
            raise MeasureError("waveform sampled too coarsely (under 3 points a half cycle)")
        k = inside[np.argmax(np.abs(v[inside]))]
        if refine and inside[0] < k < inside[-1]:
            t_peak, a_peak = parabola_top(t[k - 1:k + 2], np.abs(v[k - 1:k + 2]))
        else:
            t_peak, a_peak = t[k], abs(v[k])
        peak_t.append(t_peak)
        peak_a.append(a_peak)
    return zeros, np.array(peak_t), np.array(peak_a)


def parabola_top(t, y):
    """Vertex of the parabola through three points whose middle one is highest."""
    (t0, t1, t2), (y0, y1, y2) = t, y
    d01 = (y1 - y0) / (t1 - t0)
    d12 = (y2 - y1) / (t2 - t1)
    curve = (d12 - d01) / (t2 - t0)
    if curve >= 0:
        return t1, y1
    t_top = 0.5 * (t0 + t1) - d01 / (2 * curve)
    t_top = min(max(t_top, t0), t2)
    return t_top, y1 + d01 * (t_top - t1) + curve * (t_top - t0) * (t_top - t1)


def rise_time(t, v, share, final_window, least=1e-3):
    """First time the half-cycle envelope of v reaches share of its final value,
    which must be at least least (V)."""
    _, peak_t, peak_a = half_cycle_peaks(t, v)
    final = (peak_t >= final_window[0]) & (peak_t <= final_window[1])
    if np.count_nonzero(final) < 4 or np.mean(peak_a[final]) < least:
        raise MeasureError("no oscillation in the final window")
    target = share * np.mean(peak_a[final])
    reached = np.nonzero(peak_a >= target)[0]
    return peak_t[reached[0]], np.mean(peak_a[final])
