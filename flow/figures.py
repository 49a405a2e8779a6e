#!/usr/bin/env python3
# ==============================================================================
# figures.py  slacks and route violations from the flow's reports
# ==============================================================================
import argparse
import json
import math
import pathlib
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
PLATFORM = "sky130hd"
DESIGN = "rx_logic"
VARIANT = "base"

TIMING_REPORT = "6_corner_timing.rpt"
ROUTE_METRICS = "5_2_route.json"
ROUTE_KEY = "detailedroute__route__drc_errors"

SECTION = re.compile(r"^###\s+(.*?)\s*$")
SLACK = re.compile(r"^\s*(\S+)\s+slack\s+\((MET|VIOLATED)\)\s*$")


class FlowReportError(Exception):
    pass


# ------------------------------------------------------------------------------
# Timing report
# ------------------------------------------------------------------------------
def sections(text, path):
    """Lines of each '### title' section, by title."""
    found = {}
    title = None
    for line in text.splitlines():
        match = SECTION.match(line)
        if match:
            title = match.group(1)
            if title in found:
                raise FlowReportError(f"{path}: section '{title}' appears twice")
            found[title] = []
        elif title is not None:
            found[title].append(line)
    return found


def worst_slack(lines, where):
    """Smallest slack of the paths in one section, in ns."""
    slacks = []
    for line in lines:
        if "slack" not in line.lower():
            continue
        match = SLACK.match(line)
        if not match:
            raise FlowReportError(f"{where}: unreadable slack line {line.strip()!r}")
        try:
            value = float(match.group(1))
        except ValueError:
            raise FlowReportError(f"{where}: slack {match.group(1)!r} is not a number") from None
        if not math.isfinite(value):
            raise FlowReportError(f"{where}: slack {match.group(1)!r} is not finite")
        if (value < 0) != (match.group(2) == "VIOLATED"):
            raise FlowReportError(f"{where}: slack {value} disagrees with its verdict {match.group(2)}")
        slacks.append(value)
    if not slacks:
        raise FlowReportError(f"{where}: no path in the section")
    return min(slacks)


def corner_slacks(path):
    """Worst setup and hold slack of each corner, keyed 'setup_slack_slow_ns' and so on."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FlowReportError(f"{path}: {error.strerror}") from None
    found = sections(text, path)
    figures = {}
    for corner in CORNERS:
        for check in CHECKS:
            title = f"corner {corner} {check}"
            if title not in found:
                raise FlowReportError(f"{path}: no section '{title}'")
            figures[f"{check}_slack_{corner}_ns"] = worst_slack(found[title], f"{path}, {title}")
    for corner in CORNERS:
        title = f"q to ck156 fall {corner} hold"
        if title not in found:
            raise FlowReportError(f"{path}: no section '{title}'")
        figures[f"q_fall_hold_slack_{corner}_ns"] = worst_slack(found[title], f"{path}, {title}")
    return figures


# ------------------------------------------------------------------------------
# Detailed route
# ------------------------------------------------------------------------------
def route_violations(path):
    """Violations that the detailed router left, from its metrics."""
    path = pathlib.Path(path)
    try:
        metrics = json.loads(path.read_text())
    except OSError as error:
        raise FlowReportError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: not JSON ({error.msg})") from None
    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise FlowReportError(f"{path}: no {ROUTE_KEY}")
    value = metrics[ROUTE_KEY]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowReportError(f"{path}: {ROUTE_KEY} is {value!r}, not a count")
    return value


# ------------------------------------------------------------------------------
# Flow folder
# ------------------------------------------------------------------------------
def flow_figures(work):
    work = pathlib.Path(work)
    tail = pathlib.Path(PLATFORM) / DESIGN / VARIANT
    figures = corner_slacks(work / "reports" / tail / TIMING_REPORT)
    figures["route_violations"] = route_violations(work / "logs" / tail / ROUTE_METRICS)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the routed logic's figures")
    parser.add_argument("work", help="the flow's WORK_HOME")
    args = parser.parse_args(argv)
    try:
        figures = flow_figures(args.work)
    except FlowReportError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
