#!/usr/bin/env python3
"""Device rating bench"""

import os
import re
import resource
import subprocess
import sys
from array import array
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GUARD = ROOT / "cells/cotter_guard.spice"
DRIVE = ROOT / "benches/overshoot_drive.inc"

# kit MOS primitives: class and diffusion type of the source and drain
PRIMITIVES = {
    "sg13_lv_nmos": ("lv", "n"),
    "sg13_lv_pmos": ("lv", "p"),
    "sg13_hv_nmos": ("hv", "n"),
    "sg13_hv_pmos": ("hv", "p"),
}
MODEL_CARDS = {name: name.replace("sg13_", "sg13g2_") + "_psp" for name in PRIMITIVES}
PARAMETER_FILES = {"lv": "sg13g2_moslv_parm.lib", "hv": "sg13g2_moshv_parm.lib"}
CLASSES = ("lv", "hv")
IGNORED = {"cparasitic", "rppd", "rhigh", "cap_cmim"}

# terminal differences, as (name, plus terminal, minus terminal)
GATE_CHANNEL = (("vgs", "g", "s"), ("vgd", "g", "d"), ("vgb", "g", "b"), ("vds", "d", "s"))
JUNCTIONS = (("vdb", "d", "b"), ("vsb", "s", "b"))
DIFFERENCES = GATE_CHANNEL + JUNCTIONS
TERMINALS = "dgsb"

# the pad's own nets as the decks name them, PAD outside the pad's instance and PADP inside
PAD_NETS = ("pad", "xdut.padp")

# deck nets of the pad's instance, in the order of cotter_guard's ports
DUT_NETS = "PAD REF OUT SEL_REF T0 T1 T2 T3 T4 T5 VDD VSS"

HELD_MODES = ("normal", "calibration", "ramp")
MODES = HELD_MODES + ("overshoot",)

# held modes: pad edge at 10 ns, judged over the last microsecond
HOLD_STOP = 4e-6
HOLD_WINDOW = 1e-6
HOLD_MAX_STEP = "20n"

# ramp: VDD from 0 in 20 us, then a short hold
RAMP_TIME = 20e-6
RAMP_STOP = 22e-6
RAMP_MAX_STEP = "50n"

# source and drain junctions, by figure name
JUNCTION_KINDS = {"nplus_pad": "N+ on PAD or PADP", "nplus_other": "other N+", "pplus": "P+"}

# a held state that moves more than this over its window has not settled
SETTLE_TOLERANCE = 0.01


class RatingError(Exception):
    """An input the bench cannot read or a simulation that did not run through."""


def read_limits(models):
    """Safe-operating limits of each MOS primitive, from the kit's parameter files."""
    limits = {}
    for primitive, card in MODEL_CARDS.items():
        path = Path(models) / PARAMETER_FILES[PRIMITIVES[primitive][0]]
        try:
            text = path.read_text().lower()
        except OSError as error:
            raise RatingError(f"cannot read the kit's limits: {error}")
        match = re.search(rf"^\.model\s+{card}\s(.*?)(?=^\.model|\Z)", text, re.MULTILINE | re.DOTALL)
        if not match:
            raise RatingError(f"{path} has no model {card}")
        found = dict(re.findall(r"\b(v[gdsb][sdb])_max\s*=\s*([0-9.eE+-]+)", match.group(1)))
        missing = [name for name, _, _ in DIFFERENCES if name not in found]
        if missing:
            raise RatingError(f"model {card} in {path} gives no limit for {', '.join(missing)}")
        try:
            limits[primitive] = {name: float(found[name]) for name, _, _ in DIFFERENCES}
        except ValueError:
            raise RatingError(f"model {card} in {path} has a limit that is not a number")
    return limits


