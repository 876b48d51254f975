from pathlib import Path

import pytest

from flow.run_flow import FlowError, count_route_violations, read_route_metric, read_slacks

CASES = Path(__file__).parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def test_slacks_by_name():
    slacks = read_slacks(text("sta_pass.log"))
    assert slacks == {"setup_slack_slow_ns": 4.6981, "hold_slack_slow_ns": 0.1995,
                      "setup_slack_fast_ns": 6.1683, "hold_slack_fast_ns": 0.0520}


def test_negative_slacks_keep_their_sign():
    slacks = read_slacks(text("sta_negative.log"))
    assert slacks["setup_slack_slow_ns"] == -0.1234
    assert slacks["hold_slack_fast_ns"] == -0.0310
    assert slacks["hold_slack_slow_ns"] == 0.2100


def test_timing_log_without_end():
    with pytest.raises(FlowError, match="did not reach its end"):
        read_slacks(text("sta_no_end.log"))


def test_missing_slack():
    with pytest.raises(FlowError, match="no hold_slack_fast_ns"):
        read_slacks(text("sta_missing_hold.log"))


def test_slack_without_paths():
    with pytest.raises(FlowError, match="is no slack"):
        read_slacks(text("sta_no_paths.log"))


def test_garbled_slack():
    with pytest.raises(FlowError, match="INF"):
        read_slacks(text("sta_garbled.log"))


def test_clean_route():
    assert count_route_violations(text("route_clean.rpt")) == 0
    assert read_route_metric(text("route_metrics_clean.json")) == 0


def test_route_violations_counted():
    assert count_route_violations(text("route_three.rpt")) == 3
    assert read_route_metric(text("route_metrics_three.json")) == 3


def test_garbled_route_report():
    with pytest.raises(FlowError, match="unexpected line"):
        count_route_violations(text("route_garbled.rpt"))


@pytest.mark.parametrize("name", ["route_metrics_missing.json", "route_metrics_truncated.json"])
def test_bad_route_metrics(name):
    with pytest.raises(FlowError, match="no detailedroute__route__drc_errors"):
        read_route_metric(text(name))
