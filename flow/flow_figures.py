#!/usr/bin/env python3
"""Figures of the routed calibration logic"""

import json
import re
import sys
from pathlib import Path

DESIGN = Path("ihp-sg13g2/cotter_cal/base")
CORNERS = ("slow", "fast")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$")
MARKER = re.compile(r"^violation type: ", re.MULTILINE)


class FigureError(Exception):
    pass


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None


def corner_slacks(path):
    """Return the slacks of the report's paths as {(path type, corner): [ns, ...]}."""
    text = read(path)
    slacks = {}
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.MULTILINE)[1:]
    if not blocks:
        raise FigureError(f"{path}: no timing paths")
    for block in blocks:
        first = block.splitlines()[0]
        kind = re.search(r"^Path Type: (max|min)\s*$", block, re.MULTILINE)
        corner = re.search(r"^Corner: (\S+)\s*$", block, re.MULTILINE)
        values = [match.group(1) for match in map(SLACK.match, block.splitlines()) if match]
        if not kind or not corner or len(values) != 1:
            raise FigureError(f"{path}: unreadable path at '{first}'")
        if corner.group(1) not in CORNERS:
            raise FigureError(f"{path}: unknown corner {corner.group(1)}")
        slacks.setdefault((kind.group(1), corner.group(1)), []).append(float(values[0]))
    return slacks


def worst_slack(slacks, kind, path):
    """Return the least slack of one path type, which every corner must report."""
    values = []
    for corner in CORNERS:
        if (kind, corner) not in slacks:
            raise FigureError(f"{path}: no {kind} path at corner {corner}")
        values += slacks[(kind, corner)]
    return min(values)


def route_violations(metrics_path, drc_path):
    """Return the detailed router's last violation count, checked against its marker report."""
    try:
        metrics = json.loads(read(metrics_path))
    except json.JSONDecodeError as error:
        raise FigureError(f"{metrics_path}: not JSON ({error})") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if type(count) is not int or count < 0:
        raise FigureError(f"{metrics_path}: no count in detailedroute__route__drc_errors")
    markers = len(MARKER.findall(read(drc_path)))
    if markers != count:
        raise FigureError(f"{drc_path}: {markers} markers against {count} in {metrics_path}")
    return count


def figures(work):
    work = Path(work)
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN

    # read setup and hold from each corner's worst paths (flow/final_corners.tcl, at the finish)
    corner_report = reports / "6_finish_corners.rpt"
    slacks = corner_slacks(corner_report)
    setup = worst_slack(slacks, "max", corner_report)
    hold = worst_slack(slacks, "min", corner_report)

    # count violations in the detailed router's metrics and its marker report
    violations = route_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt")
    return setup, hold, violations


def main(argv):
    if len(argv) != 2:
        print("usage: flow_figures.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        setup, hold, violations = figures(argv[1])
    except FigureError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
