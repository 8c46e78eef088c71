"""Flow report readers"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import reports  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# Slack at each corner

def test_corner_slacks_take_the_least_group_of_each_section():
    slacks = reports.corner_slacks(case("flow_corners.txt"))
    assert slacks[("slow", "setup")] == pytest.approx(0.0108)
    assert slacks[("slow", "hold")] == pytest.approx(0.2857)
    assert slacks[("fast", "setup")] == pytest.approx(0.8460)
    assert slacks[("fast", "hold")] == pytest.approx(0.0937)


def test_corner_slacks_follow_the_section_not_its_place():
    slacks = reports.corner_slacks(case("flow_corners_swapped.txt"))
    assert reports.corner_slack(slacks, "fast", "setup") == pytest.approx(0.7)
    assert reports.corner_slack(slacks, "fast", "hold") == pytest.approx(0.2)
    assert reports.corner_slack(slacks, "slow", "setup") == pytest.approx(0.4)
    assert reports.corner_slack(slacks, "slow", "hold") == pytest.approx(0.6)


def test_negative_slack_stays_negative():
    slacks = reports.corner_slacks(case("flow_corners_negative.txt"))
    assert reports.corner_slack(slacks, "slow", "setup") == pytest.approx(-0.53)
    assert reports.corner_slack(slacks, "slow", "hold") == pytest.approx(-0.07)


def test_missing_corner_fails():
    slacks = reports.corner_slacks(case("flow_corners_missing.txt"))
    with pytest.raises(reports.ReportError):
        reports.corner_slack(slacks, "fast", "hold")


def test_garbled_slack_fails():
    with pytest.raises(reports.ReportError):
        reports.corner_slacks(case("flow_corners_garbled.txt"))


def test_section_without_paths_fails():
    with pytest.raises(reports.ReportError):
        reports.corner_slacks(case("flow_corners_empty.txt"))


def test_empty_report_has_no_slack():
    with pytest.raises(reports.ReportError):
        reports.corner_slack(reports.corner_slacks(""), "slow", "setup")


# Routing and antenna violations

def test_route_violations_take_the_last_iteration():
    assert reports.route_violations(case("flow_route.txt"), "") == 0
    assert reports.route_violations(case("flow_route_left.txt"), case("flow_route_drc.txt")) == 2


def test_route_count_must_match_its_drc_report():
    with pytest.raises(reports.ReportError):
        reports.route_violations(case("flow_route_left.txt"), "")
    with pytest.raises(reports.ReportError):
        reports.route_violations(case("flow_route.txt"), case("flow_route_drc.txt"))


def test_garbled_route_count_fails():
    with pytest.raises(reports.ReportError, match="unreadable"):
        reports.route_violations(case("flow_route_garbled.txt"), "")


def test_garbled_antenna_count_fails():
    text = case("flow_route.txt").replace("Found 0 net violations", "Found no net violations")
    with pytest.raises(reports.ReportError, match="unreadable"):
        reports.antenna_violations(text)


def test_antenna_violations_take_the_last_check():
    assert reports.antenna_violations(case("flow_route.txt")) == (0, 0)
    assert reports.antenna_violations(case("flow_route_left.txt")) == (1, 2)


def test_missing_antenna_check_fails():
    with pytest.raises(reports.ReportError):
        reports.antenna_violations(case("flow_corners.txt"))


# Design figures and power

def test_design_figures_leave_out_tap_cells():
    figures = reports.design_figures(case("flow_metrics.txt"))
    assert figures["cells"] == 5301 - 1298
    assert figures["cell_area_um2"] == pytest.approx(42074.1 - 1624.06)
    assert figures["area_um2"] == pytest.approx(89380.1)
    assert figures["utilization_pct"] == pytest.approx(42.1349)


def test_missing_metric_fails():
    with pytest.raises(reports.ReportError):
        reports.design_figures(case("flow_metrics_partial.txt"))
    with pytest.raises(reports.ReportError):
        reports.design_figures(case("flow_corners.txt"))


def test_power_reads_both_totals_in_watts():
    running, lock = reports.power(case("flow_power.txt"))
    assert running == pytest.approx(5.383438e-3)
    assert lock == pytest.approx(1.478880e-3)


def test_power_without_lock_estimate_fails():
    with pytest.raises(reports.ReportError):
        reports.power(case("flow_power_nolock.txt"))
