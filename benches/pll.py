# ============================================================================
# pll.py   Tuning-loop phase margin from simulated Icp, Kvco and filter impedance
# ============================================================================
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
sys.path.insert(0, os.getcwd())
import tuning                                        # noqa: E402
from meas import spice                               # noqa: E402
from meas.loop import phase_margin, pll_loop_gain    # noqa: E402
from meas.trim import oscillator_gain                # noqa: E402
from meas.waveform import MeasureError, read_wrdata  # noqa: E402

STEP = 0.03             # relative tuning-current step for the oscillator gain


def converter_deck(env, itune, v_control, pump, analysis, output):
    """V-to-I with the core as its load, and the pump held at v_control."""
    vdd = env["vdd"]
    up, down = pump
    stimuli = tuning.stimuli(env, itune, kick=False).splitlines()
    stimuli = [line for line in stimuli if not line.startswith(("iitune", "ritune"))]
    return "\n".join([
        "pll: V-to-I and charge pump at the lock point",
        tuning.header(env),
        *stimuli,
        "vmeas itx itune 0",
        "xcgm vdd 0 en icgm icga cgm_bias",
        "xv2i vdd 0 en vctl icgm itx icp flo fhi v2i",
        "xcp vdd 0 up upb dn dnb icp rng rngb vctl chargepump",
        f"vvctl vctl 0 {v_control:.5f}",
        f"vup up 0 {up * vdd}", f"vupb upb 0 {(1 - up) * vdd}",
        f"vdn dn 0 {down * vdd}", f"vdnb dnb 0 {(1 - down) * vdd}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        analysis,
        output,
        ".endc",
        ".end",
    ])


def converter_and_pump(env, itune):
    """Control voltage at itune, V-to-I slope there, and the pump's up and down currents."""
    sweep = converter_deck(env, itune, 0.5, (0, 0), "dc vvctl 0.25 0.9 2m",
                           "let itune = i(vmeas)\nlet vctl = v(vctl)\nwrdata converter.txt vctl itune")
    spice.run(env["dir"], "converter", sweep)
    data = read_wrdata(os.path.join(env["dir"], "converter.txt"), ["vctl", "itune"])
    vctl, current = data["vctl"], data["itune"]
    if not (current.min() < itune < current.max()):
        raise MeasureError(f"V-to-I span {current.min() * 1e6:.2f}..{current.max() * 1e6:.2f} uA "
                           f"misses the lock current {itune * 1e6:.2f} uA")
    order = np.argsort(current)
    v_lock = float(np.interp(itune, current[order], vctl[order]))
    didv = float(np.interp(v_lock, vctl, np.gradient(current, vctl)))

    pump = {}
    for name, levels in (("up", (1, 0)), ("dn", (0, 1))):
        deck = converter_deck(env, itune, v_lock, levels, "op", 'echo "pump_a = $&vvctl#branch"')
        pump[name] = abs(spice.run(env["dir"], f"pump_{name}", deck)["pump_a"])
    return v_lock, didv, pump


def filter_impedance(env, v_lock, freq):
    """Loop-filter impedance at vctl, precharge off."""
    vdd = env["vdd"]
    deck = "\n".join([
        "pll: loop-filter impedance",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f"vsup vdd 0 {vdd}",
        f"vrng rng 0 {env['range'] * vdd}",
        f"vrngb rngb 0 {(1 - env['range']) * vdd}",
        "vpre pre 0 0",
        f"vvpre vpre 0 {v_lock:.5f}",
        "xlf vdd 0 vctl rng rngb pre vpre loop_filter",
        f"rbias vctl vb 1g",
        f"vb vb 0 {v_lock:.5f}",
        "iac 0 vctl dc 0 ac 1",
        ".control",
        f"ac dec 40 {freq[0]:.4e} {freq[-1]:.4e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "let zr = real(v(vctl))",
        "let zi = imag(v(vctl))",
        "wrdata filter.txt zr zi",
        ".endc",
        ".end",
    ])
    spice.run(env["dir"], "filter", deck)
    data = read_wrdata(os.path.join(env["dir"], "filter.txt"), ["frequency", "zr", "zi"])
    return data["frequency"], data["zr"] + 1j * data["zi"]


def main():
    env = spice.environment()
    fref = 10.7e6 * (1 + env["range"])
    itune, fmaster, amplitude, history = tuning.trim_master(env, fref)

    # converter first, so a lock current outside its span stops the bench before any kvco run
    v_lock, didv, pump = converter_and_pump(env, itune)

    # oscillator gain from the trim's own runs, or from one more run when they lie too close
    dfdi = oscillator_gain(history)
    if dfdi is None:
        f_high, _ = tuning.master_frequency(env, itune * (1 + STEP), "kvco_high")
        dfdi = oscillator_gain([(itune * (1 + STEP), f_high), history[-1]])
    kvco = dfdi * didv
    icp = (pump["up"] + pump["dn"]) / 2

    freq, impedance = filter_impedance(env, v_lock, (1e3, 1e9))
    f_c, margin = phase_margin(freq, pll_loop_gain(freq, icp, kvco, impedance, fref))
    print(f"itune_ua = {itune * 1e6:.4f}")
    print(f"fmaster_mhz = {fmaster / 1e6:.5f}")
    print(f"master_amp_v = {amplitude:.5f}")
    print(f"vctl_lock = {v_lock:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.4f}")
    print(f"icp_ua = {icp * 1e6:.4f}")
    print(f"pump_mismatch_pct = {(pump['up'] - pump['dn']) / icp * 100:.3f}")
    print(f"crossover_khz = {f_c / 1e3:.3f}")
    print(f"pm_deg = {margin:.3f}")


if __name__ == "__main__":
    spice.bench_main("pll", main)
