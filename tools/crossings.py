#!/usr/bin/env python3
# ============================================================================
# crossings.py   Block benches at the corner crossings, judged
# ============================================================================
# usage: tools/crossings.py blocks | lock CORNER | run BLOCK CORNER | report
import importlib.machinery
import importlib.util
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RECORDS = os.path.join(ROOT, "build", "crossings")
DOC = os.path.join(ROOT, "doc", "crossings.rst")

CROSSINGS = ["ss_cold_typ", "ff_hot_low", "ss_bcs", "ff_wcs"]
CORNERS = ["tt"] + CROSSINGS
FALLBACK_ITN = 12e-6

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
# One bench a block, longest first so that the parallel runs finish together.
# A parameter of None is filled in with the corner's own lock current.
BENCHES = {
    "tune_ctrl":   ("tunectrl.sp",           {"rngv": "1", "mclk_on": "1"}),
    "pfd":         ("pfd_phase.sp",          {}),
    "squarer":     ("squarer_duty.sp",       {}),
    "amp_loop":    ("core_master.sp",        {"range": "1", "itn": None}),
    "cmfb_amp":    ("cmfb_pm.sp",            {"range": "1", "itn": None}),
    "bias":        ("bias_startup.sp",       {}),
    "gmc_core":    ("core_ac.sp",            {"range": "1", "itn": None}),
    "chargepump":  ("chargepump_startup.sp", {}),
    "v2i":         ("v2i_dc.sp",             {}),
    "cgm_bias":    ("cgm_track.sp",          {}),
    "loop_filter": ("loopfilter_ac.sp",      {}),
}


# ----------------------------------------------------------------------------
# Criteria
# ----------------------------------------------------------------------------
@dataclass
class Criterion:
    block: str
    figure: str
    low: float
    high: float
    unit: str
    reason: str
    scale: float = 1.0
    needs: tuple = ()
    derive: object = None

    def text(self):
        if self.low == self.high:
            return f"= {self.low:g} {self.unit}".rstrip()
        if self.high == math.inf:
            return f">= {self.low:g} {self.unit}".rstrip()
        if self.low == -math.inf:
            return f"<= {self.high:g} {self.unit}".rstrip()
        return f"{self.low:g} to {self.high:g} {self.unit}".rstrip()


class Missing(Exception):
    pass


def figure(figures, name):
    if name not in figures:
        raise Missing(f"{name} not printed")
    return figures[name]


def cmfb_margin(loop):
    # The bench's loop gain still carries the loop's own inversion (its phase
    # is near +90 deg well below crossover), and its unwrapped phase can start
    # on either branch. The margin is therefore the distance of the true loop
    # phase at crossover from -180 deg, wrapped into one turn.
    def margin(figures, corner):
        phase = figure(figures, f"pm_{loop}_deg") - 360.0
        return 180.0 - abs((phase + 180.0) % 360.0 - 180.0)
    return margin


def lock_factor(figures, corner):
    # lock current over the constant-gm current of the v2i run at this corner
    icgm = figure(corner.get("v2i", {}), "icgm_ua") * 1e-6
    return figure(corner.get("lock", {}), "itn") / icgm


def settle_worst(figures, corner):
    times = [value for name, value in figures.items()
             if name.startswith("settle_") and name.endswith("_us")]
    if not times:
        raise Missing("no settle_*_us figure printed")
    return max(times)


def envelope_change(figures, corner):
    return 100.0 * (figure(figures, "amp_mv") / figure(figures, "amp_prev_mv") - 1.0)


def master_error(figures, corner):
    return 100.0 * (figure(figures, "fosc_mhz") / 21.4 - 1.0)


