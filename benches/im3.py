# ============================================================================
# im3.py   Two-tone intermodulation of the slave at the locked tuning current
# ============================================================================
import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
sys.path.insert(0, os.getcwd())
import tuning                                    # noqa: E402
from meas import spice                           # noqa: E402
from meas.twotone import im3_dbc                 # noqa: E402
from meas.waveform import read_wrdata                # noqa: E402

SPACING = 200e3
AMPLITUDE = 20e-3       # pp differential, each tone
SETTLE = 3e-6
WINDOW = 5e-6           # one period of the tones' beat; at 21.4 MHz every tone and odd product lies half-way between bins
STEP = 0.934e-9         # time-step limit in both ranges: IM3 within 0.1 dB of half this step (F68)
RELTOL = 1e-3           # IM3 within 0.2 dB of reltol 3e-4 at every corner (F68)


def main():
    env = spice.environment()
    fref = 10.7e6 * (1 + env["range"])
    itune, fmaster, amplitude, history = tuning.trim_master(env, fref)
    print(f"itune_ua = {itune * 1e6:.4f}")
    print(f"fmaster_mhz = {fmaster / 1e6:.5f}")
    print(f"master_amp_v = {amplitude:.5f}")
    print(f"trim_runs = {len(history)}")

    f1, f2 = fref - SPACING / 2, fref + SPACING / 2

    # The master is kicked as in the trim runs. Left alone it starts from
    # solver residue, late at 10.7 MHz, and its overshoot falls in the window.
    deck = "\n".join([
        "im3: slave with two tones at the locked tuning current",
        tuning.header(env),
        tuning.stimuli(env, itune, tones=(f1, f2, AMPLITUDE)),
        f".option reltol={RELTOL:g}",
        ".control",
        "save v(outp) v(outn)",
        f"tran 0.5n {SETTLE + WINDOW:.4e} 0 {STEP:.4e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "let vout = v(outp) - v(outn)",
        "wrdata im3.txt vout",
        ".endc",
        ".end",
    ])
    spice.run(env["dir"], "im3", deck)
    data = read_wrdata(os.path.join(env["dir"], "im3.txt"), ["time", "vout"])
    print(f"im3_dbc = {im3_dbc(data['time'], data['vout'], f1, f2, SETTLE, WINDOW):.3f}")


if __name__ == "__main__":
    spice.bench_main("im3", main)
