# ============================================================================
# core.py   Slave biquad damping budget at both span ends
# ============================================================================
import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
sys.path.insert(0, os.getcwd())
from startup import SPAN                                         # noqa: E402
from meas import spice                                           # noqa: E402
from meas.core import admittances, at_frequency, damping, response, worst  # noqa: E402
from meas.waveform import MeasureError, read_wrdata              # noqa: E402

ENDS = {"lo": SPAN["low"], "hi": SPAN["high"]}
SWEEP = (0.15, 4.0)          # of the nominal centre, wide enough for both span ends at every corner
POINTS_PER_DECADE = 400
GQ_TAILS = ["xsqa.xtp", "xsqa.xtn", "xsqb.xtp", "xsqb.xtn"]

# one side of Gm2 half A
DEVICES = {
    "tail": "@n.xcore.xs2a.xtp.nsg13_lv_nmos",
    "pair": "@n.xcore.xs2a.xpp.nsg13_lv_nmos",
    "load": "@n.xcore.xs2a.xlp.nsg13_lv_pmos",
}
OP_VALUES = {
    "ids": DEVICES["pair"] + "[ids]",
    "gm": DEVICES["pair"] + "[gm]",
    "vgs": DEVICES["pair"] + "[vgs]",
    "vth": DEVICES["pair"] + "[vth]",
    "gq_on": f"@n.xcore.{GQ_TAILS[0]}.nsg13_lv_nmos[ids]",
    **{f"vds_{name}": device + "[vds]" for name, device in DEVICES.items()},
    **{f"vdss_{name}": device + "[vdss]" for name, device in DEVICES.items()},
}


