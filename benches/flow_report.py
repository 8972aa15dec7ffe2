#!/usr/bin/env python3
"""Figures of the flow bench, from the reports and metrics of a finished OpenROAD flow run."""

import argparse
import json
import math
import os
import sys

CORNERS = ("slow", "fast")
DELAYS = ("max", "min")
RUN = os.path.join("sky130hd", "wta8_logic", "base")
SLACK_REPORT = os.path.join("reports", RUN, "6_corner_slack.rpt")
ROUTE_METRICS = os.path.join("logs", RUN, "5_2_route.json")
DRC_KEY = "detailedroute__route__drc_errors"


class ReportError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def corner_slack(path):
    """Worst slack over the path groups of each (corner, delay) section."""
    sections = {}
    rows = None
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        fields = line.split()
        if not fields or fields == ["Group", "Slack"] or set(line.strip()) == {"-"}:
            continue
        if len(fields) == 2 and fields[0] in CORNERS and fields[1] in DELAYS:
            key = tuple(fields)
            if key in sections:
                raise ReportError(f"{path} line {number}: section '{line.strip()}' appears twice")
            rows = sections[key] = []
            continue
        if rows is None:
            raise ReportError(f"{path} line {number}: '{line.strip()}' comes before any section")
        if len(fields) != 2:
            raise ReportError(f"{path} line {number}: cannot parse '{line.strip()}'")
        try:
            value = float(fields[1])
        except ValueError:
            raise ReportError(f"{path} line {number}: slack '{fields[1]}' is not a number")
        if not math.isfinite(value):
            raise ReportError(f"{path} line {number}: slack of {fields[0]} is {fields[1]}")
        rows.append(value)

    worst = {}
    for corner in CORNERS:
        for delay in DELAYS:
            if (corner, delay) not in sections:
                raise ReportError(f"{path} has no section '{corner} {delay}'")
            if not sections[(corner, delay)]:
                raise ReportError(f"{path} section '{corner} {delay}' lists no path group")
            worst[(corner, delay)] = min(sections[(corner, delay)])
    return worst


def route_violations(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error.msg} at line {error.lineno}")
    if not isinstance(metrics, dict) or DRC_KEY not in metrics:
        raise ReportError(f"{path} has no {DRC_KEY}")
    count = metrics[DRC_KEY]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ReportError(f"{path}: {DRC_KEY} is {count!r}, not a count")
    return count


def figures(work):
    worst = corner_slack(os.path.join(work, SLACK_REPORT))
    return {
        "setup_slack_ns": min(worst[(corner, "max")] for corner in CORNERS),
        "hold_slack_ns": min(worst[(corner, "min")] for corner in CORNERS),
        "route_violations": route_violations(os.path.join(work, ROUTE_METRICS)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", nargs="?", default=os.path.join("build", "flow"),
                        help="the flow's WORK_HOME (default: build/flow)")
    args = parser.parse_args(argv)
    try:
        values = figures(args.work)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"route_violations = {values['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
