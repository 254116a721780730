#!/usr/bin/env python3
"""gm/ID tables for the SG13G2 MOS devices, swept in ngspice."""

import argparse
import bisect
import csv
import math
import os
import pathlib
import shutil
import subprocess
import sys
import tempfile

CORNERS = {
    "typical": {"process": "tt", "temp": 27, "vdd": 1.20},
    "slow_cold": {"process": "ss", "temp": -40, "vdd": 1.08},
    "fast_hot": {"process": "ff", "temp": 85, "vdd": 1.32},
}

DEVICES = {
    "lv_nmos": {"subckt": "sg13_lv_nmos", "library": "cornerMOSlv.lib", "sign": 1,
                "lengths": [0.13, 0.25, 0.5, 0.7, 1.0, 2.0, 4.0]},
    "lv_pmos": {"subckt": "sg13_lv_pmos", "library": "cornerMOSlv.lib", "sign": -1,
                "lengths": [0.13, 0.25, 0.5, 0.7, 1.0, 2.0, 4.0]},
    "hv_nmos": {"subckt": "sg13_hv_nmos", "library": "cornerMOShv.lib", "sign": 1,
                "lengths": [0.45, 1.0, 2.0, 4.0]},
}

DRAIN_VOLTAGES = [0.2, 0.6, 1.0]
GATE_STEP = 0.02
GATE_MAX = 1.3
WIDTH_UM = 1.0

COLUMNS = ["l_um", "vds", "vgs", "id_per_um", "gm_id", "gds_per_um", "vdsat", "ft_hz"]
OPERATING_POINT = ["ids", "gm", "gds", "vdss", "fug"]


class TableError(Exception):
    pass


