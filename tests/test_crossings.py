# ============================================================================
# test_crossings.py   Parsing and judging of the crossing runs
# ============================================================================
import importlib.util
import os

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SPEC = importlib.util.spec_from_file_location(
    "crossings", os.path.join(HERE, "..", "tools", "crossings.py"))
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

LOG = """\
Circuit: core_master master oscillator start-up and amplitude loop
a4                  =  3.416878e-02 at=  4.515898e-06
Error: measure  tstart  when(WHEN) : out of interval
 meas tran tstart when vd=0.03 rise=1 td=0.5u failed!
amp_mv = 34.1688
amp_prev_mv = 37.6758
start_us = 
ioff_ua = 3.3534E-05
"""


def master_run(text=LOG, status=0):
    figures, failed = crossings.parse(text)
    return crossings.Run("amp_loop", "ss_bcs", "core_master.sp", "", status, figures, failed)


def criterion(name, **changes):
    found = [c for c in crossings.CRITERIA if c.block == "amp_loop" and c.figure == name]
    assert len(found) == 1
    values = dict(found[0].__dict__)
    values.update(changes)
    return crossings.Criterion(**values)


# ---------------------------------------------------------------- parsing
def test_figures_parse_with_their_values():
    figures, failed = crossings.parse(LOG)
    assert figures["amp_mv"] == pytest.approx(34.1688)
    assert figures["a4"] == pytest.approx(3.416878e-2)
    assert figures["ioff_ua"] == pytest.approx(3.3534e-5)
    assert "start_us" not in figures
    assert failed == {"tstart"}


# ---------------------------------------------------------------- judging
def test_figure_in_band_is_met():
    row = crossings.judge(criterion("amp_mv"), master_run(), {})
    assert row.met and row.value == "34.17"


def test_missing_figure_fails():
    text = LOG.replace("amp_mv = 34.1688\n", "")
    row = crossings.judge(criterion("amp_mv", needs=()), master_run(text), {})
    assert not row.met
    assert "not printed" in row.reason


def test_failed_measurement_fails():
    row = crossings.judge(criterion("start_us"), master_run(), {})
    assert not row.met
    assert "tstart" in row.reason


def test_stopped_run_fails_though_figures_were_printed():
    row = crossings.judge(criterion("amp_mv"), master_run(status=1), {})
    assert not row.met
    assert "stopped" in row.reason


@pytest.mark.parametrize("low, high", [(40.0, 1e9), (-1e9, 30.0)])
def test_unmet_criterion_reads_not_met(low, high):
    row = crossings.judge(criterion("amp_mv", low=low, high=high), master_run(), {})
    assert not row.met


def test_derived_envelope_change_has_its_sign():
    row = crossings.judge(criterion("envelope_change_pct"), master_run(), {})
    assert float(row.value) == pytest.approx(100 * (34.1688 / 37.6758 - 1), abs=1e-2)
    assert not row.met


def test_cmfb_margin_is_the_same_on_either_phase_branch():
    margin = crossings.cmfb_margin("s1")
    assert margin({"pm_s1_deg": 331.8}, {}) == pytest.approx(151.8)
    assert margin({"pm_s1_deg": 331.8 - 360.0}, {}) == pytest.approx(151.8)
    assert margin({"pm_s1_deg": 160.0}, {}) == pytest.approx(20.0)