INF = math.inf
CRITERIA = [
    # bias
    Criterion("bias", "ibc1_ua", 9.0, 11.0, "uA",
              "client currents copy the 10 uA reference"),
    Criterion("bias", "vcm_drop", 0.25, 0.31, "V",
              "core common mode is held 0.28 V below vdd"),
    Criterion("bias", "precharge_us", -INF, 1.0, "us",
              "bias start-up budget after en"),
    Criterion("bias", "f_at_vpre", 0.55, 1.9, "",
              "vpre starts the tuning factor inside its span"),

    # cgm_bias
    Criterion("cgm_bias", "icgm_ua", 5.0, 20.0, "uA",
              "bias has started and stays in the V-to-I input range"),
    Criterion("cgm_bias", "out_margin_mv", 50.0, INF, "mV",
              "output device saturated"),
    Criterion("cgm_bias", "cascode_margin_mv", 50.0, INF, "mV",
              "cascode saturated"),
    Criterion("cgm_bias", "mirror_margin_mv", 50.0, INF, "mV",
              "mirror saturated"),

    # v2i
    Criterion("v2i", "span", 3.5, INF, "",
              "tail current must span about 3.5:1"),
    Criterion("v2i", "f_floor", -INF, 0.55, "",
              "reaches the low end of the tuning span at vctl 0.2 V"),
    Criterion("v2i", "f_ceil", 1.9, INF, "",
              "reaches the high end of the tuning span at vctl 1.0 V"),
    Criterion("v2i", "mis_max", -INF, 3.0, "%",
              "pump current tracks the tuning current"),

    # gmc_core at the lock current
    Criterion("gmc_core", "q", 8.5, 11.5, "",
              "Q of 10 within 15%"),
    Criterion("gmc_core", "peak_db", -1.0, 1.0, "dB",
              "0 dB passband gain"),
    Criterion("gmc_core", "lock_factor", 0.55, 1.9, "",
              "lock point inside the tuning span", derive=lock_factor),

    # cmfb_amp
    Criterion("cmfb_amp", "margin_s1_deg", 45.0, INF, "deg",
              "common-mode loop stable", needs=("fc", "phc"), derive=cmfb_margin("s1")),
    Criterion("cmfb_amp", "margin_s2_deg", 45.0, INF, "deg",
              "common-mode loop stable", needs=("fc", "phc"), derive=cmfb_margin("s2")),
    Criterion("cmfb_amp", "margin_m1_deg", 45.0, INF, "deg",
              "common-mode loop stable", needs=("fc", "phc"), derive=cmfb_margin("m1")),
    Criterion("cmfb_amp", "margin_m2_deg", 45.0, INF, "deg",
              "common-mode loop stable", needs=("fc", "phc"), derive=cmfb_margin("m2")),

    # amp_loop with the master at the lock current
    Criterion("amp_loop", "amp_mv", 10.0, INF, "mV",
              "squarer and detector driven well above their offsets", needs=("a4",)),
    Criterion("amp_loop", "envelope_change_pct", -5.0, 5.0, "%",
              "envelope settled over the last 0.5 us", needs=("a3", "a4"),
              derive=envelope_change),
    Criterion("amp_loop", "start_us", -INF, 2.0, "us",
              "master starts after the kick", needs=("tstart",)),
    Criterion("amp_loop", "fosc_error_pct", -3.0, 3.0, "%",
              "master runs near the slave's centre", needs=("ta", "tb"),
              derive=master_error),

    # squarer
    Criterion("squarer", "duty_a40_pct", 40.0, 60.0, "%",
              "symmetric mclk at 20 mV", needs=("ra_a40", "rb_a40", "fa_a40")),
    Criterion("squarer", "duty_a5_pct", 40.0, 60.0, "%",
              "symmetric mclk at 2.5 mV", needs=("ra_a5", "rb_a5", "fa_a5")),
    Criterion("squarer", "duty_h40_pct", 40.0, 60.0, "%",
              "symmetric mclk at 10.7 MHz", needs=("ra_h40", "rb_h40", "fa_h40")),
    Criterion("squarer", "edges_a40", 20, 20, "",
              "one edge per input period"),
    Criterion("squarer", "edges_a5", 20, 20, "",
              "one edge per input period"),
    Criterion("squarer", "edges_h40", 10, 10, "",
              "one edge per input period"),

    # pfd with pump and filter
    Criterion("pfd", "c1_slope_p2n_mv_per_us", 1.0, INF, "mV/us",
              "mclk lagging pumps up", needs=("c1a_p2n", "c1b_p2n")),
    Criterion("pfd", "c1_slope_m2n_mv_per_us", -INF, -1.0, "mV/us",
              "mclk leading pumps down", needs=("c1a_m2n", "c1b_m2n")),
    Criterion("pfd", "up_width_zero", 0.3, 2.0, "ns",
              "reset pulse present, so no dead zone", scale=1e9),
    Criterion("pfd", "dn_width_zero", 0.3, 2.0, "ns",
              "reset pulse present, so no dead zone", scale=1e9),
    Criterion("pfd", "c1_slope_hold_mv_per_us", -1.0, 1.0, "mV/us",
              "held in reset, the pump leaves the filter alone",
              needs=("c1a_hold", "c1b_hold")),

    # chargepump
    Criterion("chargepump", "settle_worst_us", -INF, 1.0, "us",
              "pump bias ready within the bias start-up budget", derive=settle_worst),
    Criterion("chargepump", "iin_final", 9.5, 10.5, "uA",
              "input takes the whole set current", scale=1e6),
    Criterion("chargepump", "vctl_end_v", 0.49, 0.51, "V",
              "idle pump leaves the held filter at vpre", needs=("vctl_end",)),

    # loop_filter
    Criterion("loop_filter", "ctot_21m4_pf", 17.9, 24.2, "pF",
              "loop planned on 21 pF within 15%", needs=("zlo1",)),
    Criterion("loop_filter", "zph_713k_deg", -45.0, INF, "deg",
              "margin is 90 deg plus this phase", needs=("zph_713k",)),
    Criterion("loop_filter", "zph_357k_deg", -45.0, INF, "deg",
              "margin is 90 deg plus this phase", needs=("zph_357k",)),

    # tune_ctrl
    Criterion("tune_ctrl", "kick_edge", 12, 12, "",
              "kick at the twelfth ref edge in the 21.4 MHz range", needs=("t_kr", "t_ref1")),
    Criterion("tune_ctrl", "kick_width_tref", 0.9, 1.1, "Tref",
              "kick lasts one reference period", needs=("t_kr", "t_kf")),
    Criterion("tune_ctrl", "release_after_mclk8_tref", 1.5, 3.5, "Tref",
              "release three ref edges after the eighth mclk edge",
              needs=("t_rel", "t_m8")),
]