class Netlist:
    """Subcircuits, parameters and global nets read from SPICE files."""

    def __init__(self, skip_under=None):
        self.subcircuits = {}
        self.parameters = {}
        self.globals = {"0"}
        self.skip_under = Path(skip_under).resolve() if skip_under else None

    def read(self, path):
        """Read one file and the files it includes, except those under the kit."""
        path = Path(path).resolve()
        if self.skip_under and self.skip_under in path.parents:
            return
        try:
            text = path.read_text()
        except OSError as error:
            raise RatingError(f"cannot read {path}: {error}")
        self._read_lines(logical_lines(text), path)

    def _read_lines(self, lines, path):
        current = None
        conditions = []
        in_control = False
        for number, line in lines:
            where = f"{path.name}:{number}"
            words = line.split()
            keyword = words[0]

            # control blocks
            if in_control:
                in_control = keyword != ".endc"
                continue
            if keyword == ".control":
                in_control = True
                continue

            # conditional blocks, as (taken now, taken before)
            if keyword == ".if":
                taken = all(state for state, _ in conditions) and self.condition(line[3:], where)
                conditions.append((taken, taken))
                continue
            if keyword == ".elseif":
                if not conditions:
                    raise RatingError(f"{where}: .elseif without .if")
                _, before = conditions.pop()
                outer = all(state for state, _ in conditions)
                taken = outer and not before and self.condition(line[7:], where)
                conditions.append((taken, before or taken))
                continue
            if keyword == ".else":
                if not conditions:
                    raise RatingError(f"{where}: .else without .if")
                _, before = conditions.pop()
                conditions.append((all(state for state, _ in conditions) and not before, True))
                continue
            if keyword == ".endif":
                if not conditions:
                    raise RatingError(f"{where}: .endif without .if")
                conditions.pop()
                continue
            if not all(state for state, _ in conditions):
                continue

            # definitions
            if keyword == ".subckt":
                if current is not None:
                    raise RatingError(f"{where}: nested .subckt inside {current}")
                if len(words) < 2:
                    raise RatingError(f"{where}: .subckt without a name")
                current = words[1]
                if current in self.subcircuits:
                    raise RatingError(f"{where}: subcircuit {current} is defined twice")
                ports = [word for word in words[2:] if "=" not in word]
                self.subcircuits[current] = (ports, [])
            elif keyword == ".ends":
                if current is None:
                    raise RatingError(f"{where}: .ends without .subckt")
                current = None
            elif keyword in (".include", ".inc"):
                if len(words) < 2:
                    raise RatingError(f"{where}: .include without a file")
                name = words[1].strip("\"'")
                self.read(path.parent / name)
            elif keyword == ".param" and current is None:
                for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[6:]):
                    self.parameters[name] = value
            elif keyword == ".global":
                self.globals.update(words[1:])
            elif keyword.startswith("."):
                continue
            elif current is not None:
                self.subcircuits[current][1].append((line, where))
        if conditions:
            raise RatingError(f"{path.name}: .if without .endif")
        if current is not None:
            raise RatingError(f"{path.name}: subcircuit {current} has no .ends")

    def condition(self, text, where):
        """Value of an .if condition on numeric parameters."""
        expression = text.strip()
        for name in sorted(set(re.findall(r"(?<![\w.])[a-z_]\w*", expression)), key=len, reverse=True):
            if name not in self.parameters:
                raise RatingError(f"{where}: .if names {name}, which no .param sets")
            value = self.parameters[name].strip("{}'")
            if not re.fullmatch(r"[-+]?[0-9.]+(e[-+]?[0-9]+)?", value):
                raise RatingError(f"{where}: parameter {name} = {value} is not a number")
            expression = re.sub(rf"\b{name}\b", f"({value})", expression)
        python = expression.replace("&&", " and ").replace("||", " or ")
        python = re.sub(r"!(?!=)", " not ", python)
        if not re.fullmatch(r"[0-9.e()+\-*/<>=! andotr]*", python):
            raise RatingError(f"{where}: cannot read the condition {text.strip()}")
        try:
            return bool(eval(python, {"__builtins__": {}}, {}))
        except Exception:
            raise RatingError(f"{where}: cannot read the condition {text.strip()}")


