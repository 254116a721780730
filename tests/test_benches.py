#!/usr/bin/env python3
"""Bench measurement tests

Runs the whole-circuit and block benches on behavioural stand-ins with known answers.
"""

import math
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
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.options method=gear reltol=1e-4
"""
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")


def run(name, bench, edits=(), **params):
    """Run one bench on a stand-in, with its text edited and its parameters set, and return (exit code,
    figures)."""
    folder = WORK / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder)

    # edit the stand-in, then set its parameters
    stand_in_file = "stand_in_core.spice" if bench.startswith("blocks/") else "stand_in_guard.spice"
    stand_in = (ROOT / "tests/cases" / stand_in_file).read_text()
    for old, new in edits:
        assert stand_in.count(old) == 1, f"stand-in has no single '{old}'"
        stand_in = stand_in.replace(old, new)
    for key, value in params.items():
        stand_in, count = re.subn(rf"\b{key}=\S+", f"{key}={value}", stand_in, count=1)
        assert count == 1, f"stand-in has no parameter {key}"
    (folder / "stand_in.spice").write_text(stand_in)

    # copy the benches' includes, pointed at the built logic
    for include in (ROOT / "benches").glob("*.inc"):
        (folder / include.name).write_text(include.read_text().replace("$ROOT", str(ROOT)))

    # point the deck at the stand-in
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    deck = deck.replace("../cells/cotter_guard.spice", "stand_in.spice")
    deck = deck.replace("../../cells/input_mux_wells.spice", str(ROOT / "cells/input_mux_wells.spice"))
    title, rest = deck.split("\n", 1)
    include = ".include stand_in.spice\n" if bench.startswith("blocks/") else ""
    (folder / "deck.sp").write_text(f"{title}\n{HEADER}{include}{rest}")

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


def hbm_peak(load):
    """Peak current of the 2 kV HBM network (100 pF, 1.5 kohm, 7.5 uH) into a resistive load."""
    resistance, inductance, capacitance = 1500.0 + load, 7.5e-6, 100e-12
    damping = resistance / (2 * inductance)
    spread = math.sqrt(damping ** 2 - 1 / (inductance * capacitance))
    slow, fast = -damping + spread, -damping - spread
    peak_time = math.log(fast / slow) / (slow - fast)
    return 2000.0 / (inductance * (slow - fast)) * (math.exp(slow * peak_time) - math.exp(fast * peak_time))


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

    # delay: the slower start of each edge is reported, from a rail and from a step
    print("delay, edges from the rails 1 ns slower, then the steps 1 ns slower")
    code, figures = run("delay_rail_slow", "delay", rise="1n", fall="1n", rise_late="2n", fall_late="2n")
    expect("delay rail slow runs", code == 0, f"exit {code}")
    expect("delay rail rise measured", near(figures.get("rail_rise_ns"), 2.1, 0.15), figures.get("rail_rise_ns"))
    expect("delay rail fall measured", near(figures.get("rail_fall_ns"), 2.1, 0.15), figures.get("rail_fall_ns"))
    expect("delay picks rail edges", figures.get("rise_ns") == figures.get("rail_rise_ns")
           and figures.get("fall_ns") == figures.get("rail_fall_ns"), (figures.get("rise_ns"), figures.get("fall_ns")))
    code, figures = run("delay_step_slow", "delay", rise="2n", fall="2n", rise_late="1n", fall_late="1n")
    expect("delay rail fast measured", near(figures.get("rail_rise_ns"), 1.1, 0.15), figures.get("rail_rise_ns"))
    expect("delay picks step edges", near(figures.get("delay_ns"), 2.1, 0.15)
           and figures.get("rise_ns") == figures.get("step_rise_ns")
           and figures.get("fall_ns") == figures.get("step_fall_ns"), (figures.get("rise_ns"), figures.get("fall_ns")))

    # supply: 1.2 V across 20 kohm is 60 uA, with the pad at either rail
    print("supply, 20 kohm load with the pad high, then with the pad low")
    code, figures = run("supply_high", "supply", rload_high="20k", rload_low="1e12")
    expect("supply high runs", code == 0, f"exit {code}")
    expect("supply high known", near(figures.get("idle_ua"), 60.0, 0.5), figures.get("idle_ua"))
    code, figures = run("supply_low", "supply", rload_high="1e12", rload_low="20k")
    expect("supply low known", near(figures.get("idle_ua"), 60.0, 0.5)
           and near(figures.get("pad_high_ua"), 0.0, 0.5), figures.get("idle_ua"))

    # leakage: 1.2 V across 10 Mohm to VSS with the pad high and 20 Mohm to VDD with it low, then swapped
    print("leakage, 10 Mohm to VSS and 20 Mohm to VDD, then swapped, then a transient cut short")
    code, figures = run("leakage_known", "leakage", rpad_vss="10meg", rpad_vdd="20meg")
    expect("leakage runs", code == 0, f"exit {code}")
    expect("leakage pad high known", near(figures.get("pad_high_na"), 120.0, 1.0), figures.get("pad_high_na"))
    expect("leakage pad low known", near(figures.get("pad_low_na"), 60.0, 1.0), figures.get("pad_low_na"))
    code, figures = run("leakage_swapped", "leakage", rpad_vss="20meg", rpad_vdd="10meg")
    expect("leakage swapped", near(figures.get("pad_high_na"), 60.0, 1.0)
           and near(figures.get("pad_low_na"), 120.0, 1.0), (figures.get("pad_high_na"), figures.get("pad_low_na")))
    code, figures = run("leakage_cut_short", "leakage", abort_at="600n")
    expect("leakage cut short fails", code != 0 and not figures, f"exit {code}, {sorted(figures)}")

    # overshoot: the pad reaches 2.2 V and -1 V, so the higher of PADP's and INP's fractions sets both
    # figures; 1 Mohm from the pad pulls REF through its 1 kohm by 1.50 and 1.70 mV
    print("overshoot, PADP at 0.8 of the pad and INP at 0.6, then swapped, then PADP or the run missing")
    for name, padp, inp in [("overshoot_padp", 0.8, 0.6), ("overshoot_inp", 0.6, 0.8)]:
        code, figures = run(name, "overshoot", padp_gain=padp, inp_gain=inp, rpad_ref="1meg")
        expect(f"{name} runs", code == 0, f"exit {code}")
        expect(f"{name} above VDD", near(figures.get("above_vdd_v"), 0.8 * 2.2 - 1.2, 0.01),
               figures.get("above_vdd_v"))
        expect(f"{name} below VSS", near(figures.get("below_vss_v"), 0.8, 0.01), figures.get("below_vss_v"))
    expect("overshoot REF hold", near(figures.get("ref_hold_mv"), 1.70 * 1000 / 1001, 0.02), figures.get("ref_hold_mv"))
    expect("overshoot REF shift", near(figures.get("ref_shift_mv"), 1.70 * 1000 / 1001, 0.02),
           figures.get("ref_shift_mv"))
    code, figures = run("overshoot_no_padp", "overshoot", edits=[("bpadp PADP", "bpadp PADQ")])
    expect("overshoot without PADP fails", code != 0 and not figures, f"exit {code}, {sorted(figures)}")
    code, figures = run("overshoot_cut_short", "overshoot", abort_at="100n")
    expect("overshoot cut short fails", code != 0 and not figures, f"exit {code}, {sorted(figures)}")

    # overshoot, mixed-voltage: INP alone sets the two gate figures and PADP is printed beside them
    print("overshoot_mv, PADP at 0.8 of the pad and INP at 0.6, then swapped, then PADP, INP or the run missing")
    for name, padp, inp in [("overshoot_mv_padp", 0.8, 0.6), ("overshoot_mv_inp", 0.6, 0.8)]:
        code, figures = run(name, "overshoot_mv", padp_gain=padp, inp_gain=inp, rpad_ref="1meg")
        expect(f"{name} runs", code == 0, f"exit {code}")
        expect(f"{name} INP above VDD", near(figures.get("above_vdd_v"), inp * 2.2 - 1.2, 0.01),
               figures.get("above_vdd_v"))
        expect(f"{name} INP below VSS", near(figures.get("below_vss_v"), inp, 0.01), figures.get("below_vss_v"))
        expect(f"{name} PADP above VDD", near(figures.get("padp_above_vdd_v"), padp * 2.2 - 1.2, 0.01),
               figures.get("padp_above_vdd_v"))
        expect(f"{name} PADP below VSS", near(figures.get("padp_below_vss_v"), padp, 0.01),
               figures.get("padp_below_vss_v"))
        expect(f"{name} REF hold", near(figures.get("ref_hold_mv"), 1.70 * 1000 / 1001, 0.02),
               figures.get("ref_hold_mv"))
        expect(f"{name} REF shift", near(figures.get("ref_shift_mv"), 1.70 * 1000 / 1001, 0.02),
               figures.get("ref_shift_mv"))
    code, figures = run("overshoot_mv_no_padp", "overshoot_mv", edits=[("bpadp PADP", "bpadp PADQ")])
    expect("overshoot_mv without PADP fails", code != 0 and not figures, f"exit {code}, {sorted(figures)}")
    code, figures = run("overshoot_mv_no_inp", "overshoot_mv",
                        edits=[("binp INP", "binp INQ"), ("v(INP) > v(TRIP)", "v(INQ) > v(TRIP)")])
    expect("overshoot_mv without INP fails", code != 0 and not figures, f"exit {code}, {sorted(figures)}")
    code, figures = run("overshoot_mv_cut_short", "overshoot_mv", abort_at="100n")
    expect("overshoot_mv cut short fails", code != 0 and not figures, f"exit {code}, {sorted(figures)}")

    # hbm: the zap into 2 ohm to VSS, with a 1 ohm rail in ND mode; the higher of PADP's and INP's
    # fractions of the pad sets the gate figure, and the rppd's current is the pad-to-PADP voltage over
    # the replica, 300 ohm a square for 1.67/2 squares
    print("hbm, PADP at 0.5 of the pad and INP at 0.3, then swapped, then PADP, the replica or the run missing")
    load = 2.0
    replica = 300 * 1.67 / 2
    for name, padp, inp in [("hbm_padp", 0.5, 0.3), ("hbm_inp", 0.3, 0.5)]:
        code, figures = run(name, "hbm", resd=2, rrail=1, padp_gain=padp, inp_gain=inp)
        expect(f"{name} runs", code == 0, f"exit {code}")
        expect(f"{name} replica", near(figures.get("rppd_ohm"), replica, 0.005 * replica),
               (figures.get("rppd_ohm"), round(replica, 2)))
        for mode, peak in [("ns", hbm_peak(load)), ("nd", hbm_peak(load + 1.0))]:
            expect(f"{name} {mode} peak", near(figures.get(f"{mode}_peak_a"), peak, 0.01 * peak),
                   (figures.get(f"{mode}_peak_a"), round(peak, 4)))
            expect(f"{name} {mode} pad", near(figures.get(f"{mode}_pad_v"), peak * load, 0.01 * peak * load),
                   (figures.get(f"{mode}_pad_v"), round(peak * load, 4)))
            expect(f"{name} {mode} gate", near(figures.get(f"{mode}_gate_v"), 0.5 * peak * load, 0.005 * peak * load),
                   (figures.get(f"{mode}_gate_v"), round(0.5 * peak * load, 4)))
            rppd_ma = 1000 * (1 - padp) * peak * load / replica
            expect(f"{name} {mode} rppd", near(figures.get(f"{mode}_rppd_ma"), rppd_ma, 0.01 * rppd_ma),
                   (figures.get(f"{mode}_rppd_ma"), round(rppd_ma, 3)))
        expect(f"{name} nd rail", near(figures.get("nd_rail_v"), hbm_peak(load + 1.0), 0.01),
               figures.get("nd_rail_v"))
    code, figures = run("hbm_no_padp", "hbm", edits=[("bpadp PADP", "bpadp PADQ")], resd=2, rrail=1)
    expect("hbm without PADP fails", code != 0 and not figures, f"exit {code}, {sorted(figures)}")
    code, figures = run("hbm_no_replica", "hbm", resd=2, rrail=1, rsheet=1e-6)
    expect("hbm with a shorted replica fails", code != 0 and not figures, f"exit {code}, {sorted(figures)}")
    code, figures = run("hbm_cut_short", "hbm", resd=2, rrail=1, abort_at="300n")
    expect("hbm cut short fails", code != 0 and not figures, f"exit {code}, {sorted(figures)}")

    # function: a clean part receives every bit; a trip point 33 mV up loses the four small ones
    print("function, calibrated stand-in, then an offset beyond the trim range")
    code, figures = run("function_clean", "function")
    expect("function clean", code == 0 and figures.get("errors") == 0, figures.get("errors"))
    code, figures = run("function_offset", "function", offset=0.080)
    expect("function offset", figures.get("errors") == 4, figures.get("errors"))

    # core trip: the search leaves the same codes as the logic, then the swept trip point
    print("core trip, offset +12.4 mV and -12.4 mV, step 1.5 mV")
    code, figures = run("core_trip_positive", "blocks/core_trip", offset=0.0124)
    expect("core trip positive runs", code == 0, f"exit {code}")
    expect("core trip positive code", figures.get("final_code") == 40, figures.get("final_code"))
    expect("core trip positive error", near(figures.get("trip_error_mv"), -0.35, 0.1),
           figures.get("trip_error_mv"))
    code, figures = run("core_trip_negative", "blocks/core_trip", offset=-0.0124)
    expect("core trip negative code", figures.get("final_code") == 23, figures.get("final_code"))
    expect("core trip negative error", near(figures.get("trip_error_mv"), 0.35, 0.1),
           figures.get("trip_error_mv"))
    expect("core trip no hysteresis", near(figures.get("hysteresis_mv"), 0.0, 0.03), figures.get("hysteresis_mv"))

    # core trip: an output that holds its state 0.3 mV below the trip point
    code, figures = run("core_trip_hold", "blocks/core_trip", offset=-0.0124, hold=0.0003)
    expect("core trip hysteresis", near(figures.get("hysteresis_mv"), 0.3, 0.03)
           and near(figures.get("trip_error_mv"), 0.35, 0.1), figures.get("hysteresis_mv"))
    code, figures = run("core_trip_stuck", "blocks/core_trip", stuck=1)
    expect("core trip stuck fails", code != 0 and "trip_error_mv" not in figures, f"exit {code}")

    # core delay: the worst of both edges over the six codes, slow edge and slow code in both orders
    print("core delay, rising 2 ns and falling 1 ns, then swapped, then one slow code first and last")
    code, figures = run("core_delay_rise", "blocks/core_delay", rise="2n", fall="1n")
    expect("core delay rise runs", code == 0, f"exit {code}")
    expect("core delay picks rise", near(figures.get("delay_ns"), 2.05, 0.1)
           and near(figures.get("fall_code32_ns"), 1.05, 0.1), figures.get("delay_ns"))
    expect("core delay rail edges measured", near(figures.get("rail_rise_code16_ns"), 2.05, 0.1)
           and near(figures.get("rail_fall_code47_ns"), 1.05, 0.1),
           (figures.get("rail_rise_code16_ns"), figures.get("rail_fall_code47_ns")))
    code, figures = run("core_delay_fall", "blocks/core_delay", rise="1n", fall="2n")
    expect("core delay picks fall", near(figures.get("delay_ns"), 2.05, 0.1)
           and near(figures.get("rise_code32_ns"), 1.05, 0.1), figures.get("delay_ns"))
    code, figures = run("core_delay_code0", "blocks/core_delay", rise="1n", fall="1n", slow_code=0)
    expect("core delay picks code 0", near(figures.get("delay_ns"), 2.05, 0.1)
           and near(figures.get("rise_code63_ns"), 1.05, 0.1), figures.get("delay_ns"))
    code, figures = run("core_delay_code63", "blocks/core_delay", rise="1n", fall="1n", slow_code=63)
    expect("core delay picks code 63", near(figures.get("delay_ns"), 2.05, 0.1)
           and near(figures.get("rise_code0_ns"), 1.05, 0.1), figures.get("delay_ns"))

    # core delay: edges from a rail against the 20 mV steps, in both orders
    print("core delay, edges from the rails 1 ns slower, then the steps 1 ns slower")
    code, figures = run("core_delay_rails", "blocks/core_delay", rise="1n", fall="1n", late_edges=1)
    expect("core delay rail slow runs", code == 0, f"exit {code}")
    expect("core delay picks the rails", near(figures.get("delay_ns"), 2.05, 0.1)
           and near(figures.get("rail_fall_code31_ns"), 2.05, 0.1)
           and near(figures.get("rise_code31_ns"), 1.05, 0.1),
           (figures.get("delay_ns"), figures.get("rail_fall_code31_ns"), figures.get("rise_code31_ns")))
    code, figures = run("core_delay_steps", "blocks/core_delay", rise="1n", fall="1n", late_edges=2)
    expect("core delay picks the steps", near(figures.get("delay_ns"), 2.05, 0.1)
           and near(figures.get("fall_code16_ns"), 2.05, 0.1)
           and near(figures.get("rail_rise_code16_ns"), 1.05, 0.1),
           (figures.get("delay_ns"), figures.get("fall_code16_ns"), figures.get("rail_rise_code16_ns")))

    # core delay: NBIAS that rises 12 mV with the decision
    code, figures = run("core_delay_kick", "blocks/core_delay", rise="1n", fall="1n", kick=0.012)
    expect("core delay kick", near(figures.get("nbias_kick_mv"), 12.0, 0.1), figures.get("nbias_kick_mv"))
    code, figures = run("core_delay_stuck", "blocks/core_delay", stuck=1)
    expect("core delay stuck fails", code != 0 and "delay_ns" not in figures, f"exit {code}")

    # core drift: the search at each end leaves a known code, and the other ends a known trip point
    # The stand-in switches between two points of the 0.2 mV hold sweep and the 1 mV edge sweep, so a
    # trip point is good to 0.1 mV and the mean step to 0.02 mV.
    # Offset 12.4 mV moving 10 mV/V: searched at 1.08 V (code 39), used at 1.32 V, +2.35 mV; searched at
    # 1.32 V (code 41), used at 1.08 V, -3.05 mV, the worst, found last.
    print("core drift, offset +12.4 mV and 10 mV/V, then -12.4 mV, then 20 uV/K")
    code, figures = run("core_drift_late", "blocks/core_drift", offset=0.0124, drift_v=0.01)
    expect("core drift runs", code == 0, f"exit {code}")
    expect("core drift worst found last", near(figures.get("trip_drift_mv"), -3.05, 0.1),
           figures.get("trip_drift_mv"))
    expect("core drift step", near(figures.get("step_low_cold_mv"), 1.5, 0.02)
           and near(figures.get("step_spread"), 1.0, 0.02), (figures.get("step_low_cold_mv"), figures.get("step_spread")))

    # the mirror case: searched at 1.08 V (code 22), used at 1.32 V, +3.05 mV, found first
    code, figures = run("core_drift_early", "blocks/core_drift", offset=-0.0124, drift_v=0.01)
    expect("core drift worst found first", near(figures.get("trip_drift_mv"), 3.05, 0.1),
           figures.get("trip_drift_mv"))

    # temperature alone: searched at 85 C (code 41), used at -40 C, -3.19 mV; fails if a reset drops it
    code, figures = run("core_drift_temperature", "blocks/core_drift", offset=0.0124, drift_t=2e-5)
    expect("core drift follows temperature", near(figures.get("trip_drift_mv"), -3.19, 0.1),
           figures.get("trip_drift_mv"))

    # a step 12% larger at 1.32 V and 12% smaller at 1.08 V spreads by 1.12/0.88
    code, figures = run("core_drift_step", "blocks/core_drift", step_v=1.0)
    expect("core drift step spread", near(figures.get("step_spread"), 1.12 / 0.88, 0.02)
           and near(figures.get("step_high_hot_mv"), 1.68, 0.02), figures.get("step_spread"))
    code, figures = run("core_drift_stuck", "blocks/core_drift", stuck=1)
    expect("core drift stuck fails", code != 0 and "trip_drift_mv" not in figures, f"exit {code}")

    # core transfer: the step, the offset and the half step of a known transfer
    # The stand-in switches between two points of the 0.2 mV sweep, so a single trip point is good
    # to one sweep step.
    print("core transfer, offset +12 mV, step 1.5 mV, then an output stuck low")
    code, figures = run("core_transfer_known", "blocks/core_transfer", offset=0.012, step=0.0015)
    expect("core transfer runs", code == 0, f"exit {code}")
    expect("core transfer step", near(figures.get("step_mv"), 1.5, 0.01), figures.get("step_mv"))
    expect("core transfer middle step", near(figures.get("step_mid_mv"), 1.5, 0.2), figures.get("step_mid_mv"))
    expect("core transfer offset", near(figures.get("offset_mv"), 12.0, 0.05), figures.get("offset_mv"))
    expect("core transfer half step", near(figures.get("half_step_mv"), 0.75, 0.2), figures.get("half_step_mv"))
    code, figures = run("core_transfer_stuck", "blocks/core_transfer", stuck=1)
    expect("core transfer stuck fails", code != 0 and "step_mv" not in figures, f"exit {code}")

    # secondary leakage: 1.2 V across 10 Mohm is 120 nA, at either pad state
    print("secondary leakage, 10 Mohm with the pad high, then 8 Mohm with the pad low")
    code, figures = run("secondary_high", "blocks/secondary", rhigh="10meg", rlow="1e12")
    expect("secondary high runs", code == 0, f"exit {code}")
    expect("secondary high known", near(figures.get("leakage_na"), 120.0, 2.0), figures.get("leakage_na"))
    code, figures = run("secondary_low", "blocks/secondary", rhigh="1e12", rlow="8meg")
    expect("secondary low known", near(figures.get("leakage_na"), 150.0, 2.5)
           and near(figures.get("pad_high_na"), 0.0, 1.0), figures.get("leakage_na"))

    # mux error: the larger magnitude with its sign, in both orders
    print("mux error, +3 mV over and -5 mV under, then +5 mV and -3 mV")
    code, figures = run("mux_under", "blocks/mux", over=0.003, under=-0.005)
    expect("mux runs", code == 0, f"exit {code}")
    expect("mux picks under", near(figures.get("ref_error_mv"), -5.0, 0.05), figures.get("ref_error_mv"))
    code, figures = run("mux_over", "blocks/mux", over=0.005, under=-0.003)
    expect("mux picks over", near(figures.get("ref_error_mv"), 5.0, 0.05), figures.get("ref_error_mv"))

    print(f"{len(failures)} failed" if failures else "all bench measurement tests passed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
