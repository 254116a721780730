#!/usr/bin/env python3
"""Receiver model bench"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CODES = range(64)
LAW_POINTS = [-1.0, -0.75, -0.5, -0.25, 0.0, 0.25, 0.5, 0.75, 1.0]
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")

# the mux cell of the variant
MUX = "input_mux"

# search window and steps of a trip point, in volts
COARSE_HALF_WIDTH = 0.004
COARSE_STEP = 0.0002
WIDE_HALF_WIDTH = 0.15
WIDE_STEP = 0.001
FINE_HALF_WIDTH = 0.0004
FINE_STEP = 0.00002


def code_sources(code, vdd):
    """Source levels of the six trim bits for one code."""
    return [f"alter vt{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(6)]


def trip_search(label, source, center, extra_measures=()):
    """Control lines that find where OUT rises through MID while SOURCE is swept near CENTER.

    A coarse window around the guess is tried first and a wide sweep only when it holds no
    crossing; the crossing is then swept again finely. The found value is kept in the shell
    variable found so that the next search can start from it.
    """
    lines = [
        f"let lo = {center} - {COARSE_HALF_WIDTH}",
        f"let hi = {center} + {COARSE_HALF_WIDTH}",
        f"dc {source} $&lo $&hi {COARSE_STEP}",
        "let trip = 9",
        "meas dc trip when v(out)=v(mid) rise=1",
        "if trip > 1",
        f"  dc {source} -{WIDE_HALF_WIDTH} {WIDE_HALF_WIDTH} {WIDE_STEP}",
        "  let trip = 9",
        "  meas dc trip when v(out)=v(mid) rise=1",
        "end",
        "if trip > 1",
        f"  echo \"ERROR: no trip point for {label}\"",
        "  quit 1",
        "end",
        f"let lo = trip - {FINE_HALF_WIDTH}",
        f"let hi = trip + {FINE_HALF_WIDTH}",
        f"dc {source} $&lo $&hi {FINE_STEP}",
        "let fine = 9",
        "meas dc fine when v(out)=v(mid) rise=1",
        "if fine > 1",
        f"  echo \"ERROR: no fine trip point for {label}\"",
        "  quit 1",
        "end",
        "set found = \"$&fine\"",
        f"echo \"{label} = $&fine\"",
    ]
    for name, expression in extra_measures:
        lines += [
            "let value = 9",
            f"meas dc value find {expression} when v(out)=v(mid) rise=1",
            "if value = 9",
            f"  echo \"ERROR: no {name} at the trip point of {label}\"",
            "  quit 1",
            "end",
            f"echo \"{name} = $&value\"",
        ]
    return lines


def deck(title, body, control):
    """A deck on signoff's header and netlist."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return "\n".join(
        [f"* {title}", f".include {header}", f".include {netlist}", *body, ".control",
         "set num_threads=1", *control, "quit 0", ".endc", ".end", ""])


def run_deck(folder, name, text):
    """Run one deck in batch mode and return its figures; stop on any failure."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^ERROR", result.stdout, re.MULTILINE):
        sys.exit(f"model: deck {name} failed (exit {result.returncode}), see {folder / name}.log")
    return parse_figures(result.stdout)


def parse_figures(text):
    """Figures printed as 'name = number' lines; a garbled value fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise ValueError(f"figure {match.group(1)} is not a number: {match.group(2)}")
    return figures


