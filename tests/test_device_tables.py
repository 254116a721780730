#!/usr/bin/env python3
"""Device table interpolation tests."""

import contextlib
import io
import pathlib
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))

import device_tables  # noqa: E402

failures = 0


def check(name, condition, detail=""):
    global failures
    print(f"{'ok  ' if condition else 'FAIL'} {name} {detail}", flush=True)
    if not condition:
        failures += 1


def write_table(path):
    # Build curves with a known answer: gm/ID falls linearly with Vgs, current rises with L,
    # and vdsat weighs Vgs, L and Vds differently so a swapped axis shows.
    lines = [",".join(device_tables.COLUMNS)]
    for length in (0.5, 1.0):
        for vds in (0.2, 0.6):
            for step in range(21):
                vgs = step * 0.05
                row = {
                    "l_um": length,
                    "vds": vds,
                    "vgs": vgs,
                    "id_per_um": length * vgs * 1e-6 + 1e-12,
                    "gm_id": 30.0 - 20.0 * vgs,
                    "gds_per_um": 1e-8,
                    "vdsat": vgs + 10.0 * length + 100.0 * vds,
                    "ft_hz": 1e9,
                }
                lines.append(",".join(f"{row[key]:.9g}" for key in device_tables.COLUMNS))
    path.write_text("\n".join(lines) + "\n")


def expect_error(name, action):
    try:
        action()
    except device_tables.TableError as error:
        check(name, True, f"({error})")
        return
    check(name, False, "(no error raised)")


with tempfile.TemporaryDirectory() as folder:
    folder = pathlib.Path(folder)
    good = folder / "lv_nmos_typical.csv"
    write_table(good)
    table = device_tables.load(good)

    # Look up on a curve point exactly
    point = device_tables.lookup(table, 1.0, 0.2, "gm_id", 20.0)
    check("gm/ID 20 gives Vgs 0.5", abs(point["vgs"] - 0.5) < 1e-9, f"(got {point['vgs']:.6g})")
    check("current at that point", abs(point["id_per_um"] / 0.5e-6 - 1) < 1e-4,
          f"(got {point['id_per_um']:.6g})")

    # Interpolate between curves in both L and Vds
    point = device_tables.lookup(table, 0.75, 0.4, "gm_id", 20.0)
    check("vdsat between curves", abs(point["vdsat"] - 48.0) < 1e-6, f"(got {point['vdsat']:.6g}, want 48)")
    check("current between lengths", abs(point["id_per_um"] / 0.375e-6 - 1) < 1e-4,
          f"(got {point['id_per_um']:.6g}, want 3.75e-7)")

    # Look up by current density
    point = device_tables.lookup(table, 1.0, 0.6, "id_per_um", 0.3e-6 + 1e-12)
    check("current density gives Vgs 0.3", abs(point["vgs"] - 0.3) < 1e-6, f"(got {point['vgs']:.6g})")
    check("and gm/ID 24", abs(point["gm_id"] - 24.0) < 1e-4, f"(got {point['gm_id']:.6g})")

    # Refuse to extrapolate
    expect_error("length outside the table", lambda: device_tables.lookup(table, 2.0, 0.2, "gm_id", 20.0))
    expect_error("gm/ID outside the table", lambda: device_tables.lookup(table, 1.0, 0.2, "gm_id", 45.0))

    # Garbled and missing files
    garbled = folder / "garbled.csv"
    garbled.write_text(good.read_text().replace("0.25,", "zero point two five,", 1))
    expect_error("garbled value", lambda: device_tables.load(garbled))
    header = folder / "header.csv"
    header.write_text("l,vds,vgs\n1,0.2,0.3\n")
    expect_error("wrong header", lambda: device_tables.load(header))
    empty = folder / "empty.csv"
    empty.write_text(",".join(device_tables.COLUMNS) + "\n")
    expect_error("no rows", lambda: device_tables.load(empty))
    expect_error("missing file", lambda: device_tables.load(folder / "nothing.csv"))

    # The command line fails on a missing table
    with contextlib.redirect_stderr(io.StringIO()):
        status = device_tables.main(["lookup", "--out", str(folder / "none"), "--gm-id", "20"])
    check("lookup command exits non-zero", status != 0, f"(exit {status})")

print(f"{failures} failure(s)")
sys.exit(1 if failures else 0)
