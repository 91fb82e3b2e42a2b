# ============================================================================
# trim.py   Tuning current at which the master runs at the reference
# ============================================================================
import math

from .waveform import MeasureError

RUNS = 6
TOLERANCE = 1e-3
EXPONENT = 0.4          # master frequency grows about as itune ** 0.4


def trim(measure, fref, start, runs=RUNS, tolerance=TOLERANCE):
    """Search the tuning current at which measure(itune) returns fref.

    measure returns the master's counted frequency in Hz. Each step follows
    the local power law of the last two runs, so the search needs no span.
    Returns the current and the (itune, frequency) history.
    """
    itune, history = start, []
    for _ in range(runs):
        freq = measure(itune)
        if not freq > 0:
            raise MeasureError(f"master frequency {freq} at {itune * 1e6:.3f} uA")
        history.append((itune, freq))
        if abs(freq / fref - 1) < tolerance:
            return itune, history
        slope = EXPONENT
        if len(history) >= 2:
            (i0, f0), (i1, f1) = history[-2], history[-1]
            if i1 != i0 and f1 != f0:
                slope = math.log(f1 / f0) / math.log(i1 / i0)
            if not 0.05 < slope < 2:
                slope = EXPONENT
        itune *= (fref / freq) ** (1 / slope)
    steps = ", ".join(f"{i * 1e6:.3f} uA: {f / 1e6:.4f} MHz" for i, f in history)
    raise MeasureError(f"trim search missed {fref / 1e6:.3f} MHz after {runs} runs ({steps})")
