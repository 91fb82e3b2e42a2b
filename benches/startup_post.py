# ============================================================================
# startup_post.py   Bias settling after enable, master start-up from a seed
# ============================================================================
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from meas.frequency import counted_frequency                  # noqa: E402
from meas.lock import settle_time                             # noqa: E402
from meas.spice import cpu_seconds                            # noqa: E402
from meas.waveform import MeasureError, rise_time, window_mean  # noqa: E402

T_ENABLE = 100e-9
TOLERANCE = 0.01
SPAN = {"low": 0.55, "high": 1.9}
COUNTED = 2e-6                   # master counted over the record's last 2 us


def read_all(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = np.loadtxt(handle, ndmin=2)
    if rows.shape[1] != len(names) or rows.shape[0] < 16:
        raise MeasureError(f"{path}: garbled or short")
    return names, rows


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    names, rows = read_all(os.path.join(run, "startup_lo.txt"))
    t = rows[:, 0]
    final = t > t[-1] - 0.5e-6
    worst, worst_node = 0.0, None
    for index, name in enumerate(names):
        if not name.startswith("v(xdut.") and name != "v(vcm)":
            continue
        x = rows[:, index]
        settled = settle_time(t, x, np.mean(x[final]), TOLERANCE) - T_ENABLE
        if settled > worst:
            worst, worst_node = settled, name
    if worst_node is None:
        raise MeasureError("no bias node in the record")
    print(f"bias_start_us = {worst * 1e6:.4f}")
    print(f"# slowest bias node: {worst_node}")

    masters = {label: read_all(os.path.join(run, path))
               for label, path in (("low", "startup_lo.txt"), ("high", "startup_hi.txt"))}
    names, rows = masters["high"]
    icgm = window_mean(rows[:, 0], rows[:, names.index("icgm")], rows[-1, 0] - 0.5e-6, rows[-1, 0])
    print(f"icgm_ua = {icgm * 1e6:.4f}")

    for label, (names, rows) in masters.items():
        t, vm = rows[:, 0], rows[:, names.index("vm")]
        t_start, amplitude = rise_time(t, vm, 0.9, (t[-1] - 0.5e-6, t[-1]))
        fmaster, _ = counted_frequency(t, vm, t[-1] - COUNTED, t[-1])
        print(f"itune_{label}_ua = {SPAN[label] * icgm * 1e6:.4f}")
        print(f"fmaster_{label}_mhz = {fmaster / 1e6:.4f}")
        print(f"osc_start_us = {t_start * 1e6:.4f}")
        print(f"# span {label} end: master amplitude {amplitude * 1e3:.2f} mV peak")
    print(f"cpu_minutes = {cpu_seconds(os.path.join(run, 'run.log')) / 60:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ValueError, OSError) as error:
        print(f"startup_post: {error}", file=sys.stderr)
        sys.exit(1)