# ----------------------------------------------------------------------------
# Parsing and judging
# ----------------------------------------------------------------------------
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")
FAILED = re.compile(r"^\s*meas\s+\w+\s+(\w+)\s.*failed!", re.I)


def parse(text):
    """Figures and failed measurements of one ngspice log. A figure printed
    twice keeps its last value."""
    figures, failed = {}, set()
    for line in text.splitlines():
        match = FAILED.match(line)
        if match:
            failed.add(match.group(1).lower())
            continue
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, failed


@dataclass
class Run:
    block: str
    corner: str
    bench: str
    params: str
    status: int
    figures: dict
    failed: set
    note: str = ""


@dataclass
class Row:
    block: str
    bench: str
    corner: str
    figure: str
    value: str
    criterion: str
    met: bool
    reason: str


def judge(criterion, run, corner_figures):
    """One row; a run that stopped or a figure that is missing is a miss."""
    def row(value, met, reason):
        return Row(criterion.block, run.bench, run.corner, criterion.figure,
                   value, criterion.text(), met, reason)

    if run.status != 0:
        return row("", False, f"run stopped (exit {run.status}) {run.note}".strip())
    failed = [name for name in criterion.needs if name.lower() in run.failed]
    if failed:
        return row("", False, "meas failed: " + ", ".join(failed))
    try:
        if criterion.derive:
            value = criterion.derive(run.figures, corner_figures)
        else:
            value = figure(run.figures, criterion.figure)
    except Missing as error:
        return row("", False, str(error))
    except ZeroDivisionError:
        return row("", False, "division by zero in the derived figure")
    value *= criterion.scale
    if math.isnan(value):
        return row("nan", False, "not a number")
    met = criterion.low <= value <= criterion.high
    return row(f"{value:.4g}", met, criterion.reason)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def record_path(block, corner):
    return os.path.join(RECORDS, f"{block}.{corner}.txt")


def lock_path(corner):
    return os.path.join(RECORDS, f"lock.{corner}.txt")


