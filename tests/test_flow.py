"""Flow bench: slack, violation and cell count readers"""

from pathlib import Path

import pytest

from blellip import flow

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# Slack

def test_slack_of_each_corner():
    print("slack at both corners from the routed report")
    slacks = flow.corner_slacks(case("corner_slack.rpt"))
    assert slacks == {("setup", "slow"): 0.867, ("hold", "slow"): 0.848,
                      ("setup", "fast"): 2.381, ("hold", "fast"): 0.252}
    assert flow.worst_slacks(slacks) == {"setup_slack_ns": 0.867, "hold_slack_ns": 0.252}


@pytest.mark.parametrize("name", ["corner_slack_slow_first.rpt", "corner_slack_fast_first.rpt"])
def test_worst_corner_in_either_order(name):
    print(f"worst slack over the corners, {name}")
    worst = flow.worst_slacks(flow.corner_slacks(case(name)))
    assert worst == {"setup_slack_ns": 0.41, "hold_slack_ns": 0.12}


def test_negative_slack_and_worst_path_group():
    print("negative slack, and the worse of two path groups")
    slacks = flow.corner_slacks(case("corner_slack_negative.rpt"))
    assert slacks[("setup", "slow")] == -0.425
    assert flow.worst_slacks(slacks) == {"setup_slack_ns": -0.425, "hold_slack_ns": -0.05}


@pytest.mark.parametrize("name, message", [
    ("corner_slack_no_fast_hold.rpt", "no hold section for the fast corner"),
    ("corner_slack_garbled.rpt", "unparsed slack line"),
    ("corner_slack_no_paths.rpt", "no hold slack at the fast corner"),
])
def test_incomplete_slack_report_fails(name, message):
    print(f"incomplete report {name}")
    with pytest.raises(flow.FlowError, match=message):
        flow.corner_slacks(case(name))


def test_repeated_section_fails():
    print("a section given twice")
    text = case("corner_slack.rpt") + "\n== hold fast\n            9.000   slack (MET)\n"
    with pytest.raises(flow.FlowError, match="twice"):
        flow.corner_slacks(text)


def test_empty_slack_report_fails():
    print("empty report")
    with pytest.raises(flow.FlowError, match="no setup section"):
        flow.corner_slacks("")


# Violations

def test_clean_route_counts_its_last_iteration():
    print("clean route after an iteration with violations")
    assert flow.violations(case("route_clean.log"), case("route_clean_drc.rpt")) == (0, 0)


def test_route_with_violations():
    print("three routing markers and one antenna net")
    assert flow.violations(case("route_violations.log"), case("route_violations_drc.rpt")) == (3, 1)


def test_route_count_must_match_its_report():
    print("router count against an empty marker report")
    with pytest.raises(flow.FlowError, match="counts 3 violations and its report holds 0"):
        flow.violations(case("route_violations.log"), case("route_clean_drc.rpt"))


def test_garbled_route_count_fails():
    print("garbled router count")
    with pytest.raises(flow.FlowError, match="unparsed routing violation line"):
        flow.violations(case("route_garbled.log"), "")


def test_missing_antenna_count_fails():
    print("no antenna check in the log")
    with pytest.raises(flow.FlowError, match="no antenna violation count"):
        flow.violations(case("route_no_antenna.log"), "")


def test_missing_route_count_fails():
    print("no router count in the log")
    with pytest.raises(flow.FlowError, match="no routing violation count"):
        flow.violations("[INFO ANT-0002] Found 0 net violations.\n", "")


# Cells

def test_cell_table():
    print("cell type table of the final report")
    counts = flow.cell_counts(case("final_report.log"))
    assert counts["Total"] == 340
    assert counts["Fill cell"] == 277 and counts["Multi-Input combinational cell"] == 13


def test_missing_cell_table_fails():
    print("final report without its cell table")
    with pytest.raises(flow.FlowError, match="no cell type table"):
        flow.cell_counts("Report metrics stage 6, finish...\n")


# Environment

def test_flow_environment_is_short_and_has_a_home(monkeypatch, tmp_path):
    print("TMPDIR, TERM and HOME for the flow")
    monkeypatch.setenv("TMPDIR", "/a/very/long/temporary/folder/name/over/forty/five/characters")
    monkeypatch.setenv("TERM", "dumb")
    monkeypatch.setenv("HOME", "")
    env = flow.environment(tmp_path)
    assert env["TMPDIR"] == "/tmp"
    assert env["TERM"] == "xterm"
    assert env["HOME"] == str(tmp_path)


def test_missing_flow_home_fails(monkeypatch, tmp_path):
    print("FLOW_HOME unset")
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(flow.FlowError, match="FLOW_HOME"):
        flow.run_flow(tmp_path)
