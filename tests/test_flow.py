"""Figures read from the OpenROAD flow's reports."""

from pathlib import Path

import pytest

from measure.flow import (ReportError, drc_items, gating_checks, read_text, route_violations,
                          worst_slacks)

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_worst_slacks_of_a_corner():
    assert worst_slacks(case("flow_timing_slow.rpt")) == (183.665, 0.558)


def test_negative_slack_reads_negative():
    assert worst_slacks(case("flow_timing_negative.rpt")) == (-2.410, -0.125)


def test_setup_and_hold_are_not_swapped():
    text = "worst slack min 0.2\nworst slack max 150.0\n"
    assert worst_slacks(text) == (150.0, 0.2)


@pytest.mark.parametrize("name", ["flow_timing_no_path.rpt", "flow_timing_cut.rpt"])
def test_a_report_without_a_timed_path_fails(name):
    with pytest.raises(ReportError):
        worst_slacks(case(name))


def test_a_slack_printed_twice_fails():
    with pytest.raises(ReportError):
        worst_slacks("worst slack max 1.0\nworst slack max 2.0\nworst slack min 0.1\n")


def test_gating_checks_of_a_corner():
    assert gating_checks(case("flow_timing_slow.rpt")) == [
        ("_232_/B", 310.264374, 0.819540), ("_233_/A2", 310.222839, 0.852850)]
    assert gating_checks(case("flow_timing_negative.rpt"))[0][2] == -0.125


@pytest.mark.parametrize("text", [
    "worst slack max 1.0\nworst slack min 0.1\n",           # gating checks lost
    "gating check _232_/B setup 310.2\n",                    # cut line
    "gating check _232_/B setup INF hold INF\n",             # no path through the gate
])
def test_missing_or_garbled_gating_checks_fail(text):
    with pytest.raises(ReportError):
        gating_checks(text)


def test_route_violations_add_drc_errors_and_antennas():
    assert route_violations(case("flow_route.json")) == 4


@pytest.mark.parametrize("text", [
    case("flow_route_no_antenna.json"),
    '{"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0}',
    '{"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0}',
    '{"detailedroute__route__drc_errors": 0, ',
    "[]",
])
def test_missing_or_garbled_route_metrics_fail(text):
    with pytest.raises(ReportError):
        route_violations(text)


def test_drc_items_counted():
    assert drc_items(case("flow_drc.lyrdb")) == 2
    assert drc_items(case("flow_drc_clean.lyrdb")) == 0


@pytest.mark.parametrize("text", [
    case("flow_drc_cut.lyrdb"),
    "<report-database><cells/></report-database>",
    "<other><items/></other>",
    "",
])
def test_missing_or_garbled_drc_report_fails(text):
    with pytest.raises(ReportError):
        drc_items(text)


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(ReportError):
        read_text(tmp_path / "6_drc.lyrdb")
