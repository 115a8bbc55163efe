"""CML clock buffer layout"""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import rect, via  # noqa: E402

top = gdstk.Cell("cml_clkbuf")

# floorplan (um)
WIDTH, HEIGHT = 96.0, 45.5
RAIL = 5.0
GAP = 0.8
TAIL_Y, PAIR_Y, LOAD_Y = 6.5, 20.0, 36.0
UNITS = 12
SPUR_LEFT, TAIL_X = 26.8, 28.6
VDD_EDGE = HEIGHT - RAIL + 0.1


def place(cell, x, y, reflect=False):
    top.add(gdstk.Reference(cell, (x, y), x_reflection=reflect))


def stripes(mos):
    """Centres of a MOS unit's source and drain stripes, the first one a source."""
    device = mos.cell.references[0].cell
    height = mos.w / mos.ng
    return sorted({round((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2, 3) for p in device.polygons
                   if (p.layer, p.datatype) == kit.LAYER["Metal1"] and p.bounding_box()[1][1] > height - 0.01})


def cuts(x, y, middle, first, limit):
    """Via1 cuts at the minimum pitch on the stripe at MIDDLE, centres from FIRST as far as LIMIT."""
    half, pitch = kit.VIA1 / 2, kit.VIA1 + kit.VIA_SPACE
    step = pitch if limit >= first else -pitch
    for index in range(int(abs(limit - first) / pitch + 1e-6) + 1):
        centre = first + index * step
        rect(top, "Via1", x + middle - half, y + centre - half, x + middle + half, y + centre + half)


def columns(mos, x, y, width, source_top, drain_bottom):
    """Metal2 strips WIDTH wide with Via1 cuts all along every stripe, the sources' from the bottom up to
    SOURCE_TOP and the drains' from the top down to DRAIN_BOTTOM."""
    finger = mos.w / mos.ng
    edge = kit.VIA1 / 2 + kit.M_ENC_VIA
    for index, middle in enumerate(stripes(mos)):
        if index % 2 == 0:
            rect(top, "Metal2", x + middle - width / 2, y, x + middle + width / 2, y + source_top)
            cuts(x, y, middle, edge + kit.VIA1 + kit.VIA_SPACE, source_top - edge)
        else:
            rect(top, "Metal2", x + middle - width / 2, y + drain_bottom, x + middle + width / 2, y + finger)
            cuts(x, y, middle, finger - edge - kit.VIA1 - kit.VIA_SPACE, drain_bottom + edge)


def band_and_plate(mos, x, y, band_top):
    """A Metal2 band over the sources' lower ends up to BAND_TOP and a Metal2 plate over the drains' upper
    ends above it, with Via1 cuts all along each stripe under them.

    Short fingers and cuts along the whole stripe keep the Metal1 stripes and each cut within their
    current-density limits, which a stripe fed from one cut at its end is not.
    """
    finger = mos.w / mos.ng
    edge = kit.VIA1 / 2 + kit.M_ENC_VIA
    pitch = kit.VIA1 + kit.VIA_SPACE
    plate_bottom = band_top + kit.MX_WIDE_SPACE
    rect(top, "Metal2", x + mos.source[0], y, x + mos.source[2], y + band_top)
    rect(top, "Metal2", x + mos.drain[0], y + plate_bottom, x + mos.drain[2], y + finger)
    for index, middle in enumerate(stripes(mos)):
        if index % 2 == 0:
            cuts(x, y, middle, edge + pitch, band_top - edge)
        else:
            cuts(x, y, middle, finger - edge - pitch, plate_bottom + edge)


def dummy(mos, x, y):
    """A dummy unit with gate, sources and drains shorted on Metal1 above the channel."""
    place(mos.cell, x, y)
    rect(top, "Metal1", x + mos.box[0], y + mos.w / mos.ng - 0.3, x + mos.box[2], y + mos.gate[3])


def ptap(x, y):
    place(kit.pcell("ptap1", w="0.78u", l="0.78u"), x - 0.39, y - 0.39)


def rail(y0, y1):
    """A supply rail on Metal1 to Metal5."""
    for metal in kit.METALS:
        rect(top, metal, 0, y0, WIDTH, y1)
    # space the via rows 0.49 apart, because arrays over 3 by 3 need the wider V1.b1 space one way
    columns = int((WIDTH - 1.0) / 0.41)
    for row in range(int((y1 - y0 - 0.6) / 0.49)):
        via(top, "Metal1", "Metal5", WIDTH / 2, y0 + 0.5 + row * 0.49, columns, 1)


# draw the rails, substrate ties under vss
rail(0, RAIL)
rail(HEIGHT - RAIL, HEIGHT)
for index in range(15):
    ptap(3.0 + 6.5 * index, RAIL / 2)

# place the tail row: dummy, replica xmrt, xmt as 12 units of 40 um (ng 4), dummy
tail = kit.Mos("nmos", 40, 0.5, 4)
tail_dummy = kit.Mos("nmos", 20, 0.5, 2)
x = TAIL_X
dummy(tail_dummy, x, TAIL_Y)
tail_left = x
x += tail_dummy.box[2] + GAP
replica_x = x
place(tail.cell, x, TAIL_Y)
x += tail.box[2] + GAP
tail_units = []
for index in range(UNITS):
    place(tail.cell, x, TAIL_Y)
    tail_units.append(x)
    x += tail.box[2] + GAP
dummy(tail_dummy, x, TAIL_Y)
tail_right = x + tail_dummy.box[2]
spur_right = tail_right + GAP
finger = tail.w / tail.ng
for unit_x in [replica_x] + tail_units:
    columns(tail, unit_x, TAIL_Y, 0.6, finger - 1.1, 1.1)

# join the tail sources to the vss rail on Metal2
rect(top, "Metal2", tail_left, RAIL - 0.5, tail_right, TAIL_Y + 0.8)

# run vss spurs with ties up both sides of the rows
for spur in (SPUR_LEFT, spur_right):
    rect(top, "Metal1", spur, 0, spur + 1.0, PAIR_Y + 3.0)
    rect(top, "Metal2", spur, 0, spur + 1.0, PAIR_Y + 3.0)
    for tie_y in (TAIL_Y + 2.0, TAIL_Y + 8.0, PAIR_Y - 3.0, PAIR_Y + 2.5):
        ptap(spur + 0.5, tie_y)
rect(top, "Metal1", SPUR_LEFT, TAIL_Y + 4.0, tail_left + 0.2, TAIL_Y + 5.0)
rect(top, "Metal1", tail_right - 0.2, TAIL_Y + 4.0, spur_right + 1.0, TAIL_Y + 5.0)

# join the replica and tail gates (bias) on one bar
gate_y0, gate_y1 = TAIL_Y + tail.gate[1], TAIL_Y + tail.gate[3]
rect(top, "Metal1", replica_x + tail.gate[0], gate_y0, tail_units[-1] + tail.gate[2], gate_y1)
bias_y = TAIL_Y + 11.25
rect(top, "Metal1", replica_x + 0.45, gate_y0, replica_x + 0.75, bias_y + 0.4)
via(top, "Metal1", "Metal3", replica_x + 0.6, bias_y, 1, 2)

# lift the replica drain (rtail) to Metal3, on a pad above its drain strap
rtail_y = TAIL_Y + (tail.drain[1] + tail.drain[3]) / 2
rect(top, "Metal2", replica_x + 1.0, TAIL_Y + tail.drain[1], replica_x + 3.8, rtail_y + 1.05)
via(top, "Metal2", "Metal3", replica_x + 2.4, rtail_y + 0.2, 6, 2)

# place the input pair row: dummy, A B B A A B B A A B B A, dummy (A xmp to outn, B xmn to outp, 30 um units)
# Fingers of 3.75 um keep each stripe within its current-density limits.
pair = kit.Mos("nmos", 30, 0.13, 8)
pair_dummy = kit.Mos("nmos", 15, 0.13, 4)
order = "ABBA" * (UNITS // 4)
PAIR_GAP = 0.4
BAND_TOP = 1.52
row_width = 2 * pair_dummy.box[2] + len(order) * pair.box[2] + (len(order) + 1) * PAIR_GAP
centre = (tail_units[0] + tail_units[-1] + tail.box[2]) / 2
x = (SPUR_LEFT + 1.0 + spur_right) / 2 - row_width / 2
pair_left = x
dummy(pair_dummy, x, PAIR_Y)
x += pair_dummy.box[2] + PAIR_GAP
pair_units = []
for side in order:
    place(pair.cell, x, PAIR_Y)
    pair_units.append((side, x))
    band_and_plate(pair, x, PAIR_Y, BAND_TOP)
    x += pair.box[2] + PAIR_GAP
dummy(pair_dummy, x, PAIR_Y)
pair_right = x + pair_dummy.box[2]

# tie the pair dummies to the spurs
for tie_x in (pair_left - 1.0, pair_right + 1.0):
    ptap(tie_x, PAIR_Y + 2.5)
rect(top, "Metal1", SPUR_LEFT, PAIR_Y + 2.0, pair_left + 0.2, PAIR_Y + 3.0)
rect(top, "Metal1", pair_right - 0.2, PAIR_Y + 2.0, spur_right + 1.0, PAIR_Y + 3.0)

# tie the substrate between the tail and pair rows
# The middle of the pair row is over 20 um from the spurs and the vss rail, the most that LU.b allows.
TIE_ROW_Y = PAIR_Y - 1.25
rect(top, "Metal1", SPUR_LEFT, TIE_ROW_Y - 0.25, spur_right + 1.0, TIE_ROW_Y + 0.25)
for index in range(10):
    ptap(30.5 + 6.5 * index, TIE_ROW_Y)

# join the tail drains to the pair sources on a Metal2 band
first_unit, last_unit = pair_units[0][1], pair_units[-1][1] + pair.box[2]
rect(top, "Metal2", tail_units[0], TAIL_Y + finger - 0.8, tail_units[-1] + tail.box[2], PAIR_Y - 0.45)
rect(top, "Metal2", first_unit, PAIR_Y - 0.9, last_unit, PAIR_Y + BAND_TOP)

# lift drains to the Metal4 output buses and gates to the Metal3 input buses
BUS = {"A": (PAIR_Y + 4.8, PAIR_Y + 8.2), "B": (PAIR_Y + 9.1, PAIR_Y + 12.5)}
INPUT = {"A": (PAIR_Y + 13.0, PAIR_Y + 13.6), "B": (PAIR_Y + 14.0, PAIR_Y + 14.6)}
for side, unit_x in pair_units:
    bus_y0, bus_y1 = BUS[side]
    rect(top, "Metal2", unit_x + 1.0, PAIR_Y + pair.drain[1], unit_x + pair.drain[2], bus_y1)
    via(top, "Metal2", "Metal4", unit_x + 2.68, (bus_y0 + bus_y1) / 2, 3, 3)
    input_y0, input_y1 = INPUT[side]
    rect(top, "Metal1", unit_x + 0.45, PAIR_Y + pair.gate[1], unit_x + 0.75, PAIR_Y + 8.4)
    via(top, "Metal1", "Metal2", unit_x + 0.6, PAIR_Y + 8.25)
    rect(top, "Metal2", unit_x + 0.45, PAIR_Y + 8.1, unit_x + 0.75, input_y1)
    via(top, "Metal2", "Metal3", unit_x + 0.6, (input_y0 + input_y1) / 2)
for side in "AB":
    rect(top, "Metal4", first_unit, BUS[side][0], last_unit, BUS[side][1])
kit.pin(top, "Metal3", "inp", first_unit, INPUT["A"][0], WIDTH, INPUT["A"][1])
kit.pin(top, "Metal3", "inn", first_unit, INPUT["B"][0], WIDTH, INPUT["B"][1])

# place the loads: dummy, xrp (outn), xrn (outp), dummy
LOAD_W = 12.0
load = kit.pcell("rppd", w=f"{LOAD_W:g}u", l="3.17u", b="0")
pitch = LOAD_W + 1.2
load_x = [centre - 1.5 * pitch - LOAD_W / 2 + index * pitch for index in range(4)]
for index, left in enumerate(load_x):
    place(load, left, LOAD_Y)
    rect(top, "Metal1", left + 0.02, LOAD_Y + 3.3, left + LOAD_W - 0.02, VDD_EDGE)
    if index in (0, 3):
        # tie both heads of a dummy to vdd along its outer side
        edge = left - 0.6 if index == 0 else left + LOAD_W - 0.3
        rect(top, "Metal1", edge, LOAD_Y - 0.43, edge + 0.9, LOAD_Y + 3.6)
        rect(top, "Metal1", min(edge, left + 0.02), LOAD_Y - 0.43, max(edge + 0.6, left + LOAD_W - 0.02),
             LOAD_Y - 0.13)

# draw the spine strips over the loads, fed from the load heads and the drain buses
STRIP = 5.0
for name, index, side in (("outn", 1, "A"), ("outp", 2, "B")):
    middle = load_x[index] + LOAD_W / 2
    kit.pin(top, "TopMetal1", name, middle - STRIP / 2, 0, middle + STRIP / 2, HEIGHT)

    # lift the load head to the strip in two rows of cuts
    for row in (0.28, 0.77):
        via(top, "Metal1", "Metal5", middle, LOAD_Y - row, 22, 1)
    for metal in kit.METALS:
        rect(top, metal, middle - 4.45, LOAD_Y - 0.915, middle + 4.45, LOAD_Y - 0.135)
    via(top, "Metal5", "TopMetal1", middle, LOAD_Y - 0.7, 5, 2)

    # lift the drain bus in four rows of Via4, 0.49 apart for V4.b1
    bus_y = sum(BUS[side]) / 2
    for row in (-0.735, -0.245, 0.245, 0.735):
        via(top, "Metal4", "Metal5", middle, bus_y + row, 11, 1)
    rect(top, "Metal5", middle - 2.2, BUS[side][0] + 0.1, middle + 2.2, BUS[side][1] - 0.1)
    via(top, "Metal5", "TopMetal1", middle, bus_y, 5, 2)

# place the target divider and ras (cml_clkbuf_bias) as 0.5 um rppd bars
# The bars are folded into straight segments in series, rtop 4 x 17.2 um, rbot 4 x 14.05 um and
# ras 2 x 12.4 um, and each segment adds the kit's two head resistances.
BAR_TOP = 25.0
bars = [17.2] * 4 + [14.05] * 4 + [12.4] * 2
bar_x = [1.0 + 1.5 * index for index in range(len(bars))]
for left, length in zip(bar_x, bars):
    place(kit.pcell("rppd", w="0.5u", l=f"{length:g}u", b="0"), left, BAR_TOP - length)


def head_link(first, second, upper):
    """Join the upper or lower heads of two bars on Metal1."""
    y = BAR_TOP + 0.13 if upper else BAR_TOP - bars[first] - 0.43
    rect(top, "Metal1", bar_x[first] + 0.02, y, bar_x[second] + 0.48, y + 0.3)


for first, second in ((0, 1), (2, 3), (4, 5), (6, 7), (8, 9)):
    head_link(first, second, False)
for first, second in ((1, 2), (3, 4), (5, 6)):
    head_link(first, second, True)
HEAD = BAR_TOP + 0.28

# tie rtop to vdd
rect(top, "Metal1", bar_x[0] + 0.02, BAR_TOP + 0.13, bar_x[0] + 0.48, VDD_EDGE)

# tie rbot and ras to vss on Metal5, which also joins the MIM's bottom plate to the rail
for index in (7, 9):
    via(top, "Metal1", "Metal5", bar_x[index] + 0.25, HEAD, 2, 1)
rect(top, "Metal5", 0.5, 1.0, 15.5, 27.6)

# place xcb, its top plate (bias) out on TopMetal1
place(kit.pcell("cmim", w="8u", l="8u"), 1.6, 28.0)
rect(top, "TopMetal1", 9.0, 31.0, 12.2, 33.0)
via(top, "Metal3", "TopMetal1", 11.5, 32.0, 2, 1)
BIAS_X = 17.3
rect(top, "Metal3", 11.3, 31.85, BIAS_X + 0.15, 32.15)

# place the error amplifier: xma2 and xmp2 (bias) at x 18, xma1 and xmp1 (amirror) at x 20.5
amp = kit.Mos("nmos", 2, 0.5, 1)
mirror = kit.Mos("pmos", 2, 0.5, 1)
AMP_Y, MIRROR_Y = 26.655, 32.535
for left in (18.0, 20.5):
    place(amp.cell, left, AMP_Y)
    # flip the PMOS so that its sources face the vdd rail
    place(mirror.cell, left, MIRROR_Y, reflect=True)
    rect(top, "Metal2", left + 0.02, AMP_Y + amp.drain[1], left + 1.16, MIRROR_Y - mirror.drain[1])
    rect(top, "Metal2", left + 0.02, MIRROR_Y - 0.29, left + 1.16, VDD_EDGE)
rect(top, "NWell", 17.4, 29.9, 22.3, 34.9)
place(kit.pcell("ntap1", w="1u", l="1u"), 19.35, 33.3)
rect(top, "Metal1", 19.43, 33.33, 20.27, VDD_EDGE)

# join the mirror gates to the amirror drains
gate_p = MIRROR_Y - mirror.gate[3]
rect(top, "Metal1", 18.34, gate_p, 21.34, gate_p + 0.26)
rect(top, "Via1", 20.995, gate_p + 0.035, 21.185, gate_p + 0.225)

# run bias from the xma2 drain and the MIM down to the tail gates on Metal3
rect(top, "Metal2", BIAS_X - 0.15, 29.5, 18.3, 29.8)
via(top, "Metal2", "Metal3", BIAS_X, 29.65, 1, 2)
rect(top, "Metal3", BIAS_X - 0.15, bias_y - 0.15, BIAS_X + 0.15, 32.15)
rect(top, "Metal3", BIAS_X - 0.15, bias_y - 0.15, replica_x + 0.75, bias_y + 0.15)

# join the amplifier sources (asource) to the top of ras
rect(top, "Metal1", bar_x[8] + 0.02, BAR_TOP + 0.13, bar_x[8] + 0.48, AMP_Y + 0.3)
via(top, "Metal1", "Metal2", bar_x[8] + 0.25, AMP_Y + 0.145, 2, 1)
rect(top, "Metal2", bar_x[8], AMP_Y, 21.66, AMP_Y + 0.29)

# run target from the rtop-rbot junction to the xma2 gate on Metal3
TARGET_X = 16.5
rect(top, "Metal1", bar_x[4] + 0.1, BAR_TOP + 0.13, bar_x[4] + 0.4, 26.15)
via(top, "Metal1", "Metal3", bar_x[4] + 0.25, 26.0, 2, 1)
rect(top, "Metal3", bar_x[4] + 0.1, 25.85, TARGET_X + 0.15, 26.15)
rect(top, "Metal3", TARGET_X - 0.15, 25.85, TARGET_X + 0.15, 29.1)
gate_n = AMP_Y + amp.gate[1]
via(top, "Metal1", "Metal3", TARGET_X, gate_n - 0.07, 1, 2)
rect(top, "Metal1", TARGET_X - 0.15, gate_n, 18.5, gate_n + 0.26)

# place xmrs (gate on vdd) with its source on the rtail line
# It carries the replica's whole current, so its fingers are 1.875 um and its rtail line 1.2 um wide.
rs = kit.Mos("nmos", 15, 0.13, 8)
RS_X, RS_Y = 20.8, rtail_y - 0.145
place(rs.cell, RS_X, RS_Y)
band_and_plate(rs, RS_X, RS_Y, 0.7)
via(top, "Metal2", "Metal3", RS_X + 2.19, RS_Y + 0.35, 8, 2)
rect(top, "Metal3", RS_X + 0.3, rtail_y - 0.6, replica_x + 3.8, rtail_y + 0.6)
rect(top, "Metal1", RS_X + 0.34, RS_Y + rs.gate[1], 26.0, RS_Y + rs.gate[3])
rect(top, "Metal1", 25.6, RS_Y + rs.gate[1], 26.0, VDD_EDGE)

# place xrrep above it, from vdd to rep
REP_Y = gate_n + 0.52
place(kit.pcell("rppd", w="2u", l="6.56u", b="0"), 23.0, REP_Y)
rect(top, "Metal1", 23.02, REP_Y + 6.69, 24.98, VDD_EDGE)

# join rep: xmrs drain, the lower head of xrrep and the xma1 gate
LINK_X = 23.5
rect(top, "Metal2", LINK_X - 0.2, RS_Y + rs.drain[1], LINK_X + 1.2, REP_Y - 0.13)
for row in (0.28, 0.69):
    via(top, "Metal1", "Metal2", LINK_X + 0.45, REP_Y - row, 4, 1)
rect(top, "Metal1", LINK_X - 0.4, REP_Y - 0.835, LINK_X + 1.25, REP_Y - 0.13)
rect(top, "Metal2", LINK_X - 0.4, REP_Y - 0.835, LINK_X + 1.25, REP_Y - 0.13)
rect(top, "Metal1", 20.84, gate_n, 23.1, gate_n + 0.26)

# label the supplies
kit.pin(top, "Metal3", "vdd", 0, HEIGHT - RAIL, WIDTH, HEIGHT)
kit.pin(top, "Metal3", "vss", 0, 0, WIDTH, RAIL)

if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/cml_clkbuf.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library()
    lib.add(top, *top.dependencies(True))
    lib.write_gds(out)
    print(f"wrote {out}, {WIDTH:g} x {HEIGHT:g} um")
