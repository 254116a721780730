#!/usr/bin/env python3
"""Rating bench measurement tests"""

import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import rating  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
WORK = ROOT / "build" / "test_rating"
STAND_IN = ROOT / "tests/cases/rating_stand_in.spice"
NETS = "A B C E VDD VSS".split()
HEADER = f"""* stand-in header
.lib {MODELS}/cornerMOSlv.lib mos_tt
.lib {MODELS}/cornerMOShv.lib mos_tt
.lib {MODELS}/cornerCAP.lib cap_typ
.options method=gear reltol=1e-4
.param inner_choice={{choice}}
"""

# ideal sources, with a spike on E from 1 to 5 ns
SOURCES = [
    "vvss VSS 0 0",
    "vvdd VDD 0 1.2",
    "va A 0 0.4",
    "vb B 0 1.5",
    "vc C 0 -0.3",
    "ve E 0 pwl(0 0 1n 0 3n 5 5n 0)",
    "xdut A B C E VDD VSS stand_in",
]
WINDOW = (6e-9, 10e-9)

failures = []


def expect(name, condition, detail=""):
    print(f"  {'ok  ' if condition else 'FAIL'} {name}" + (f" ({detail})" if not condition else ""))
    if not condition:
        failures.append(name)


def fails(function, *arguments):
    try:
        function(*arguments)
    except rating.RatingError:
        return True
    return False


def near(value, target, tolerance=1e-3):
    return abs(value - target) <= tolerance


def named(entry, value, device, difference, tolerance=1e-3):
    """A worst entry with this value, device and difference."""
    return entry is not None and near(entry[0], value, tolerance) and entry[1:3] == (device, difference)


def folder(name):
    path = WORK / name
    shutil.rmtree(path, ignore_errors=True)
    path.mkdir(parents=True)
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", path)
    return path


def stand_in(choice, place):
    """The stand-in's netlist, read with its header, and its devices."""
    header = place / "header.spice"
    header.write_text(HEADER.replace("{choice}", str(choice)))
    netlist = rating.Netlist(skip_under=KIT)
    netlist.read(header)
    netlist.read(STAND_IN)
    return header, rating.flatten(netlist, "stand_in", "xdut", NETS)


def garbled_netlist(place, text, top="top", nets=("a", "b")):
    """Flatten a netlist written from text."""
    path = place / "garbled.spice"
    path.write_text(text)
    netlist = rating.Netlist()
    netlist.read(path)
    return rating.flatten(netlist, top, "xdut", list(nets))


