# ============================================================================
# tuning.py   Master runs at a forced tuning current, and its trim
# ============================================================================
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from meas import spice                          # noqa: E402
from meas.frequency import counted_frequency, response_centre  # noqa: E402
from meas.trim import rising_span, trim         # noqa: E402
from meas.waveform import MeasureError, read_wrdata  # noqa: E402

KICK          = 0.1e-6  # enable is high from t = 0, so the bias is settled at the operating point
SETTLE        = 2.0e-6  # amplitude loop ringing after the kick
WINDOW_CYCLES = 21      # counted window, in cycles of a master at half its nominal frequency

# Gear reads the master slow by (w h)^2 / 3 at a step h. The trim runs take
# reltol 1e-3 with step limits that keep that lag as under the sign-off's 1e-4
# and a 1 ns limit: the last trim run of every corner and range read within
# +155 ppm of it, at half the CPU (F68).
RELTOL = 1e-3
STEP_LIMIT = {0: 0.956e-9, 1: 0.886e-9}   # by range

# trim guide currents
GUIDE_LOW        = 4e-6
GUIDE_POINTS     = 5
GUIDE_PER_OCTAVE = 4 / 3


def header(env):
    return "\n".join([
        f".include {env['header']}",
        f".include {env['netlist']}",
        ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        ".include benches/harness.spice",
        ".include benches/stimulus.spice",
        "* every operating point here needs gmin stepping, so it starts there",
        ".option noopiter",
    ])


def stimuli(env, itune, kick=True, tones=None, ac=False):
    """Supply, enable, range, iref, forced itune, kick and slave input."""
    lines = [
        f"vsup vdd 0 {env['vdd']}",
        "xen en enable_high",
        "xrange range range_pin",
        "xiref vdd iref iref_source",
        f"iitune 0 itune {itune:.6e}",
        "ritune itune 0 10meg",
        f"xkick kick kick_pulse tkick={KICK:.3e}" if kick else "rkick kick 0 100",
    ]
    if tones:
        (f1, f2, amplitude) = tones
        lines += [
            f"vtone1 t1 0 sin(0 {amplitude / 2} {f1})",
            f"vtone2 drive t1 sin(0 {amplitude / 2} {f2})",
        ]
    else:
        lines += ["vdrive drive 0 dc 0 ac 1" if ac else "vdrive drive 0 0"]
    lines += [
        "xin inp inn vcm drive slave_drive",
        "xout outp outn next_stage",
        "xh vdd 0 inp inn outp outn m1p m1n vcm en range iref itune kick mclk rng rngb harness",
    ]
    return "\n".join(lines)


def master_frequency(env, itune, name):
    """Free-running master frequency (Hz) and amplitude (V peak) at itune."""
    fnom = 10.7e6 * (1 + env["range"])
    start = KICK + SETTLE
    t_end = start + WINDOW_CYCLES / (0.5 * fnom)
    deck = "\n".join([
        f"{name}: master at itune = {itune:.4e} A",
        header(env),
        stimuli(env, itune),
        f".option reltol={RELTOL:g}",
        ".control",
        "save v(m1p) v(m1n)",
        f"tran 0.5n {t_end:.6e} 0 {STEP_LIMIT[env['range']]:.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "let vm = v(m1p) - v(m1n)",
        f"wrdata {name}.txt vm",
        ".endc",
        ".end",
    ])
    spice.run(env["dir"], name, deck)
    data = read_wrdata(os.path.join(env["dir"], f"{name}.txt"), ["time", "vm"])
    return counted_frequency(data["time"], data["vm"], start, data["time"][-1],
                             least=WINDOW_CYCLES - 1)


def slave_centres(env, fref, name="guide"):
    """Slave centre frequency against itune, from one AC deck; None where it has none."""
    currents = GUIDE_LOW * 2 ** (np.arange(GUIDE_POINTS) / GUIDE_PER_OCTAVE)
    lines = [
        f"{name}: slave centre against the tuning current",
        header(env),
        stimuli(env, currents[0], kick=False, ac=True),
        ".control",
        "save v(outp) v(outn) v(inp) v(inn)",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index, current in enumerate(currents):
        lines += [
            f"alter iitune dc = {current:.6e}",
            f"ac dec 400 {0.6 * fref:.6e} {1.6 * fref:.6e}",
            "let h = (v(outp) - v(outn)) / (v(inp) - v(inn))",
            f"wrdata {name}{index}.txt h",
        ]
    lines += [".endc", ".end"]
    spice.run(env["dir"], name, "\n".join(lines))

    centres = []
    for index in range(currents.size):
        data = read_wrdata(os.path.join(env["dir"], f"{name}{index}.txt"), ["frequency", "h"])
        try:
            centres.append(response_centre(data["frequency"], data["h"]))
        except MeasureError:
            centres.append(None)
    return currents, centres


def trim_master(env, fref, start=10e-6):
    """Tuning current at which the master runs at fref, its frequency and amplitude there."""
    runs = []

    def measure(itune):
        runs.append(master_frequency(env, itune, f"trim{len(runs)}"))
        return runs[-1][0]

    # the guide only places the first runs, so a failed AC deck falls back to start
    try:
        guide = rising_span(*slave_centres(env, fref), fref)
    except MeasureError as error:
        print(f"trim guide: {error}", file=sys.stderr)
        guide = None
    itune, history = trim(measure, fref, start, guide=guide)
    freq, amplitude = runs[-1]
    return itune, freq, amplitude, history
