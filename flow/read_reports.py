#!/usr/bin/env python3
import json
import math
import sys
from pathlib import Path

CORNERS = ("slow", "fast")


def fail(message):
    print(f"flow reports: {message}", file=sys.stderr)
    sys.exit(2)


def read_json(path):
    if not path.is_file():
        fail(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except ValueError as error:
        fail(f"{path} can't be parsed: {error}")


def number(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        fail(f"{path} has no finite {key}")
    return value


def corner_slacks(path):
    if not path.is_file():
        fail(f"{path} is missing")
    slacks = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 3:
            fail(f"{path} has an unreadable line: {line!r}")
        corner, name, text = words
        try:
            value = float(text)
        except ValueError:
            fail(f"{path} has no number in {line!r}")
        # OpenSTA gives 1e30 where a corner has no constrained path.
        if not math.isfinite(value) or abs(value) > 1e6:
            fail(f"{path} gives {name} at {corner} as {text}, so nothing was timed there")
        slacks[(corner, name)] = value
    for corner in CORNERS:
        for name in ("setup_slack_ns", "hold_slack_ns"):
            if (corner, name) not in slacks:
                fail(f"{path} has no {name} at the {corner} corner")
    return slacks


def main():
    if len(sys.argv) != 2:
        fail("usage: read_reports.py WORK_FOLDER")
    work = Path(sys.argv[1])
    logs = work / "logs/sky130hd/trim_sar/base"
    reports = work / "reports/sky130hd/trim_sar/base"

    # SLACK
    slacks = corner_slacks(reports / "6_corner_slack.rpt")
    setup = min(slacks[(corner, "setup_slack_ns")] for corner in CORNERS)
    hold = min(slacks[(corner, "hold_slack_ns")] for corner in CORNERS)

    # Cross-check against the flow's own worst-corner metrics.
    final_path = logs / "6_report.json"
    final = read_json(final_path)
    for name, worst, key in (("setup", setup, "finish__timing__setup__ws"),
                             ("hold", hold, "finish__timing__hold__ws")):
        metric = number(final, key, final_path)
        if abs(metric - worst) > 0.001:
            fail(f"worst {name} slack {worst} over the corners differs from {key} = {metric}")

    # ROUTING
    route_path = logs / "5_2_route.json"
    route = read_json(route_path)
    violations = number(route, "detailedroute__route__drc_errors", route_path)
    if not (reports / "5_route_drc.rpt").is_file():
        fail(f"{reports / '5_route_drc.rpt'} is missing")

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {int(violations)}")


if __name__ == "__main__":
    main()
