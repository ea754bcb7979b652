from pathlib import Path

import pytest

from akebi_rxfront.flow_reports import corner_slack, derates, drc_markers, route_errors, worst_slacks

ROOT = Path(__file__).resolve().parent.parent


def test_slow_corner_setup_and_hold(cases):
    text = (cases / "flow_timing_slow.log").read_text()
    assert worst_slacks(text, "slow") == (5.5761, 0.2752)
    assert corner_slack(text, "slow") == 0.2752


def test_hold_miss_keeps_its_sign(cases):
    text = (cases / "flow_timing_fast_hold_miss.log").read_text()
    assert worst_slacks(text, "fast") == (5.8239, -0.0312)
    assert corner_slack(text, "fast") == -0.0312


def test_corner_mix_up_fails(cases):
    with pytest.raises(ValueError, match="for corner slow, not fast"):
        worst_slacks((cases / "flow_timing_slow.log").read_text(), "fast")


@pytest.mark.parametrize(
    "name, message",
    [
        ("flow_timing_no_hold.log", "no hold worst slack"),
        ("flow_timing_unconstrained.log", "not finite"),
        ("flow_final_drc.log", "no timing corner line"),
    ],
)
def test_bad_timing_log_fails(cases, name, message):
    with pytest.raises(ValueError, match=message):
        worst_slacks((cases / name).read_text(), "fast")


def test_final_drc_markers(cases):
    assert drc_markers((cases / "flow_final_drc.log").read_text()) == 3
    with pytest.raises(ValueError, match="no final drc marker count"):
        drc_markers((cases / "flow_timing_slow.log").read_text())


def test_route_errors_take_the_last_iteration(cases):
    assert route_errors((cases / "flow_route_metrics.json").read_text()) == 2


def test_route_errors_missing_or_garbled(cases):
    with pytest.raises(ValueError, match="no detailedroute__route__drc_errors"):
        route_errors((cases / "flow_route_metrics_no_count.json").read_text())
    with pytest.raises(ValueError, match="not JSON"):
        route_errors((cases / "flow_timing_slow.log").read_text())


def test_project_sdc_derates():
    assert derates((ROOT / "flow" / "tm_decode" / "constraint.sdc").read_text()) == (0.95, 1.05)


def test_weak_derate_fails(cases):
    with pytest.raises(ValueError, match="late derate 1.02 is below 1.05"):
        derates((cases / "flow_derate_weak.sdc").read_text())
