#!/usr/bin/env python3
"""Bench measurement tests

Runs the whole-circuit benches on a behavioural stand-in with known answers.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
WORK = ROOT / "build" / "test_benches"
HEADER = """.param vdd=1.2 vref=0.7
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.options method=gear reltol=1e-4
"""
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")


def run(name, bench, **params):
    """Run one bench on the stand-in and return (exit code, figures)."""
    folder = WORK / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder)

    # set the stand-in's parameters
    stand_in = (ROOT / "tests/cases/stand_in_guard.spice").read_text()
    for key, value in params.items():
        stand_in, count = re.subn(rf"\b{key}=\S+", f"{key}={value}", stand_in, count=1)
        assert count == 1, f"stand-in has no parameter {key}"
    (folder / "stand_in.spice").write_text(stand_in)

    # point the deck at the stand-in and the built logic
    harness = (ROOT / "benches/harness.inc").read_text().replace("$ROOT", str(ROOT))
    (folder / "harness.inc").write_text(harness)
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    deck = deck.replace("../cells/cotter_guard.spice", "stand_in.spice")
    title, rest = deck.split("\n", 1)
    (folder / "deck.sp").write_text(f"{title}\n{HEADER}{rest}")

    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures


failures = []


def expect(case, condition, detail):
    print(f"  {'ok  ' if condition else 'FAIL'} {case}: {detail}")
    if not condition:
        failures.append(case)


def near(value, target, tolerance):
    return value is not None and abs(value - target) <= tolerance


def main():
    if not (ROOT / "build/cotter_cal_cosim.so").exists():
        sys.exit("build/cotter_cal_cosim.so is missing: run make logic first")

    # calibrate: a positive offset leaves code 40, trip point 0.35 mV below REF
    print("calibrate, offset +12.4 mV, step 1.5 mV")
    code, figures = run("calibrate_positive", "calibrate", offset=0.0124)
    expect("calibrate positive runs", code == 0, f"exit {code}")
    expect("calibrate positive code", figures.get("final_code") == 40, figures.get("final_code"))
    expect("calibrate positive error", near(figures.get("trip_error_mv"), -0.35, 0.05),
           figures.get("trip_error_mv"))
    expect("calibrate cycles", near(figures.get("cal_cycles"), 14.0, 0.05), figures.get("cal_cycles"))

    # calibrate: the mirror case leaves code 23, trip point 0.35 mV above REF
    print("calibrate, offset -12.4 mV")
    code, figures = run("calibrate_negative", "calibrate", offset=-0.0124)
    expect("calibrate negative code", figures.get("final_code") == 23, figures.get("final_code"))
    expect("calibrate negative error", near(figures.get("trip_error_mv"), 0.35, 0.05),
           figures.get("trip_error_mv"))

    # calibrate: an output that never rises must fail the run
    print("calibrate, output stuck low")
    code, figures = run("calibrate_stuck", "calibrate", stuck=1)
    expect("calibrate stuck fails", code != 0, f"exit {code}")
    expect("calibrate stuck prints no error figure", "trip_error_mv" not in figures, sorted(figures))

    # delay: the slower edge is reported, in both orders
    print("delay, rising edge 2 ns, falling 1 ns, then swapped")
    code, figures = run("delay_rise_slow", "delay", rise="2n", fall="1n")
    expect("delay rise slow runs", code == 0, f"exit {code}")
    expect("delay rise measured", near(figures.get("rise_ns"), 2.1, 0.15), figures.get("rise_ns"))
    expect("delay fall measured", near(figures.get("fall_ns"), 1.1, 0.15), figures.get("fall_ns"))
    expect("delay picks rise", figures.get("delay_ns") == figures.get("rise_ns"), figures.get("delay_ns"))
    code, figures = run("delay_fall_slow", "delay", rise="1n", fall="2n")
    expect("delay picks fall", near(figures.get("delay_ns"), 2.1, 0.15)
           and figures.get("delay_ns") == figures.get("fall_ns"), figures.get("delay_ns"))

    # supply: 1.2 V across 20 kohm is 60 uA, with the pad at either rail
    print("supply, 20 kohm load with the pad high, then with the pad low")
    code, figures = run("supply_high", "supply", rload_high="20k", rload_low="1e12")
    expect("supply high runs", code == 0, f"exit {code}")
    expect("supply high known", near(figures.get("idle_ua"), 60.0, 0.5), figures.get("idle_ua"))
    code, figures = run("supply_low", "supply", rload_high="1e12", rload_low="20k")
    expect("supply low known", near(figures.get("idle_ua"), 60.0, 0.5)
           and near(figures.get("pad_high_ua"), 0.0, 0.5), figures.get("idle_ua"))

    # function: a clean part receives every bit; a trip point 33 mV up loses the four small ones
    print("function, calibrated stand-in, then an offset beyond the trim range")
    code, figures = run("function_clean", "function")
    expect("function clean", code == 0 and figures.get("errors") == 0, figures.get("errors"))
    code, figures = run("function_offset", "function", offset=0.080)
    expect("function offset", figures.get("errors") == 4, figures.get("errors"))

    print(f"{len(failures)} failed" if failures else "all bench measurement tests passed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
