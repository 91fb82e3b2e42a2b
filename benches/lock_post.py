# ============================================================================
# lock_post.py   Lock time, centre frequency, Q and supply current
# ============================================================================
import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
sys.path.insert(0, os.getcwd())
from startup import SPAN                              # noqa: E402
from meas.frequency import counted_frequency         # noqa: E402
from meas.lock import amplitude_after, lock_time      # noqa: E402
from meas.ringdown import fit_ringdown                # noqa: E402
from meas.spice import cpu_seconds, refuse_unknowns      # noqa: E402
from meas.waveform import (MeasureError, crossings, read_wrdata,  # noqa: E402
                           resample, window_mean)


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    fref = 10.7e6 * (1 + int(float(os.environ["SIGNOFF_RANGE"])))
    data = read_wrdata(os.path.join(run, "lock.txt"),
                       ["time", "vout", "vm", "mclk", "kick", "vctl", "step", "enable", "idd", "itune", "icgm"])
    t = data["time"]

    # the sequencer's logic runs in Icarus, which logs any unknown output
    log = os.path.join(run, "run.log")
    refuse_unknowns(log)

    # bench timing from its own stimuli
    t_en = crossings(t, data["enable"], vdd / 2, "rise")
    steps_up = crossings(t, data["step"], data["step"].max() / 2, "rise")
    steps_down = crossings(t, data["step"], data["step"].max() / 2, "fall")
    if t_en.size != 1 or steps_up.size != 1 or steps_down.size != 1:
        raise MeasureError("enable or input steps not found once each")
    t_en, t_up, t_down = t_en[0], steps_up[0] - 1e-9, steps_down[0] - 1e-9
    gap = t_down - t_up

    # master one microsecond after the controller's kick
    kicks = crossings(t, data["kick"], vdd / 2, "rise")
    if kicks.size < 1:
        raise MeasureError("the controller never kicked the master")
    print(f"kick_us = {kicks[0] * 1e6:.4f}")
    print(f"kick_amp_mv = {amplitude_after(t, data['vm'], kicks[0] + 1e-6, 1 / fref) * 1e3:.3f}")

    # lock
    edges = crossings(t, data["mclk"], vdd / 2, "rise")
    t_lock, itune = lock_time(edges, fref, t, data["itune"], t_en, t[-1],
                              (t[-1] - 1e-6, t[-1]))
    print(f"lock_us = {t_lock * 1e6:.4f}")
    print(f"itune_ua = {itune * 1e6:.4f}")

    # lock point against the converter's span, 0.44 to 2.1 of the constant-gm current
    factor = itune / abs(window_mean(t, data["icgm"], t[-1] - 1e-6, t[-1]))
    print(f"tuning_factor = {factor:.4f}")
    print(f"span_low_pct = {(factor / SPAN['low'] - 1) * 100:.3f}")
    print(f"span_high_pct = {(SPAN['high'] / factor - 1) * 100:.3f}")

    # supply current and master while locked, before the steps
    print(f"idd_ma = {window_mean(t, data['idd'], t_up - 1e-6, t_up) * 1e3:.5f}")
    fmaster, amplitude = counted_frequency(t, data["vm"], t_up - 1e-6, t_up)
    print(f"fmaster_mhz = {fmaster / 1e6:.5f}")
    print(f"master_amp_mv = {amplitude * 1e3:.3f}")

    # ring-down: the difference of the two step records cancels the master's feedthrough
    # both records stop short of the next edge or the end of the run
    step = 1 / (fref * 64)
    length = gap - 10e-9
    tau, first = resample(t, data["vout"], t_up, t_up + length, step)
    _, second = resample(t, data["vout"], t_down, t_down + length, step)
    f0, q = fit_ringdown(tau - t_up, first - second)
    f0_single, q_single = fit_ringdown(tau - t_up, first)
    print(f"f0_single_mhz = {f0_single / 1e6:.5f}")
    print(f"q_single = {q_single:.4f}")
    print(f"f0_mhz = {f0 / 1e6:.5f}")
    print(f"f0_err_pct = {abs(f0 / fref - 1) * 100:.4f}")
    print(f"q = {q:.4f}")

    # cost of the run, one thread
    print(f"cpu_minutes = {cpu_seconds(log) / 60:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        print(f"lock_post: {error}", file=sys.stderr)
        sys.exit(1)
