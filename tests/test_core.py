# ============================================================================
# test_core.py   Known-answer tests of the slave two-port and response
# ============================================================================
import numpy as np
import pytest

from meas.core import admittances, at_frequency, damping, response, worst
from meas.waveform import MeasureError

F0 = 21.4e6
C = 1.2e-12
G = 2 * np.pi * F0 * C
FREQ = np.geomspace(0.3 * F0, 3 * F0, 2001)


def slave(freq, gq, loss1, loss2, tau2=0.0, tau3=0.0, c1=C, c2=C):
    """Two-port of a biquad with one-pole transconductors (lag about w tau)."""
    s = 2j * np.pi * freq
    return {
        "y11": gq + loss1 + s * c1,
        "y12": G / (1 + s * tau3),
        "y21": -G / (1 + s * tau2),
        "y22": loss2 + s * c2,
    }


def voltages(y, drive=0.5):
    """What the bench reads: node voltages for drive pushed into node 1, then node 2."""
    det = y["y11"] * y["y22"] - y["y12"] * y["y21"]
    return (drive * y["y22"] / det, -drive * y["y21"] / det,
            -drive * y["y12"] / det, drive * y["y11"] / det)


def bandpass_output(freq, y, gm1):
    """Node 1 voltage per input volt, with Gm1 pushing gm1 into node 1."""
    det = y["y11"] * y["y22"] - y["y12"] * y["y21"]
    return gm1 * y["y22"] / det


# ---------------------------------------------------------------- two-port
def test_admittances_recover_the_two_port():
    y = slave(FREQ, 0.02 * G, 0.05 * G, 0.04 * G, tau2=1e-10, tau3=2e-10)
    found = admittances(FREQ, *voltages(y))
    for name in y:
        assert np.allclose(found[name], y[name], rtol=1e-9)


def test_admittances_count_the_half_drive():
    # 0.5 A through a floating 100 uS conductance is 5 kV, and a grounded
    # 1 pF on each side counts as 0.5 pF floating
    s = 2j * np.pi * FREQ
    u11 = np.full(FREQ.size, 5000.0 + 0j)
    u22 = 0.5 / (s * 0.5e-12)
    zero = np.zeros(FREQ.size, complex)
    found = admittances(FREQ, u11, zero, zero, u22)
    assert np.allclose(found["y11"], 100e-6, rtol=1e-12)
    assert np.allclose(found["y22"].imag / (2 * np.pi * FREQ), 0.5e-12, rtol=1e-12)


