# ============================================================================
# test_meas.py   Known-answer tests of the measurement scripts
# ============================================================================
import numpy as np
import pytest

from meas.loop import phase_margin, pll_loop_gain, series_rc_shunt_c
from meas.lock import amplitude_after, lock_time
from meas.overshoot import margin_from_damping, step_margin
from meas.ringdown import fit_ringdown
from meas.twotone import im3_dbc
from meas.spice import children_cpu_seconds, cpu_seconds, project_text, refuse_unknowns
from meas.waveform import MeasureError, crossings, read_wrdata, window_mean


def ring(f0, q, length=2e-6, points=64, offset=0.0, phase=0.3):
    w0 = 2 * np.pi * f0
    alpha = w0 / (2 * q)
    wd = np.sqrt(w0 ** 2 - alpha ** 2)
    t = np.arange(0, length, 1 / (f0 * points))
    return t, 2e-3 * np.exp(-alpha * t) * np.sin(wd * t + phase) + offset


# ---------------------------------------------------------------- waveform
def test_crossings_tell_rising_from_falling():
    t = np.linspace(0, 4, 401)
    v = np.sin(2 * np.pi * t / 4)          # rises through 0 at 0 and 4, falls at 2
    assert crossings(t, v, 0.5, "rise") == pytest.approx([1 / 3], abs=1e-3)
    assert crossings(t, v, 0.5, "fall") == pytest.approx([2 - 1 / 3], abs=1e-3)


def test_wrdata_reads_named_columns(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(a) v(b)\n0 1 2\n1 3 4\n")
    data = read_wrdata(path, ["time", "v(b)"])
    assert list(data["v(b)"]) == [2, 4]


@pytest.mark.parametrize("text", ["time v(a)\n0 1\n1 x\n", "time v(a)\n", "time v(a) v(b)\n0 1\n"])
def test_wrdata_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path, ["time", "v(a)"])


# an excerpt of ngspice 45's wrdata after ac, RC low-pass at its corner (1.0009 MHz)
NGSPICE_AC = """ frequency       h               h               v(b)            v(b)           
 1.00000000e+05  9.90118088e-01 -9.89154172e-02  9.90118088e-01 -9.89154172e-02 
 1.00000000e+06  5.00487005e-01 -4.99999763e-01  5.00487005e-01 -4.99999763e-01 
"""


