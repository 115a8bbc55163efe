"""The kit's devices for the drawn CML core, and the layers and rules that its wiring uses.

Devices are the kit's own layouts: its KLayout PCells (SG13_dev), read in as gdstk cells. On top of a
MOS PCell this file draws only what the PCell leaves out, the gate contact and the straps that join the
fingers' sources and drains. Layer numbers are the kit's (libs.tech/klayout/tech/sg13g2.map); rules
are quoted from the SG13G2 design rules by their names.
"""

import os
import sys
from pathlib import Path

import gdstk

PYCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(PYCELLS), str(PYCELLS / "pycell4klayout-api/source/python")]

import pya  # noqa: E402  (KLayout's module, which the kit's PCells need)
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

# (layer, datatype) of the drawing layers; a pin is datatype 2 and its text goes on the same layer
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "prBoundary": (189, 4),
}
PIN = 2

# rules that the wiring keeps (um)
CONT = 0.16            # Cnt.a, contact size
CONT_SPACE = 0.18      # Cnt.b
POLY_ENC_CONT = 0.07   # Cnt.c (GatPoly around a contact)
CONT_TO_GATE = 0.14    # Cnt.e, a poly contact to Activ
M1_ENC_CONT = 0.05     # M1.c1, on two opposite sides
VIA1 = 0.19            # V1.a, Via1 to Via4 size
VIA_SPACE = 0.22       # V1.b
M_ENC_VIA = 0.05       # M1.c1 / Mn.c1 end enclosure on both sides (kept on all four here)
M1_WIDTH = 0.16        # M1.a
M1_SPACE = 0.18        # M1.b
MX_WIDTH = 0.20        # M2.a to M5.a
MX_SPACE = 0.21        # M2.b to M5.b
MX_WIDE_SPACE = 0.24   # M2.e to M5.e, beside a line over 0.39 wide for a run over 1.0
TM1_WIDTH = 1.64       # TM1.a
TM1_SPACE = 1.64       # TM1.b

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

_KLAYOUT = pya.Layout()
_KLAYOUT.dbu = 0.001
_CACHE = {}


def pcell(name, **params):
    """The kit's PCell NAME with PARAMS as a gdstk cell, without its texts and pin shapes."""
    key = (name, tuple(sorted(params.items())))
    if key in _CACHE:
        return _CACHE[key]
    source = _KLAYOUT.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    if source is None:
        raise ValueError(f"the kit has no PCell {name}")
    label = "_".join(f"{k}{v}" for k, v in sorted(params.items())).replace(".", "p")
    cell = gdstk.Cell(f"{name}_{label}")
    for index in _KLAYOUT.layer_indexes():
        info = _KLAYOUT.get_info(index)
        if info.datatype == PIN:
            continue
        shapes = source.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if not shape.is_text():
                polygon = shape.polygon.transformed(shapes.trans())
                points = [(p.x * 1e-3, p.y * 1e-3) for p in polygon.each_point_hull()]
                cell.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
            shapes.next()
    if not cell.polygons:
        raise ValueError(f"the PCell {name} {params} drew nothing")
    _CACHE[key] = cell
    return cell


def rect(cell, layer, x0, y0, x1, y1):
    """A rectangle on a named layer, corners in any order."""
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=number, datatype=datatype))


def pin(cell, layer, name, x0, y0, x1, y1):
    """A port: its shape on the metal, a pin shape and the label, in the top cell."""
    rect(cell, layer, x0, y0, x1, y1)
    number, _ = LAYER[layer]
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=number, datatype=PIN))
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=number, texttype=PIN))


def via(cell, bottom, top, x, y, columns=1, rows=1):
    """A stack of vias from metal BOTTOM to metal TOP centred on (x, y), with pads on every metal.

    Each via level is an array of COLUMNS by ROWS cuts at the minimum pitch; the pads keep the end
    enclosure on all four sides, and are at least the metal's minimum width. A single cut leaves the inner
    pads under the minimum area of Metal2 to Metal4 (M2.d), and arrays over 3 by 3 need the wider space of
    V1.b1, so the drawing scripts use two cuts or widen the pads themselves.
    """
    levels = METALS + ["TopMetal1"]
    first, last = levels.index(bottom), levels.index(top)
    if first >= last:
        raise ValueError(f"no via from {bottom} up to {top}")
    for level in range(first, last):
        if levels[level + 1] == "TopMetal1":
            # TopVia1: 0.42 um cuts at 0.42 um space (TV1.a, TV1.b), Metal5 around by 0.1, TopMetal1 by 0.42
            size, space, below, above = 0.42, 0.42, 0.10, 0.42
            cut = "TopVia1"
        else:
            size, space, below, above = VIA1, VIA_SPACE, M_ENC_VIA, M_ENC_VIA
            cut = VIAS[level]
        step = size + space
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        for i in range(columns):
            for j in range(rows):
                cx = x - width / 2 + i * step
                cy = y - height / 2 + j * step
                rect(cell, cut, cx, cy, cx + size, cy + size)
        for metal, enclosure in ((levels[level], below), (levels[level + 1], above)):
            minimum = TM1_WIDTH if metal == "TopMetal1" else MX_WIDTH
            half_w = max(width / 2 + enclosure, minimum / 2)
            half_h = max(height / 2 + enclosure, minimum / 2)
            rect(cell, metal, x - half_w, y - half_h, x + half_w, y + half_h)