def folder(deck, corner, params):
    # same tag rule as tools/blocksim
    tag = corner + "".join("-" + re.sub(r"[^A-Za-z0-9.]", "_", p) for p in params)
    return os.path.join(ROOT, "build", "blocks", os.path.splitext(deck)[0], tag)


def lock_current(corner):
    """Slave lock current at 21.4 MHz from the secant search of tools/lock_factor,
    or the fallback current with the reason."""
    loader = importlib.machinery.SourceFileLoader("lock_factor",
                                                  os.path.join(ROOT, "tools", "lock_factor"))
    spec = importlib.util.spec_from_loader("lock_factor", loader)
    module = importlib.util.module_from_spec(spec)
    loader.exec_module(module)
    try:
        itune, f0, q = module.lock_current(corner, 1, FALLBACK_ITN)
        return itune, f"slave at {f0:.3f} MHz"
    except (Exception, SystemExit) as error:
        return FALLBACK_ITN, f"no lock point found ({str(error).strip() or type(error).__name__})"


def bench_params(block, corner):
    deck, params = BENCHES[block]
    values = dict(params)
    for name, value in params.items():
        if value is None:
            figures, _ = parse(open(lock_path(corner)).read())
            values[name] = f"{figures['itn']:.5e}"
    return deck, [f"{name}={value}" for name, value in values.items()]


def run(block, corner):
    deck, params = bench_params(block, corner)
    result = subprocess.run([os.path.join(ROOT, "tools", "blocksim"),
                             os.path.join("benches", "blocks", deck), corner, *params],
                            cwd=ROOT, capture_output=True, text=True)
    with open(record_path(block, corner), "w") as handle:
        handle.write(f"# bench {deck}\n# params {' '.join(params)}\n")
        handle.write(f"# folder {folder(deck, corner, params)}\n")
        handle.write(f"# exit {result.returncode}\n")
        if result.returncode:
            handle.write(result.stderr)
    return result.returncode