def test_wrdata_pairs_complex_columns(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(NGSPICE_AC)
    data = read_wrdata(path, ["frequency", "h"])
    assert list(data["frequency"]) == [1e5, 1e6]
    assert data["h"][1] == pytest.approx(0.500487005 - 0.499999763j, abs=1e-9)
    assert np.angle(data["h"][0]) == pytest.approx(-np.arctan(0.1 / 1.0009), abs=1e-4)

    path.write_text("frequency h h x\n1 2 -3 4\n2 5 6 7\n")
    data = read_wrdata(path, ["frequency", "h", "x"])
    assert list(data["h"]) == [2 - 3j, 5 + 6j]
    assert list(data["x"]) == [4, 7]


@pytest.mark.parametrize("text", ["frequency h x h\n1 2 3 4\n",
                                  "frequency h h h\n1 2 3 4\n",
                                  "frequency h h\n1 2\n",
                                  "f f h\n1 0 2\n2 0 3\n"])
def test_wrdata_refuses_garbled_complex_files(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path, ["frequency" if text.startswith("frequency") else "f", "h"])


def test_wrdata_refuses_missing_file_and_vector(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "none.txt", ["time"])
    path = tmp_path / "w.txt"
    path.write_text("time v(a)\n0 1\n1 2\n")
    with pytest.raises(MeasureError, match="v\\(c\\)"):
        read_wrdata(path, ["time", "v(c)"])


def test_window_mean_weights_by_time_not_by_sample():
    # 0.1 mA base with a 1 mA pulse 1 ns wide every 10 ns; the pulses carry most samples
    edges = np.arange(0, 100e-9, 10e-9)
    high = np.concatenate([np.linspace(e + 1e-12, e + 1e-9, 50) for e in edges])
    low = np.concatenate([edges, edges + 1.001e-9, edges + 5e-9, [100e-9]])
    t = np.concatenate([high, low])
    i = np.concatenate([np.full(high.size, 1.1e-3), np.full(low.size, 0.1e-3)])
    order = np.argsort(t)
    t, i = t[order], i[order]
    assert window_mean(t, i, 0, 100e-9) == pytest.approx(0.2e-3, rel=0.02)
    assert np.mean(i) > 0.8e-3


def test_window_mean_refuses_a_window_outside_the_record():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        window_mean(t, t, 0.5e-6, 2e-6)
    with pytest.raises(MeasureError):
        window_mean(t, t, 0.6e-6, 0.5e-6)


def test_refuse_unknowns_reads_the_log(tmp_path):
    clean = tmp_path / "clean.log"
    clean.write_text("No. of Data Rows : 100\n")
    refuse_unknowns(clean)
    dirty = tmp_path / "dirty.log"
    dirty.write_text("tran\ntune_ctrl_cosim: unknown output x10 at 1.5\n")
    with pytest.raises(MeasureError, match="unknown"):
        refuse_unknowns(dirty)
    with pytest.raises(MeasureError):
        refuse_unknowns(tmp_path / "none.log")


def test_cpu_seconds_reads_one_line(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(" Reference value :  6.6e-05\ncpu_seconds = 612.50\n"
                   "Total analysis time (seconds) = 640.1\n")
    assert cpu_seconds(log) == 612.5
    log.write_text("Total analysis time (seconds) = 640.1\n")
    with pytest.raises(MeasureError, match="0 cpu_seconds"):
        cpu_seconds(log)
    log.write_text("cpu_seconds = 1.0\ncpu_seconds = 2.0\n")
    with pytest.raises(MeasureError, match="2 cpu_seconds"):
        cpu_seconds(log)
    log.write_text("cpu_seconds = 1.2.3\n")
    with pytest.raises(MeasureError):
        cpu_seconds(log)
    with pytest.raises(MeasureError):
        cpu_seconds(tmp_path / "none.log")


def test_children_cpu_seconds_counts_a_finished_child():
    import subprocess
    import sys
    before = children_cpu_seconds()
    subprocess.run([sys.executable, "-c", "sum(i * i for i in range(3_000_000))"], check=True)
    assert children_cpu_seconds() - before > 0.05


# ---------------------------------------------------------------- ring-down
@pytest.mark.parametrize("f0,q", [(21.4e6, 10.0), (10.7e6, 10.0), (21.4e6, 8.0), (10.7e6, 12.0)])
def test_ringdown_finds_frequency_and_q(f0, q):
    t, v = ring(f0, q, length=20 * q / f0, offset=0.4)
    f_fit, q_fit = fit_ringdown(t, v)
    assert f_fit == pytest.approx(f0, rel=1e-3)
    assert q_fit == pytest.approx(q, rel=0.02)


def test_ringdown_ignores_a_noisy_tail():
    # a tail of fast noise, as left by the difference of two runs, once the ring is gone
    t, v = ring(21.4e6, 10.0, length=40 * 10.0 / 21.4e6)
    rng = np.random.default_rng(7)
    v = v + 2e-6 * rng.standard_normal(t.size)
    f_fit, q_fit = fit_ringdown(t, v)
    assert f_fit == pytest.approx(21.4e6, rel=2e-3)
    assert q_fit == pytest.approx(10.0, rel=0.02)


def test_ringdown_refuses_short_or_growing_records():
    t, v = ring(21.4e6, 10.0, length=0.1e-6)
    with pytest.raises(MeasureError):
        fit_ringdown(t, v)
    t, v = ring(21.4e6, -10.0)
    with pytest.raises(MeasureError):
        fit_ringdown(t, v)


# ---------------------------------------------------------------- lock time
def lock_record(t_freq, t_current, fref=21.4e6, t_en=0.1e-6):
    """Master frequency and current that enter their bands at known times."""
    edges, t = [t_en], t_en
    while t < 10e-6:
        ratio = 1.02 if t < t_freq else 1.001
        t += 1 / (fref * ratio)
        edges.append(t)
    tc = np.linspace(0, 10e-6, 10001)
    current = np.where(tc < t_current, 12e-6, 10.05e-6)
    return np.array(edges), tc, current


@pytest.mark.parametrize("t_freq,t_current", [(3e-6, 5e-6), (5e-6, 3e-6)])
def test_lock_time_takes_the_later_condition(t_freq, t_current):
    edges, tc, current = lock_record(t_freq, t_current)
    t_lock, final = lock_time(edges, 21.4e6, tc, current, 0.1e-6, 9e-6, (8e-6, 9e-6))
    assert t_lock == pytest.approx(max(t_freq, t_current) - 0.1e-6, abs=0.06e-6)
    assert final == pytest.approx(10.05e-6)


def test_amplitude_after_reads_the_period_before_the_time():
    t = np.linspace(0, 3e-6, 30001)
    envelope = np.where(t < 1e-6, 5e-3, 40e-3)
    v = envelope * np.sin(2 * np.pi * 21.4e6 * t)
    assert amplitude_after(t, v, 2e-6, 1 / 21.4e6) == pytest.approx(40e-3, rel=0.01)
    assert amplitude_after(t, v, 0.9e-6, 1 / 21.4e6) == pytest.approx(5e-3, rel=0.01)
    with pytest.raises(MeasureError):
        amplitude_after(t, v, 3.5e-6, 1 / 21.4e6)
    with pytest.raises(MeasureError):
        amplitude_after(t[:3], v[:3], 1e-10, 1e-10)


def test_lock_time_refuses_an_unlocked_or_silent_master():
    edges, tc, current = lock_record(20e-6, 1e-6)
    with pytest.raises(MeasureError, match="off the reference"):
        lock_time(edges, 21.4e6, tc, current, 0.1e-6, 9e-6, (8e-6, 9e-6))
    with pytest.raises(MeasureError, match="edges"):
        lock_time(edges[:5], 21.4e6, tc, current, 0.1e-6, 9e-6, (8e-6, 9e-6))


# ---------------------------------------------------------------- two tones
@pytest.mark.parametrize("lo_db,hi_db", [(-50.0, -56.0), (-56.0, -50.0)])
def test_im3_takes_the_worse_product(lo_db, hi_db):
    f1, f2, length = 21.3e6, 21.5e6, 10e-6
    t = np.linspace(0, 12e-6, 240001)
    a = 10e-3
    v = a * np.sin(2 * np.pi * f1 * t) + a * np.sin(2 * np.pi * f2 * t + 1.0) \
        + a * 10 ** (lo_db / 20) * np.sin(2 * np.pi * (2 * f1 - f2) * t) \
        + a * 10 ** (hi_db / 20) * np.sin(2 * np.pi * (2 * f2 - f1) * t + 0.5)
    assert im3_dbc(t, v, f1, f2, 2e-6, length) == pytest.approx(-50.0, abs=0.2)


@pytest.mark.parametrize("f1,f2,length", [
    (21.3e6, 21.5e6, 10e-6),     # whole bins
    (21.3e6, 21.5e6, 5e-6),      # every frequency half-way between bins
    (10.6e6, 10.8e6, 5e-6),      # whole bins
])
def test_im3_reads_tones_on_and_between_bins(f1, f2, length):
    t = np.linspace(0, 3e-6 + length, 200001)
    a = 10e-3
    v = a * np.sin(2 * np.pi * f1 * t) + 0.7 * a * np.sin(2 * np.pi * f2 * t + 1.0) \
        + a * 10 ** (-47 / 20) * np.sin(2 * np.pi * (2 * f1 - f2) * t + 2.0) \
        + a * 10 ** (-60 / 20) * np.sin(2 * np.pi * (2 * f2 - f1) * t + 0.5) \
        + 0.01 * a * np.sin(2 * np.pi * (f1 + f2) * t)   # an even product 27 dB above the slave's
    # worse product against the weaker tone: -47 dB + 3.1 dB
    assert im3_dbc(t, v, f1, f2, 3e-6, length) == pytest.approx(-47 - 20 * np.log10(0.7), abs=0.1)


def test_im3_refuses_tones_off_the_grid():
    # 21.35 MHz lies between bins of a 10 us window and 21.5 MHz on one
    t = np.linspace(0, 12e-6, 120001)
    v = np.sin(2 * np.pi * 21.35e6 * t)
    with pytest.raises(MeasureError, match="grid"):
        im3_dbc(t, v, 21.35e6, 21.5e6, 1e-6, 10e-6)


def test_im3_refuses_a_short_record():
    t = np.linspace(0, 6e-6, 60001)
    v = np.sin(2 * np.pi * 21.3e6 * t)
    with pytest.raises(MeasureError):
        im3_dbc(t, v, 21.3e6, 21.5e6, 3e-6, 5e-6)


# ---------------------------------------------------------------- loops
def test_phase_margin_of_a_known_loop():
    # T = wc/s * 1/(1 + s/p) with p = wc: crossover just below wc, margin 51.8 deg
    f = np.logspace(3, 9, 2001)
    s = 2j * np.pi * f
    wc = 2 * np.pi * 1e6
    gain = wc / s / (1 + s / wc)
    f_c, pm = phase_margin(f, gain)
    x = np.sqrt((np.sqrt(5) - 1) / 2)
    assert f_c == pytest.approx(1e6 * x, rel=1e-3)
    assert pm == pytest.approx(90 - np.degrees(np.arctan(x)), abs=0.1)


def test_phase_margin_refuses_a_loop_without_gain():
    f = np.logspace(3, 9, 101)
    with pytest.raises(MeasureError):
        phase_margin(f, 0.5 / (1 + 1j * f / 1e6))


def test_pll_margin_matches_the_textbook_loop():
    # zero at wz, crossover where R dominates, no shunt C, no delay: PM = atan(wc/wz)
    f = np.logspace(3, 9, 4001)
    r, c1 = 25e3, 20e-12
    icp, kvco = 5e-6, 34e6
    z = series_rc_shunt_c(f, r, c1, 1e-18)
    gain = pll_loop_gain(f, icp, kvco, z, fref=1e15)
    f_c, pm = phase_margin(f, gain)
    wc = icp * r * kvco * 2 * np.pi / (2 * np.pi)
    wz = 1 / (r * c1)
    assert pm == pytest.approx(np.degrees(np.arctan(2 * np.pi * f_c / wz)), abs=0.3)
    assert 2 * np.pi * f_c == pytest.approx(np.sqrt(wc ** 2 / 2 + np.sqrt(wc ** 4 / 4 + wc ** 2 * wz ** 2)), rel=0.01)


def test_sampling_delay_costs_margin():
    f = np.logspace(3, 9, 4001)
    z = series_rc_shunt_c(f, 25e3, 20e-12, 1e-12)
    _, pm_slow = phase_margin(f, pll_loop_gain(f, 5e-6, 34e6, z, 21.4e6))
    _, pm_fast = phase_margin(f, pll_loop_gain(f, 5e-6, 34e6, z, 1e12))
    assert 3 < pm_fast - pm_slow < 8


# ---------------------------------------------------------------- overshoot
@pytest.mark.parametrize("zeta", [0.3, 0.6])
def test_step_margin_from_a_second_order_step(zeta):
    wn = 2 * np.pi * 1e6
    t = np.linspace(0, 20e-6, 20001)
    tau = t - 1e-6
    wd = wn * np.sqrt(1 - zeta ** 2)
    x = np.where(tau < 0, 0.0, 1 - np.exp(-zeta * wn * tau) * (np.cos(wd * tau) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(wd * tau)))
    pm, overshoot = step_margin(t, 2.0 + 0.5 * x, 1e-6, (18e-6, 20e-6))
    assert overshoot == pytest.approx(np.exp(-zeta * np.pi / np.sqrt(1 - zeta ** 2)), rel=0.01)
    assert pm == pytest.approx(margin_from_damping(zeta), abs=0.5)


def test_middlebrook_recovers_a_loaded_loop():
    # transconductor gm with output impedance Zo drives a load ZL whose voltage feeds it back
    from meas.loop import middlebrook
    f = np.logspace(3, 9, 61)
    s = 2j * np.pi * f
    gm, zo = 1e-3, 1 / (1 / 200e3 + s * 50e-15)
    zl = 1 / (1 / 20e3 + s * 300e-15)
    # voltage run: v_load = v_drive + 1
    v_drive = -(gm + 1 / zl) / (gm + 1 / zo + 1 / zl)
    v_load = v_drive + 1
    # current run: unit current into the joined node, v = 1 / (gm + 1/zo + 1/zl) there
    v = 1 / (gm + 1 / zo + 1 / zl)
    i_drive = v / zo + gm * v          # flows into the driver's output impedance and source
    loop = middlebrook(v_drive, v_load, i_drive)
    assert np.allclose(loop, gm / (1 / zo + 1 / zl), rtol=1e-9)
    assert not np.allclose(-v_drive / v_load, loop, rtol=0.05)


def test_rise_time_of_a_growing_oscillation():
    from meas.waveform import rise_time
    t = np.linspace(0, 4e-6, 40001)
    envelope = 40e-3 / (1 + np.exp(-(t - 1.5e-6) / 0.1e-6))    # logistic growth, 90% at 1.72 us
    t90, final = rise_time(t, envelope * np.sin(2 * np.pi * 21.4e6 * t), 0.9, (3e-6, 4e-6))
    assert final == pytest.approx(40e-3, rel=0.01)
    assert t90 == pytest.approx(1.5e-6 + 0.1e-6 * np.log(9), abs=0.03e-6)


def test_rise_time_refuses_a_dead_oscillator():
    from meas.waveform import rise_time
    t = np.linspace(0, 4e-6, 40001)
    with pytest.raises(MeasureError):
        rise_time(t, 1e-6 * np.exp(-t / 0.2e-6) * np.sin(2 * np.pi * 21.4e6 * t), 0.9, (3e-6, 4e-6))


def test_refined_peaks_read_a_coarse_sine_at_its_amplitude():
    from meas.waveform import half_cycle_peaks
    t = np.arange(0, 2e-6, 3.3e-9) + 0.7e-9                # 14 points a cycle
    v = 40e-3 * np.sin(2 * np.pi * 21.4e6 * t + 0.3)
    _, _, raw = half_cycle_peaks(t, v)
    _, peak_t, refined = half_cycle_peaks(t, v, refine=True)
    assert raw.min() < 0.99 * 40e-3
    assert refined == pytest.approx(np.full(refined.size, 40e-3), rel=2e-3)
    assert np.all(np.diff(peak_t) == pytest.approx(0.5 / 21.4e6, rel=0.02))


def test_parabola_top_of_a_known_parabola():
    from meas.waveform import parabola_top
    t = np.array([0.0, 1.0, 3.0])
    assert parabola_top(t, 5 - (t - 1.2) ** 2) == pytest.approx((1.2, 5.0))
    assert parabola_top(t, 5 - (t - 0.6) ** 2) == pytest.approx((0.6, 5.0))
    assert parabola_top(t, np.array([1.0, 2.0, 4.0])) == (1.0, 2.0)


def test_project_text_reads_includes_and_resolves_root(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "inner.spice").write_text('.model m d_cosim sim_args=["$ROOT/build/x.vvp"]\n')
    (tmp_path / "top.spice").write_text(".include $PDK_ROOT/kit.spice\n.include benches/inner.spice\nr1 a 0 1k\n")
    text = project_text("top.spice", str(tmp_path))
    assert f'sim_args=["{tmp_path}/build/x.vvp"]' in text
    assert ".include $PDK_ROOT/kit.spice" in text
    assert "benches/inner.spice" not in text and "r1 a 0 1k" in text
    (tmp_path / "broken.spice").write_text(".include benches/none.spice\n")
    with pytest.raises(MeasureError):
        project_text("broken.spice", str(tmp_path))
