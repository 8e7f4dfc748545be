import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import trim_flow  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def case(name):
    return os.path.join(CASES, name)


def text(name):
    with open(case(name)) as handle:
        return handle.read()


# router log

def test_last_router_pass_counts():
    assert trim_flow.read_route_violations(text("route_clean.log")) == 0


def test_violations_left_are_read():
    assert trim_flow.read_route_violations(text("route_left.log")) == 3


def test_garbled_router_count_fails():
    with pytest.raises(trim_flow.FlowError, match="unparsed"):
        trim_flow.read_route_violations(text("route_garbled.log"))


def test_unfinished_routing_fails():
    with pytest.raises(trim_flow.FlowError, match="end of detailed routing"):
        trim_flow.read_route_violations(text("route_unfinished.log"))


def test_log_without_count_fails():
    with pytest.raises(trim_flow.FlowError, match="no violation count"):
        trim_flow.read_route_violations("[INFO DRT-0198] Complete detail routing.\n")


# timing reports

def test_negative_setup_slack_keeps_its_sign():
    report = text("sta_violated.rpt")
    assert trim_flow.read_worst_slack(report, "max") == pytest.approx(-0.235)
    assert trim_flow.read_worst_slack(report, "min") == pytest.approx(0.0412)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_unequal_slacks(reverse):
    lines = text("sta_unequal.rpt").splitlines()
    if reverse:
        lines.reverse()
    report = "\n".join(lines)
    assert trim_flow.read_worst_slack(report, "max") == pytest.approx(-0.5)
    assert trim_flow.read_worst_slack(report, "min") == pytest.approx(0.08)


def test_infinite_slack_fails():
    with pytest.raises(trim_flow.FlowError, match="unparsed"):
        trim_flow.read_worst_slack(text("sta_garbled.rpt"), "max")


def test_missing_hold_line_fails():
    with pytest.raises(trim_flow.FlowError, match="worst slack min"):
        trim_flow.read_worst_slack(text("sta_no_hold.rpt"), "min")


def test_unannotated_drivers_fail():
    with pytest.raises(trim_flow.FlowError, match="3 drivers lack parasitics"):
        trim_flow.check_annotation(text("sta_unannotated.rpt"))


def test_report_without_annotation_count_fails():
    with pytest.raises(trim_flow.FlowError, match="unannotated drivers"):
        trim_flow.check_annotation(text("sta_unequal.rpt"))


# figures item by item

def test_every_figure_from_good_reports():
    reports = {"slow": case("sta_violated.rpt"), "fast": case("sta_violated.rpt")}
    figures, errors = trim_flow.collect(case("route_clean.log"), reports)
    assert errors == []
    assert dict(figures) == {
        "route_violations": 0,
        "setup_slack_slow_ns": pytest.approx(-0.235),
        "hold_slack_slow_ns": pytest.approx(0.0412),
        "setup_slack_fast_ns": pytest.approx(-0.235),
        "hold_slack_fast_ns": pytest.approx(0.0412),
    }


def test_missing_report_and_corner_give_no_figure(tmp_path):
    reports = {"slow": str(tmp_path / "slow.rpt")}
    figures, errors = trim_flow.collect(str(tmp_path / "5_2_route.log"), reports)
    assert figures == []
    assert len(errors) == 3
    assert any("missing report" in error for error in errors)
    assert any(error.startswith("fast corner: no timing report") for error in errors)


def test_garbled_item_alone_is_left_out():
    reports = {"slow": case("sta_garbled.rpt"), "fast": case("sta_no_hold.rpt")}
    figures, errors = trim_flow.collect(case("route_garbled.log"), reports)
    assert [name for name, _ in figures] == ["hold_slack_slow_ns", "setup_slack_fast_ns"]
    assert len(errors) == 3