def main():
    WORK.mkdir(parents=True, exist_ok=True)

    print("kit limits")
    limits = rating.read_limits(MODELS)
    expect("lv gate and channel at 1.6 V", all(limits[p][d] == 1.6 for p in ("sg13_lv_nmos", "sg13_lv_pmos")
                                               for d in ("vgs", "vgd", "vgb", "vds")), limits["sg13_lv_nmos"])
    expect("hv gate and channel at 3.0 V", all(limits[p][d] == 3.0 for p in ("sg13_hv_nmos", "sg13_hv_pmos")
                                               for d in ("vgs", "vgd", "vgb", "vds")), limits["sg13_hv_nmos"])
    expect("junctions at 1.6 V in both classes", all(limits[p][d] == 1.6 for p in rating.PRIMITIVES
                                                     for d in ("vdb", "vsb")), limits)
    place = folder("limits")
    (place / "sg13g2_moslv_parm.lib").write_text(".model sg13g2_lv_nmos_psp psp103va\n+ VGS_MAX = 1.6\n")
    (place / "sg13g2_moshv_parm.lib").write_text("")
    expect("model without VDS_MAX fails", fails(rating.read_limits, place))
    expect("missing kit fails", fails(rating.read_limits, WORK / "nokit"))

    print("flattening, .if by parameter")
    place = folder("flatten")
    _, devices = stand_in(1, place)
    names = {device[0]: device for device in devices}
    expect("five devices, wire load left out", sorted(names) == [
        "xdut.xh2", "xdut.xinner.xh1", "xdut.xinner.xl2", "xdut.xn1", "xdut.xn3"], sorted(names))
    expect("terminals in d g s b order", names.get("xdut.xn1", (0, 0, {}))[2]
           == {"d": "a", "g": "b", "s": "c", "b": "vss"}, names.get("xdut.xn1"))
    expect("inner nets named by path, ports by parent", names.get("xdut.xinner.xl2", (0, 0, {}))[2]
           == {"d": "xdut.xinner.n", "g": "c", "s": "vdd", "b": "vdd"}, names.get("xdut.xinner.xl2"))
    expect("continuation line read", names.get("xdut.xn3", (0, 0, {}))[2].get("b") == "c")
    _, other = stand_in(0, place)
    expect("other branch of .if", "xdut.xinner.xl9" in {device[0] for device in other},
           [device[0] for device in other])

    print("flattening, garbled netlists")
    expect("undefined subcircuit fails", fails(garbled_netlist, place,
           ".subckt top a b\nx1 a b nothing_here\n.ends\n"))
    expect("three-terminal MOS fails", fails(garbled_netlist, place,
           ".subckt top a b\nx1 a b a sg13_lv_nmos w=1u l=0.13u\n.ends\n"))
    expect("port count mismatch fails", fails(garbled_netlist, place,
           ".subckt top a b\nx1 a cell\n.ends\n.subckt cell p q\n.ends\n"))
    expect(".if on an unset parameter fails", fails(garbled_netlist, place,
           ".subckt top a b\n.if (unset_flag)\n.endif\n.ends\n"))
    expect(".if without .endif fails", fails(garbled_netlist, place,
           ".param flag=1\n.subckt top a b\n.if (flag)\n.ends\n"))
    expect("subcircuit defined twice fails", fails(garbled_netlist, place,
           ".subckt top a b\n.ends\n.subckt top a b\n.ends\n"))
    expect("bare M device fails", fails(garbled_netlist, place,
           ".subckt top a b\nm1 a b a a nmos\n.ends\n"))

    print("simulated stand-in, known terminal voltages")
    place = folder("simulate")
    header, devices = stand_in(1, place)
    nets = {net for _, _, terminals in devices for net in terminals.values()}
    times, vectors = rating.simulate(place, "stand_in", [header, STAND_IN], SOURCES, nets,
                                     "tran 0.1n 10n 0 0.1n", 10e-9)
    expect("raw file deleted", not (place / "stand_in.raw").exists())
    voltages = rating.Voltages(times, vectors)
    window = rating.window_indices(times, *WINDOW)
    everything = rating.window_indices(times, 0, 10e-9)
    found = rating.worst(devices, voltages, window, rating.GATE_CHANNEL)
    expect("lv worst is xl2's VGD, -1.95 V", named(found.get("lv"), 1.95, "xdut.xinner.xl2", "vgd"), found.get("lv"))
    expect("hv worst in the window is xh1's VDS, 2.6 V", named(found.get("hv"), 2.6, "xdut.xinner.xh1", "vds"),
           found.get("hv"))
    found = rating.worst(list(reversed(devices)), voltages, window, rating.GATE_CHANNEL)
    expect("same worst in the other order", named(found.get("lv"), 1.95, "xdut.xinner.xl2", "vgd")
           and named(found.get("hv"), 2.6, "xdut.xinner.xh1", "vds"), found)
    found = rating.worst(devices, voltages, everything, rating.GATE_CHANNEL)
    expect("spike gives xh2's VGD, -3.8 V at 3 ns", named(found.get("hv"), 3.8, "xdut.xh2", "vgd")
           and near(found["hv"][3], 3e-9, 1e-12), found.get("hv"))

    print("junctions by group")
    found = rating.worst(devices, voltages, window, rating.JUNCTIONS, rating.junction_group(("a",)))
    expect("lv N+ on the pad net: xn3's VSB", named(found.get("lv_nplus_pad"), 0.7, "xdut.xn3", "vsb"),
           found.get("lv_nplus_pad"))
    expect("lv N+ elsewhere: xn1's VSB", named(found.get("lv_nplus_other"), 0.3, "xdut.xn1", "vsb"),
           found.get("lv_nplus_other"))
    expect("hv N+ elsewhere: xh1's VDB", named(found.get("hv_nplus_other"), 2.6, "xdut.xinner.xh1", "vdb"),
           found.get("hv_nplus_other"))
    expect("lv P+: xl2's VDB", named(found.get("lv_pplus"), 0.45, "xdut.xinner.xl2", "vdb"), found.get("lv_pplus"))
    expect("hv P+: xh2's VDB", named(found.get("hv_pplus"), 1.5, "xdut.xh2", "vdb"), found.get("hv_pplus"))
    expect("no hv N+ on the pad net", "hv_nplus_pad" not in found, sorted(found))

    print("time past the limits")
    hv_time = rating.time_above(devices, voltages, limits, "hv")
    expect("hv past 3.0 V for 0.64 ns", near(hv_time, 0.64e-9, 0.01e-9), f"{hv_time * 1e9:.4f} ns")
    lv_time = rating.time_above(devices, voltages, limits, "lv")
    expect("lv past 1.6 V throughout", near(lv_time, 10e-9, 1e-12), f"{lv_time * 1e9:.4f} ns")

    print("held state settling")
    drifting = rating.Voltages([0.0, 1.0, 2.0, 3.0], {"a": [0.0, 0.0, 0.0, 0.0], "vss": [1.0, 1.0, 1.2, 1.2]})
    steady = rating.Voltages([0.0, 1.0, 2.0, 3.0], {"a": [0.0, 0.0, 0.0, 0.0], "vss": [1.0, 1.0, 1.0, 1.0]})
    device = [("x1", "sg13_lv_nmos", {"d": "a", "g": "a", "s": "a", "b": "vss"})]
    expect("drifting window fails", fails(rating.settled, device, drifting, [0, 1, 2, 3], "test"))
    expect("steady window passes", not fails(rating.settled, device, steady, [0, 1, 2, 3], "test"))

    print("missing and garbled simulation data")
    expect("missing net fails", fails(rating.worst, device, rating.Voltages([0.0, 1.0], {"a": [0.0, 0.0]}),
                                      [0, 1], rating.GATE_CHANNEL))
    expect("short vector fails", fails(rating.worst, device, rating.Voltages([0.0, 1.0], {"a": [0.0], "vss": [0.0]}),
                                       [0, 1], rating.GATE_CHANNEL))
    expect("empty window fails", fails(rating.window_indices, times, 20e-9, 30e-9))
    rating.simulate(place, "kept", [header, STAND_IN], SOURCES, nets, "tran 0.1n 10n 0 0.1n\nwrite kept_copy.raw",
                    10e-9)
    raw = (place / "kept_copy.raw").read_bytes()
    expect("whole raw file reads", not fails(rating.read_raw, place / "kept_copy.raw"))
    (place / "truncated.raw").write_bytes(raw[:-8])
    expect("truncated raw file fails", fails(rating.read_raw, place / "truncated.raw"))
    (place / "text.raw").write_bytes(raw.replace(b"Binary:", b"Values:"))
    expect("raw file without data fails", fails(rating.read_raw, place / "text.raw"))
    expect("missing raw file fails", fails(rating.read_raw, place / "nothing.raw"))
    bad_header = place / "nokit_header.spice"
    bad_header.write_text(f".lib {KIT.parent}/nokit/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n")
    expect("deck on a missing kit fails", fails(rating.simulate, place, "nokit", [bad_header, STAND_IN],
                                                SOURCES, nets, "tran 0.1n 10n", 10e-9))
    expect("deck cut short fails", fails(rating.simulate, place, "short", [header, STAND_IN], SOURCES, nets,
                                         "tran 0.1n 5n", 10e-9))

    print(f"{len(failures)} failed" if failures else "all rating bench tests passed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