def logical_lines(text):
    """Lines with continuations joined and comments removed, in lower case, with their line numbers."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].rstrip().lower()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise RatingError(f"line {number}: continuation without a line")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line.strip()))

    # spaces around = and inside braces split no word
    joined = []
    for number, line in lines:
        line = re.sub(r"\s*=\s*", "=", line)
        line = re.sub(r"\{[^}]*\}", lambda match: match.group(0).replace(" ", ""), line)
        joined.append((number, line))
    return joined


def flatten(netlist, top, instance, nets):
    """Every kit MOS device under one instance, as (name, primitive, {terminal: net}), with the
    nets named as ngspice names them."""
    if top not in netlist.subcircuits:
        raise RatingError(f"no subcircuit {top} is defined")
    devices = []
    _expand(netlist, top, instance, [net.lower() for net in nets], devices, [top])
    return devices


def _expand(netlist, name, path, nets, devices, stack):
    ports, lines = netlist.subcircuits[name]
    if len(ports) != len(nets):
        raise RatingError(f"{path}: {name} has {len(ports)} ports, the instance gives {len(nets)}")
    mapping = dict(zip(ports, nets))

    def net(local):
        if local in netlist.globals:
            return local
        return mapping.get(local, f"{path}.{local}")

    for line, where in lines:
        words = line.split()
        element = words[0]
        if element[0] in "mn":
            raise RatingError(f"{where}: device {element} is not a kit subcircuit and cannot be rated")
        if element[0] != "x":
            continue
        connections = [word for word in words[1:] if "=" not in word]
        if len(connections) < 2:
            raise RatingError(f"{where}: instance {element} has no subcircuit")
        cell, nodes = connections[-1], connections[:-1]
        full = f"{path}.{element}"
        if cell in PRIMITIVES:
            if len(nodes) != 4:
                raise RatingError(f"{where}: {element} ({cell}) has {len(nodes)} terminals, not 4")
            devices.append((full, cell, {terminal: net(node) for terminal, node in zip(TERMINALS, nodes)}))
        elif cell in IGNORED:
            continue
        elif cell in netlist.subcircuits:
            if cell in stack:
                raise RatingError(f"{where}: {cell} instantiates itself")
            _expand(netlist, cell, full, [net(node) for node in nodes], devices, stack + [cell])
        else:
            raise RatingError(f"{where}: instance {element} names {cell}, which is neither defined nor a kit device")


def deck(title, includes, body, nets, analysis, raw):
    """A transient deck that saves the nets and writes them to a binary raw file."""
    saves = [f"v({net})" for net in sorted(nets) if net not in ("0",)]
    save_lines = [f"save {' '.join(saves[start:start + 20])}" for start in range(0, len(saves), 20)]
    return "\n".join([
        f"* {title}", *[f".include {path}" for path in includes], *body,
        ".control", "set num_threads=1", "set filetype=binary", *save_lines, analysis,
        f"write {raw}", "quit 0", ".endc", ".end", ""])


def simulate(folder, name, includes, body, nets, analysis, stop):
    """Run one transient deck and return its time vector and the nets' voltages; stop on any
    failure."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    raw = folder / f"{name}.raw"
    path.write_text(deck(f"cotter-guard device rating, {name}", includes, body, nets, analysis, raw.name))
    raw.unlink(missing_ok=True)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise RatingError(f"deck {name} failed (exit {result.returncode}), see {folder / name}.log")
    if re.search(r"transient op", log, re.IGNORECASE):
        raise RatingError(f"deck {name}: the operating point converged only by the transient "
                          f"fallback, see {folder / name}.log")
    if re.search(r"timestep too small|no such vector|error", log, re.IGNORECASE):
        raise RatingError(f"deck {name} reported an error, see {folder / name}.log")
    try:
        vectors = read_raw(raw)
    finally:
        raw.unlink(missing_ok=True)
    times = vectors.pop("time", None)
    if times is None or len(times) < 2:
        raise RatingError(f"deck {name} wrote no time vector")
    if times[-1] < stop * (1 - 1e-6):
        raise RatingError(f"deck {name} stopped at {times[-1]:.4g} s, before {stop:.4g} s")
    return times, vectors