def need(figures, names):
    """The named figures, failing on any that is missing."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise KeyError(f"missing figures: {', '.join(missing)}")
    return [figures[name] for name in names]


def solve(matrix, vector):
    """Solve a small linear system by Gaussian elimination with pivoting."""
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise ValueError("singular fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return [rows[i][size] / rows[i][i] for i in range(size)]


def fit_balance_law(shares, trips):
    """Least-squares cubic trip(u) = offset + span * (u + curve2 u^2 + curve3 u^3)."""
    if len(shares) != len(trips) or len(shares) < 4:
        raise ValueError("the balance law needs four or more points")
    basis = [[1.0, u, u * u, u * u * u] for u in shares]
    normal = [[sum(row[i] * row[j] for row in basis) for j in range(4)] for i in range(4)]
    right = [sum(row[i] * trip for row, trip in zip(basis, trips)) for i in range(4)]
    offset, span, square, cube = solve(normal, right)
    if span <= 0:
        raise ValueError(f"the balance point does not rise with the DAC's TRIMN current (span {span})")
    return offset, span, square / span, cube / span


def transfer_steps(trips):
    """Smallest and mean step of a transfer that falls with the code."""
    if len(trips) < 2:
        raise ValueError("a transfer needs two or more codes")
    steps = [trips[code] - trips[code + 1] for code in range(len(trips) - 1)]
    return min(steps), sum(steps) / len(steps)


def worst_error(model, transistors):
    """Model minus transistors at the code where they differ most, with that code."""
    if len(model) != len(transistors) or not model:
        raise ValueError("model and transistor transfers must cover the same codes")
    code = max(range(len(model)), key=lambda c: abs(model[c] - transistors[c]))
    return model[code] - transistors[code], code


def transistor_transfer(folder, vdd, vref, codes):
    """Trip point of the transistor receiver at the codes, with its balance voltages, gain and pole."""
    body = [
        f"vsup VDD 0 {vdd}",
        f"vref REFS 0 {vref}",
        "rref REFS REF 1k",
        "vin PADS REFS 0 ac 1",
        "rpad PADS PADP 1k",
        "vsel SEL_REF 0 0",
        *[f"vt{bit} T{bit} 0 0" for bit in range(6)],
        f"xmux PADP REF SEL_REF INP VDD 0 {MUX}",
        "xcmp INP REF NBIAS TRIMP TRIMN OUT VDD 0 comparator",
        "xdac T0 T1 T2 T3 T4 T5 SEL_REF NBIAS TRIMP TRIMN VDD 0 trim_dac",
        "xload LOADX OUT VDD 0 sg13g2_buf_1",
        "rmida VDD MID 100k",
        "rmidb MID 0 100k",
    ]
    control = ["save v(out) v(mid) v(trimp) v(trimn) i(vin)", "set found = 0"]

    # sweep each code from the last trip point, a typical step lower
    for code in codes:
        control += code_sources(code, vdd)
        extra = [("trimp_v", "v(trimp)"), ("trimn_v", "v(trimn)")] if code == 32 else []
        control += trip_search(f"transistor_trip_{code}", "vin", "$found - 0.0014", extra)
        if code == 32:
            control.append("set trip32 = \"$found\"")

    # first stage gain, pole and swing at code 32 on its trip point
    control += code_sources(32, vdd)
    control += [
        "alter vin dc = $trip32",
        "ac dec 20 1e3 1e10",
        "let gain = vm(trimn)[0]",
        "let gain_db = vdb(trimn)[0] - 3",
        "meas ac pole when vdb(trimn)=gain_db fall=1",
        "let input_c = abs(imag(i(vin)[80])) / (2 * 3.14159265 * real(frequency[80]))",
        "echo \"stage_gain = $&gain\"",
        "echo \"stage_pole_hz = $&pole\"",
        "echo \"input_c_f = $&input_c\"",
        "dc vin -0.1 0.1 0.005",
        "let swing = (maximum(v(trimn)) - minimum(v(trimn))) / 2",
        "echo \"stage_swing_v = $&swing\"",
    ]
    figures = run_deck(folder, "transistors", deck("receiver transfer on transistors", body, control))
    trips = need(figures, [f"transistor_trip_{code}" for code in codes])
    return trips, figures


def block_parameters(folder, vdd, vref, trimp_v, trimn_v):
    """Bit currents, balance law and mux on-resistance from the blocks alone."""
    body = [
        f"vsup VDD 0 {vdd}",

        # DAC with its outputs held at the receiver's balance voltages
        f"vp DP 0 {trimp_v}",
        f"vn DN 0 {trimn_v}",
        "vsel SEL_REF 0 0",
        *[f"vt{bit} T{bit} 0 0" for bit in range(6)],
        "xdac T0 T1 T2 T3 T4 T5 SEL_REF NBIAS DP DN VDD 0 trim_dac",

        # comparator on the DAC's bias, its trim nodes loaded by current sinks
        f"vref REFS 0 {vref}",
        "rref REFS REF 1k",
        "vin INS REFS 0",
        "rin INS INP 1k",
        "xcmp INP REF NBIAS CP CN OUT VDD 0 comparator",
        "ip CP 0 dc 0",
        "in CN 0 dc 0",
        "xload LOADX OUT VDD 0 sg13g2_buf_1",
        "rmida VDD MID 100k",
        "rmidb MID 0 100k",

        # mux with its pad side 1 mV above INP and its REF side 1 mV below
        f"vmp MPADP 0 {vref + 0.001}",
        f"vmr MREF 0 {vref - 0.001}",
        f"vmi MINP 0 {vref}",
        "vms MSEL 0 0",
        f"xmux MPADP MREF MSEL MINP VDD 0 {MUX}",
    ]

    # read each bit's current, then the half unit's
    # Vectors stay in the plot of their analysis, so values kept across analyses are variables.
    control = ["save v(out) v(mid) i(vp) i(vn) i(vmi)", "op", "let zero = -i(vp)",
               "set trimp_zero = \"$&zero\"", "let zero = -i(vn)", "set trimn_zero = \"$&zero\""]
    for bit in range(6):
        control += code_sources(1 << bit, vdd)
        control += ["op", "let bit = -i(vp) - $trimp_zero", f"echo \"i_bit{bit} = $&bit\""]
    control += code_sources(0, vdd)
    control += [f"alter vsel dc = {vdd}", "op", "let half = -i(vn) - $trimn_zero",
                "echo \"i_half = $&half\"", "alter vsel dc = 0"]

    # read the mux's two on-resistances
    control += ["op", "let r_pad = 0.001 / abs(i(vmi))", "echo \"r_pad_on = $&r_pad\"",
                f"alter vms dc = {vdd}", "op", "let r_ref = 0.001 / abs(i(vmi))",
                "echo \"r_ref_on = $&r_ref\""]
    figures = run_deck(folder, "dac_mux", deck("trim DAC and mux alone", body, control))
    bits = need(figures, [f"i_bit{bit}" for bit in range(6)])
    total = sum(bits)

    # find the balance point at differential currents across the DAC's range
    control = ["save v(out) v(mid)", "set found = 0"]
    for index, share in enumerate(LAW_POINTS):
        difference = share * total
        control += [f"alter ip dc = {(total - difference) / 2}", f"alter in dc = {(total + difference) / 2}"]
        guess = "0" if index == 0 else "$found + 0.011"
        control += trip_search(f"law_trip_{index}", "vin", guess)
    law = run_deck(folder, "law", deck("comparator balance law", body, control))
    trips = need(law, [f"law_trip_{index}" for index in range(len(LAW_POINTS))])
    offset, span, curve2, curve3 = fit_balance_law(LAW_POINTS, trips)
    figures.update(v_offset=offset, v_span=span, curve2=curve2, curve3=curve3, i_scale=total)
    return figures


def model_card(parameters):
    """The model line with every measured parameter."""
    names = ["r_pad_on", "r_ref_on", "c_inp", "v_offset", "v_span", "curve2", "curve3", "i_scale",
             "gain", "f_pole", "v_swing", *[f"i_bit{bit}" for bit in range(6)], "i_half"]
    values = " ".join(f"{name}={parameters[name]:.9g}" for name in names)
    return f".model receiver_model cotter_receiver {values}"


def model_transfer(folder, vdd, vref, parameters, osdi):
    """Trip point of the compiled model at every code."""
    body = [
        f"vsup VDD 0 {vdd}",
        f"vref REFS 0 {vref}",
        "rref REFS REF 1k",
        "vin PADS REFS 0",
        "rpad PADS PADP 1k",
        "vsel SEL_REF 0 0",
        *[f"vt{bit} T{bit} 0 0" for bit in range(6)],
        "nreceiver PADP REF SEL_REF T0 T1 T2 T3 T4 T5 OUT VDD 0 receiver_model",
        model_card(parameters),
        "rmida VDD MID 100k",
        "rmidb MID 0 100k",
    ]
    control = [f"pre_osdi {osdi}", "save v(out) v(mid)", "set found = 0"]
    for code in CODES:
        control += code_sources(code, vdd)
        control += trip_search(f"model_trip_{code}", "vin", "$found - 0.0014")
    figures = run_deck(folder, "model", deck("receiver transfer on the model", body, control))
    return need(figures, [f"model_trip_{code}" for code in CODES])


def measure_parameters(folder, vdd, vref, codes):
    """Transistor trip points at the codes, and the model's parameters from the blocks."""
    transistors, figures = transistor_transfer(folder, vdd, vref, codes)
    trimp_v, trimn_v, gain, pole, input_c, swing = need(
        figures, ["trimp_v", "trimn_v", "stage_gain", "stage_pole_hz", "input_c_f", "stage_swing_v"])
    parameters = block_parameters(folder, vdd, vref, trimp_v, trimn_v)
    parameters.update(gain=gain, f_pole=pole, c_inp=input_c, v_swing=swing)
    return transistors, parameters