def deck(env):
    fnom = 10.7e6 * (1 + env["range"])
    start, stop = SWEEP[0] * fnom, SWEEP[1] * fnom
    sweep = f"ac dec {POINTS_PER_DECADE} {start:.6e} {stop:.6e}"
    probes = "v(outp) v(outn) v(s2p) v(s2n)"
    lines = [
        "core: slave biquad two-port and response at both span ends",
        f".include {env['header']}",
        f".include {env['netlist']}",
        ".include benches/stimulus.spice",

        "* every operating point here needs gmin stepping, so it starts there",
        ".option noopiter",

        f"vsup vdd 0 {env['vdd']}",
        "xen en enable_high",
        "xrange range range_pin",
        "xiref vdd iref iref_source",
        "rkick kick 0 100",
        "vdrive drive 0 dc 0 ac 1",
        "xin inp inn vcm drive slave_drive",
        "xout outp outn next_stage",

        "* the corner's constant-gm current, into the V-to-I's input diodes",
        "xcgm vdd 0 en icgm icga cgm_bias",
        "vicgm icgm icgmd 0",
        "xdc icgmd icgmd nm 0 sg13_lv_nmos w=1u l=1u m=40",
        "xdio nm nm 0 0 sg13_lv_nmos w=1u l=2u m=40",
        "* span-end tuning current from a bench instrument, read at the core's pin",
        f"fitune 0 itunef vicgm {ENDS['lo']}",
        "vitune itunef itune 0",

        "xbias vdd 0 en iref range rng rngb ena vcm vpre ibc1 ibc2 ibc3 ibc4 iba ibs bias",
        "xcore vdd 0 vcm inp inn outp outn s2p s2n m1p m1n m2p m2n",
        "+ cfs1 cfs2 cfm1 cfm2 itune vng kick rng rngb gmc_core",
        "xcms1 vdd 0 outp outn vcm ibc1 cfs1 cmfb_amp",
        "xcms2 vdd 0 s2p s2n vcm ibc2 cfs2 cmfb_amp",
        "xcmm1 vdd 0 m1p m1n vcm ibc3 cfm1 cmfb_amp",
        "xcmm2 vdd 0 m2p m2n vcm ibc4 cfm2 cmfb_amp",
        "xamp vdd 0 m1p m1n outp outn iba ena vng itune icga amp_loop",
        "xsq vdd 0 m1p m1n ibs mclk squarer",
        "cw_itune itune 0 15f",
        "cw_vcm vcm 0 20f",
        "cw_vng vng 0 5f",
        "cw_mclk mclk 0 5f",

        "* differential AC current probes on both integrators, bench instruments",
        "* Each pushes 0.5 A into the p side and draws it from the n side when on.",
        "i1p 0 outp dc 0 ac 0",
        "i1n outn 0 dc 0 ac 0",
        "i2p 0 s2p dc 0 ac 0",
        "i2n s2n 0 dc 0 ac 0",

        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {probes} v(inp) v(inn) i(vicgm) i(vitune)",
    ]
    for end, share in ENDS.items():
        lines += [
            f"alter fitune gain = {share}",
            "op",
            f"let raw_itune_{end} = i(vitune)",
            f"echo \"raw_itune_{end} = $&raw_itune_{end}\"",
            f"let raw_icgm_{end} = i(vicgm)",
            f"echo \"raw_icgm_{end} = $&raw_icgm_{end}\"",
        ]
        for name, value in OP_VALUES.items():
            lines += [f"let raw_{name}_{end} = {value}",
                      f"echo \"raw_{name}_{end} = $&raw_{name}_{end}\""]
        lines += [
            "* response",
            sweep,
            f"wrdata core_{end}_response.txt v(outp) v(outn) v(inp) v(inn)",
            "alter vdrive acmag = 0",
            "* node 1 driven, then node 2",
            "alter i1p acmag = 0.5",
            "alter i1n acmag = 0.5",
            sweep,
            f"wrdata core_{end}_node1.txt {probes}",
            "alter i1p acmag = 0",
            "alter i1n acmag = 0",
            "alter i2p acmag = 0.5",
            "alter i2n acmag = 0.5",
            sweep,
            f"wrdata core_{end}_node2.txt {probes}",
            "alter i2p acmag = 0",
            "alter i2n acmag = 0",
            "* both again with Gq's tails shut off by a 1 V threshold shift",
            "* Gq is the difference of the two node-1 loads, so its pair and loads stay in place.",
            *[f"alter @n.xcore.{tail}.nsg13_lv_nmos[delvto] = 1" for tail in GQ_TAILS],
            "op",
            f"let raw_gq_off_{end} = @n.xcore.{GQ_TAILS[0]}.nsg13_lv_nmos[ids]",
            f"echo \"raw_gq_off_{end} = $&raw_gq_off_{end}\"",
            "alter i1p acmag = 0.5",
            "alter i1n acmag = 0.5",
            sweep,
            f"wrdata core_{end}_node1_without_gq.txt {probes}",
            "alter i1p acmag = 0",
            "alter i1n acmag = 0",
            "alter i2p acmag = 0.5",
            "alter i2n acmag = 0.5",
            sweep,
            f"wrdata core_{end}_node2_without_gq.txt {probes}",
            "alter i2p acmag = 0",
            "alter i2n acmag = 0",
            *[f"alter @n.xcore.{tail}.nsg13_lv_nmos[delvto] = 0" for tail in GQ_TAILS],
            "alter vdrive acmag = 1",
        ]
    lines += [
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def differential(path):
    names = ["frequency", "v(outp)", "v(outn)", "v(s2p)", "v(s2n)"]
    data = read_wrdata(path, names)
    return data["frequency"], data["v(outp)"] - data["v(outn)"], data["v(s2p)"] - data["v(s2n)"]


def span_end(folder, end, raw):
    data = read_wrdata(os.path.join(folder, f"core_{end}_response.txt"),
                       ["frequency", "v(outp)", "v(outn)", "v(inp)", "v(inn)"])
    freq = data["frequency"]
    figures = response(freq, (data["v(outp)"] - data["v(outn)"]) / (data["v(inp)"] - data["v(inn)"]))

    _, u11, u21 = differential(os.path.join(folder, f"core_{end}_node1.txt"))
    _, u12, u22 = differential(os.path.join(folder, f"core_{end}_node2.txt"))
    _, v11, v21 = differential(os.path.join(folder, f"core_{end}_node1_without_gq.txt"))
    _, v12, v22 = differential(os.path.join(folder, f"core_{end}_node2_without_gq.txt"))
    y = admittances(freq, u11, u21, u12, u22)
    y_without_gq = admittances(freq, v11, v21, v12, v22)
    f0 = figures["f0_mhz"] * 1e6
    at_f0 = {name: at_frequency(freq, values, f0) for name, values in y.items()}
    figures.update(damping(at_f0, at_frequency(freq, y_without_gq["y11"], f0), f0))

    def value(name):
        key = f"raw_{name}_{end}"
        if key not in raw:
            raise MeasureError(f"the deck printed no {key}")
        return raw[key]

    if not abs(value("gq_off")) < 1e-3 * abs(value("gq_on")):
        raise MeasureError(f"Gq's tail still carries {value('gq_off'):.3g} A after it was shut off "
                           f"(on: {value('gq_on'):.3g} A)")
    figures["itune_ua"] = value("itune") * 1e6
    figures["icgm_ua"] = value("icgm") * 1e6
    figures["pair_ua"] = value("ids") * 1e6
    figures["gm_id"] = value("gm") / value("ids")
    figures["vov_mv"] = (value("vgs") - value("vth")) * 1e3
    for device in DEVICES:
        figures[f"{device}_mv"] = (abs(value(f"vds_{device}")) - abs(value(f"vdss_{device}"))) * 1e3
    return figures


def main():
    env = spice.environment()
    raw = spice.run(env["dir"], "core", deck(env))
    results = {end: span_end(env["dir"], end, raw) for end in ENDS}

    order = ["itune_ua", "icgm_ua", "g_us", "g2_us", "g3_us", "c1_pf", "c2_pf",
             "gq_pct", "loss1_pct", "loss2_pct", "phase2_deg", "phase3_deg",
             "damping_pct", "gq_eff_pct", "q", "q_twoport", "f0_mhz", "f0_twoport_mhz",
             "gain_db", "pair_ua", "gm_id", "vov_mv", "tail_mv", "pair_mv", "load_mv"]
    for end, figures in results.items():
        for name in order:
            print(f"{name}_{end} = {figures[name]:.4f}")

    phases = [abs(figures[name]) for figures in results.values() for name in ("phase2_deg", "phase3_deg")]
    print(f"phase_worst_deg = {worst(phases, largest=True):.4f}")
    for device in DEVICES:
        margins = [figures[f"{device}_mv"] for figures in results.values()]
        print(f"{device}_worst_mv = {worst(margins, largest=False):.2f}")


if __name__ == "__main__":
    spice.bench_main("core", main)