def load(block, corner):
    deck = BENCHES[block][0]
    path = record_path(block, corner)
    if not os.path.exists(path):
        return Run(block, corner, deck, "", -1, {}, set(), "no record, run not made")
    header = dict(re.findall(r"^# (\w+) ?(.*)$", open(path).read(), re.M))
    status = int(header.get("exit", -1))
    log = os.path.join(header.get("folder", ""), "run.log")
    if not os.path.exists(log):
        return Run(block, corner, deck, header.get("params", ""), status or -1, {}, set(),
                   "no run.log")
    figures, failed = parse(open(log).read())
    note = ""
    if status:
        lines = [line for line in open(path).read().splitlines()
                 if line.strip() and not line.startswith("#")]
        errors = [line for line in lines if "error" in line.lower()]
        note = (errors or lines or [""])[-1].strip()[:80]
    return Run(block, corner, deck, header.get("params", ""), status, figures, failed, note)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def circuits_commit():
    try:
        return subprocess.run(["git", "log", "-1", "--format=%h", "--", "ip"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(h.ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(str(c).ljust(w) for c, w in zip(row, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines)


def rows_for(runs):
    rows = []
    for corner in CORNERS:
        corner_figures = {block: runs[block, corner].figures for block in BENCHES}
        if os.path.exists(lock_path(corner)):
            corner_figures["lock"] = parse(open(lock_path(corner)).read())[0]
        for criterion in CRITERIA:
            rows.append(judge(criterion, runs[criterion.block, corner], corner_figures))
    order = {block: index for index, block in enumerate(BENCHES)}
    rows.sort(key=lambda row: (order[row.block], CORNERS.index(row.corner)))
    return rows


def report(commit=None):
    runs = {(block, corner): load(block, corner) for block in BENCHES for corner in CORNERS}
    rows = rows_for(runs)
    commit = commit or circuits_commit()
    missed = [row for row in rows if not row.met and row.corner != "tt"]

    locks = []
    for corner in CORNERS:
        path = lock_path(corner)
        if os.path.exists(path):
            figures, _ = parse(open(path).read())
            source = re.search(r"^# source (.*)$", open(path).read(), re.M)
            locks.append((corner, f"{figures.get('itn', math.nan) * 1e6:.3f}",
                          source.group(1) if source else ""))
        else:
            locks.append((corner, "", "lock search not run"))

    bench_rows = [(block, f"benches/blocks/{deck}",
                   " ".join(f"{k}={'lock' if v is None else v}" for k, v in params.items()) or "none")
                  for block, (deck, params) in BENCHES.items()]
    corner_rows = [("tt", "tt", "1.20", "27", "typ"),
                   ("ss_cold_typ", "ss", "1.08", "-40", "typ"),
                   ("ff_hot_low", "ff", "1.08", "85", "typ"),
                   ("ss_bcs", "ss", "1.08", "85", "bcs"),
                   ("ff_wcs", "ff", "1.32", "-40", "wcs")]
    result_rows = [(r.block, r.bench, r.corner, r.figure, r.value, r.criterion,
                    "yes" if r.met else "no", r.reason) for r in rows]

    text = f"""\
=========================
ifbpf corner crossings
=========================

This file is generated by ``tools/crossings.py report`` after
``make crossings``, from the circuits of commit {commit} (the last commit
that changed ``ip/``). Edit the script, not this file.

1 Crossings
===========

Every block of ``ip/`` is run once in its shortest block testbench at the
crossings of process, supply, temperature and passives that the sign-off
corners leave out, and at tt for comparison. These runs are not part of CI.
The following table lists the corners, which ``tools/blocksim`` knows by name.

{table(("corner", "MOS", "vdd (V)", "temperature (C)", "passives"), corner_rows)}

2 Testbenches
=============

The following table lists the testbench run for each block and its
parameters. The shortest testbench is the one with the least CPU time at tt,
except for the squarer, whose input-capacitance testbench holds mclk static,
so its duty-cycle testbench is run. The slave and the master run in the
21.4 MHz range at the corner's own lock current, marked ``lock``.

{table(("block", "testbench", "parameters"), bench_rows)}

The lock current is the tail current that centres the slave (``core_ac``) at
21.4 MHz, found by the secant search of ``tools/lock_factor``. Where the
search fails, {FALLBACK_ITN * 1e6:g} uA is used and the reason is given. The
following table lists it for each corner.

{table(("corner", "itune (uA)", "source"), locks)}

3 Results
=========

Each figure is read from the ``name = number`` lines of its run and judged
against a criterion for normal operation. A run that stops, a measurement that
fails and a figure that is not printed each count as not met. The loop
gain of the ``cmfb_pm`` testbench keeps the loop's inversion, so its margin
is read as the distance of the true loop phase at crossover from -180 deg.
These margins lie far above those of the sign-off stability bench at tt
(63.8 to 107.2 deg), so these rows are a coarse check only. The lock factor is
the lock current over the constant-gm current of the ``v2i_dc`` run at the
same corner.

{len(missed)} of the {sum(1 for r in rows if r.corner != 'tt')} rows at the crossings are not met. The following
table lists every row.

{table(("block", "testbench", "crossing", "figure", "value", "criterion", "met", "reason"), result_rows)}

4 Mode changes
==============

The runs of the whole IP for mode changes (range changed while enabled, en
dropped and raised, ref absent) are listed in this section separately and are
not part of the table above.
"""
    with open(DOC, "w") as handle:
        handle.write(text)
    return rows


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv):
    if argv[:1] == ["blocks"]:
        print(" ".join(BENCHES))
    elif argv[:1] == ["lock"] and len(argv) == 2:
        itune, source = lock_current(argv[1])
        print(f"itn = {itune:.5e}\n# source {source}")
    elif argv[:1] == ["run"] and len(argv) == 3:
        # a stopped run is recorded and judged as a miss, so make goes on
        run(argv[1], argv[2])
    elif argv[:1] == ["report"]:
        rows = report(argv[1] if len(argv) > 1 else None)
        missed = sum(1 for row in rows if not row.met)
        print(f"crossings: {len(rows)} rows, {missed} not met, written to {DOC}")
    else:
        sys.exit("usage: tools/crossings.py blocks | lock CORNER | run BLOCK CORNER | report")


if __name__ == "__main__":
    main(sys.argv[1:])
