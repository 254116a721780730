#!/usr/bin/env python3
"""cotter-guard logic bench"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/logic.sp"
RESET_BENCH = ROOT / "benches/cotter_cal_tb.sv"
LOGIC = ROOT / "rtl/cotter_cal.sv"
BUILT = [ROOT / "build/cotter_cal_cosim.so", ROOT / "build/receiver.osdi"]

# model offsets from beyond code 0 to beyond code 63
# Each lies at least a tenth of a step from a code boundary, so the transient and the DC search
# cannot disagree on a marginal decision.
OFFSETS_MV = [-60.0, -45.5, -43.6, -41.8, -35.0, -23.4, -10.5, -0.7, 0.7, 2.2,
              12.5, 23.9, 33.6, 42.0, 43.6, 45.5, 60.0]

# rst_n release against the fourth clock edge, at 350.5 ns, negative before it
EDGE_NS = 350.5
RELEASES_NS = [-48.0, -35.0, -20.0, -8.0, -2.0, -0.5, 0.5, 2.0, 8.0, 20.0, 35.0, 48.0]

# Edges are counted from the one nearest the release. A release at least SETUP_NS before it is
# taken on that edge and DONE rises at edge 14, and a later one waits for the next, so DONE rises
# at edge 15. The flops in d_cosim have no setup time and would take a release inside the margin
# one edge early, so every phase below stays clear of it.
SETUP_NS = 0.2
SEL_EDGE = 13
DONE_EDGE = 14

# an output that crosses within this time after an edge was set by that edge
RESPONSE_NS = 10.0

# DONE must rise by this time, 50 ns before the pad steps up at 2 us
DONE_BY_NS = 1950.0

# code, SEL_REF and DONE edges, trim, SEL_REF and DONE held, OUT at three pad levels
CHECKS_PER_RUN = 9

RUN_FIGURES = {
    "reference_code": 1, "half": 1, "trim_end": 6, "release_time": 1, "edge_time": 1,
    "next_edge_time": 1, "sel_fall": 1, "done_rise": 1, "sel_after": 1, "done_after": 1,
    "trim_low": 6, "trim_high": 6, "out_pad_low": 1, "out_pad_high": 1, "out_pad_low_again": 1,
}
RESET_FIGURES = {"searches": 1, "unknown_outputs": 1}
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (.*)$")


class BenchError(Exception):
    """A simulation that failed or printed what the bench cannot read."""


def read_figures(text, wanted):
    """Return {name: [values]} for each wanted name, printed exactly once as 'name = values'."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in wanted:
            continue
        name, values = match.groups()
        if name in figures:
            raise BenchError(f"{name} is printed twice")
        try:
            numbers = [float(value) for value in values.split()]
        except ValueError:
            raise BenchError(f"cannot read {name} from '{line.strip()}'") from None
        if len(numbers) != wanted[name] or not all(math.isfinite(number) for number in numbers):
            raise BenchError(f"{name} needs {wanted[name]} numbers, not '{values}'")
        figures[name] = numbers
    missing = sorted(set(wanted) - set(figures))
    if missing:
        raise BenchError(f"no line for {', '.join(missing)}")
    return figures


def whole_number(figures, name):
    value = figures[name][0]
    if value != round(value) or value < 0:
        raise BenchError(f"{name} is {value}, not a count")
    return int(value)


