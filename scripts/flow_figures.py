"""Slack, route violations and size of the logic flow run, from its own logs and reports."""

import argparse
import math
import re
import sys
from pathlib import Path

SLACK_NAMES = ("setup_slack_ns", "hold_slack_ns")
COUNT_NAMES = ("slew_violations",)
SIZE_NAMES = ("cells", "core_area_um2")
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"

# anything beyond this is the timer's value for an unconstrained design
LARGEST_SLACK_NS = 1e4


class FlowReportError(Exception):
    pass


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{what} missing: {path}")
    return path.read_text(errors="replace")


def read_slack(path):
    """Setup and hold slack in ns, slew violations, cell count and core area of one corner's timing session."""
    text = read_text(path, "timing log")
    if re.search(r"^\[ERROR", text, re.MULTILINE):
        raise FlowReportError(f"{path}: the timing session reported an error")
    values = {}
    for name in SLACK_NAMES + COUNT_NAMES + SIZE_NAMES:
        found = re.findall(rf"^{name} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowReportError(f"{path}: expected one '{name}' line, found {len(found)}")
        if not re.fullmatch(NUMBER, found[0]):
            raise FlowReportError(f"{path}: '{name} {found[0]}' is not a number")
        if name in COUNT_NAMES and not found[0].isdigit():
            raise FlowReportError(f"{path}: '{name} {found[0]}' is not a count")
        value = float(found[0])
        if not math.isfinite(value) or (name in SLACK_NAMES and abs(value) > LARGEST_SLACK_NS):
            raise FlowReportError(f"{path}: {name} = {found[0]} means nothing was timed")
        values[name] = value
    return values


def route_violations(route_log, drc_report):
    """Violations left by the detailed router, from its log and its final DRC report, which must agree."""
    log = read_text(route_log, "detailed route log")
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowReportError(f"{route_log}: no violation count from the detailed router")
    logged = int(counts[-1])

    report = read_text(drc_report, "detailed route DRC report")
    reported = len(re.findall(r"^violation type:", report, re.MULTILINE))
    if reported == 0 and report.strip():
        raise FlowReportError(f"{drc_report}: text without a violation entry")
    if reported != logged:
        raise FlowReportError(f"{drc_report} lists {reported} violations, the router's log {logged}")
    return logged


def parse_corner(text):
    corner, separator, path = text.partition("=")
    if not separator or not re.fullmatch(r"\w+", corner) or not path:
        raise FlowReportError(f"'{text}' is not CORNER=LOG")
    return corner, path


def figures(slack_logs, route_log, drc_report):
    """Figures in print order: worst over the corners first, then each corner, then route and size."""
    if not slack_logs:
        raise FlowReportError("no corner given")
    corners = dict(parse_corner(text) for text in slack_logs)
    if len(corners) != len(slack_logs):
        raise FlowReportError("a corner is given twice")
    slack = {corner: read_slack(path) for corner, path in corners.items()}

    result = {}
    for name in SLACK_NAMES:
        result[name] = min(values[name] for values in slack.values())
    for corner, values in slack.items():
        for name in SLACK_NAMES:
            result[name.replace("_slack_", f"_slack_{corner}_")] = values[name]
    for name in COUNT_NAMES:
        result[name] = max(values[name] for values in slack.values())
    result["route_violations"] = route_violations(route_log, drc_report)

    # size does not depend on the corner, so every session must give the same
    for name in SIZE_NAMES:
        sizes = {values[name] for values in slack.values()}
        if len(sizes) != 1:
            raise FlowReportError(f"{name} differs between the corners: {sorted(sizes)}")
        result[name] = sizes.pop()
    return result


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--slack", nargs="+", required=True, metavar="CORNER=LOG")
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc-report", required=True)
    args = parser.parse_args(argv)
    try:
        result = figures(args.slack, args.route_log, args.drc_report)
    except FlowReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if name in ("route_violations", "cells") + COUNT_NAMES:
            print(f"{name} = {int(value)}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
