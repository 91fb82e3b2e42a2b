# ============================================================================
# stability_post.py   Phase margin of each loop from its injection records
# ============================================================================
import glob
import os
import re
import sys

sys.path.insert(0, os.getcwd())
from meas.loop import middlebrook, phase_margin                # noqa: E402
from meas.overshoot import step_margin                         # noqa: E402
from meas.spice import cpu_seconds                             # noqa: E402
from meas.waveform import MeasureError, half_cycle_peaks, read_wrdata  # noqa: E402

EXPECTED_INJECTIONS = 8          # four common-mode loops at two span ends
EXPECTED_STEPS = 2               # amplitude loop at two span ends
SETTLED = 1e-6                   # envelope record starts this long before the step


def injection_margins(run):
    voltage_runs = sorted(glob.glob(os.path.join(run, "stab_*_v.txt")))
    if len(voltage_runs) != EXPECTED_INJECTIONS:
        raise MeasureError(f"{len(voltage_runs)} injection records, expected {EXPECTED_INJECTIONS}")
    for path in voltage_runs:
        label = re.sub(r"^stab_|_v\.txt$", "", os.path.basename(path))
        volts = read_wrdata(path, ["frequency", "vdr", "vdi", "vlr", "vli"])
        amps = read_wrdata(path[:-6] + "_i.txt", ["frequency", "idr", "idi"])
        gain = middlebrook(volts["vdr"] + 1j * volts["vdi"], volts["vlr"] + 1j * volts["vli"],
                           amps["idr"] + 1j * amps["idi"])
        f_c, margin = phase_margin(volts["frequency"], gain)
        yield label, f_c, margin


def envelope_margins(run):
    steps = sorted(glob.glob(os.path.join(run, "stab_amp_*.txt")))
    if len(steps) != EXPECTED_STEPS:
        raise MeasureError(f"{len(steps)} amplitude-step records, expected {EXPECTED_STEPS}")
    for path in steps:
        label = re.sub(r"^stab_|\.txt$", "", os.path.basename(path))
        data = read_wrdata(path, ["time", "vm", "step"])
        t_step = data["time"][data["step"] > 0.5 * data["step"].max()][0]
        running = data["time"] > t_step - SETTLED
        _, peak_t, peak_a = half_cycle_peaks(data["time"][running], data["vm"][running],
                                            refine=True)
        margin, overshoot = step_margin(peak_t, peak_a, t_step, (peak_t[-1] - 0.5e-6, peak_t[-1]))
        yield label, overshoot, margin


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    for label, f_c, margin in injection_margins(run):
        print(f"# {label}: crossover {f_c / 1e6:.3f} MHz")
        print(f"pm_deg = {margin:.3f}")
    for label, overshoot, margin in envelope_margins(run):
        print(f"# {label}: envelope overshoot {overshoot * 100:.1f} %")
        print(f"pm_deg = {margin:.3f}")
        print(f"amp_pm_deg = {margin:.3f}")
    print(f"cpu_minutes = {cpu_seconds(os.path.join(run, 'run.log')) / 60:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"stability_post: {error}", file=sys.stderr)
        sys.exit(1)
