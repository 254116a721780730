#!/usr/bin/env python3
"""Datasheet plots from the datasheet's runs"""

import argparse
import csv
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["typical", "slow_cold", "fast_hot"]
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")
SIZE = (5.6, 3.4)


def read_columns(path, count):
    """Time and COUNT signals of an ngspice wrdata file, whose rows repeat the time before each value."""
    if not path.is_file():
        sys.exit(f"datasheet: missing {path}")
    time, signals = [], [[] for _ in range(count)]
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * count:
            sys.exit(f"datasheet: {path} has a row of {len(fields)} fields, expected {2 * count}")
        values = [float(field) for field in fields]
        time.append(values[0])
        for index in range(count):
            signals[index].append(values[2 * index + 1])
    if not time:
        sys.exit(f"datasheet: {path} is empty")
    return time, signals


def read_figures(path):
    """Figures printed as 'name = number' in a run's log."""
    if not path.is_file():
        sys.exit(f"datasheet: missing {path}")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def save(figure, out, name):
    figure.tight_layout()
    figure.savefig(out / name, dpi=100)
    plt.close(figure)
    print(f"datasheet: wrote {out / name}")


def plot_transfer(runs, out):
    """64-code transfer, model against transistors, with the model's error below."""
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.6, 4.6), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1.3]})
    for corner in CORNERS:
        path = runs / "spec/model" / corner / "transfer.csv"
        if not path.is_file():
            sys.exit(f"datasheet: missing {path}")
        rows = list(csv.DictReader(path.open()))
        codes = [int(row["code"]) for row in rows]
        transistors = [float(row["transistor_trip_mv"]) for row in rows]
        model = [float(row["model_trip_mv"]) for row in rows]
        upper.plot(codes, transistors, "o", ms=2.5, color=COLOURS[corner], label=f"{corner}, transistors")
        upper.plot(codes, model, "-", lw=0.9, color=COLOURS[corner], label=f"{corner}, model")
        lower.plot(codes, [m - t for m, t in zip(model, transistors)], "-", lw=0.9, color=COLOURS[corner])
    upper.set_ylabel("trip point - REF (mV)")
    upper.legend(fontsize=6, ncol=2)
    upper.grid(alpha=0.3)
    lower.set_xlabel("trim code")
    lower.set_ylabel("model error (mV)")
    lower.grid(alpha=0.3)
    save(figure, out, "transfer.png")


def plot_delay(delay, out):
    """Delay against overdrive at each REF and corner."""
    points = {}
    for log in sorted(delay.glob("spec/delay/*/run.log")):
        name = log.parent.name
        corner = next((c for c in CORNERS if name.startswith(c)), None)
        overdrive = re.search(r"overdrive_([0-9.]+)", name)
        vref = re.search(r"vref_([0-9.]+)", name)
        if not (corner and overdrive and vref):
            sys.exit(f"datasheet: cannot read the run name {name}")
        figures = read_figures(log)
        if "delay_ns" not in figures:
            sys.exit(f"datasheet: {log} has no delay_ns")
        points.setdefault((corner, vref.group(1)), []).append((float(overdrive.group(1)) * 1e3, figures["delay_ns"]))
    if not points:
        sys.exit(f"datasheet: no delay runs under {delay}")
    figure, axes = plt.subplots(figsize=SIZE)
    styles = ["-", "--", ":"]
    for (corner, vref), values in sorted(points.items()):
        values.sort()
        style = styles[sorted({v for _, v in points}).index(vref) % 3]
        axes.plot([v for v, _ in values], [d for _, d in values], style, marker="o", ms=3,
                  color=COLOURS[corner], label=f"{corner}, REF {vref} V")
    axes.axhline(5.0, color="grey", lw=0.8)
    axes.set_xscale("log")
    overdrives = sorted({v for values in points.values() for v, _ in values})
    axes.set_xticks(overdrives, [f"{v:g}" for v in overdrives])
    axes.minorticks_off()
    axes.set_xlabel("overdrive past the trip point (mV)")
    axes.set_ylabel("worse-edge delay (ns)")
    axes.legend(fontsize=6)
    axes.grid(alpha=0.3, which="both")
    save(figure, out, "delay.png")


def plot_overshoot(decoupling, out, corner):
    """Pad, PADP and INP while the pad is driven 1 V past each rail, with no decoupling on REF."""
    path = decoupling / "spec/overshoot" / f"{corner}_ref_decap_1e-18" / "overshoot.dat"
    time, (pad, padp, inp, vdd, ref) = read_columns(path, 5)
    figure, axes = plt.subplots(figsize=SIZE)
    ns = [t * 1e9 for t in time]
    axes.plot(ns, pad, lw=0.9, label="PAD")
    axes.plot(ns, padp, lw=0.9, label="PADP")
    axes.plot(ns, inp, lw=0.9, label="INP")
    axes.plot(ns, vdd, lw=0.8, color="grey", label="VDD")
    axes.plot(ns, ref, lw=0.8, label="REF")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("voltage (V)")
    axes.set_title(f"pad 1 V past each rail through 50 ohm, {corner}", fontsize=8)
    axes.legend(fontsize=6)
    axes.grid(alpha=0.3)
    save(figure, out, "overshoot.png")