def print_parameters(parameters):
    """The model's parameters as figures in the units of the datasheet."""
    scales = {"v_offset": ("offset_mv", 1e3), "v_span": ("span_mv", 1e3), "curve2": ("curve2", 1),
              "curve3": ("curve3", 1), "i_scale": ("i_dac_ua", 1e6), "i_half": ("i_half_ua", 1e6),
              "gain": ("stage_gain", 1), "f_pole": ("stage_pole_mhz", 1e-6), "v_swing": ("stage_swing_v", 1),
              "c_inp": ("input_c_ff", 1e15), "r_pad_on": ("r_pad_on_ohm", 1), "r_ref_on": ("r_ref_on_ohm", 1),
              **{f"i_bit{bit}": (f"i_bit{bit}_ua", 1e6) for bit in range(6)}}
    for name, (figure, scale) in scales.items():
        print(f"{figure} = {parameters[name] * scale:.6g}")


def main():
    global MUX
    arguments = sys.argv[1:]
    if arguments[:1] == ["--mux"] and len(arguments) >= 2:
        MUX, arguments = arguments[1], arguments[2:]
    only_parameters = arguments == ["--parameters"]
    if arguments and not only_parameters:
        sys.exit("usage: model.py [--mux CELL] [--parameters]")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    osdi = ROOT / "build" / "receiver.osdi"
    if not osdi.is_file():
        sys.exit(f"model: {osdi} is not built (make build/receiver.osdi)")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech/ngspice/.spiceinit"
    shutil.copy(kit, folder / ".spiceinit")

    # measure the blocks alone, for a mismatch sample's parameters
    if only_parameters:
        print("model: block parameters", file=sys.stderr)
        _, parameters = measure_parameters(folder, vdd, vref, [32])
        print_parameters(parameters)
        return

    # measure the transistors
    print("model: transistor transfer at 64 codes and block parameters", file=sys.stderr)
    transistors, parameters = measure_parameters(folder, vdd, vref, list(CODES))

    # run the model and compare
    print("model: model transfer at 64 codes", file=sys.stderr)
    model = model_transfer(folder, vdd, vref, parameters, osdi)
    error, code = worst_error(model, transistors)
    smallest, mean = transfer_steps(transistors)
    model_smallest, model_mean = transfer_steps(model)
    (folder / "parameters.txt").write_text(model_card(parameters) + "\n")
    (folder / "transfer.csv").write_text(
        "code,transistor_trip_mv,model_trip_mv\n"
        + "".join(f"{c},{transistors[c] * 1e3:.5f},{model[c] * 1e3:.5f}\n" for c in CODES))

    print(f"max_error_mv = {abs(error) * 1e3:.5g}")
    print(f"worst_error_code = {code}")
    print(f"min_step_mv = {smallest * 1e3:.5g}")
    print(f"mean_step_mv = {mean * 1e3:.5g}")
    print(f"step_ratio = {smallest / mean:.5g}")
    print(f"model_min_step_mv = {model_smallest * 1e3:.5g}")
    print(f"model_step_ratio = {model_smallest / model_mean:.5g}")
    print_parameters(parameters)


if __name__ == "__main__":
    main()
