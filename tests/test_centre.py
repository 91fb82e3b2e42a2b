# ============================================================================
# test_centre.py   Slave centre from the inverse response
# ============================================================================
import numpy as np
import pytest

from meas.frequency import inverse_centre, response_centre
from meas.waveform import MeasureError

NOMINAL = 21.4e6
CENTRE = 19.97e6


def bandpass(freq, f0, q=10.0, sign=1.0):
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * f0
    return sign * (w0 / q) * s / (s * s + (w0 / q) * s + w0 * w0)


def sweep(per_decade, low=0.6 * NOMINAL, high=1.6 * NOMINAL):
    count = int(np.floor(per_decade * np.log10(high / low))) + 1
    return low * 10 ** (np.arange(count) / per_decade)


# ---------------------------------------------------------------- known answers
@pytest.mark.parametrize("per_decade, tolerance", [(1000, 1e-9), (100, 1e-7), (50, 3e-6)])
def test_centre_of_a_biquad_on_a_coarse_sweep(per_decade, tolerance):
    freq = sweep(per_decade)
    assert inverse_centre(freq, bandpass(freq, CENTRE)) == pytest.approx(CENTRE, rel=tolerance)


def test_linear_reading_of_the_response_misses_on_a_coarse_sweep():
    # at 100 points a decade a line through H itself reads the centre 0.05% high
    freq = sweep(100)
    assert abs(response_centre(freq, bandpass(freq, CENTRE)) / CENTRE - 1) > 2e-4


def test_centre_agrees_with_the_dense_linear_reading():
    dense = sweep(1000)
    coarse = sweep(100)
    reference = response_centre(dense, bandpass(dense, CENTRE))
    assert inverse_centre(coarse, bandpass(coarse, CENTRE)) == pytest.approx(reference, rel=2e-6)


def test_centre_ignores_a_flat_gain():
    freq = sweep(100)
    response = 0.8 * bandpass(freq, CENTRE)
    assert inverse_centre(freq, response) == pytest.approx(CENTRE, rel=2e-7)


def test_centre_at_the_edge_of_the_sweep():
    freq = sweep(100)
    edge = 0.5 * (freq[0] + freq[1])
    assert inverse_centre(freq, bandpass(freq, edge)) == pytest.approx(edge, rel=1e-5)


# ---------------------------------------------------------------- refusals
def test_centre_refuses_an_inverted_output():
    freq = sweep(100)
    with pytest.raises(MeasureError, match="centre crossings"):
        inverse_centre(freq, bandpass(freq, CENTRE, sign=-1.0))


def test_centre_refuses_a_centre_outside_the_sweep():
    freq = sweep(100)
    with pytest.raises(MeasureError, match="centre crossings"):
        inverse_centre(freq, bandpass(freq, 2.0 * NOMINAL))


def test_centre_refuses_two_centres():
    freq = sweep(100)
    response = bandpass(freq, 16e6) + bandpass(freq, 27e6)
    with pytest.raises(MeasureError, match="centre crossings"):
        inverse_centre(freq, response)


@pytest.mark.parametrize("freq, response", [
    ([], []),
    ([1e7, 2e7, 3e7], [1, 1j, -1]),
    ([1e7, 2e7, 3e7, 4e7], [1, 1j, -1]),
    ([1e7, 3e7, 2e7, 4e7], [-1j, -1j, 1j, 1j]),
    ([1e7, 2e7, 3e7, 4e7], [-1j, 0, 1j, 1j]),
    ([1e7, 2e7, 3e7, 4e7], [-1j, np.nan, 1j, 1j]),
])
def test_centre_refuses_a_missing_or_garbled_record(freq, response):
    with pytest.raises(MeasureError):
        inverse_centre(freq, response)
