# ============================================================================
# noise.py   Slave output noise and dynamic range at the centred current
# ============================================================================
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
sys.path.insert(0, os.getcwd())
import tuning                                    # noqa: E402
from meas import spice                           # noqa: E402
from meas.frequency import response_centre       # noqa: E402
from meas.noise import band_noise, density_at, dynamic_range_db, passband  # noqa: E402
from meas.trim import guide_current, rising_span  # noqa: E402
from meas.waveform import MeasureError, read_wrdata  # noqa: E402

# sweep, as fractions of the reference
LOW        = 0.8
HIGH       = 1.25
PER_DECADE = 500


def centred_current(env, fref):
    """Tuning current at which the slave's AC centre meets fref, from the guide deck."""
    currents, centres = tuning.slave_centres(env, fref)
    itune = guide_current(rising_span(currents, centres, fref), fref)
    if itune is None:
        found = ", ".join(f"{i * 1e6:.2f} uA: " + ("none" if f is None else f"{f / 1e6:.3f} MHz")
                          for i, f in zip(currents, centres))
        raise MeasureError(f"no guide current centres the slave at {fref / 1e6:.3f} MHz ({found})")
    return itune


def noise_deck(env, fref, itune, name="noise"):
    sweep = f"dec {PER_DECADE} {LOW * fref:.6e} {HIGH * fref:.6e}"
    deck = "\n".join([
        f"{name}: slave output noise at itune = {itune:.4e} A",
        tuning.header(env),
        tuning.stimuli(env, itune, kick=False, ac=True),
        "* Sparse 1.3 is named here because ngspice refuses .noise under KLU, which a header may select",
        ".option sparse",
        ".control",
        "* no save list, because ngspice skips .noise when one leaves out its vectors",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac {sweep}",
        "let h = (v(outp) - v(outn)) / (v(inp) - v(inn))",
        f"wrdata {name}_ac.txt h",
        f"noise v(outp, outn) vdrive {sweep}",
        "setplot noise1",
        f"wrdata {name}_density.txt onoise_spectrum",
        ".endc",
        ".end",
    ])
    spice.run(env["dir"], name, deck)
    response = read_wrdata(os.path.join(env["dir"], f"{name}_ac.txt"), ["frequency", "h"])
    noise = read_wrdata(os.path.join(env["dir"], f"{name}_density.txt"),
                        ["frequency", "onoise_spectrum"])
    if noise["frequency"].size != response["frequency"].size:
        raise MeasureError(f"{name}: the noise and AC sweeps differ in length")
    return response["frequency"], response["h"], noise["onoise_spectrum"]


def main():
    env = spice.environment()
    fref = 10.7e6 * (1 + env["range"])
    itune = centred_current(env, fref)
    print(f"itune_ua = {itune * 1e6:.4f}")

    freq, response, density = noise_deck(env, fref, itune)
    centre = response_centre(freq, response)
    gain, low, high = passband(freq, response)
    in_band = band_noise(freq, density, low, high)
    print(f"centre_mhz = {centre / 1e6:.5f}")
    print(f"band_low_mhz = {low / 1e6:.5f}")
    print(f"band_high_mhz = {high / 1e6:.5f}")
    print(f"passband_gain_db = {20 * np.log10(gain):.3f}")
    print(f"noise_nv_rthz = {density_at(freq, density, centre) * 1e9:.2f}")
    print(f"noise_uvrms = {in_band * 1e6:.2f}")
    print(f"dynamic_range_db = {dynamic_range_db(in_band):.2f}")


if __name__ == "__main__":
    spice.bench_main("noise", main)
