"""CML 2:1 multiplexer layout"""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import pin, rect  # noqa: E402

top = gdstk.Cell("cml_mux2")

UNIT = kit.Mos("nmos", 4, 0.13, 1, name="nmos_w4_l013")
TAIL = kit.Mos("nmos", 16, 0.5, 4, name="nmos_w16_l05")
REPLICA = kit.Mos("nmos", 8, 0.13, 2, name="nmos_w8_l013")
AMP_N = kit.Mos("nmos", 2, 0.5, 1, name="nmos_w2_l05")
AMP_P = kit.Mos("pmos", 2, 0.5, 1, name="pmos_w2_l05")
INV_N = kit.Mos("nmos", 1, 0.13, 1, name="nmos_w1_l013")
INV_P = kit.Mos("pmos", 2, 0.13, 1, name="pmos_w2_l013")
LOAD = kit.pcell("rppd", w="1u", l="5.07u", b="0")
PTAP = kit.pcell("ptap1", w="0.78u", l="0.78u")
NTAP = kit.pcell("ntap1", w="1u", l="1u")

# rows, bottom to top: bias band on the vss rail, then the stages on their own vss bus
VSS_RAIL, BUS = (0.0, 2.0), (14.8, 16.3)
Y_NMOS, Y_PMOS, VDD_BAND = 2.6, 8.0, 11.5
Y_TAIL, Y_CLOCK, Y_PAIR2, Y_PAIR1 = 16.9, 22.3, 27.8, 33.3
Y_LOAD = 39.5          # rppd body start; heads 0.43 below and above
VDD_RAIL = (45.4, 47.4)
HEIGHT = VDD_RAIL[1]

# columns
INV_X = (0.9, 3.2)
BAR_X0, BAR_PITCH, BAR_Y = 5.6, 1.35, 3.4
CAP_X, CAP_Y = 5.4, 2.2
STRAP_X = (20.0, 45.0)
AMP2_X, AMP1_X = 24.5, 27.5
COLUMN_X = (4.9, 16.15, 27.4)
REP_X = 39.4
CKN_X, CKP_X = 44.0, 48.0
WIDTH = CKP_X + 2.0

PITCH = 1.2            # unit pitch in a pair row
# Metal4 track centres from the column's left edge; op and on carry a load's current and are 0.5 um wide
TRACK_X = (0.3, 0.945, 1.59, 2.14, 2.785)
WIDE = 0.5
UNIT_X = 3.05         # first unit from the column's left edge


def place(cell, x, y):
    top.add(gdstk.Reference(cell, (x, y)))


def vline(layer, x, y0, y1):
    rect(top, layer, x - 0.145, min(y0, y1) - 0.145, x + 0.145, max(y0, y1) + 0.145)


def hline(layer, y, x0, x1):
    rect(top, layer, min(x0, x1) - 0.145, y - 0.145, max(x0, x1) + 0.145, y + 0.145)


def via(cell, bottom, upper, x, y, columns=1, rows=1, grow="up"):
    """kit.via, with each inner pad stretched to 0.5 um so that it keeps the Mn.d minimum area."""
    kit.via(cell, bottom, upper, x, y, columns, rows)
    levels = kit.METALS + ["TopMetal1"]
    for metal in levels[levels.index(bottom) + 1:levels.index(upper)]:
        if metal == "Metal5" and upper == "TopMetal1":
            continue
        if grow == "up":
            rect(cell, metal, x - 0.145, y - 0.145, x + 0.145, y + 0.355)
        else:
            rect(cell, metal, x - 0.145, y - 0.145, x + 0.355, y + 0.145)


def track(cx, k):
    return cx + TRACK_X[k]


def cut_row(cut, x0, x1, y):
    """Cuts at the minimum pitch along a strap from X0 to X1, centred on Y."""
    half, pitch = kit.VIA1 / 2, kit.VIA1 + kit.VIA_SPACE
    for index in range(int((x1 - x0 - 2 * (half + kit.M_ENC_VIA)) / pitch + 1e-6) + 1):
        middle = x0 + half + kit.M_ENC_VIA + index * pitch
        rect(top, cut, middle - half, y - half, middle + half, y + half)