def test_damping_of_an_ideal_slave():
    y = slave(FREQ, 0.1 * G, 0.0, 0.0)
    free = slave(FREQ, 0.0, 0.0, 0.0)
    at = {name: at_frequency(FREQ, values, F0) for name, values in y.items()}
    figures = damping(at, at_frequency(FREQ, free["y11"], F0), F0)
    assert figures["g_us"] == pytest.approx(G * 1e6, rel=1e-6)
    assert figures["gq_pct"] == pytest.approx(10.0, rel=1e-6)
    assert figures["loss1_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["q_twoport"] == pytest.approx(10.0, rel=1e-3)
    assert figures["f0_twoport_mhz"] == pytest.approx(F0 / 1e6, rel=1e-3)


def test_damping_splits_loss_gq_and_lag():
    lag = np.radians(1.0)
    tau = np.tan(lag) / (2 * np.pi * F0)
    y = slave(FREQ, 0.015 * G, 0.06 * G, 0.05 * G, tau2=tau, tau3=tau)
    free = slave(FREQ, 0.0, 0.06 * G, 0.05 * G, tau2=tau, tau3=tau)
    at = {name: at_frequency(FREQ, values, F0) for name, values in y.items()}
    figures = damping(at, at_frequency(FREQ, free["y11"], F0), F0)
    assert figures["gq_pct"] == pytest.approx(1.5, rel=1e-3)
    assert figures["loss1_pct"] == pytest.approx(6.0, rel=1e-3)
    assert figures["loss2_pct"] == pytest.approx(5.0, rel=1e-3)
    assert figures["phase2_deg"] == pytest.approx(1.0, rel=1e-3)
    assert figures["phase3_deg"] == pytest.approx(1.0, rel=1e-3)
    # 11% of loss less 2 x 1 deg of lag (3.49%)
    assert figures["damping_pct"] == pytest.approx(11.0 - 100 * np.sin(2 * lag), abs=0.05)
    assert figures["gq_eff_pct"] == pytest.approx(figures["damping_pct"] + 1.5, abs=0.01)


def test_a_lead_lowers_q_and_a_lag_raises_it():
    tau = np.tan(np.radians(1.0)) / (2 * np.pi * F0)
    figures = {}
    for sign in (+1, -1):
        y = slave(FREQ, 0.1 * G, 0.0, 0.0, tau2=sign * tau, tau3=sign * tau)
        at = {name: at_frequency(FREQ, values, F0) for name, values in y.items()}
        figures[sign] = damping(at, at["y11"] - 0.1 * G, F0)
    assert figures[+1]["phase2_deg"] > 0 > figures[-1]["phase2_deg"]
    assert figures[+1]["q_twoport"] > 10 > figures[-1]["q_twoport"]


def test_twoport_agrees_with_the_response():
    tau = np.tan(np.radians(0.8)) / (2 * np.pi * F0)
    y = slave(FREQ, 0.015 * G, 0.07 * G, 0.05 * G, tau2=tau, tau3=1.5 * tau, c1=1.3e-12, c2=1.15e-12)
    free = slave(FREQ, 0.0, 0.07 * G, 0.05 * G, tau2=tau, tau3=1.5 * tau, c1=1.3e-12, c2=1.15e-12)
    h = bandpass_output(FREQ, y, 0.1 * G)
    measured = response(FREQ, h)
    f0 = measured["f0_mhz"] * 1e6
    at = {name: at_frequency(FREQ, values, f0) for name, values in y.items()}
    figures = damping(at, at_frequency(FREQ, free["y11"], f0), f0)
    assert figures["q_twoport"] == pytest.approx(measured["q"], rel=0.01)
    assert figures["f0_twoport_mhz"] == pytest.approx(measured["f0_mhz"], rel=0.005)


def test_damping_refuses_a_dead_loop():
    y = slave(FREQ, 0.1 * G, 0.0, 0.0)
    at = {name: at_frequency(FREQ, values, F0) for name, values in y.items()}
    at["y21"] = 0j
    with pytest.raises(MeasureError, match="loop gain"):
        damping(at, at["y11"], F0)


@pytest.mark.parametrize("records", [
    (FREQ, np.ones(FREQ.size), np.ones(FREQ.size), np.ones(FREQ.size)),
    (FREQ[:3], np.ones(3), np.ones(3), np.ones(3), np.ones(3)),
    (FREQ, *[np.full(FREQ.size, np.nan)] * 4),
])
def test_admittances_refuse_garbled_records(records):
    with pytest.raises((MeasureError, TypeError)):
        admittances(*records)


# ---------------------------------------------------------------- response
def ideal_bandpass(freq, f0, q, gain):
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * f0
    return gain * (w0 / q) * s / (s * s + (w0 / q) * s + w0 * w0)


@pytest.mark.parametrize("f0, q, gain", [(F0, 10.0, 1.0), (0.6 * F0, 7.8, 0.8), (1.5 * F0, 12.2, 1.25)])
def test_response_of_a_known_bandpass(f0, q, gain):
    figures = response(FREQ, ideal_bandpass(FREQ, f0, q, gain))
    assert figures["f0_mhz"] == pytest.approx(f0 / 1e6, rel=1e-4)
    assert figures["q"] == pytest.approx(q, rel=2e-3)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(gain), abs=0.01)


def test_response_refuses_an_inverted_output():
    with pytest.raises(MeasureError):
        response(FREQ, -ideal_bandpass(FREQ, F0, 10.0, 1.0))


def test_response_refuses_a_peak_past_the_sweep():
    with pytest.raises(MeasureError):
        response(FREQ, ideal_bandpass(FREQ, 4 * F0, 10.0, 1.0))


def test_response_refuses_a_missing_record():
    with pytest.raises(MeasureError):
        response(FREQ, ideal_bandpass(FREQ[:-1], F0, 10.0, 1.0))


# ---------------------------------------------------------------- worst case
def test_worst_in_both_orders():
    assert worst([0.4, 1.2], largest=True) == 1.2
    assert worst([1.2, 0.4], largest=True) == 1.2
    assert worst([91.0, 127.0], largest=False) == 91.0
    assert worst([127.0, 91.0], largest=False) == 91.0


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [1.0, None]])
def test_worst_refuses_missing_values(values):
    with pytest.raises((MeasureError, TypeError)):
        worst(values, largest=True)