def contact_row(cell, x0, x1, y0, y1):
    """Contacts at the minimum pitch along a box that is at least CONT + 2 enclosure tall or wide."""
    horizontal = (x1 - x0) >= (y1 - y0)
    length = (x1 - x0) if horizontal else (y1 - y0)
    count = max(1, int((length + CONT_SPACE) // (CONT + CONT_SPACE)))
    span = count * CONT + (count - 1) * CONT_SPACE
    start = ((x0 + x1) if horizontal else (y0 + y1)) / 2 - span / 2
    for k in range(count):
        a = start + k * (CONT + CONT_SPACE)
        if horizontal:
            yc = (y0 + y1) / 2
            rect(cell, "Cont", a, yc - CONT / 2, a + CONT, yc + CONT / 2)
        else:
            xc = (x0 + x1) / 2
            rect(cell, "Cont", xc - CONT / 2, a, xc + CONT / 2, a + CONT)


class Mos:
    """A kit MOS PCell with its gate contacted above the channel and its fingers strapped on Metal2.

    The PCell draws fingers along x, sources and drains as Metal1 stripes from y = 0 to y = w, the
    first stripe a source. This adds a GatPoly bar joining the fingers above Activ with contacts and
    Metal1 on it (the gate), and Metal2 straps: the sources joined along the bottom of the channel,
    the drains along the top. Terminal boxes are in the device's own coordinates, before placing.
    """

    def __init__(self, kind, w, l, ng=1, name=None):
        self.kind, self.w, self.l, self.ng = kind, w, l, ng
        device = pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
        finger_w = w / ng
        if finger_w < 2 * (VIA1 + 2 * M_ENC_VIA) + MX_SPACE:
            raise ValueError("fingers under 0.79 um leave no room for both straps")
        self.cell = gdstk.Cell(name or f"{device.name}_wired")
        self.cell.add(gdstk.Reference(device))
        stripes = sorted({(round(p.bounding_box()[0][0], 3), round(p.bounding_box()[1][0], 3))
                          for p in device.polygons
                          if (p.layer, p.datatype) == LAYER["Metal1"] and p.bounding_box()[1][1] > finger_w - 0.01})
        gates = sorted({(round(p.bounding_box()[0][0], 3), round(p.bounding_box()[1][0], 3))
                        for p in device.polygons if (p.layer, p.datatype) == LAYER["GatPoly"]})
        if len(stripes) != ng + 1 or len(gates) != ng:
            raise ValueError(f"unexpected PCell {device.name}: {len(stripes)} stripes, {len(gates)} gates")
        top = finger_w
        # gate bar above the channel: poly contacts 0.14 from Activ, Metal1 around them
        # Metal1 on the bar keeps M1.b from the stripes, which end at the top of Activ
        bar_y0 = top + M1_SPACE + M1_ENC_CONT - POLY_ENC_CONT
        bar_y1 = bar_y0 + CONT + 2 * POLY_ENC_CONT
        gx0, gx1 = gates[0][0], gates[-1][1]
        if gx1 - gx0 < CONT + 2 * POLY_ENC_CONT:
            middle = (gx0 + gx1) / 2
            gx0, gx1 = middle - (CONT / 2 + POLY_ENC_CONT), middle + (CONT / 2 + POLY_ENC_CONT)
        rect(self.cell, "GatPoly", gx0, bar_y0, gx1, bar_y1)
        for g0, g1 in gates:
            rect(self.cell, "GatPoly", g0, top, g1, bar_y1)
        contact_row(self.cell, gx0 + POLY_ENC_CONT, gx1 - POLY_ENC_CONT, bar_y0 + POLY_ENC_CONT, bar_y1 - POLY_ENC_CONT)
        m1_y0 = bar_y0 + POLY_ENC_CONT - M1_ENC_CONT
        m1_y1 = bar_y1 - POLY_ENC_CONT + M1_ENC_CONT
        rect(self.cell, "Metal1", gx0, m1_y0, gx1, m1_y1)
        self.gate = (gx0, m1_y0, gx1, m1_y1)
        # stripes widened to take Via1, then Metal2 straps: sources at the bottom, drains at the top
        strap = VIA1 + 2 * M_ENC_VIA
        x0, x1 = stripes[0][0] - 0.05, stripes[-1][1] + 0.05
        ends = {"s": (0.0, strap), "d": (top - strap, top)}
        self.source = (x0, 0.0, x1, strap)
        self.drain = (x0, top - strap, x1, top)
        for k, (s0, s1) in enumerate(stripes):
            middle = (s0 + s1) / 2
            rect(self.cell, "Metal1", middle - 0.13, 0.0, middle + 0.13, top)
            y0, y1 = ends["s" if k % 2 == 0 else "d"]
            rect(self.cell, "Via1", middle - VIA1 / 2, (y0 + y1) / 2 - VIA1 / 2,
                 middle + VIA1 / 2, (y0 + y1) / 2 + VIA1 / 2)
        rect(self.cell, "Metal2", *self.source)
        rect(self.cell, "Metal2", *self.drain)
        (bx0, by0), (bx1, by1) = self.cell.bounding_box()
        self.box = (bx0, by0, bx1, by1)