def judge_run(figures):
    """Check one run and return (summary, [failed checks])."""
    single = {name: values[0] for name, values in figures.items() if len(values) == 1}
    half = single["half"]
    reference = whole_number(figures, "reference_code")
    if reference > 63:
        raise BenchError(f"reference code {reference} is past 63")
    release = single["release_time"] * 1e9
    edge = single["edge_time"] * 1e9
    period = (single["next_edge_time"] - single["edge_time"]) * 1e9
    if half <= 0 or release < 0 or edge < 0 or period <= 0:
        raise BenchError("the supply, rst_n release or clock edges were not measured")
    failures = []

    # expected edges from the release against the nearest clock edge
    done_edge = DONE_EDGE if edge - release >= SETUP_NS else DONE_EDGE + 1
    sel_edge = done_edge - DONE_EDGE + SEL_EDGE

    def edge_of(seconds):
        """The edge number that a crossing follows, from the nearest edge as 1, and how long after it."""
        time = seconds * 1e9
        number = math.floor((time - edge) / period) + 1
        return number, time - edge - (number - 1) * period

    def timed(signal, moved, seconds, want):
        if seconds < 0:
            failures.append(f"{signal} never {moved}, expected at edge {want}")
            return "none"
        number, late = edge_of(seconds)
        if number != want or late > RESPONSE_NS:
            failures.append(f"{signal} {moved} {late:.2f} ns after edge {number}, expected at edge {want}")
        return str(number)

    # final code against the ideal search
    ends = figures["trim_end"]
    if min(ends) < 0:
        failures.append("trim was not measured at the end")
        code = None
    else:
        code = sum(1 << bit for bit, level in enumerate(ends) if level > half)
        if code != reference:
            failures.append(f"final code {code}, the ideal search gives {reference}")

    # SEL_REF and DONE on their edges
    sel_at = timed("SEL_REF", "fell", single["sel_fall"], sel_edge)
    done_at = timed("DONE", "rose", single["done_rise"], done_edge)

    # trim, SEL_REF and DONE held after DONE
    done_rise = single["done_rise"]
    if done_rise < 0:
        failures.append("trim after DONE not checked, since DONE never rose")
        failures.append("SEL_REF after DONE not checked, since DONE never rose")
        failures.append("DONE after its rise not checked, since it never rose")
    else:
        lows, highs = figures["trim_low"], figures["trim_high"]
        if min(lows + highs) < 0:
            failures.append("trim after DONE was not measured")
        else:
            moved = [f"T{bit}" for bit in range(6) if (lows[bit] > half) != (highs[bit] > half)]
            if moved:
                failures.append(f"{', '.join(moved)} changed after DONE")
        if single["sel_after"] < 0:
            failures.append("SEL_REF after DONE was not measured")
        elif single["sel_after"] >= half:
            failures.append(f"SEL_REF reached {single['sel_after']:.3f} V after DONE")
        if single["done_after"] < 0:
            failures.append("DONE after its rise was not measured")
        elif single["done_after"] <= half:
            failures.append(f"DONE fell to {single['done_after']:.3f} V after it rose")

    # OUT with the pad 20 mV below, above and below REF after DONE
    if not 0 <= done_rise * 1e9 < DONE_BY_NS or single["out_pad_low"] < 0:
        failures.append("OUT with the pad low not checked, since DONE was not high before the pad steps")
    elif single["out_pad_low"] >= half:
        failures.append(f"OUT reached {single['out_pad_low']:.3f} V with the pad 20 mV below REF")
    if single["out_pad_high"] < 0:
        failures.append("OUT with the pad high was not measured")
    elif not single["out_pad_high"] > half:
        failures.append(f"OUT fell to {single['out_pad_high']:.3f} V with the pad 20 mV above REF")
    if single["out_pad_low_again"] < 0:
        failures.append("OUT with the pad low again was not measured")
    elif single["out_pad_low_again"] >= half:
        failures.append(f"OUT reached {single['out_pad_low_again']:.3f} V with the pad back below REF")

    summary = (f"code {code} (ideal {reference}), SEL_REF at edge {sel_at}, "
               f"DONE at edge {done_at} (expected {done_edge})")
    return summary, failures


def simulate(folder, offset_mv, release_ns):
    """Run the deck once in its own folder and return its figures."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    deck = DECK.read_text().replace("$ROOT", str(ROOT))
    line = f".param v_offset={offset_mv:g}m t_release={EDGE_NS + release_ns:g}n"
    deck, count = re.subn(r"^\.param v_offset=\S+ t_release=\S+$", line, deck, flags=re.M)
    if count != 1:
        raise BenchError(f"{DECK.name} has no line '.param v_offset=... t_release=...'")
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise BenchError(f"ngspice exited with {result.returncode}; see {folder / 'run.log'}")
    try:
        return read_figures(result.stdout, RUN_FIGURES)
    except BenchError as error:
        raise BenchError(f"{error}; see {folder / 'run.log'}") from None


def reset_test(folder):
    """Run the logic's testbench in Icarus and return (searches, unknown outputs)."""
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "reset.log"
    sources = [str(path.relative_to(ROOT)) for path in (RESET_BENCH, LOGIC)]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "reset.vvp"), *sources],
                              cwd=ROOT, capture_output=True, text=True)
    if compiled.returncode:
        log.write_text(compiled.stdout + compiled.stderr)
        raise BenchError(f"iverilog exited with {compiled.returncode}; see {log}")
    result = subprocess.run(["vvp", "-n", str(folder / "reset.vvp")], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode:
        raise BenchError(f"vvp exited with {result.returncode}; see {log}")
    figures = read_reset(result.stdout)
    return figures["searches"], figures["unknown_outputs"]


def read_reset(text):
    figures = read_figures(text, RESET_FIGURES)
    counts = {name: whole_number(figures, name) for name in RESET_FIGURES}
    if counts["searches"] == 0:
        raise BenchError("the reset test ran no search")
    return counts


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")).resolve()
    for path in BUILT:
        if not path.exists():
            raise BenchError(f"{path.relative_to(ROOT)} is missing: run make {path.relative_to(ROOT)}")
    for tool in ("ngspice", "iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not installed")

    # every offset at every release phase
    runs = 0
    failures = 0
    for offset in OFFSETS_MV:
        for release in RELEASES_NS:
            runs += 1
            summary, failed = judge_run(simulate(folder / f"run{runs:03d}", offset, release))
            side = "before" if release < 0 else "after"
            print(f"run {runs}: offset {offset:+.1f} mV, release {abs(release):g} ns {side} the edge: {summary}",
                  flush=True)
            for what in failed:
                print(f"  FAIL run {runs}: {what}", flush=True)
            failures += len(failed)

    # reset test in Icarus
    print("reset test in Icarus", flush=True)
    searches, unknown = reset_test(folder / "reset")

    print(f"logic_runs = {runs}")
    print(f"logic_checks = {runs * CHECKS_PER_RUN}")
    print(f"failures = {failures}")
    print(f"reset_searches = {searches}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"ERROR: {error}", flush=True)
        sys.exit(1)
