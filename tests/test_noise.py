# ============================================================================
# test_noise.py   Band edges, band noise and dynamic range
# ============================================================================
import numpy as np
import pytest

from meas.noise import TONE_RMS, band_noise, density_at, dynamic_range_db, passband
from meas.waveform import MeasureError

CENTRE = 21.4e6
Q = 10.0
WIDTH = CENTRE / (2 * Q)        # half width of the Lorentzian at half power
LEVEL = 200e-9                  # density at the centre, V/rtHz


def sweep(per_decade=500, low=0.8 * CENTRE, high=1.25 * CENTRE):
    count = int(np.floor(per_decade * np.log10(high / low))) + 1
    return low * 10 ** (np.arange(count) / per_decade)


def lorentzian(freq):
    """Amplitude whose square is a Lorentzian of half width WIDTH, with its
    integral over the 3 dB band known: pi WIDTH / 2."""
    return 1 / np.sqrt(1 + ((freq - CENTRE) / WIDTH) ** 2)


def biquad(freq, f0=CENTRE, q=Q, gain=1.0):
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * f0
    return gain * (w0 / q) * s / (s * s + (w0 / q) * s + w0 * w0)


# ---------------------------------------------------------------- known answers
def test_band_noise_of_a_lorentzian():
    freq = sweep()
    density = LEVEL * lorentzian(freq)
    expected = LEVEL * np.sqrt(np.pi * WIDTH / 2)
    assert band_noise(freq, density, CENTRE - WIDTH, CENTRE + WIDTH) == pytest.approx(expected, rel=2e-3)


def test_band_noise_is_not_the_whole_sweep():
    # the 3 dB band holds half of the Lorentzian's power; the sweep holds far more
    freq = sweep()
    density = LEVEL * lorentzian(freq)
    band = band_noise(freq, density, CENTRE - WIDTH, CENTRE + WIDTH)
    whole = band_noise(freq, density, freq[0], freq[-1])
    assert whole / band > 1.3


def test_edges_of_a_biquad():
    freq = sweep()
    gain, low, high = passband(freq, biquad(freq, gain=0.9))
    root = np.sqrt(1 + 1 / (4 * Q * Q))
    assert gain == pytest.approx(0.9, rel=1e-4)
    assert low == pytest.approx(CENTRE * (root - 1 / (2 * Q)), rel=1e-4)
    assert high == pytest.approx(CENTRE * (root + 1 / (2 * Q)), rel=1e-4)


def test_edges_sit_at_half_power_not_half_amplitude():
    freq = sweep()
    _, low, high = passband(freq, lorentzian(freq))
    assert low == pytest.approx(CENTRE - WIDTH, rel=1e-4)
    assert high == pytest.approx(CENTRE + WIDTH, rel=1e-4)


def test_band_noise_through_the_found_edges():
    freq = sweep()
    response = lorentzian(freq)
    _, low, high = passband(freq, response)
    expected = 3 * LEVEL * np.sqrt(np.pi * WIDTH / 2)
    assert band_noise(freq, 3 * LEVEL * response, low, high) == pytest.approx(expected, rel=2e-3)


def test_density_at_the_centre_and_off_grid():
    freq = sweep()
    density = LEVEL * lorentzian(freq)
    assert density_at(freq, density, CENTRE) == pytest.approx(LEVEL, rel=1e-4)
    assert density_at(freq, density, CENTRE + WIDTH) == pytest.approx(LEVEL / np.sqrt(2), rel=1e-3)


def test_dynamic_range_of_a_known_noise():
    # 235 uVrms in the band against one 7.07 mVrms tone
    assert TONE_RMS == pytest.approx(7.0711e-3, rel=1e-4)
    assert dynamic_range_db(235e-6) == pytest.approx(29.568, abs=0.005)
    assert dynamic_range_db(2 * 235e-6) == pytest.approx(29.568 - 6.021, abs=0.005)


# ---------------------------------------------------------------- refusals
def test_edge_outside_the_sweep_is_refused():
    freq = sweep(low=0.97 * CENTRE)
    with pytest.raises(MeasureError, match="3 dB edge"):
        passband(freq, lorentzian(freq))


def test_band_outside_the_sweep_is_refused():
    freq = sweep()
    with pytest.raises(MeasureError, match="outside the sweep"):
        band_noise(freq, LEVEL * lorentzian(freq), 0.5 * CENTRE, CENTRE)
    with pytest.raises(MeasureError, match="outside the sweep"):
        band_noise(freq, LEVEL * lorentzian(freq), CENTRE + WIDTH, CENTRE - WIDTH)


@pytest.mark.parametrize("garble", ["nan", "short", "empty", "falling", "negative"])
def test_garbled_records_are_refused(garble):
    freq = sweep()
    density = LEVEL * lorentzian(freq)
    if garble == "nan":
        density[40] = np.nan
    elif garble == "short":
        density = density[:-1]
    elif garble == "empty":
        freq, density = freq[:0], density[:0]
    elif garble == "falling":
        freq = freq[::-1]
    elif garble == "negative":
        density[40] = -density[40]
    with pytest.raises(MeasureError):
        band_noise(freq, density, CENTRE - WIDTH, CENTRE + WIDTH)
    if garble != "negative":
        with pytest.raises(MeasureError):
            passband(freq, density)


def test_zero_response_is_refused():
    freq = sweep()
    with pytest.raises(MeasureError, match="zero"):
        passband(freq, np.zeros(freq.size))


@pytest.mark.parametrize("noise_rms", [0.0, -1e-4, np.nan, np.inf])
def test_dynamic_range_refuses_a_noise_that_is_not_positive(noise_rms):
    with pytest.raises(MeasureError):
        dynamic_range_db(noise_rms)