def read_raw(path):
    """Real vectors of an ngspice binary raw file, by lower-case net name without v()."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise RatingError(f"cannot read {path}: {error}")
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RatingError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    variables = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise RatingError(f"{path}: garbled variable line '{line}'")
            variables.append(parts[1].lower())
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise RatingError(f"{path} holds complex data")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RatingError(f"{path}: garbled header")
    if count != len(variables) or count < 1 or points < 1:
        raise RatingError(f"{path}: header gives {count} variables and {points} points, "
                          f"the list holds {len(variables)}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise RatingError(f"{path}: {len(body)} data bytes for {count} variables and {points} points")
    values = array("d")
    values.frombytes(body)
    if sys.byteorder != "little":
        values.byteswap()
    vectors = {}
    for index, variable in enumerate(variables):
        match = re.fullmatch(r"v\((.*)\)", variable)
        vectors[match.group(1) if match else variable] = values[index::count]
    return vectors


def window_indices(times, start, stop):
    """Indices of the time points inside [start, stop]; an empty window fails."""
    indices = [index for index, time in enumerate(times) if start - 1e-15 <= time <= stop + 1e-15]
    if not indices:
        raise RatingError(f"no time point between {start:.4g} and {stop:.4g} s")
    return indices


class Voltages:
    """Node voltages of one run, with 0 for ground, failing on a net that was not saved."""

    def __init__(self, times, vectors):
        self.times = times
        self.vectors = vectors
        self.peaks = {}

    def vector(self, net):
        if net == "0":
            return None
        if net not in self.vectors:
            raise RatingError(f"net {net} is missing from the simulation")
        vector = self.vectors[net]
        if len(vector) != len(self.times):
            raise RatingError(f"net {net} has {len(vector)} points, time has {len(self.times)}")
        return vector

    def difference(self, plus, minus, index):
        high, low = self.vector(plus), self.vector(minus)
        return (high[index] if high is not None else 0.0) - (low[index] if low is not None else 0.0)

    def peak(self, plus, minus, indices):
        """Largest |v(plus) - v(minus)| over the indices, with its time."""
        key = (plus, minus, indices[0], indices[-1], len(indices))
        if key not in self.peaks:
            best, when = -1.0, None
            for index in indices:
                value = abs(self.difference(plus, minus, index))
                if value > best:
                    best, when = value, self.times[index]
            self.peaks[key] = (best, when)
        return self.peaks[key]


def worst(devices, voltages, indices, differences, group=None):
    """Worst |difference| per group of devices, as {group: (volts, device, difference, time)}.

    group maps (device, difference name) to a group name, or None to leave it out; the default
    groups by device class."""
    if group is None:
        group = class_group
    result = {}
    for device in devices:
        name, _, nets = device
        for difference, plus, minus in differences:
            key = group(device, difference)
            if key is None:
                continue
            value, when = voltages.peak(nets[plus], nets[minus], indices)
            if key not in result or value > result[key][0]:
                result[key] = (value, name, difference, when)
    return result


def class_group(device, difference):
    """Group of a device by its class alone."""
    return PRIMITIVES[device[1]][0]


def junction_group(pad_nets):
    """Group of a source or drain junction: class, then nplus_pad, nplus_other or pplus."""
    def group(device, difference):
        _, primitive, nets = device
        rating_class, diffusion = PRIMITIVES[primitive]
        if diffusion == "p":
            return f"{rating_class}_pplus"
        terminal = {"vdb": "d", "vsb": "s"}[difference]
        return f"{rating_class}_nplus_{'pad' if nets[terminal] in pad_nets else 'other'}"
    return group


def time_above(devices, voltages, limits, rating_class):
    """Time in seconds during which any device of the class is past a gate or channel limit."""
    pairs = {}
    for _, primitive, nets in devices:
        if PRIMITIVES[primitive][0] != rating_class:
            continue
        for difference, plus, minus in GATE_CHANNEL:
            pair = (nets[plus], nets[minus])
            limit = limits[primitive][difference]
            pairs[pair] = min(limit, pairs.get(pair, limit))
    if not pairs:
        raise RatingError(f"no {rating_class} device to time")
    times = voltages.times
    excess = [max(abs(voltages.difference(plus, minus, index)) - limit
                  for (plus, minus), limit in pairs.items()) for index in range(len(times))]
    total = 0.0
    for index in range(len(times) - 1):
        first, second = excess[index], excess[index + 1]
        step = times[index + 1] - times[index]
        if first > 0 and second > 0:
            total += step
        elif first > 0 or second > 0:
            total += step * max(first, second) / (abs(first) + abs(second))
    return total


def logic_inputs(select, high, code):
    """Buffered SEL_REF and trim inputs, the buffers' inputs on the named nets."""
    lines = [f"xbsel SEL_REF {select} VDD VSS sg13g2_buf_1"]
    for bit in range(6):
        lines.append(f"xbt{bit} T{bit} {high if code >> bit & 1 else 'low_in'} VDD VSS sg13g2_buf_1")
    return lines


