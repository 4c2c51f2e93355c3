# ---------------------------------------------------------------------------
# test_flow.py: flow bench report and metrics parsing
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from mocpamrx import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def report(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------------------
# OpenSTA slack reports
# ---------------------------------------------------------------------------

def test_slacks_in_ns_from_a_ps_report():
    setup, hold = flow.worst_slacks(report("slow.rpt"))
    assert setup == pytest.approx(0.03725)
    assert hold == pytest.approx(0.0125)


def test_slacks_keep_the_unit_and_sign_of_an_ns_report():
    setup, hold = flow.worst_slacks(report("nanoseconds.rpt"))
    assert setup == pytest.approx(0.125)
    assert hold == pytest.approx(-0.020)


def test_worst_of_split_reports_in_both_orders():
    lines = report("split.rpt").splitlines(keepends=True)
    units, first, second = lines[:2], lines[2:4], lines[4:]
    for order in (first + second, second + first):
        assert flow.worst_slacks("".join(units + order)) == pytest.approx((-0.015, 0.009))


@pytest.mark.parametrize("name", ["no_hold.rpt", "garbled.rpt", "no_units.rpt", "unconstrained.rpt"])
def test_incomplete_or_garbled_reports_fail(name):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(report(name))


def test_empty_report_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks("")


# ---------------------------------------------------------------------------
# Flow metrics
# ---------------------------------------------------------------------------

def test_metric_known_answer():
    data = flow.read_metrics(CASES / "final.json")
    assert flow.metric(data, flow.CELL_COUNT) == 14211
    assert flow.metric(data, flow.CORE_AREA) == pytest.approx(3254.81)


@pytest.mark.parametrize("key", ["finish__design__core__utilization", "detailedroute__route__drc_errors"])
def test_missing_or_text_metric_fails(key):
    data = flow.read_metrics(CASES / "final.json")
    with pytest.raises(flow.FlowError):
        flow.metric(data, key)


@pytest.mark.parametrize("name", ["truncated.json", "absent.json"])
def test_garbled_or_missing_metrics_file_fails(name):
    with pytest.raises(flow.FlowError):
        flow.read_metrics(CASES / name)


# ---------------------------------------------------------------------------
# Timing script
# ---------------------------------------------------------------------------

def test_timing_script_loads_one_library_set(tmp_path):
    script = flow.timing_script([Path("a_SS.lib"), Path("b_SS.lib")], tmp_path)
    assert script.count("read_liberty") == 2
    assert "FF" not in script
    assert f"read_sdc {flow.SDC}" in script
    assert script.index("read_spef") < script.index("report_worst_slack")