def deck(device, corner):
    spec = DEVICES[device]
    setting = CORNERS[corner]
    sign = spec["sign"]
    instance = f"n.xm1.n{spec['subckt']}"
    saves = " ".join(f"@{instance}[{name}]" for name in OPERATING_POINT)
    lines = [
        f"* {device} table at {corner}",
        f".lib {spec['library']} mos_{setting['process']}",
        f".temp {setting['temp']}",
        ".param length=1u drain=0.6",
        ".option method=gear reltol=1e-4",
        "vg g 0 0",
        f"vd d 0 {{{sign}*drain}}",
        f"XM1 d g 0 0 {spec['subckt']} w={WIDTH_UM}u l={{length}} ng=1",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for length in spec["lengths"]:
        for drain in DRAIN_VOLTAGES:
            lines += [
                f"alterparam length={length}u",
                f"alterparam drain={drain}",
                "reset",
                f"save {saves}",
                f"dc vg 0 {sign * GATE_MAX} {sign * GATE_STEP}",
                f"wrdata sweep_{length}_{drain}.txt {saves}",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_sweep(path, length, drain):
    rows = []
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) != 1 + len(OPERATING_POINT):
            raise TableError(f"{path}: unexpected columns {header}")
        for line in handle:
            values = [float(field) for field in line.split()]
            vgs, ids, gm, gds, vdss, fug = values
            current = abs(ids)
            if current <= 0:
                continue
            rows.append({
                "l_um": length,
                "vds": drain,
                "vgs": abs(vgs),
                "id_per_um": current / WIDTH_UM,
                "gm_id": abs(gm) / current,
                "gds_per_um": abs(gds) / WIDTH_UM,
                "vdsat": abs(vdss),
                "ft_hz": abs(fug),
            })
    return rows


def sweep(device, corner, out_dir):
    spec = DEVICES[device]
    environment = dict(os.environ, PDK="ihp-sg13g2")
    with tempfile.TemporaryDirectory(prefix="tables_") as work:
        work = pathlib.Path(work)
        init = pathlib.Path(environment["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        shutil.copy(init, work / ".spiceinit")
        (work / "table.sp").write_text(deck(device, corner))
        result = subprocess.run(["ngspice", "-b", "table.sp"], cwd=work, env=environment,
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise TableError(f"ngspice failed on {device} at {corner}:\n{result.stdout[-2000:]}")
        rows = []
        for length in spec["lengths"]:
            for drain in DRAIN_VOLTAGES:
                path = work / f"sweep_{length}_{drain}.txt"
                if not path.exists():
                    raise TableError(f"ngspice wrote no {path.name} for {device} at {corner}")
                rows += parse_sweep(path, length, drain)
    target = out_dir / f"{device}_{corner}.csv"
    with open(target, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{row[key]:.6g}" for key in COLUMNS})
    return target, len(rows)


def load(path):
    path = pathlib.Path(path)
    if not path.exists():
        raise TableError(f"no table {path}; run the sweep first")
    table = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise TableError(f"{path}: header {reader.fieldnames} is not {COLUMNS}")
        for number, row in enumerate(reader, start=2):
            try:
                values = {key: float(row[key]) for key in COLUMNS}
            except (TypeError, ValueError) as error:
                raise TableError(f"{path}:{number}: {error}") from None
            if not all(math.isfinite(value) for value in values.values()):
                raise TableError(f"{path}:{number}: value not finite")
            table.setdefault((values["l_um"], values["vds"]), []).append(values)
    if not table:
        raise TableError(f"{path}: no rows")
    for curve in table.values():
        curve.sort(key=lambda row: row["vgs"])
    return table


def interpolate(xs, ys, x):
    """Linear interpolation; xs ascending; refuses to extrapolate."""
    if not xs[0] <= x <= xs[-1]:
        raise TableError(f"{x:g} is outside {xs[0]:g} to {xs[-1]:g}")
    index = min(max(bisect.bisect_right(xs, x), 1), len(xs) - 1)
    x0, x1 = xs[index - 1], xs[index]
    y0, y1 = ys[index - 1], ys[index]
    if x1 == x0:
        return y0
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def on_curve(curve, key, value):
    """Every column where column key equals value, on the part of the curve above the gm/ID peak."""
    peak = max(range(len(curve)), key=lambda index: curve[index]["gm_id"])
    rising = curve[peak:]
    if key == "gm_id":
        rising = list(reversed(rising))
    xs = [row[key] for row in rising]
    if any(later <= earlier for earlier, later in zip(xs, xs[1:])):
        raise TableError(f"{key} is not monotonic on the curve")
    return {column: interpolate(xs, [row[column] for row in rising], value) for column in COLUMNS}


def lookup(table, length, vds, key, value):
    """Interpolate along each curve in key, then in L and Vds between curves."""
    if key not in ("gm_id", "id_per_um"):
        raise TableError(f"cannot look up by {key}")
    lengths = sorted({point[0] for point in table})
    drains = sorted({point[1] for point in table})

    def neighbours(values, x):
        if not values[0] <= x <= values[-1]:
            raise TableError(f"{x:g} is outside the table's {values[0]:g} to {values[-1]:g}")
        if x in values:
            return [x]
        index = bisect.bisect_left(values, x)
        return [values[index - 1], values[index]]

    def blend(points, x, make):
        results = [make(point) for point in points]
        if len(results) == 1:
            return results[0]
        return {column: interpolate(points, [result[column] for result in results], x)
                for column in COLUMNS}

    def on_length(length_value):
        return blend(neighbours(drains, vds), vds,
                     lambda drain: on_curve(table[(length_value, drain)], key, value))

    return blend(neighbours(lengths, length), length, on_length)


# Devices of the receiver core: name, device, W and L in um, Vds, and the drain current in uA
# at each corner as simulated in the block benches.
CHOICES = [
    ("comparator pair", "lv_nmos", 12.0, 0.5, 0.2, {"slow_cold": 8.8, "typical": 24.7, "fast_hot": 56.5}),
    ("comparator tail", "lv_nmos", 88.0, 0.7, 0.3, {"slow_cold": 17.6, "typical": 49.4, "fast_hot": 113.0}),
    ("mirror load", "lv_pmos", 6.0, 0.5, 0.6, {"slow_cold": 11.5, "typical": 29.0, "fast_hot": 63.0}),
    ("bias diode finger and DAC unit", "lv_nmos", 0.5, 2.0, 0.2,
     {"slow_cold": 0.118, "typical": 0.215, "fast_hot": 0.388}),
]


def size(table_dir):
    for name, device, width, length, vds, currents in CHOICES:
        print(f"{name}: {device} W={width:g}u L={length:g}u at Vds={vds:g} V")
        for corner, current in currents.items():
            table = load(pathlib.Path(table_dir) / f"{device}_{corner}.csv")
            point = lookup(table, length, vds, "id_per_um", current * 1e-6 / width)
            gain = point["gm_id"] * point["id_per_um"] / point["gds_per_um"]
            print(f"  {corner}: ID={current:g} uA gm/ID={point['gm_id']:.1f} Vgs={point['vgs']:.3f} V"
                  f" Vdsat={point['vdsat']:.3f} V gm/gds={gain:.0f} fT={point['ft_hz'] / 1e9:.2f} GHz")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("command", nargs="?", default="sweep", choices=["sweep", "lookup", "size"])
    parser.add_argument("--out", default="build/tables", help="table folder")
    parser.add_argument("--device", default="lv_nmos", choices=sorted(DEVICES))
    parser.add_argument("--corner", default="typical", choices=sorted(CORNERS))
    parser.add_argument("--l", type=float, default=1.0, help="length in um")
    parser.add_argument("--vds", type=float, default=0.6)
    parser.add_argument("--gm-id", type=float, help="look up at this gm/ID")
    parser.add_argument("--id-per-um", type=float, help="or at this drain current per um of width, in A")
    args = parser.parse_args(argv)
    out_dir = pathlib.Path(args.out)

    try:
        if args.command == "sweep":
            out_dir.mkdir(parents=True, exist_ok=True)
            for corner in CORNERS:
                for device in DEVICES:
                    target, count = sweep(device, corner, out_dir)
                    print(f"wrote {target} ({count} rows)", flush=True)
        elif args.command == "lookup":
            table = load(out_dir / f"{args.device}_{args.corner}.csv")
            if args.id_per_um is not None:
                point = lookup(table, args.l, args.vds, "id_per_um", args.id_per_um)
            else:
                point = lookup(table, args.l, args.vds, "gm_id", args.gm_id or 15.0)
            for key in COLUMNS:
                print(f"{key} = {point[key]:.6g}")
        else:
            size(out_dir)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
