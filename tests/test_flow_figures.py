# ==============================================================================
# test_flow_figures.py  slacks and route count from the flow's reports
# ==============================================================================
import json

import pytest

from flow import figures as ff
from conftest import CASES

REPORT = CASES / "flow_corner_timing.rpt"
ROUTE = CASES / "flow_route.json"


def section(title, *slacks):
    lines = [f"### {title}"]
    for value in slacks:
        verdict = "VIOLATED" if value < 0 else "MET"
        lines += ["Startpoint: a", "Endpoint: b", f"   {value:.4f}   slack ({verdict})", ""]
    return "\n".join(lines) + "\n"


def report(order=(1, 2)):
    text = ""
    for corner in ff.CORNERS:
        for check in ff.CHECKS:
            pair = {1: 0.4, 2: -0.25}
            text += section(f"corner {corner} {check}", *(pair[n] for n in order))
        text += section(f"q to ck156 fall {corner} hold", 0.3)
    return text


# ------------------------------------------------------------------------------
# Known report
# ------------------------------------------------------------------------------
def test_known_report():
    found = ff.corner_slacks(REPORT)
    assert found["setup_slack_slow_ns"] == pytest.approx(0.123)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.121)
    assert found["setup_slack_fast_ns"] == pytest.approx(1.115)
    assert found["hold_slack_fast_ns"] == pytest.approx(-0.033)
    assert found["q_fall_hold_slack_slow_ns"] == pytest.approx(0.121)
    assert found["q_fall_hold_slack_fast_ns"] == pytest.approx(0.069)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_of_two_paths_in_either_order(tmp_path, order):
    path = tmp_path / "timing.rpt"
    path.write_text(report(order))
    found = ff.corner_slacks(path)
    for corner in ff.CORNERS:
        for check in ff.CHECKS:
            assert found[f"{check}_slack_{corner}_ns"] == pytest.approx(-0.25)


def test_corners_are_not_swapped(tmp_path):
    text = (section("corner slow setup", 0.5) + section("corner slow hold", 0.6)
            + section("corner fast hold", 0.8) + section("corner fast setup", 0.7)
            + section("q to ck156 fall slow hold", 0.6) + section("q to ck156 fall fast hold", 0.8))
    path = tmp_path / "timing.rpt"
    path.write_text(text)
    found = ff.corner_slacks(path)
    assert found["setup_slack_slow_ns"] == pytest.approx(0.5)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.6)
    assert found["setup_slack_fast_ns"] == pytest.approx(0.7)
    assert found["hold_slack_fast_ns"] == pytest.approx(0.8)


# ------------------------------------------------------------------------------
# Missing or garbled report
# ------------------------------------------------------------------------------
def test_missing_report_fails(tmp_path):
    with pytest.raises(ff.FlowReportError, match="timing.rpt"):
        ff.corner_slacks(tmp_path / "timing.rpt")


def test_missing_section_fails(tmp_path):
    path = tmp_path / "timing.rpt"
    path.write_text(report().replace("### corner fast hold", "### corner fast hald"))
    with pytest.raises(ff.FlowReportError, match="corner fast hold"):
        ff.corner_slacks(path)


def test_section_without_paths_fails(tmp_path):
    path = tmp_path / "timing.rpt"
    text = report().replace("### corner slow setup", "### corner slow setup\nNo paths found.\n### spare")
    path.write_text(text)
    with pytest.raises(ff.FlowReportError, match="no path"):
        ff.corner_slacks(path)


@pytest.mark.parametrize("line", ["   0.1x40   slack (MET)", "   slack (MET)", "   nan   slack (MET)",
                                  "   -0.2000   slack (MET)", "   0.2000   slack (LATE)"])
def test_garbled_slack_fails(tmp_path, line):
    path = tmp_path / "timing.rpt"
    path.write_text(report().replace("   0.4000   slack (MET)", line, 1))
    with pytest.raises(ff.FlowReportError):
        ff.corner_slacks(path)


def test_repeated_section_fails(tmp_path):
    path = tmp_path / "timing.rpt"
    path.write_text(report() + section("corner slow setup", 1.0))
    with pytest.raises(ff.FlowReportError, match="twice"):
        ff.corner_slacks(path)


# ------------------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------------------
def test_route_violations_known():
    assert ff.route_violations(ROUTE) == 3


@pytest.mark.parametrize("content", ["", "{", json.dumps({"detailedroute__route__wirelength": 5}),
                                     json.dumps({ff.ROUTE_KEY: "0"}), json.dumps({ff.ROUTE_KEY: -1}),
                                     json.dumps({ff.ROUTE_KEY: 1.5}), json.dumps([0])])
def test_route_violations_garbled_fails(tmp_path, content):
    path = tmp_path / "route.json"
    path.write_text(content)
    with pytest.raises(ff.FlowReportError):
        ff.route_violations(path)


def test_route_violations_missing_fails(tmp_path):
    with pytest.raises(ff.FlowReportError):
        ff.route_violations(tmp_path / "route.json")


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def test_command_fails_without_reports(tmp_path, capsys):
    assert ff.main([str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_command_prints_figures(tmp_path, capsys):
    tail = tmp_path / "reports" / ff.PLATFORM / ff.DESIGN / ff.VARIANT
    tail.mkdir(parents=True)
    (tail / ff.TIMING_REPORT).write_text(REPORT.read_text())
    logs = tmp_path / "logs" / ff.PLATFORM / ff.DESIGN / ff.VARIANT
    logs.mkdir(parents=True)
    (logs / ff.ROUTE_METRICS).write_text(ROUTE.read_text())
    assert ff.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "setup_slack_slow_ns = 0.1230" in out
    assert "hold_slack_fast_ns = -0.0330" in out
    assert "route_violations = 3" in out
