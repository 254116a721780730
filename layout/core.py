# cotter-guard drawn core

import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

# kit layers, from sg13g2.lyp
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)
HEATRES = (52, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
TEXT = 25

# device and ring dimensions
CUT = 0.16
CUT_SPACE = 0.18
RING = 0.5
RING_GAP = 0.62


def snap(value):
    """Round to the 5 nm grid."""
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    """Rectangle on one layer."""
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def label(cell, text, layer, x, y):
    """Port label on a metal's text layer."""
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=TEXT))


def spread(start, end, size, space):
    """Lower edges of cuts centred in a span."""
    count = max(1, int((end - start + space) / (size + space) + 1e-6))
    first = snap(start + (end - start - count * size - (count - 1) * space) / 2)
    return [first + n * (size + space) for n in range(count)]


def cuts(cell, layer, x0, y0, x1, y1, size=CUT, space=CUT_SPACE):
    """Array of square cuts inside a rectangle."""
    for x in spread(x0, x1, size, space):
        for y in spread(y0, y1, size, space):
            box(cell, layer, x, y, x + size, y + size)


def via1(cell, x, y):
    """Via1 with Metal1 and Metal2 pads."""
    box(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box(cell, METAL2, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via2(cell, x, y):
    """Via2 with Metal2 and Metal3 pads."""
    box(cell, VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, METAL2, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box(cell, METAL3, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


@dataclass
class Mos:
    """Where a drawn transistor's terminals are."""

    x: float
    y: float
    width: float
    finger: float
    pitch: float
    gate: tuple

    def strip(self, index):
        """Centre of source/drain column index, counted from the left."""
        return self.x + 0.15 + index * self.pitch

    @property
    def top(self):
        return self.y + self.finger


def mos(cell, x, y, finger, fingers, length=0.13, pmos=False):
    """Transistor as the kit's PCell draws it, with fingers joined by a poly bar above the Activ."""
    pitch = length + 0.38
    width = fingers * pitch + 0.30
    top = y + finger
    box(cell, ACTIV, x, y, x + width, top)

    # source and drain columns
    for column in range(fingers + 1):
        left = x + 0.07 + column * pitch
        box(cell, METAL1, left, y, left + CUT, top)
        cuts(cell, CONT, left, y + 0.07, left + CUT, top - 0.07)

    # gates and their bar
    centres = [x + 0.34 + n * pitch + length / 2 for n in range(fingers)]
    for centre in centres:
        box(cell, GATPOLY, centre - length / 2, y - 0.18, centre + length / 2, top + 0.52)
    box(cell, GATPOLY, centres[0] - 0.15, top + 0.22, centres[-1] + 0.15, top + 0.52)
    for centre in centres:
        box(cell, CONT, centre - 0.08, top + 0.29, centre + 0.08, top + 0.45)
    gate = (min(x + 0.07, centres[0] - 0.13), top + 0.24, max(x + width - 0.07, centres[-1] + 0.13), top + 0.50)
    box(cell, METAL1, *gate)

    # implant for the PMOS
    if pmos:
        box(cell, PSD, x - 0.18, y - 0.30, x + width + 0.18, top + 0.30)
    return Mos(x, y, width, finger, pitch, gate)


def ring(cell, x0, y0, x1, y1, kind):
    """Tie ring whose Activ has the inner edge given; kind p is P+ on the substrate, n is N+ in an n-well."""
    sides = [(x0 - RING, y0 - RING, x1 + RING, y0), (x0 - RING, y1, x1 + RING, y1 + RING),
             (x0 - RING, y0, x0, y1), (x1, y0, x1 + RING, y1)]
    grow = 0.1 if kind == "p" else 0.31
    for left, bottom, right, upper in sides:
        box(cell, ACTIV, left, bottom, right, upper)
        box(cell, METAL1, left, bottom, right, upper)
        box(cell, PSD if kind == "p" else NWELL, left - grow, bottom - grow, right + grow, upper + grow)

    # one row of contacts along each side, corners on the horizontal sides
    for bottom in (y0 - RING, y1):
        cuts(cell, CONT, x0 - RING + 0.17, bottom + 0.17, x1 + RING - 0.17, bottom + RING - 0.17, space=0.2)
    for left in (x0 - RING, x1):
        cuts(cell, CONT, left + 0.17, y0 + 0.1, left + RING - 0.17, y1 - 0.1, space=0.2)
    return x0 - RING, y0 - RING, x1 + RING, y1 + RING


def double_ring(cell, x0, y0, x1, y1):
    """P+ ring on VSS inside an N+ ring on VDD; returns the centre lines of both and the outer well edge."""
    inner = ring(cell, x0, y0, x1, y1, "p")
    outer = ring(cell, inner[0] - RING_GAP, inner[1] - RING_GAP, inner[2] + RING_GAP, inner[3] + RING_GAP, "n")
    centre = lambda edge, step: tuple(e + s for e, s in zip(edge, (step, step, -step, -step)))
    return centre(inner, RING / 2), centre(outer, RING / 2), centre(outer, -0.31)


def rppd(cell, x, y, width, length):
    """Salicide-blocked p+ poly resistor as the kit's PCell draws it; returns the Metal1 heads (low, high)."""
    box(cell, GATPOLY, x, y - 0.43, x + width, y + length + 0.43)
    box(cell, POLYRES, x, y, x + width, y + length)
    box(cell, HEATRES, x, y, x + width, y + length)
    box(cell, SALBLOCK, x - 0.2, y, x + width + 0.2, y + length)
    box(cell, PSD, x - 0.18, y - 0.61, x + width + 0.18, y + length + 0.61)
    box(cell, EXTBLOCK, x - 0.18, y - 0.61, x + width + 0.18, y + length + 0.61)
    heads = []
    for bottom in (y - 0.43, y + length + 0.13):
        box(cell, METAL1, x + 0.02, bottom, x + width - 0.02, bottom + 0.30)
        cuts(cell, CONT, x + 0.07, bottom + 0.07, x + width - 0.07, bottom + 0.23)
        heads.append((x + 0.02, bottom, x + width - 0.02, bottom + 0.30))
    return heads


def esd_secondary():
    """rppd into PADP, MN1 to VDD and MN2 to VSS inside their own double ring."""
    cell = gdstk.Cell("esd_secondary")
    finger = 5.0
    padp_y, vdd_y = 1.5, 3.5

    # MN1 and MN2, sources on the even columns
    mn1 = mos(cell, 0, 0, finger, 6)
    mn2 = mos(cell, mn1.width + 0.9, 0, finger, 6)

    # MN1 gate and sources on PADP, drains on VDD
    for column in range(0, 7, 2):
        box(cell, METAL1, mn1.strip(column) - 0.08, mn1.top, mn1.strip(column) + 0.08, mn1.gate[1] + 0.1)
        via1(cell, mn1.strip(column), padp_y)
    for column in range(1, 7, 2):
        via1(cell, mn1.strip(column), vdd_y)

    # MN2 gate and sources on VSS, drains on PADP
    for column in range(0, 7, 2):
        box(cell, METAL1, mn2.strip(column) - 0.08, mn2.top, mn2.strip(column) + 0.08, mn2.gate[1] + 0.1)
    for column in range(1, 7, 2):
        via1(cell, mn2.strip(column), padp_y)

    # transistor double ring
    right = mn2.x + mn2.width
    inner, outer, well = double_ring(cell, -0.7, -0.8, right + 0.7, finger + 1.2)
    box(cell, METAL1, mn2.gate[2] - 0.1, mn2.gate[1], inner[2], mn2.gate[3])

    # resistor to the left, its high head level with the PADP bus
    res_x = well[0] - 1.0 - 0.18 - 2.0
    res_y = padp_y - 0.28 - 1.67
    pad_head, padp_head = rppd(cell, res_x, res_y, 2.0, 1.67)

    # cell double ring
    cell_inner, cell_outer, cell_well = double_ring(cell, res_x - 0.18 - 0.6, min(well[1], res_y - 0.61) - 0.4,
                                                     well[2] + 0.4, well[3] + 0.4)

    # PADP bus from MN2 drains to the resistor
    box(cell, METAL2, padp_head[2] - 0.3, padp_y - 0.15, mn2.strip(5) + 0.145, padp_y + 0.15)
    via1(cell, padp_head[2] - 0.2, padp_y)

    # VDD bus from MN1 drains to both N+ rings
    box(cell, METAL2, mn1.strip(1) - 0.145, vdd_y - 0.15, cell_outer[2] + 0.145, vdd_y + 0.15)
    via1(cell, outer[2], vdd_y)
    via1(cell, cell_outer[2], vdd_y)

    # VSS link between the P+ rings
    link_x = mn1.width + 0.45
    box(cell, METAL2, link_x - 0.15, cell_inner[1] - 0.145, link_x + 0.15, inner[1] + 0.145)
    via1(cell, link_x, inner[1])
    via1(cell, link_x, cell_inner[1])

    # ports
    label(cell, "PAD", METAL1, (pad_head[0] + pad_head[2]) / 2, (pad_head[1] + pad_head[3]) / 2)
    label(cell, "PADP", METAL1, (padp_head[0] + padp_head[2]) / 2, (padp_head[1] + padp_head[3]) / 2)
    label(cell, "VDD", METAL1, cell_outer[2], (cell_outer[1] + cell_outer[3]) / 2)
    label(cell, "VSS", METAL1, cell_inner[2], (cell_inner[1] + cell_inner[3]) / 2)
    return cell


CELLS = {"esd_secondary": esd_secondary}


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, draw in CELLS.items():
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(draw())
        library.write_gds(folder / f"{name}.gds")
        print(f"wrote {folder / name}.gds")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
