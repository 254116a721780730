#!/usr/bin/env python3
"""Calibration yield tests"""

import random
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import calibration_yield as cy  # noqa: E402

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


def ideal(offset):
    """Binary bit currents, no curvature: 2 mV a code, balance = offset + (63 - 2c + half) mV."""
    unit = 0.3e-6
    sample = {"v_offset": offset, "v_span": 0.063, "curve2": 0.0, "curve3": 0.0, "i_scale": 63 * unit,
              "i_half": unit, "gain": 12.0, "f_pole": 70e6, "v_swing": 0.44, "c_inp": 70e-15,
              "r_pad_on": 670.0, "r_ref_on": 670.0}
    sample.update({f"i_bit{bit}": (1 << bit) * unit for bit in range(6)})
    return sample


def main():
    print("run parsing")
    text = "\n".join(f"{name} = 1.5" for name in cy.FIGURES) + "\n"
    values = cy.read_run(text)
    expect("known run", values["v_offset"] == 1.5e-3 and values["i_bit5"] == 1.5e-6, values["v_offset"])
    expect("missing figure fails", raises(cy.read_run, text.replace("offset_mv = 1.5\n", "")))
    expect("garbled figure fails", raises(cy.read_run, text.replace("offset_mv = 1.5", "offset_mv = 1..5")))

    print("spreads of drawn samples")
    generator = random.Random(7)
    nominal = ideal(0.0)
    drawn = [cy.draw(nominal, 0.003, 0.05, 0.01, generator) for _ in range(3000)]
    offset, unit, common = cy.spreads(drawn)
    expect("offset sigma 3 mV", abs(offset / 0.003 - 1) < 0.05, offset)
    expect("unit sigma 5 %", abs(unit / 0.05 - 1) < 0.1, unit)
    expect("common sigma 1 %", abs(common / 0.01 - 1) < 0.25, common)
    expect("seven samples fail", raises(cy.spreads, drawn[:7]))

    print("pass, worst and histogram")
    expect("edges pass", cy.passes(1, 4.0) and cy.passes(62, -4.0))
    expect("end codes fail", not cy.passes(0, 0.0) and not cy.passes(63, 0.0))
    expect("4.01 mV fails", not cy.passes(30, -4.01))
    expect("worst last", cy.worst_index([1.0, 2.0, -3.0]) == 2)
    expect("worst first", cy.worst_index([-3.0, 2.0, 1.0]) == 0)
    expect("no errors fail", raises(cy.worst_index, []))
    counts = cy.histogram([0.05, 0.15, 0.12, -0.05], 0.1)
    expect("histogram", counts == {-0.1: 1, 0.0: 1, 0.1: 2}, counts)

    print("search on the compiled model, known codes")
    folder = ROOT / "build" / "test_calibration_yield"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    osdi = ROOT / "build" / "receiver.osdi"
    outcomes = cy.run_chunk(folder.resolve(), "known", [ideal(-0.0105), ideal(-0.0115), ideal(0.070)], 1.2, osdi)
    expect("code 26, +0.5 mV", outcomes[0][0] == 26 and abs(outcomes[0][1] - 0.5) < 0.01, outcomes[0])
    expect("code 26, -0.5 mV", outcomes[1][0] == 26 and abs(outcomes[1][1] + 0.5) < 0.01, outcomes[1])
    expect("trip above the range ends at code 63", outcomes[2][0] == 63, outcomes[2])

    print(f"{len(failures)} failed" if failures else "all calibration yield tests passed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
