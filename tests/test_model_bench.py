#!/usr/bin/env python3
"""Model bench measurement tests"""

import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

failures = []


def expect(name, condition, detail=""):
    print(f"  {'ok  ' if condition else 'FAIL'} {name}" + (f" ({detail})" if not condition else ""))
    if not condition:
        failures.append(name)


def raises(function, *arguments):
    try:
        function(*arguments)
    except (ValueError, KeyError):
        return True
    return False


def known_trip(code):
    """Trip point of the behavioural receiver, with a jump at code 41 that the coarse window misses."""
    return 0.030 - 0.0014 * code + (0.020 if code > 40 else 0.0)


def search_known_transfer(stuck=False):
    """Run the bench's trip search on a receiver whose trip points are known."""
    folder = ROOT / "build" / "test_model_bench" / ("stuck" if stuck else "known")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(".param vdd=1.2\n")
    (folder / "netlist.spice").write_text("* no cells\n")
    os.environ["SIGNOFF_HEADER"] = str(folder / "header.spice")
    os.environ["SIGNOFF_NETLIST"] = str(folder / "netlist.spice")
    code = "(v(T0)>0.6) + 2*(v(T1)>0.6) + 4*(v(T2)>0.6) + 8*(v(T3)>0.6) + 16*(v(T4)>0.6) + 32*(v(T5)>0.6)"
    body = [
        "vref REF 0 0.7",
        "vin INP REF 0",
        *[f"vt{bit} T{bit} 0 0" for bit in range(6)],
        f"bcode CODE 0 v = {code}",
        "btrip TRIP 0 v = 0.030 - 0.0014*v(CODE) + (v(CODE) > 40.5 ? 0.020 : 0)",
        "bout OUT 0 v = 0.0" if stuck else "bout OUT 0 v = 0.6*(1 + tanh((v(INP) - v(REF) - v(TRIP))/1e-5))",
        "rmida MID 0 1",
        "vmid MID 0 0.6",
    ]
    control = ["set found = 0"]
    for value in model.CODES:
        control += model.code_sources(value, 1.2)
        control += model.trip_search(f"trip_{value}", "vin", "$found - 0.0014")
    figures = model.run_deck(folder, "known", model.deck("known transfer", body, control))
    return [figures[f"trip_{value}"] for value in model.CODES]


def main():
    print("figure parsing")
    figures = model.parse_figures("noise\nmax_error_mv = 0.25\n  step_mv = 1.5e0\nx y = 3\n")
    expect("known figures", figures == {"max_error_mv": 0.25, "step_mv": 1.5}, figures)
    expect("garbled number fails", raises(model.parse_figures, "step_mv = 1.2.3\n"))
    expect("missing figure fails", raises(model.need, {"a": 1.0}, ["a", "b"]))

    print("balance law fit, exact cubic")
    shares = model.LAW_POINTS
    trips = [0.005 + 0.040 * (u - 0.02 * u * u + 0.03 * u ** 3) for u in shares]
    offset, span, curve2, curve3 = model.fit_balance_law(shares, trips)
    expect("offset", abs(offset - 0.005) < 1e-9, offset)
    expect("span", abs(span - 0.040) < 1e-9, span)
    expect("curve2", abs(curve2 + 0.02) < 1e-7, curve2)
    expect("curve3", abs(curve3 - 0.03) < 1e-7, curve3)
    expect("falling law fails", raises(model.fit_balance_law, shares, [-t for t in trips]))
    expect("three points fail", raises(model.fit_balance_law, shares[:3], trips[:3]))

    print("transfer steps")
    smallest, mean = model.transfer_steps([3.0, 2.0, 1.5, 0.2])
    expect("smallest step", abs(smallest - 0.5) < 1e-12, smallest)
    expect("mean step", abs(mean - 2.8 / 3) < 1e-12, mean)
    smallest, _ = model.transfer_steps([0.2, 1.5, 2.0, 3.0])
    expect("rising transfer gives a negative step", abs(smallest + 1.3) < 1e-12, smallest)
    expect("one code fails", raises(model.transfer_steps, [1.0]))

    print("worst error, in both orders")
    error, code = model.worst_error([0.0, 3.0, -5.0], [0.0, 0.0, 0.0])
    expect("larger magnitude, last", error == -5.0 and code == 2, (error, code))
    error, code = model.worst_error([-5.0, 3.0, 0.0], [0.0, 0.0, 0.0])
    expect("larger magnitude, first", error == -5.0 and code == 0, (error, code))
    error, code = model.worst_error([1.0, 1.0], [0.0, 4.0])
    expect("model below transistors", error == -3.0 and code == 1, (error, code))
    expect("unequal lengths fail", raises(model.worst_error, [1.0], [1.0, 2.0]))

    print("trip search on a known transfer with a 20 mV jump")
    found = search_known_transfer()
    worst = max(abs(found[c] - known_trip(c)) for c in model.CODES)
    expect("every trip point within 2 uV", worst < 2e-6, f"{worst * 1e6:.2f} uV")
    try:
        search_known_transfer(stuck=True)
        expect("stuck output fails", False, "the search returned trip points")
    except SystemExit as stop:
        expect("stuck output fails", "failed" in str(stop), stop)

    print(f"{len(failures)} failed" if failures else "all model bench tests passed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
