# ============================================================================
# offset_post.py   Master frequency against the slave centre
# ============================================================================
import os
import sys

sys.path.insert(0, os.getcwd())
from meas.frequency import counted_frequency, inverse_centre, offset_pct   # noqa: E402
from meas.spice import cpu_seconds                                       # noqa: E402
from meas.waveform import MeasureError, read_wrdata, window_mean         # noqa: E402

SETTLE = 3e-6           # tsettle in offset.sp
CYCLES = 20             # whole cycles the counted window must hold


def main():
    run = os.environ["SIGNOFF_DIR"]
    master = read_wrdata(os.path.join(run, "offset_master.txt"), ["time", "vm", "@iitune[current]"])
    slave = read_wrdata(os.path.join(run, "offset_slave.txt"), ["frequency", "h"])
    t = master["time"]

    itune = window_mean(t, master["@iitune[current]"], SETTLE, t[-1])
    fmaster, amplitude = counted_frequency(t, master["vm"], SETTLE, t[-1], least=CYCLES)
    fslave = inverse_centre(slave["frequency"], slave["h"])

    print(f"itune_ua = {itune * 1e6:.4f}")
    print(f"fmaster_hz = {fmaster:.1f}")
    print(f"fslave_hz = {fslave:.1f}")
    print(f"master_amp_v = {amplitude:.5f}")
    print(f"offset_pct = {offset_pct(fmaster, fslave):.4f}")
    print(f"cpu_minutes = {cpu_seconds(os.path.join(run, 'run.log')) / 60:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        print(f"offset_post: {error}", file=sys.stderr)
        sys.exit(1)
