# ============================================================================
# tuning.py   Master runs at a forced tuning current, and its trim
# ============================================================================
import os
import sys

sys.path.insert(0, os.getcwd())
from meas import spice                          # noqa: E402
from meas.frequency import counted_frequency    # noqa: E402
from meas.trim import trim                      # noqa: E402
from meas.waveform import read_wrdata           # noqa: E402

SETTLE = 3e-6           # start-up after the kick at 1 us is over
WINDOW_CYCLES = 21      # counted window, in cycles of a master at half its nominal frequency


def header(env):
    return "\n".join([
        f".include {env['header']}",
        f".include {env['netlist']}",
        ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        ".include benches/harness.spice",
        ".include benches/stimulus.spice",
    ])


def stimuli(env, itune, kick=True, tones=None):
    """Supply, enable, range, iref, forced itune, kick and slave input."""
    lines = [
        f"vsup vdd 0 {env['vdd']}",
        "xen en enable_high",
        "xrange range range_pin",
        "xiref vdd iref iref_source",
        f"iitune 0 itune {itune:.6e}",
        "ritune itune 0 10meg",
        "xkick kick kick_pulse tkick=1u" if kick else "rkick kick 0 100",
    ]
    if tones:
        (f1, f2, amplitude) = tones
        lines += [
            f"vtone1 t1 0 sin(0 {amplitude / 2} {f1})",
            f"vtone2 drive t1 sin(0 {amplitude / 2} {f2})",
        ]
    else:
        lines += ["vdrive drive 0 0"]
    lines += [
        "xin inp inn vcm drive slave_drive",
        "xout outp outn next_stage",
        "xh vdd 0 inp inn outp outn m1p m1n vcm en range iref itune kick mclk rng rngb harness",
    ]
    return "\n".join(lines)


def master_frequency(env, itune, name):
    """Free-running master frequency (Hz) and amplitude (V peak) at itune."""
    fnom = 10.7e6 * (1 + env["range"])
    t_end = SETTLE + WINDOW_CYCLES / (0.5 * fnom)
    deck = "\n".join([
        f"{name}: master at itune = {itune:.4e} A",
        header(env),
        stimuli(env, itune),
        ".control",
        "save v(m1p) v(m1n)",
        f"tran 0.5n {t_end:.6e} 0 1n",
        "set wr_singlescale",
        "set wr_vecnames",
        "let vm = v(m1p) - v(m1n)",
        f"wrdata {name}.txt vm",
        ".endc",
        ".end",
    ])
    spice.run(env["dir"], name, deck)
    data = read_wrdata(os.path.join(env["dir"], f"{name}.txt"), ["time", "vm"])
    return counted_frequency(data["time"], data["vm"], SETTLE, data["time"][-1],
                             least=WINDOW_CYCLES - 1)


def trim_master(env, fref, start=10e-6):
    """Tuning current at which the master runs at fref, its frequency and amplitude there."""
    runs = []

    def measure(itune):
        runs.append(master_frequency(env, itune, f"trim{len(runs)}"))
        return runs[-1][0]

    itune, history = trim(measure, fref, start)
    freq, amplitude = runs[-1]
    return itune, freq, amplitude, history