def plot_hbm(runs, out, corner):
    """Pad and receiver gate from VSS under a 2 kV HBM zap, NS and ND."""
    time, (ns_pad, ns_gate, nd_pad, nd_gate) = read_columns(runs / "spec/hbm" / corner / "hbm.dat", 4)
    figure, axes = plt.subplots(figsize=SIZE)
    us = [t * 1e6 for t in time]
    axes.plot(us, ns_pad, lw=0.9, label="NS, pad")
    axes.plot(us, ns_gate, lw=0.9, label="NS, INP")
    axes.plot(us, nd_pad, lw=0.9, label="ND, pad")
    axes.plot(us, nd_gate, lw=0.9, label="ND, INP")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage from VSS (V)")
    axes.set_title(f"2 kV HBM, {corner}", fontsize=8)
    axes.legend(fontsize=6)
    axes.grid(alpha=0.3)
    save(figure, out, "hbm.png")


def plot_calibration(calibrate, out, corner):
    """SEL_REF, the trim code, DONE and OUT through a calibration."""
    path = next(iter(sorted(calibrate.glob(f"spec/calibrate/{corner}*/calibration.dat"))), None)
    if path is None:
        sys.exit(f"datasheet: no calibration waveform under {calibrate}")
    time, signals = read_columns(path, 11)
    out_v, done, sel_ref, bits = signals[0], signals[1], signals[2], signals[3:9]
    half = max(done) / 2
    code = [sum((1 << bit) for bit in range(6) if bits[bit][n] > half) for n in range(len(time))]
    us = [t * 1e6 for t in time]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.6, 4.0), sharex=True)
    upper.plot(us, sel_ref, lw=0.9, label="SEL_REF")
    upper.plot(us, [v + 1.5 for v in done], lw=0.9, label="DONE (+1.5 V)")
    upper.plot(us, [v + 3.0 for v in out_v], lw=0.9, label="OUT (+3 V)")
    upper.set_ylabel("voltage (V)")
    upper.legend(fontsize=6, loc="upper right")
    upper.grid(alpha=0.3)
    lower.step(us, code, where="post", lw=0.9)
    lower.set_ylabel("trim code")
    lower.set_xlabel("time (us); reset released at 0.25 us")
    lower.set_xlim(0, 2.0)
    lower.grid(alpha=0.3)
    save(figure, out, "calibration.png")


def plot_yield(record, out):
    """Trip error after calibration over the model's mismatch samples, each corner."""
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        histogram = record["corners"][corner]["trip_error_histogram_mv"]
        bins = sorted((float(edge), count) for edge, count in histogram.items())
        axes.step([edge + 0.05 for edge, _ in bins], [count for _, count in bins], where="mid", lw=0.9, color=COLOURS[corner],
                  label=f"{corner}, {record['corners'][corner]['yield_pct']:.2f} % pass")
    for limit in (-record["limit_mv"], record["limit_mv"]):
        axes.axvline(limit, color="grey", lw=0.8)
    axes.set_xlabel("trip point - REF after calibration (mV)")
    axes.set_ylabel(f"samples of {record['samples_per_corner']} (0.1 mV bins)")
    axes.legend(fontsize=6)
    axes.grid(alpha=0.3)
    save(figure, out, "yield.png")


def plot_offset(mismatch, out):
    """Offset before trim over the transistor mismatch samples."""
    offsets = []
    for log in sorted(mismatch.glob("spec/model_parameters/typical_sample_*/command.log")):
        figures = read_figures(log)
        if "offset_mv" not in figures:
            sys.exit(f"datasheet: {log} has no offset_mv")
        offsets.append(figures["offset_mv"])
    if len(offsets) < 8:
        sys.exit(f"datasheet: {len(offsets)} offset samples under {mismatch}")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.hist(offsets, bins=12, color="tab:blue", alpha=0.8)
    axes.set_xlabel("offset before trim (mV)")
    axes.set_ylabel(f"samples of {len(offsets)}")
    axes.grid(alpha=0.3)
    save(figure, out, "offset.png")


def plot_noise(runs, out):
    """Input-referred noise density at the trip point, each corner."""
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        frequency, (density,) = read_columns(runs / "spec/noise" / corner / "noise.dat", 1)
        axes.loglog(frequency, [d * 1e9 for d in density], lw=0.9, color=COLOURS[corner], label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.legend(fontsize=6)
    axes.grid(alpha=0.3, which="both")
    save(figure, out, "noise.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", required=True, help="signoff sim folder of hbm, noise and model")
    parser.add_argument("--decoupling", required=True, help="signoff sim folder of the overshoot decoupling sweep")
    parser.add_argument("--calibrate", required=True, help="signoff sim folder of calibrate with waveforms")
    parser.add_argument("--delay", required=True, help="signoff sim folder of the delay sweep")
    parser.add_argument("--mismatch", required=True, help="signoff sim folder of model_parameters with samples")
    parser.add_argument("--record", required=True, help="calibration yield record")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    runs = Path(arguments.runs)

    plot_transfer(runs, out)
    plot_delay(Path(arguments.delay), out)
    plot_overshoot(Path(arguments.decoupling), out, "slow_cold")
    plot_hbm(runs, out, "slow_cold")
    plot_calibration(Path(arguments.calibrate), out, "typical")
    plot_yield(json.loads(Path(arguments.record).read_text()), out)
    plot_offset(Path(arguments.mismatch), out)
    plot_noise(runs, out)


if __name__ == "__main__":
    main()
