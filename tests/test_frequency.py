# ============================================================================
# test_frequency.py   Known-answer tests of counted frequency and trim
# ============================================================================
import numpy as np
import pytest

from meas.frequency import counted_frequency, offset_pct, response_centre
from meas.trim import guide_current, guide_model, oscillator_gain, rising_span, trim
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


def slave(i_lock, fref=NOMINAL):
    # exponent falls from about 0.5 at 4 uA to 0.35 at 32 uA, as in the core
    return lambda itune: fref * (itune / i_lock) ** (0.43 - 0.07 * np.log(itune / i_lock))


def sampled(curve, currents=4e-6 * 2 ** (np.arange(5) * 0.75)):
    return rising_span(currents, [curve(i) for i in currents], NOMINAL)


@pytest.mark.parametrize("i_lock", [5.7e-6, 11.3e-6, 22e-6])
@pytest.mark.parametrize("ratio", [0.99, 1.012])
def test_guide_brings_the_trim_to_two_runs(i_lock, ratio):
    shape = slave(i_lock)
    exact = i_lock * ratio ** -2.3
    itune, history = trim(lambda i: ratio * shape(i), NOMINAL, 10e-6, guide=sampled(shape))
    assert len(history) <= 2
    assert abs(ratio * shape(itune) / NOMINAL - 1) < 2e-4
    assert itune == pytest.approx(exact, rel=0.01)


def test_guide_follows_a_bending_power_law():
    shape = slave(11e-6)
    guide = sampled(shape)
    for itune in (5e-6, 9e-6, 11.3e-6, 20e-6):
        freq, exponent = guide_model(guide, itune)
        assert freq == pytest.approx(shape(itune), rel=3e-4)
        exact = 0.43 - 0.14 * np.log(itune / 11e-6)
        assert exponent == pytest.approx(exact, abs=0.01)
    assert guide_current(guide, NOMINAL) == pytest.approx(11e-6, rel=1e-3)
    assert guide_current(guide, 40e6) is None
    assert guide_model(guide, 2e-6) is None


def test_guide_reads_a_plain_power_law_from_two_points():
    guide = (np.array([1e-6, 4e-6]), np.array([1e6, 2e6]))
    assert guide_model(guide, 2.25e-6) == pytest.approx((1.5e6, 0.5), rel=1e-9)
    assert guide_current(guide, 1.5e6) == pytest.approx(2.25e-6, rel=1e-9)


def test_guide_refuses_a_falling_curve():
    with pytest.raises(MeasureError, match="rising"):
        guide_model((np.array([1e-6, 4e-6]), np.array([2e6, 1e6])), 2e-6)


def test_rising_span_skips_dead_and_falling_points():
    currents = [4e-6, 6e-6, 9e-6, 13e-6, 19e-6, 28e-6]
    freqs = [15e6, None, 19e6, 23e6, 21e6, 26e6]
    span = rising_span(currents, freqs, NOMINAL)
    assert list(span[0]) == [9e-6, 13e-6]
    assert rising_span(currents, freqs, 17e6) is None
    assert rising_span(currents, [None] * 6, NOMINAL) is None
    with pytest.raises(MeasureError):
        rising_span(currents, freqs[:-1], NOMINAL)


def test_trim_without_a_bracketing_guide_keeps_its_start():
    seen = []

    def measure(itune):
        seen.append(itune)
        return master(11e-6)(itune)
    far = (np.array([30e-6, 40e-6]), np.array([30e6, 35e6]))
    trim(measure, NOMINAL, 10e-6, guide=far)
    assert seen[0] == 10e-6


def test_oscillator_gain_follows_the_power_law_from_either_side():
    law = lambda itune: 21.4e6 * (itune / 12e-6) ** 0.4
    exact = 0.4 * 21.4e6 / 12e-6
    below = [(11.7e-6, law(11.7e-6)), (12e-6, law(12e-6))]
    above = [(12.4e-6, law(12.4e-6)), (12e-6, law(12e-6))]
    assert oscillator_gain(below) == pytest.approx(exact, rel=1e-9)
    assert oscillator_gain(above) == pytest.approx(exact, rel=1e-9)
    # a gain twice as steep, or a falling master, is read as such
    steep = [(11.7e-6, 21.4e6 * (11.7 / 12) ** 0.8), (12e-6, 21.4e6)]
    assert oscillator_gain(steep) == pytest.approx(2 * exact, rel=1e-9)
    falling = [(11.7e-6, law(12e-6)), (12e-6, law(11.7e-6))]
    assert oscillator_gain(falling) == pytest.approx(-0.4 * law(11.7e-6) / 12e-6, rel=1e-9)


def test_oscillator_gain_takes_the_furthest_run_and_refuses_close_or_bad_ones():
    law = lambda itune: 21.4e6 * (itune / 12e-6) ** 0.4
    history = [(10e-6, law(10e-6) * 1.01), (12.05e-6, law(12.05e-6)), (12e-6, law(12e-6))]
    # the 10 uA run is furthest, so its 1% error shows in the gain
    assert oscillator_gain(history) != pytest.approx(0.4 * 21.4e6 / 12e-6, rel=1e-3)
    assert oscillator_gain(history[1:]) is None
    assert oscillator_gain(history[-1:]) is None
    with pytest.raises(MeasureError):
        oscillator_gain([(0.0, 1e6), (12e-6, 21.4e6)])
    with pytest.raises(MeasureError):
        oscillator_gain([(11e-6, -1e6), (12e-6, 21.4e6)])