def cut_column(cut, x, y0, y1, downward=False):
    """Cuts at the minimum pitch along a vertical strip from Y0 to Y1, centred on X, from the bottom
    end, or from the top end when DOWNWARD, so that the end cut sits on the device's own."""
    half, pitch = kit.VIA1 / 2, kit.VIA1 + kit.VIA_SPACE
    edge = half + kit.M_ENC_VIA
    for index in range(int((y1 - y0 - 2 * edge) / pitch + 1e-6) + 1):
        middle = y1 - edge - index * pitch if downward else y0 + edge + index * pitch
        rect(top, cut, x - half, middle - half, x + half, middle + half)


def stripes(mos):
    """Centres of the source and drain stripes of a wired MOS, sources first in each pair."""
    number = kit.LAYER["Via1"][0]
    return sorted({round((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2, 3)
                   for p in mos.cell.polygons if p.layer == number})


def strips(mos, x, y, width, lift=False):
    """Metal2 strips WIDTH wide over every stripe with Via1 cuts all along, the sources' from the bottom
    and the drains' from the top, each stopping 0.21 um short of the other strap.

    A stripe fed from one cut at its end carries its fingers' whole current on 0.26 um of Metal1, over
    the limit for the tails and the replica. LIFT also puts Via2 cuts all along the drain strips.
    """
    finger = mos.w / mos.ng
    source_top, drain_bottom = finger - 0.29 - kit.MX_SPACE, 0.29 + kit.MX_SPACE
    for index, middle in enumerate(stripes(mos)):
        if index % 2 == 0:
            rect(top, "Metal2", x + middle - width / 2, y, x + middle + width / 2, y + source_top)
            cut_column("Via1", x + middle, y, y + source_top)
        else:
            rect(top, "Metal2", x + middle - width / 2, y + drain_bottom, x + middle + width / 2, y + finger)
            cut_column("Via1", x + middle, y + drain_bottom, y + finger, downward=True)
            if lift:
                cut_column("Via2", x + middle, y + drain_bottom, y + finger, downward=True)


def wide_line(layer, x, y0, y1):
    rect(top, layer, x - WIDE / 2, min(y0, y1) - 0.145, x + WIDE / 2, max(y0, y1) + 0.145)


# draw the rails and the stages' vss bus, Metal1 under Metal3, with substrate ties under vss
RAIL_Y = (1.0, (BUS[0] + BUS[1]) / 2, (VDD_RAIL[0] + VDD_RAIL[1]) / 2)
for layer in ("Metal1", "Metal3"):
    for y0, y1 in (VSS_RAIL, BUS, VDD_RAIL):
        rect(top, layer, 0, y0, WIDTH, y1)
    for x in STRAP_X:
        rect(top, layer, x, VSS_RAIL[1] - 0.1, x + 2.0, BUS[0] + 0.1)
for x in [1.5 + 4.0 * k for k in range(12)]:
    place(PTAP, x, 0.6)
    place(PTAP, x, BUS[0] + 0.2)
    for y in RAIL_Y:
        via(top, "Metal1", "Metal3", x + 2.0, y, 2, 3)
# the straps' vias keep clear of the band's Metal2 lines that cross them
for x in STRAP_X:
    via(top, "Metal1", "Metal3", x + 1.0, 9.0, 3, 3)
    via(top, "Metal1", "Metal3", x + 1.0, 13.55, 3, 2)


def pair_row(cx, y, ends, vss_x):
    """Dummy, A, B, B, A, dummy of 4 um units; each row net's line starts at ends[net]."""
    xs = [cx + UNIT_X + k * PITCH for k in range(6)]
    for x in xs:
        place(UNIT.cell, x, y)
    gap = (xs[2] + 0.79 + xs[3] + 0.02) / 2

    # join the sources, two cuts to Metal3 unless the row's tail plate takes them
    rect(top, "Metal2", xs[1] + 0.02, y, xs[4] + 0.79, y + 0.29)
    if ends["S"] is not None:
        via(top, "Metal2", "Metal3", xs[1] + 0.61, y + 0.145, 2, 1)
        hline("Metal3", y + 0.145, ends["S"], xs[1] + 0.61)

    # take the B drains down the middle gap to Metal3 through two cuts
    rect(top, "Metal2", xs[2] + 0.02, y + 3.71, xs[3] + 0.79, y + 4.0)
    vline("Metal2", gap, y + 1.85, y + 3.855)
    via(top, "Metal2", "Metal3", gap, y + 2.055, 1, 2)
    hline("Metal3", y + 1.85, ends["Y"], gap)

    # join the A drains on Metal3 over the B pair
    for x in (xs[1], xs[4]):
        via(top, "Metal2", "Metal3", x + 0.405, y + 3.855)
    hline("Metal3", y + 3.855, ends["X"], xs[4] + 0.405)

    # join the A gates on Metal2
    for x in (xs[1], xs[4]):
        via(top, "Metal1", "Metal2", x + 0.405, y + 4.395)
    hline("Metal2", y + 4.395, ends["GA"], xs[4] + 0.405)

    # take the B gates up to Metal3 above the row
    rect(top, "Metal1", xs[2] + 0.255, y + 4.18, xs[3] + 0.555, y + 4.44)
    vline("Metal1", gap, y + 4.325, y + 4.95)
    via(top, "Metal1", "Metal3", gap, y + 4.95, grow="right")
    hline("Metal3", y + 4.95, ends["GB"], gap)

    # tie the dummies to vss
    for x in (xs[0], xs[5]):
        rect(top, "Metal1", x + 0.02, y + 3.71, x + 0.79, y + 4.44)
        via(top, "Metal1", "Metal3", x + 0.15, y + 1.0)
    hline("Metal3", y + 1.0, xs[0] + 0.15, vss_x)
    via(top, "Metal1", "Metal3", vss_x, y + 1.0)


def tail(x, y):
    """A 16 um tail: sources down to the vss bus on Metal1 and Metal2, gate on the bias line."""
    place(TAIL.cell, x, y)
    for offset in (0.15, 1.91, 3.67):
        rect(top, "Metal1", x + offset - 0.13, BUS[1] - 0.1, x + offset + 0.13, y + 0.3)
    via(top, "Metal1", "Metal2", x + 1.91, y + 4.395)
    strips(TAIL, x, y, 0.6)

    # drop the sources onto the bus, clear of the bus's own via columns and over any pad of theirs nearby
    left, right = x + TAIL.source[0], x + TAIL.source[2]
    for column in (3.5 + 4.0 * k for k in range(12)):
        if left - 0.56 < column < right + 0.56:
            left, right = min(left, column - 0.35), max(right, column + 0.35)
    rect(top, "Metal2", left, BUS[0] + 0.1, right, RAIL_Y[1] + 0.555)
    rect(top, "Metal2", x + TAIL.source[0], BUS[0] + 0.1, x + TAIL.source[2], y + 0.29)
    pitch = kit.VIA1 + kit.VIA_SPACE
    for index in range(int((TAIL.source[2] - TAIL.source[0] - 0.29) / pitch) + 1):
        middle = x + TAIL.source[0] + 0.145 + index * pitch
        if any(abs(middle - (3.5 + 4.0 * k)) < 0.21 + pitch for k in range(12)):
            continue
        for row in (-0.41, 0.0, 0.41):
            for cut in ("Via1", "Via2"):
                rect(top, cut, middle - 0.095, RAIL_Y[1] + row - 0.095, middle + 0.095, RAIL_Y[1] + row + 0.095)


def tail_plate(tail_x, sources_y, sources_x0, sources_x1):
    """A Metal3 plate from a tail's drain strap up to the source strap above it, cuts all along both."""
    drain_x0, drain_x1 = tail_x + TAIL.drain[0], tail_x + TAIL.drain[2]
    rect(top, "Metal3", min(drain_x0, sources_x0), Y_TAIL + TAIL.drain[1], max(drain_x1, sources_x1),
         sources_y + 0.29)
    cut_row("Via2", drain_x0, drain_x1, Y_TAIL + (TAIL.drain[1] + TAIL.drain[3]) / 2)
    cut_row("Via2", sources_x0, sources_x1, sources_y + 0.145)


# Metal4 tracks at the left of each column; op and on are kept apart to keep their coupling low
TAIL_T, OP_T, SENSE_T, HOLD_T, ON_T = range(5)


def column(cx, clock_drains, pair1_drop, pair2_gates, pair1_low=2.4):
    """One CML stage: loads, two input pairs, the clock pair and the tail.

    SENSE_T and HOLD_T carry the first and second pairs' sources.
    clock_drains: tracks of the drains under the ckn gate (A) and the ckp gate (B).
    pair1_drop: "jog" when the first pair's gates arrive on Metal5 at pair1_low and 3.0 above the row,
    else "direct".
    pair2_gates: "own" for the cross-coupled hold pair, else "drop" from Metal5 at 2.4 and 4.95.
    """
    t = [track(cx, k) for k in range(5)]
    vss_x = cx + UNIT_X + 5 * PITCH + 0.81 + 0.45 + 0.39
    spans = {k: [] for k in range(5)}

    # tie the substrate along the vss strip
    rect(top, "Metal1", vss_x - 0.25, BUS[0], vss_x + 0.25, Y_PAIR1 + 4.5)
    for y in (Y_TAIL + 1.5, Y_CLOCK + 2.5, Y_PAIR2 + 2.5, Y_PAIR1 + 2.5):
        place(PTAP, vss_x - 0.39, y)

    # place the tail and join its drains to the clock pair's sources on a Metal3 plate
    tail_x = cx + 4.55
    tail(tail_x, Y_TAIL)
    first, last = cx + UNIT_X + PITCH, cx + UNIT_X + 4 * PITCH
    tail_plate(tail_x, Y_CLOCK, first + 0.02, last + 0.79)

    # drop ckn (Metal5, 2.4 above the row) and ckp (4.95) to the clock pair
    a, b = clock_drains
    pair_row(cx, Y_CLOCK, {"S": None, "X": t[a], "Y": t[b], "GA": t[OP_T], "GB": t[ON_T]}, vss_x)
    drops(t, spans, Y_CLOCK, ((a, 3.855), (b, 1.85)))
    via(top, "Metal2", "Metal4", t[OP_T], Y_CLOCK + 4.395)
    vline("Metal4", t[OP_T], Y_CLOCK + 2.4, Y_CLOCK + 4.395)
    via(top, "Metal4", "Metal5", t[OP_T], Y_CLOCK + 2.4)
    via(top, "Metal3", "Metal5", t[ON_T], Y_CLOCK + 4.95)

    # wire the second pair, A drains to on and B drains to op
    own = pair2_gates == "own"
    gates = {"GA": t[OP_T], "GB": t[ON_T]} if own else {"GA": t[TAIL_T], "GB": t[HOLD_T]}
    pair_row(cx, Y_PAIR2, {"S": t[HOLD_T], "X": t[ON_T], "Y": t[OP_T], **gates}, vss_x)
    drops(t, spans, Y_PAIR2, ((HOLD_T, 0.145), (ON_T, 3.855), (OP_T, 1.85)))
    if own:
        via(top, "Metal2", "Metal4", t[OP_T], Y_PAIR2 + 4.395)
        via(top, "Metal3", "Metal4", t[ON_T], Y_PAIR2 + 4.95)
        spans[OP_T] += [Y_PAIR2 + 4.395]
        spans[ON_T] += [Y_PAIR2 + 4.95]
    else:
        via(top, "Metal2", "Metal4", t[TAIL_T], Y_PAIR2 + 4.395)
        vline("Metal4", t[TAIL_T], Y_PAIR2 + 2.4, Y_PAIR2 + 4.395)
        via(top, "Metal4", "Metal5", t[TAIL_T], Y_PAIR2 + 2.4)
        via(top, "Metal3", "Metal5", t[HOLD_T], Y_PAIR2 + 4.95)

    # wire the first pair, gates from Metal5
    pair_row(cx, Y_PAIR1, {"S": t[SENSE_T], "X": t[ON_T], "Y": t[OP_T], "GA": t[TAIL_T], "GB": t[HOLD_T]}, vss_x)
    drops(t, spans, Y_PAIR1, ((SENSE_T, 0.145), (ON_T, 3.855), (OP_T, 1.85)))
    if pair1_drop == "direct":
        via(top, "Metal2", "Metal5", t[TAIL_T], Y_PAIR1 + 4.395)
        via(top, "Metal3", "Metal5", t[HOLD_T], Y_PAIR1 + 4.95)
    else:
        via(top, "Metal2", "Metal4", t[TAIL_T], Y_PAIR1 + 4.395)
        vline("Metal4", t[TAIL_T], Y_PAIR1 + pair1_low, Y_PAIR1 + 4.395)
        via(top, "Metal4", "Metal5", t[TAIL_T], Y_PAIR1 + pair1_low)
        via(top, "Metal3", "Metal4", t[HOLD_T], Y_PAIR1 + 4.95)
        vline("Metal4", t[HOLD_T], Y_PAIR1 + 3.0, Y_PAIR1 + 4.95)
        via(top, "Metal4", "Metal5", t[HOLD_T], Y_PAIR1 + 3.0)

    # place the loads with a dummy each side, both dummy ends on vdd
    lx = [cx + UNIT_X + k * 1.85 for k in range(4)]
    for x in lx:
        place(LOAD, x, Y_LOAD)
        rect(top, "Metal1", x + 0.02, Y_LOAD + 5.2, x + 0.98, VDD_RAIL[0] + 0.1)
    for x in (lx[0], lx[3]):
        rect(top, "Metal1", x + 0.02, Y_LOAD - 0.43, x + 0.98, Y_LOAD + 5.5)
    # take each load head to its track on a band 1.1 um tall, four cuts at the head and three at the track
    head = Y_LOAD - 0.28
    via(top, "Metal1", "Metal2", lx[1] + 0.5, head - 0.205, 2, 2)
    rect(top, "Metal2", t[OP_T] - WIDE / 2, head - 0.555, lx[1] + 0.85, head + 0.555)
    via(top, "Metal2", "Metal4", t[OP_T], head, 1, 3)
    via(top, "Metal1", "Metal3", lx[2] + 0.5, head - 0.205, 2, 2)
    rect(top, "Metal3", t[ON_T] - WIDE / 2, head - 0.555, lx[2] + 0.85, head + 0.555)
    via(top, "Metal3", "Metal4", t[ON_T], head, 1, 3)
    spans[OP_T] += [head - 0.41, head + 0.41]
    spans[ON_T] += [head - 0.41, head + 0.41]

    for k, ys in spans.items():
        if ys:
            (wide_line if k in (OP_T, ON_T) else vline)("Metal4", t[k], min(ys), max(ys))
    return t


def drops(t, spans, y, joints):
    """Two Via3 cuts where each row net's Metal3 line meets its track, the second on the side away from
    the row's other lines."""
    for k, offset in joints:
        second = -0.41 if offset > 3.0 else 0.41
        via(top, "Metal3", "Metal4", t[k], y + offset + second / 2, 1, 2)
        spans[k] += [y + offset, y + offset + second]


# draw latch 0 (sensing on ckn), latch 1 (sensing on ckp) and the selector
# Gate A of every clock pair is on ckn, so its drain is the sampling side in latch 0 only.
latch0 = column(COLUMN_X[0], (SENSE_T, HOLD_T), "jog", "own")
latch1 = column(COLUMN_X[1], (HOLD_T, SENSE_T), "direct", "own")
select = column(COLUMN_X[2], (HOLD_T, SENSE_T), "jog", "drop", pair1_low=1.2)

# feed latch 0 to the selector's first pair
# The two halves of each differential link run 1.8 to 2.6 um apart to keep their coupling low.
hline("Metal5", Y_PAIR1 + 1.2, latch0[OP_T], select[TAIL_T])
hline("Metal5", Y_PAIR1 + 3.0, latch0[ON_T], select[HOLD_T])
via(top, "Metal4", "Metal5", latch0[OP_T], Y_PAIR1 + 1.2)
via(top, "Metal4", "Metal5", latch0[ON_T], Y_PAIR1 + 3.0)

# feed latch 1 to the selector's second pair
hline("Metal5", Y_PAIR2 + 2.4, latch1[OP_T], select[TAIL_T])
hline("Metal5", Y_PAIR2 + 4.95, latch1[ON_T], select[HOLD_T])
via(top, "Metal4", "Metal5", latch1[OP_T], Y_PAIR2 + 2.4)
via(top, "Metal4", "Metal5", latch1[ON_T], Y_PAIR2 + 4.95)

# draw the clock spine and its drops
for name, x in (("ckn", CKN_X), ("ckp", CKP_X)):
    pin(top, "TopMetal1", name, x, 0, x + 2.0, HEIGHT)
hline("Metal5", Y_CLOCK + 2.4, latch0[OP_T], CKN_X + 1.0)
via(top, "Metal5", "TopMetal1", CKN_X + 1.0, Y_CLOCK + 2.4)
hline("Metal5", Y_CLOCK + 4.95, latch0[ON_T], CKP_X + 1.0)
via(top, "Metal5", "TopMetal1", CKP_X + 1.0, Y_CLOCK + 4.95)

# bring the outputs to the converter's edge
for name, k, y in (("outp", OP_T, Y_LOAD + 1.0), ("outn", ON_T, Y_LOAD + 3.4)):
    via(top, "Metal2", "Metal4", select[k], y)
    rect(top, "Metal4", select[k] - 0.145, Y_LOAD - 0.28, select[k] + 0.145, y + 0.145)
    hline("Metal2", y, select[k], WIDTH - 0.5)
    pin(top, "Metal2", name, WIDTH - 0.5, y - 0.145, WIDTH, y + 0.145)

# join the tail gates on the bias line
BIAS_Y = Y_TAIL + 4.395
hline("Metal2", BIAS_Y, COLUMN_X[0] + 4.55 + 1.91, REP_X + 1.91)

# stack the replica branch beside the tails: tail, clock switch, sense device, load
# The branch carries a whole tail current, so each device's drain stripe is fed all along on Metal2 and
# Metal3, and each joint is a Metal3 plate with cuts all along the straps.
tail(REP_X, Y_TAIL)
rm = REP_X + 1.0
place(REPLICA.cell, rm, Y_CLOCK)
place(REPLICA.cell, rm, Y_PAIR2)
place(LOAD, rm + 0.65, Y_LOAD)
rect(top, "Metal1", rm + 0.67, Y_LOAD + 5.2, rm + 1.63, VDD_RAIL[0] + 0.1)
for y in (Y_CLOCK, Y_PAIR2):
    strips(REPLICA, rm, y, 0.29, lift=True)
tail_plate(REP_X, Y_CLOCK, rm + 0.02, rm + REPLICA.source[2])
plate_x0 = rm + 0.02
rect(top, "Metal3", plate_x0, Y_CLOCK + 0.29 + kit.MX_WIDE_SPACE, rm + 1.3, Y_PAIR2 + 0.29)
cut_row("Via2", rm + 0.02, rm + REPLICA.source[2], Y_PAIR2 + 0.145)
rep_x = rm + 1.15
head = Y_LOAD - 0.28
rect(top, "Metal3", plate_x0, Y_PAIR2 + 0.29 + kit.MX_WIDE_SPACE, rm + 1.5, head + 0.145)
via(top, "Metal1", "Metal3", rep_x, head - 0.205, 2, 2)
via(top, "Metal3", "Metal4", rep_x, Y_PAIR2 + 3.855)
# tie the replica's switch and sense gates to vdd left of the devices, which also feeds the band
tie_x = rm - 0.4
for y in (Y_CLOCK, Y_PAIR2):
    rect(top, "Metal1", tie_x - 0.145, y + REPLICA.gate[1], rm + REPLICA.gate[2], y + REPLICA.gate[3])
    via(top, "Metal1", "Metal4", tie_x, y + 4.31)
vline("Metal4", tie_x, VDD_BAND, RAIL_Y[2])
via(top, "Metal3", "Metal4", tie_x, RAIL_Y[2])
via(top, "Metal2", "Metal4", tie_x, VDD_BAND)
hline("Metal2", VDD_BAND, INV_X[0] - 0.45, tie_x)

# fold the swing target divider and the amplifier's source resistor
# rtop is folded into four 9.925 um segments, rbot into four 9.175 um and ras into two 7 um. Each
# segment adds the kit's head resistance, which the extracted netlist keeps.
bars = [("rtop", 39.7 / 4)] * 4 + [("rbot", 36.7 / 4)] * 4 + [("ras", 7.0)] * 2
bar_x = [BAR_X0 + k * BAR_PITCH for k in range(len(bars))]
for x, (_, length) in zip(bar_x, bars):
    place(kit.pcell("rppd", w="0.5u", l=f"{length:.4f}u", b="0"), x, BAR_Y)


def head(k, upper):
    length = bars[k][1]
    return (BAR_Y + length + 0.13, BAR_Y + length + 0.43) if upper else (BAR_Y - 0.43, BAR_Y - 0.13)


for first, upper in ((0, True), (1, False), (2, True), (3, False), (4, True), (5, False), (6, True), (8, True)):
    y0, y1 = head(first, upper)
    rect(top, "Metal1", bar_x[first] + 0.02, y0, bar_x[first + 1] + 0.48, y1)
for k in (7, 9):
    rect(top, "Metal1", bar_x[k] + 0.02, VSS_RAIL[1] - 0.1, bar_x[k] + 0.48, BAR_Y - 0.13)
foot = BAR_Y - 0.28
vdd_x, target_x, asource_x = bar_x[0] + 0.25, (bar_x[3] + bar_x[4]) / 2 + 0.25, bar_x[8] + 0.25
via(top, "Metal1", "Metal4", vdd_x, foot)
vline("Metal4", vdd_x, foot, VDD_BAND)
via(top, "Metal2", "Metal4", vdd_x, VDD_BAND)

# lay the dominant pole capacitor over the resistors, bottom plate on the vss rail
place(kit.pcell("cmim", w="11.5u", l="11.5u"), CAP_X, CAP_Y)
via(top, "Metal3", "Metal5", CAP_X + 3.0, 1.75, 4, 1)
cap_via_x, band_bias_y = CAP_X + 13.2, 6.5
rect(top, "TopMetal1", CAP_X + 11.0, band_bias_y - 0.82, cap_via_x + 0.82, band_bias_y + 0.82)
via(top, "Metal2", "TopMetal1", cap_via_x, band_bias_y)

# place the error amplifier and take its output up to the tail gates
for x in (AMP2_X, AMP1_X):
    place(AMP_N.cell, x, Y_NMOS)
    place(AMP_P.cell, x, Y_PMOS)
hline("Metal2", band_bias_y, cap_via_x, REP_X - 0.5)
via(top, "Metal2", "Metal4", REP_X - 0.5, band_bias_y)
vline("Metal4", REP_X - 0.5, band_bias_y, BIAS_Y)
via(top, "Metal2", "Metal4", REP_X - 0.5, BIAS_Y)
# join the common source to ras
via(top, "Metal1", "Metal2", asource_x, foot)
rect(top, "Metal2", asource_x - 0.145, Y_NMOS, AMP1_X + 1.21, Y_NMOS + 0.29)
rect(top, "Metal2", asource_x - 0.145, Y_NMOS, asource_x + 0.145, foot + 0.145)
# bring the target to ma2
via(top, "Metal1", "Metal2", target_x, foot)
vline("Metal2", target_x, foot, Y_NMOS + 2.31)
hline("Metal2", Y_NMOS + 2.31, target_x, AMP2_X - 0.6)
via(top, "Metal1", "Metal2", AMP2_X - 0.6, Y_NMOS + 2.31)
rect(top, "Metal1", AMP2_X - 0.745, Y_NMOS + 2.18, AMP2_X + 0.84, Y_NMOS + 2.44)
# bring the replica's load node to ma1
via(top, "Metal1", "Metal3", AMP1_X + 0.7, Y_NMOS + 2.4)
vline("Metal3", AMP1_X + 0.7, Y_NMOS + 2.4, 5.8)
hline("Metal3", 5.8, AMP1_X + 0.7, rep_x)
via(top, "Metal3", "Metal4", rep_x, 5.8)
vline("Metal4", rep_x, 5.8, Y_PAIR2 + 3.855)
# join the drains, bias on ma2 and mp2, the mirror on ma1 and mp1
for x in (AMP2_X + 0.3, AMP1_X + 0.15):
    vline("Metal3", x, Y_NMOS + 1.855, Y_PMOS + 1.855)
    via(top, "Metal2", "Metal3", x, Y_NMOS + 1.855)
    via(top, "Metal2", "Metal3", x, Y_PMOS + 1.855)
via(top, "Metal2", "Metal3", AMP2_X + 0.3, band_bias_y)
# join the mirror gates, with the diode on mp1
rect(top, "Metal1", AMP2_X + 0.34, Y_PMOS + 2.18, AMP1_X + 1.16, Y_PMOS + 2.44)
rect(top, "Metal1", AMP1_X + 0.9, Y_PMOS + 1.9, AMP1_X + 1.16, Y_PMOS + 2.44)
# tie the mirror sources to vdd
rect(top, "Metal2", AMP2_X - 0.03, Y_PMOS, AMP1_X + 1.75, Y_PMOS + 0.29)
vline("Metal2", AMP1_X + 1.6, Y_PMOS + 0.145, VDD_BAND)

# place the input inverters
for x in INV_X:
    place(INV_N.cell, x, Y_NMOS)
    place(INV_P.cell, x, Y_PMOS)
    rect(top, "Metal1", x + 0.02, VSS_RAIL[1] - 0.1, x + 0.28, Y_NMOS + 0.3)
    for y in (Y_NMOS + 0.855, Y_PMOS + 1.855):
        rect(top, "Metal2", x + 0.5, y - 0.145, x + 1.395, y + 0.145)
        via(top, "Metal2", "Metal4", x + 1.25, y)
    via(top, "Metal1", "Metal4", x + 0.405, Y_NMOS + 1.4)
    via(top, "Metal1", "Metal4", x + 0.405, Y_PMOS + 2.4)
    rect(top, "Metal2", x - 0.595, Y_PMOS, x + 0.3, Y_PMOS + 0.29)
    vline("Metal2", x - 0.45, Y_PMOS + 0.145, VDD_BAND)

# draw the wells round the PMOS, each tied to vdd
for x0, x1, tie in ((0.3, 4.6, 1.75), (AMP2_X - 0.6, AMP1_X + 1.9, AMP2_X + 1.7)):
    rect(top, "NWell", x0, Y_PMOS - 0.5, x1, VDD_BAND + 0.8)
    place(NTAP, tie, VDD_BAND - 0.5)
    via(top, "Metal1", "Metal2", tie + 0.5, VDD_BAND)

# bring the data in from the serialiser, and both phases to each latch
for name, x, y in (("d0", INV_X[0], 6.0), ("d1", INV_X[1], 6.6)):
    gate_x = x + 0.405
    via(top, "Metal2", "Metal4", gate_x, y)
    hline("Metal2", y, 0.5, gate_x)
    pin(top, "Metal2", name, 0, y - 0.145, 0.5, y + 0.145)
for (x, y), end in (((INV_X[0] + 0.405, Y_PAIR1 + 2.4), latch0[TAIL_T]),
                    ((INV_X[0] + 1.25, Y_PAIR1 + 3.0), latch0[HOLD_T]),
                    ((INV_X[1] + 0.405, Y_PAIR1 + 4.395), latch1[TAIL_T]),
                    ((INV_X[1] + 1.25, Y_PAIR1 + 4.95), latch1[HOLD_T])):
    vline("Metal4", x, Y_NMOS + 0.855, y)
    via(top, "Metal4", "Metal5", x, y)
    hline("Metal5", y, x, end)

# label the supplies
pin(top, "Metal3", "vdd", 0, VDD_RAIL[0], WIDTH, VDD_RAIL[1])
pin(top, "Metal3", "vss", 0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
rect(top, "prBoundary", 0, 0, WIDTH, HEIGHT)

lib = gdstk.Library()
lib.add(top, *top.dependencies(True))
lib.write_gds(sys.argv[1] if len(sys.argv) > 1 else "build/gds/cml_mux2.gds")
print(f"cml_mux2: {WIDTH:.1f} um by {HEIGHT:.1f} um")
