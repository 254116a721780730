#!/usr/bin/env python3
"""Flow figure parser tests"""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PARSER = ROOT / "flow" / "flow_figures.py"
DESIGN = Path("ihp-sg13g2/cotter_cal/base")
KNOWN = "setup_slack_ns = 79.0000\nhold_slack_ns = 0.0800\nroute_violations = 2\n"

failures = 0


def check(name, condition, detail=""):
    global failures
    print(f"{'ok  ' if condition else 'FAIL'} {name} {detail}", flush=True)
    if not condition:
        failures += 1


def paths_by_corner(text):
    """Split the corner report into its slow and its fast paths."""
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.MULTILINE)[1:]
    slow = "".join(block for block in blocks if "Corner: slow" in block)
    fast = "".join(block for block in blocks if "Corner: fast" in block)
    return slow, fast


def run(folder, corners=None, route=None, drc=None):
    """Write one work folder from the cases, with any file replaced or left out (False), and parse it."""
    reports = folder / "reports" / DESIGN
    logs = folder / "logs" / DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    files = {
        reports / "6_finish_corners.rpt": (corners, "flow_corners.rpt"),
        logs / "5_2_route.json": (route, "flow_route.json"),
        reports / "5_route_drc.rpt": (drc, "flow_route_drc.rpt"),
    }
    for path, (text, case) in files.items():
        if text is False:
            continue
        path.write_text((CASES / case).read_text() if text is None else text)
    result = subprocess.run([sys.executable, str(PARSER), str(folder)], capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr.strip()


def expect_failure(name, code, output, message):
    check(name, code != 0 and output == "", f"(exit {code}: {message})")


corners = (CASES / "flow_corners.rpt").read_text()
route = (CASES / "flow_route.json").read_text()
slow, fast = paths_by_corner(corners)

with tempfile.TemporaryDirectory() as work:
    work = Path(work)

    # read the hand-written reports
    code, output, message = run(work / "known")
    check("known answer", code == 0 and output == KNOWN, repr(output) if output != KNOWN else "")

    # swap the corners
    code, output, message = run(work / "fast_first", corners=fast + slow)
    check("fast corner first", code == 0 and output == KNOWN, repr(output) if output != KNOWN else "")

    # move the worst setup path to the fast corner, in either order
    fast_worse = fast.replace("79.5000   slack", "78.5000   slack")
    for name, text in [("slow first", slow + fast_worse), ("fast first", fast_worse + slow)]:
        code, output, message = run(work / f"fast_worse_{name}", corners=text)
        check(f"worse setup at fast, {name}", code == 0 and output.startswith("setup_slack_ns = 78.5000\n"),
              repr(output))

    # keep a violated slack's sign
    violated = corners.replace("0.0800   slack (MET)", "-0.0310   slack (VIOLATED)")
    code, output, message = run(work / "violated", corners=violated)
    check("violated hold", code == 0 and "hold_slack_ns = -0.0310\n" in output, repr(output))

    # read a clean route from both route files
    code, output, message = run(work / "clean", route=route.replace('drc_errors": 2', 'drc_errors": 0'), drc="")
    check("clean route", code == 0 and output.endswith("route_violations = 0\n"), repr(output))

    # leave out each file
    for name, files in [
        ("corner report", {"corners": False}),
        ("route metrics", {"route": False}),
        ("route report", {"drc": False}),
    ]:
        code, output, message = run(work / f"missing {name}", **files)
        expect_failure(f"missing {name}", code, output, message)

    # garble each report
    for name, files in [
        ("slack without a number", {"corners": corners.replace("79.0000   slack", "slack", 1)}),
        ("path without a corner", {"corners": corners.replace("Corner: fast\n", "", 1)}),
        ("no fast corner", {"corners": slow + "No paths found.\n"}),
        ("no paths", {"corners": "No paths found.\n"}),
        ("truncated metrics", {"route": route[: len(route) // 2]}),
        ("metrics without the count", {"route": route.replace('"detailedroute__route__drc_errors":', '"other":')}),
        ("markers against the count", {"drc": ""}),
    ]:
        code, output, message = run(work / name.replace(" ", "_"), **files)
        expect_failure(name, code, output, message)

print(f"failures = {failures}")
sys.exit(1 if failures else 0)
