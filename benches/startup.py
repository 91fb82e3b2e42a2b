# ============================================================================
# startup.py   Bias settling after enable, master start-up from a seed
# ============================================================================
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from meas import spice                                           # noqa: E402
from meas.frequency import counted_frequency                     # noqa: E402
from meas.lock import settle_time                                # noqa: E402
from meas.waveform import MeasureError, read_wrdata, rise_time, window_mean  # noqa: E402

T_ENABLE = 100e-9
T_STOP = 2.5e-6
TOLERANCE = 0.01
SPAN = {"low": 0.44, "high": 2.1}
COUNTED = 2e-6                   # masters counted over the record's last 2 us
SEED = 64e-6                     # differential start of each master, volts
BIAS_NODES = ["vpre", "icgm", "itune", "icp", "ibc1", "iba", "ibs",
              "cfs1", "cfs2", "cfm1", "cfm2", "vctl"]
BIAS_PROBES = ["v(vcm)"] + [f"v(xdut.xanalog.{node})" for node in BIAS_NODES]

# The two decks run apart, because the whole IP's 700 devices at the
# masters' short time steps cost three times both runs together. At ff_cold
# the first Newton iteration from zero fails, and gmin and source stepping
# after it do too, so the operating point starts with dynamic gmin stepping.
# reltol 1e-3 in place of the sign-off's 1e-4 halves the time points and
# moves neither start-up time.
OPTIONS = ".option noopiter reltol=1e-3"


def bias_deck(env):
    """Whole IP from enable with the reference held, so nothing is kicked."""
    return "\n".join([
        "startup bias: whole IP from enable, reference held",
        f".include {env['header']}",
        f".include {env['netlist']}",
        spice.project_text("benches/ifbpf_cosim.spice"),
        ".include benches/stimulus.spice",
        f"vsup vdd 0 {env['vdd']}",
        f"xen en enable_step ten={T_ENABLE:.4e}",
        "xrange range range_pin",
        "rref ref 0 100",
        "xiref vdd iref iref_source",
        "vquiet quiet 0 0",
        "xin inp inn vcm quiet slave_drive",
        "xout outp outn next_stage",
        "clock_pin lock 0 20f",
        "xdut vdd 0 inp inn outp outn vcm ref en range iref lock ifbpf_cosim",
        OPTIONS,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(BIAS_PROBES),
        f"tran 1n {T_STOP:.4e} 0 2n",
        "wrdata startup_bias.txt " + " ".join(BIAS_PROBES),
        ".endc",
        ".end",
    ])


def masters_deck(env):
    """Masters at this corner's span ends, seeded, with no kick."""
    # 1 fF from each master node to an opposite bench step puts about the
    # seed across the integrator's 1.3 pF, and loads it by under 0.1%.
    vseed = SEED * 1.3e-12 / 1e-15 / 2
    return "\n".join([
        "startup masters: span ends from a seeded start",
        f".include {env['header']}",
        f".include {env['netlist']}",
        ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        ".include benches/harness.spice",
        ".include benches/stimulus.spice",
        f"vsup vdd 0 {env['vdd']}",
        "xrange range range_pin",
        "rkick kick 0 100",

        "* the corner's constant-gm current, into the V-to-I's input diodes",
        "xcgm vdd 0 vdd icgm icga cgm_bias",
        "vicgm icgm icgmd 0",
        "xdc icgmd icgmd nm 0 sg13_lv_nmos w=1u l=1u m=40",
        "xdio nm nm 0 0 sg13_lv_nmos w=1u l=2u m=40",
        f"fitl 0 itunel vicgm {SPAN['low']}",
        "ritl itunel 0 10meg",
        f"fith 0 ituneh vicgm {SPAN['high']}",
        "rith ituneh 0 10meg",

        ".subckt forced_master vdd range kick m1p m1n itune",
        "xiref vdd iref iref_source",
        "vquiet quiet 0 0",
        "xin inp inn vcm quiet slave_drive",
        "xout outp outn next_stage",
        "xh vdd 0 inp inn outp outn m1p m1n vcm vdd range iref itune kick mclk rng rngb harness",
        ".ends forced_master",
        "xml vdd range kick m1pl m1nl itunel forced_master",
        "xmh vdd range kick m1ph m1nh ituneh forced_master",

        f"vseed sdp 0 pwl(0 0 20n 0 21n {vseed:.6g})",
        "eseed sdn 0 sdp 0 -1",
        "cseedpl sdp m1pl 1f",
        "cseednl sdn m1nl 1f",
        "cseedph sdp m1ph 1f",
        "cseednh sdn m1nh 1f",
        OPTIONS,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(m1pl) v(m1nl) v(m1ph) v(m1nh) i(vicgm)",
        f"tran 1n {T_STOP:.4e} 0 2n",
        "let vmlow = v(m1pl) - v(m1nl)",
        "let vmhigh = v(m1ph) - v(m1nh)",
        "let icgm = i(vicgm)",
        "wrdata startup_masters.txt vmlow vmhigh icgm",
        ".endc",
        ".end",
    ])


def bias_settling(path):
    """Slowest bias node's settling into 1% of its final value, after enable."""
    data = read_wrdata(path, ["time"] + BIAS_PROBES)
    t = data["time"]
    final = t > t[-1] - 0.5e-6
    worst, worst_node = 0.0, None
    for name in BIAS_PROBES:
        x = data[name]
        settled = settle_time(t, x, np.mean(x[final]), TOLERANCE) - T_ENABLE
        if settled > worst:
            worst, worst_node = settled, name
    if worst_node is None:
        raise MeasureError("no bias node moved after enable")
    return worst, worst_node


def main():
    env = spice.environment()
    spice.run(env["dir"], "bias", bias_deck(env))
    worst, node = bias_settling(os.path.join(env["dir"], "startup_bias.txt"))
    print(f"bias_start_us = {worst * 1e6:.4f}")
    print(f"# slowest bias node: {node}")

    spice.run(env["dir"], "masters", masters_deck(env))
    data = read_wrdata(os.path.join(env["dir"], "startup_masters.txt"),
                       ["time", "vmlow", "vmhigh", "icgm"])
    t = data["time"]
    icgm = window_mean(t, data["icgm"], t[-1] - 0.5e-6, t[-1])
    print(f"icgm_ua = {icgm * 1e6:.4f}")
    for label in ("low", "high"):
        vm = data[f"vm{label}"]
        t_start, amplitude = rise_time(t, vm, 0.9, (t[-1] - 0.5e-6, t[-1]))
        fmaster, _ = counted_frequency(t, vm, t[-1] - COUNTED, t[-1])
        print(f"itune_{label}_ua = {SPAN[label] * icgm * 1e6:.4f}")
        print(f"fmaster_{label}_mhz = {fmaster / 1e6:.4f}")
        print(f"osc_start_us = {t_start * 1e6:.4f}")
        print(f"# span {label} end: master amplitude {amplitude * 1e3:.2f} mV peak")


if __name__ == "__main__":
    spice.bench_main("startup", main)