def mode_body(mode):
    """Sources and loads of one mode around the pad, and its transient, stop time and window."""
    pad = [f"xdut {DUT_NETS} cotter_guard", "xload out_buffered OUT VDD VSS sg13g2_buf_1"]
    if mode == "overshoot":
        return [f".include {DRIVE}", *pad], "tran 0.05n 150n 0 0.2n", 150e-9, (0.0, 150e-9)
    common = [
        "vground VSS 0 0",
        "vreference refsrc 0 {vref}",
        "rreference refsrc REF 1k",
        "rpad padsrc PAD 50",
        "vlow low_in 0 0",
        *pad,
    ]
    if mode == "ramp":
        body = [
            f"vsupply VDD 0 pwl(0 0 {RAMP_TIME} {{vdd}})",
            "vpad padsrc 0 1.5",
            *logic_inputs("VDD", "VDD", 0b100000),
        ]
        analysis = f"tran 10n {RAMP_STOP} 0 {RAMP_MAX_STEP}"
        return common + body, analysis, RAMP_STOP, (0.0, RAMP_STOP)
    select = {"normal": "0", "calibration": "{vdd}"}[mode]
    body = [
        "vsupply VDD 0 {vdd}",
        "vpad padsrc 0 pwl(0 0 10n 0 11n {vdd+1})",
        f"vsel sel_in 0 {select}",
        "vhigh high_in 0 {vdd}",
        *logic_inputs("sel_in", "high_in", 0b100000),
    ]
    analysis = f"tran 1n {HOLD_STOP} 0 {HOLD_MAX_STEP}"
    return common + body, analysis, HOLD_STOP, (HOLD_STOP - HOLD_WINDOW, HOLD_STOP)


def settled(devices, voltages, indices, label):
    """Fail when the worst figures of the window's two halves differ by more than the tolerance."""
    middle = len(indices) // 2
    if middle < 2:
        raise RatingError(f"{label}: too few time points in the held window to judge settling")
    first = worst(devices, voltages, indices[:middle], DIFFERENCES)
    second = worst(devices, voltages, indices[middle:], DIFFERENCES)
    for key in first:
        drift = abs(first[key][0] - second[key][0])
        if drift > SETTLE_TOLERANCE:
            raise RatingError(f"{label}: the {key} worst figure moved {drift * 1e3:.1f} mV within the "
                              f"held window, so the state has not settled")


def print_worst(name, entry, unit_time=1e-6, time_unit="us"):
    value, device, difference, when = entry
    print(f"{name} = {value:.4f}")
    print(f"worst {name}: {device} {difference} at {when / unit_time:.3f} {time_unit}")


def print_junction(name, entry):
    value, device, difference, when, mode = entry
    print(f"{name} = {value:.4f}")
    print(f"worst {name}: {device} {difference} in {mode} at {when * 1e6:.3f} us")


