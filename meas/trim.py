# ============================================================================
# trim.py   Tuning current at which the master runs at the reference
# ============================================================================
import math

import numpy as np

from .waveform import MeasureError

RUNS = 6
TOLERANCE = 1e-3
EXPONENT = 0.4          # master frequency grows about as itune ** 0.4


def guide_model(guide, itune):
    """Frequency and local exponent d(ln f)/d(ln itune) of a guide curve at itune.

    guide is (currents, frequencies) with the frequencies rising. The curve is
    a parabola in log-log through the three points nearest to itune, or a
    line through two. Returns None outside the guide's span.
    """
    if guide is None:
        return None
    currents, freqs = (np.asarray(x, float) for x in guide)
    if currents.size < 2 or currents.size != freqs.size or np.any(np.diff(freqs) <= 0) \
            or np.any(np.diff(currents) <= 0):
        raise MeasureError("trim guide needs at least two points with rising current and frequency")
    if not currents[0] <= itune <= currents[-1]:
        return None
    x, y = np.log(currents), np.log(freqs)
    nearest = np.sort(np.argsort(np.abs(x - np.log(itune)))[:3])
    fit = np.polyfit(x[nearest], y[nearest], nearest.size - 1)
    return float(np.exp(np.polyval(fit, np.log(itune)))), float(np.polyval(np.polyder(fit), np.log(itune)))


def guide_current(guide, freq, steps=3):
    """Current at which a guide curve reaches freq, or None outside its span."""
    if guide is None:
        return None
    currents, freqs = (np.asarray(x, float) for x in guide)
    if not freqs[0] <= freq <= freqs[-1]:
        return None
    itune = float(np.exp(np.interp(np.log(freq), np.log(freqs), np.log(currents))))
    for _ in range(steps):
        model = guide_model(guide, itune)
        if model is None or not 0.05 < model[1] < 2:
            return None
        itune = min(max(itune * (freq / model[0]) ** (1 / model[1]), currents[0]), currents[-1])
    return itune


def trim(measure, fref, start, runs=RUNS, tolerance=TOLERANCE, guide=None):
    """Search the tuning current at which measure(itune) returns fref.

    measure returns the master's counted frequency in Hz. With a guide (the
    slave's centre against itune) the first run goes where the guide meets
    fref, and the second step takes the guide's local exponent there. Later
    steps follow the local power law of the last two runs, so the search
    needs no span. Returns the current and the (itune, frequency) history.
    """
    itune, history = guide_current(guide, fref) or start, []
    for _ in range(runs):
        freq = measure(itune)
        if not freq > 0:
            raise MeasureError(f"master frequency {freq} at {itune * 1e6:.3f} uA")
        history.append((itune, freq))
        if abs(freq / fref - 1) < tolerance:
            return itune, history

        slope = EXPONENT
        model = guide_model(guide, itune) if len(history) == 1 else None
        if model:
            slope = model[1]
        elif len(history) >= 2:
            (i0, f0), (i1, f1) = history[-2], history[-1]
            if i1 != i0 and f1 != f0:
                slope = math.log(f1 / f0) / math.log(i1 / i0)
        if not 0.05 < slope < 2:
            slope = EXPONENT
        itune *= (fref / freq) ** (1 / slope)
    steps = ", ".join(f"{i * 1e6:.3f} uA: {f / 1e6:.4f} MHz" for i, f in history)
    raise MeasureError(f"trim search missed {fref / 1e6:.3f} MHz after {runs} runs ({steps})")


def rising_span(currents, freqs, fref):
    """The run of points around fref over which freqs rise with the current.

    freqs may hold None where a point has no figure. Returns (currents,
    frequencies) of the unbroken rising run that brackets fref, or None.
    """
    if len(currents) != len(freqs):
        raise MeasureError(f"{len(currents)} currents for {len(freqs)} frequencies")
    runs, run = [], []
    for current, freq in zip(currents, freqs):
        if freq is None or (run and freq <= run[-1][1]):
            runs.append(run)
            run = [] if freq is None else [(current, freq)]
        else:
            run.append((current, freq))
    runs.append(run)
    for run in runs:
        if len(run) >= 2 and run[0][1] <= fref <= run[-1][1]:
            return tuple(np.array(x) for x in zip(*run))
    return None


def oscillator_gain(history, least=0.01):
    """df/dI (Hz/A) at the last run of a trim, from the local power law
    between the two runs of its history that lie furthest apart in current.

    The power law makes the secant exact at either end for f ~ I ** n.
    Returns None when no two runs lie least (relative) apart.
    """
    if len(history) < 2:
        return None
    itune, freq = history[-1]
    if not (itune > 0 and freq > 0) or any(not (i > 0 and f > 0) for i, f in history):
        raise MeasureError(f"trim history holds a current or frequency that is not positive: {history}")
    other, other_freq = max(history[:-1], key=lambda run: abs(math.log(run[0] / itune)))
    if abs(math.log(other / itune)) < least:
        return None
    exponent = math.log(freq / other_freq) / math.log(itune / other)
    return exponent * freq / itune
