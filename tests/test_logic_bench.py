#!/usr/bin/env python3
"""Logic bench parsing tests"""

import importlib.util
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"

spec = importlib.util.spec_from_file_location("logic", ROOT / "benches/logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

failures = []


def expect(case, condition, detail):
    print(f"  {'ok  ' if condition else 'FAIL'} {case}: {detail}")
    if not condition:
        failures.append(case)


def judge(text):
    """Return the failed checks of one run's log, or the bench's error."""
    try:
        return logic.judge_run(logic.read_figures(text, logic.RUN_FIGURES))[1]
    except logic.BenchError as error:
        return error


def refused(result):
    return isinstance(result, logic.BenchError)


def replace(text, name, values):
    """Reprint one figure of a log."""
    changed, count = re.subn(rf"^{name} = .*$", f"{name} = {values}", text, flags=re.M)
    assert count == 1, f"the log prints {name} {count} times"
    return changed


def main():
    clean = (CASES / "logic_run.log").read_text()
    early = (CASES / "logic_run_one_flop_sync.log").read_text()
    reset = (CASES / "cotter_cal_tb.log").read_text()
    unknown = (CASES / "cotter_cal_tb_no_trim_reset.log").read_text()

    # recorded runs: the clean logic, then one synchroniser flop
    print("recorded run, +0.7 mV, release 8 ns before the edge")
    result = judge(clean)
    expect("clean run passes", result == [], result)
    result = judge(early)
    expect("one flop decides one edge early", not refused(result) and len(result) == 2
           and all("expected at edge" in line for line in result), result)

    # release 0.1 ns before the edge, inside the setup margin, so DONE is due at edge 15
    print("the same run with the release moved into the setup margin")
    result = judge(replace(clean, "release_time", "3.504E-07"))
    expect("late release expects edge 15", not refused(result) and len(result) == 2
           and "expected at edge 15" in result[1], result)

    # DONE that never rises fails its own check and the four that depend on it
    print("the same run with DONE never rising")
    result = judge(replace(clean, "done_rise", "-1"))
    expect("missing DONE fails five checks", not refused(result) and len(result) == 5, result)
    result = judge(replace(clean, "trim_high", "0 0 0 1.2 0 1.2"))
    expect("moved trim bits fail", not refused(result) and result == ["T3 changed after DONE"], result)

    # a missing, garbled, short or repeated line stops the bench
    print("logs that the bench must refuse")
    result = judge(re.sub(r"^done_rise = .*\n", "", clean, flags=re.M))
    expect("missing line", refused(result) and "done_rise" in str(result), result)
    result = judge(replace(clean, "sel_fall", "1.55176E-06x"))
    expect("garbled value", refused(result) and "sel_fall" in str(result), result)
    result = judge(replace(clean, "trim_end", "0 0 0 0 1.2"))
    expect("short vector", refused(result) and "trim_end" in str(result), result)
    result = judge(clean + "half = 0.6\n")
    expect("repeated line", refused(result) and "twice" in str(result), result)
    result = judge(replace(clean, "reference_code", "31.5"))
    expect("fractional reference code", refused(result), result)
    result = judge("")
    expect("empty log", refused(result), result)

    # reset test: the clean logic, then trim without a reset value
    print("recorded reset tests")
    counts = logic.read_reset(reset)
    expect("clean reset", counts == {"searches": 19, "unknown_outputs": 0}, counts)
    counts = logic.read_reset(unknown)
    listed = sum(line.rsplit("(", 1)[1].count("x") for line in unknown.splitlines()
                 if line.startswith("FAIL") and "unknown" in line)
    expect("trim without reset", counts["unknown_outputs"] == 74 == listed, (counts, listed))

    # a reset log without its count, garbled, or with no check
    print("reset logs that the bench must refuse")
    for case, text in [("missing count", reset.replace("unknown_outputs = 0\n", "")),
                       ("garbled count", reset.replace("unknown_outputs = 0", "unknown_outputs = O")),
                       ("no search", reset.replace("searches = 19", "searches = 0"))]:
        try:
            logic.read_reset(text)
            expect(case, False, "read without an error")
        except logic.BenchError as error:
            expect(case, True, error)

    print(f"{len(failures)} failed" if failures else "all logic bench parsing tests passed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