def main():
    if len(sys.argv) > 1:
        sys.exit("usage: rating.py")
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        cells = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
        vref = float(os.environ["SIGNOFF_VREF"])
    except (KeyError, ValueError) as error:
        sys.exit(f"rating: signoff's environment is incomplete or garbled: {error}")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    spiceinit = kit / "libs.tech/ngspice/.spiceinit"

    try:
        limits = read_limits(kit / "libs.tech/ngspice/models")

        # flatten the pad as the decks instantiate it
        netlist = Netlist(skip_under=kit)
        for path in (header, cells, GUARD):
            netlist.read(path)
        for name, value in (("vdd", vdd), ("vref", vref)):
            try:
                agrees = abs(float(netlist.parameters.get(name, "nan")) - value) < 1e-9
            except ValueError:
                agrees = False
            if not agrees:
                raise RatingError(f"the header sets {name} to {netlist.parameters.get(name)}, "
                                  f"the environment to {value}")
        devices = flatten(netlist, "cotter_guard", "xdut", DUT_NETS.split())
        for rating_class in CLASSES:
            if not any(PRIMITIVES[primitive][0] == rating_class for _, primitive, _ in devices):
                raise RatingError(f"the pad holds no {rating_class} device")
        nets = {net for _, _, terminals in devices for net in terminals.values()}
        print(f"rating: {len(devices)} MOS devices on {len(nets)} nets at {vdd} V, {temperature} C, "
              f"REF {vref} V", file=sys.stderr)
        (folder / ".spiceinit").write_text(spiceinit.read_text())

        # simulate the four modes
        results = {}
        junctions = {}
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        for mode in MODES:
            body, analysis, stop, (start, end) = mode_body(mode)
            times, vectors = simulate(folder, mode, [header, cells, GUARD], body, nets, analysis, stop)
            voltages = Voltages(times, vectors)
            indices = window_indices(times, start, end)
            if mode in ("normal", "calibration"):
                settled(devices, voltages, indices, mode)
            results[mode] = worst(devices, voltages, indices, GATE_CHANNEL)
            if mode in HELD_MODES:
                found = worst(devices, voltages, indices, JUNCTIONS, junction_group(PAD_NETS))
                for key, entry in found.items():
                    if key not in junctions or entry[0] > junctions[key][0]:
                        junctions[key] = entry + (mode,)
            else:
                for rating_class in CLASSES:
                    results[mode][f"{rating_class}_ns"] = time_above(devices, voltages, limits, rating_class)
            del vectors, voltages
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
    except RatingError as error:
        sys.exit(f"rating: {error}")
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    # gate and channel figures by mode
    for mode in MODES:
        for rating_class in CLASSES:
            if rating_class not in results[mode]:
                sys.exit(f"rating: no {rating_class} figure in mode {mode}")
            unit = (1e-9, "ns") if mode == "overshoot" else (1e-6, "us")
            print_worst(f"{rating_class}_{mode}_v", results[mode][rating_class], *unit)
    for rating_class in CLASSES:
        print(f"{rating_class}_overshoot_ns = {results['overshoot'][f'{rating_class}_ns'] * 1e9:.3f}")

    # worst of the held modes
    for rating_class in CLASSES:
        mode = max(HELD_MODES, key=lambda held: results[held][rating_class][0])
        value, device, difference, when = results[mode][rating_class]
        print(f"{rating_class}_held_v = {value:.4f}")
        print(f"worst {rating_class}_held_v: {device} {difference} in {mode} at {when * 1e6:.3f} us")

    # source and drain junctions over the held modes
    for kind, words in JUNCTION_KINDS.items():
        found = []
        for rating_class in CLASSES:
            if f"{rating_class}_{kind}" not in junctions:
                print(f"no {rating_class} {words} junction in the pad")
                continue
            entry = junctions[f"{rating_class}_{kind}"]
            found.append(entry)
            print_junction(f"{rating_class}_{kind}_v", entry)
        if found:
            print_junction(f"{kind}_v", max(found, key=lambda entry: entry[0]))
    print(f"rating: {cpu:.1f} CPU seconds in ngspice", file=sys.stderr)


if __name__ == "__main__":
    main()
