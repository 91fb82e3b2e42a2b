# ============================================================================
# test_frequency.py   Known-answer tests of counted frequency and trim
# ============================================================================
import numpy as np
import pytest

from meas.frequency import counted_frequency, offset_pct, response_centre
from meas.trim import trim
from meas.waveform import MeasureError

NOMINAL = 21.4e6


def tone(freq, length=3e-6, amplitude=40e-3, points=40):
    t = np.linspace(0, length, int(length * freq * points) + 1)
    return t, amplitude * np.sin(2 * np.pi * freq * t + 0.7)


# ---------------------------------------------------------------- counting
@pytest.mark.parametrize("ratio", [0.7, 0.5, 1.0, 1.3, 2.0])
def test_counted_frequency_needs_no_nominal(ratio):
    # a master 30% slow read 1.5% fast when a period count was rounded to nominal
    freq = NOMINAL * ratio
    t, v = tone(freq)
    counted, amplitude = counted_frequency(t, v, 1e-6, 3e-6)
    assert counted == pytest.approx(freq, rel=1e-4)
    assert amplitude == pytest.approx(40e-3, rel=1e-2)


def test_counted_frequency_refuses_too_few_cycles():
    t, v = tone(2e6)
    with pytest.raises(MeasureError, match="whole cycles"):
        counted_frequency(t, v, 2e-6, 3e-6)


def test_counted_frequency_refuses_a_dead_master():
    t = np.linspace(0, 3e-6, 3000)
    with pytest.raises(MeasureError):
        counted_frequency(t, 1e-9 * np.ones_like(t), 1e-6, 3e-6)


@pytest.mark.parametrize("t, v", [([], []), ([0.0, 1e-6], [0.0])])
def test_counted_frequency_refuses_missing_records(t, v):
    with pytest.raises(MeasureError):
        counted_frequency(t, v, 0, 1e-6)


def test_counted_frequency_refuses_a_window_past_the_record():
    t, v = tone(NOMINAL)
    with pytest.raises(MeasureError, match="outside"):
        counted_frequency(t, v, 1e-6, 4e-6)


# ---------------------------------------------------------------- centre
def bandpass(freq, f0, q=10.0, sign=1.0):
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * f0
    return sign * (w0 / q) * s / (s * s + (w0 / q) * s + w0 * w0)


def test_response_centre_of_a_biquad():
    freq = np.linspace(17e6, 27e6, 801)
    assert response_centre(freq, bandpass(freq, 20.08e6)) == pytest.approx(20.08e6, rel=1e-5)


def test_response_centre_refuses_an_inverted_output():
    freq = np.linspace(17e6, 27e6, 801)
    with pytest.raises(MeasureError):
        response_centre(freq, bandpass(freq, 20.08e6, sign=-1.0))


def test_response_centre_refuses_a_centre_outside_the_sweep():
    freq = np.linspace(17e6, 27e6, 801)
    with pytest.raises(MeasureError):
        response_centre(freq, bandpass(freq, 30e6))


def test_offset_is_signed_against_the_slave():
    assert offset_pct(19.82e6, 20.08e6) == pytest.approx(-1.2948, abs=1e-4)
    assert offset_pct(20.08e6, 19.82e6) == pytest.approx(1.3118, abs=1e-4)


@pytest.mark.parametrize("master, slave", [(0.0, 20e6), (20e6, 0.0), (float("nan"), 20e6)])
def test_offset_refuses_a_missing_frequency(master, slave):
    with pytest.raises(MeasureError):
        offset_pct(master, slave)


# ---------------------------------------------------------------- trim
def master(i_lock, fref=NOMINAL, exponent=0.4):
    return lambda itune: fref * (itune / i_lock) ** exponent


@pytest.mark.parametrize("i_lock", [22e-6, 5e-6, 10.5e-6])
def test_trim_finds_a_current_far_from_its_start(i_lock):
    # at ss_hot a 10 uA master ran at 15.2 MHz and needed about 22 uA
    itune, history = trim(master(i_lock), NOMINAL, 10e-6)
    assert itune == pytest.approx(i_lock, rel=3e-3)
    assert len(history) <= 4


def test_trim_follows_a_steeper_master():
    itune, _ = trim(master(14e-6, exponent=0.8), NOMINAL, 10e-6)
    assert itune == pytest.approx(14e-6, rel=2e-3)


def test_trim_refuses_a_master_that_never_reaches_the_reference():
    with pytest.raises(MeasureError, match="missed"):
        trim(lambda itune: 15e6, NOMINAL, 10e-6)


def test_trim_passes_on_a_failed_run():
    def dead(itune):
        raise MeasureError("no oscillation")
    with pytest.raises(MeasureError, match="no oscillation"):
        trim(dead, NOMINAL, 10e-6)
