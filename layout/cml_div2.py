"""CML divide-by-two layout"""

import sys
from collections import defaultdict
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

TRACK = 0.6        # pitch of the Metal3 tracks in a channel
GAP = 0.6          # between the units of a row
RAIL = 2.0         # vdd and vss rails
HALF = 0.15        # half width of tracks, trunks and stubs


def stack(cell, bottom, top, x, y):
    """A via stack whose inner pads are widened to the metals' minimum area."""
    kit.via(cell, bottom, top, x, y)
    levels = kit.METALS
    for metal in levels[levels.index(bottom) + 1:levels.index(top)]:
        kit.rect(cell, metal, x - 0.25, y - HALF, x + 0.25, y + HALF)


class Wiring:
    """Metal3 tracks in the channels, joined for each net by one vertical Metal4 trunk."""

    def __init__(self, cell, cuts=None, widths=None):
        self.cell = cell
        self.pads = defaultdict(list)
        self.reach = defaultdict(list)
        self.cuts = cuts or {}
        self.widths = widths or {}
        self.tracks = {}

    def pad(self, net, x, y):
        self.pads[net].append((x, y))

    def trunks(self, columns):
        spans = {}
        for net, pads in self.pads.items():
            column = columns.get(net)
            levels = sorted({round(y, 3) for _, y in pads})
            for y in levels:
                xs = [x for x, level in pads if abs(level - y) < 1e-6]
                if column is not None:
                    xs.append(column)
                    kit.via(self.cell, "Metal3", "Metal4", column, y, self.cuts.get(net, 1), 1)
                y0, y1 = self.tracks.get((net, y), (y - HALF, y + HALF))
                kit.rect(self.cell, "Metal3", min(xs) - 0.25, y0, max(xs) + 0.25, y1)
            if column is not None:
                ys = levels + self.reach[net]
                half = self.widths.get(net, 2 * HALF) / 2
                kit.rect(self.cell, "Metal4", column - half, min(ys) - 0.25, column + half, max(ys) + 0.25)
                spans[net] = (column, min(ys), max(ys))
        return spans


def stripes(mos):
    """Centres of the source and drain stripes of a wired MOS."""
    number = kit.LAYER["Via1"][0]
    centres = {round((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2, 3)
               for p in mos.cell.polygons if p.layer == number}
    return sorted(centres)


def activ_width(mos):
    """Width of a unit's diffusion, the pitch of a row less its gap."""
    number = kit.LAYER["Activ"][0]
    device = mos.cell.references[0].cell
    return max(p.bounding_box()[1][0] for p in device.polygons if p.layer == number)


def top_of(mos):
    return mos.gate[3]


def mos_row(cell, wiring, mos, x0, y0, units, above, below, ties):
    """A row of units (gate, source, drain) or None for a dummy, each net taken to its track.

    Gates rise on Metal1 and drains on Metal2 to the tracks above, each unit's drain track below its
    gate track so that the drain never meets the gate's via, and sources drop on Metal2 to the track
    below, or to the vss rail when BELOW is None. A dummy has its gate,
    source and drain joined on Metal2 and tied by Metal1 to the strip at TIES (left, right).
    """
    centres = stripes(mos)
    width = activ_width(mos)
    w = mos.drain[3]
    gx0, gy0, gx1, gy1 = mos.gate
    for k, unit in enumerate(units):
        x = x0 + k * (width + GAP)
        cell.add(gdstk.Reference(mos.cell, (x, y0)))
        if unit is None:
            # dummy: gate, source and drain joined, tied to the strip
            kit.rect(cell, "Metal1", x + gx0, y0 + gy0, x + gx1, y0 + gy1 + 0.1)
            kit.via(cell, "Metal1", "Metal2", x + (gx0 + gx1) / 2, y0 + gy1 - 0.08)
            kit.rect(cell, "Metal2", x + mos.source[0], y0, x + mos.source[2], y0 + gy1 + 0.07)
            edge = centres[0] if k == 0 else centres[-1]
            tie = ties[0] if k == 0 else ties[1]
            kit.rect(cell, "Metal1", x + edge, y0 + w / 2 - 0.2, tie, y0 + w / 2 + 0.2)
            continue
        gate, source, drain = unit
        gx = x + (gx0 + gx1) / 2
        yg = above[("g", gate)]
        kit.rect(cell, "Metal1", gx - HALF, y0 + gy0, gx + HALF, yg)
        stack(cell, "Metal1", "Metal3", gx, yg)
        wiring.pad(gate, gx, yg)
        dx = x + centres[1]
        yd = above[("d", drain)]
        kit.rect(cell, "Metal2", dx - HALF, y0 + w - 0.29, dx + HALF, yd)
        kit.via(cell, "Metal2", "Metal3", dx, yd)
        wiring.pad(drain, dx, yd)
        sx = x + centres[0]
        if below is None:
            kit.rect(cell, "Metal2", sx - HALF, RAIL - 0.6, sx + HALF, y0 + 0.29)
            kit.via(cell, "Metal1", "Metal2", sx, RAIL - 0.6)
        else:
            kit.rect(cell, "Metal2", sx - HALF, below[source], sx + HALF, y0 + 0.29)
            kit.via(cell, "Metal2", "Metal3", sx, below[source])
            wiring.pad(source, sx, below[source])
    return x0 + len(units) * (width + GAP) - GAP


def row_width(mos, count):
    return count * activ_width(mos) + (count - 1) * GAP


def stack_rows(cell, wiring, rows, centre, y0):
    """Rows from the bottom up, each with its tracks above it and then the next row's source tracks.

    ROWS holds (mos, units, track keys above, source nets of the row, ties); a row without source
    nets takes its sources to the vss rail. Returns (y, source tracks, top track) of each row.
    """
    placed = []
    y, below = y0, {}
    for index, (mos, units, keys, sources, ties) in enumerate(rows):
        first = y + top_of(mos) + 0.55
        above = {key: first + k * TRACK for k, key in enumerate(keys)}
        top = first + (len(keys) - 1) * TRACK
        x0 = centre - row_width(mos, len(units)) / 2
        mos_row(cell, wiring, mos, x0, y, units, above, below if sources else None, ties)
        placed.append((y, below, top))
        if index + 1 < len(rows):
            below = {net: top + (k + 1) * TRACK for k, net in enumerate(rows[index + 1][3])}
            y = top + len(below) * TRACK + 0.55
    return placed


def strip(cell, tap, x, y0, y1, step=5.0):
    """A Metal1 strip with taps along it, from Y0 to Y1, centred on X."""
    kit.rect(cell, "Metal1", x - 0.4, y0, x + 0.4, y1)
    size = tap.bounding_box()[1][0] - tap.bounding_box()[0][0]
    y = y0 + 0.6
    while y + size < y1:
        cell.add(gdstk.Reference(tap, (x - 0.5 if "ntap" in tap.name else x - 0.39, y)))
        y += step


def resistor_bars(cell, bar, xs, y):
    """Side-by-side rppd bars with their body from Y up; returns the bottom and top head centres."""
    for x in xs:
        cell.add(gdstk.Reference(bar, (x - bar_width(bar) / 2, y)))
    length = bar.bounding_box()[1][1] - 0.61
    return y - 0.28, y + length + 0.28


def bar_width(bar):
    return bar.bounding_box()[1][0] - bar.bounding_box()[0][0] - 0.4


def jumper(cell, bar, x_a, x_b, y):
    """Metal1 between the heads of two neighbouring bars at Y."""
    half = bar_width(bar) / 2 - 0.02
    kit.rect(cell, "Metal1", x_a - half, y - 0.15, x_b + half, y + 0.15)


# unit cells
SENSE = kit.Mos("nmos", 6.0, 0.13, 2)
FORCE = kit.Mos("nmos", 12.0, 0.13, 4)
TAIL = kit.Mos("nmos", 2.6, 0.5, 2)
REPLICA = TAIL
CASCODE = kit.Mos("nmos", 3.0, 0.13, 1)
AMPLIFIER = kit.Mos("nmos", 1.0, 0.5, 1)
MIRROR = kit.Mos("pmos", 1.0, 0.5, 1)
PTAP = kit.pcell("ptap1", w="0.78u", l="0.78u")
NTAP = kit.pcell("ntap1", w="1u", l="1u")
LOAD = kit.pcell("rppd", w="1u", l="6.5u", b="0")

LATCH_WIDTH = 2 * (1.2 + GAP) + row_width(FORCE, 6)


def latch():
    """One latch: tail, force, clock, hold and sense rows, loads on top, vss strips at both sides.

    Returns the cell, its height and the Metal4 trunks of the nets that leave it.
    """
    cell = gdstk.Cell("cml_div2_latch")

    # Via3 cuts and trunk widths of the nets that carry a branch current
    wiring = Wiring(cell, cuts={"tail": 3, "sense": 2, "hold": 2, "qp": 2, "qn": 2}, widths={"tail": 0.7})
    centre = LATCH_WIDTH / 2
    ties = (0.6, LATCH_WIDTH - 0.6)

    # ABBA rows with a dummy at each end, the rows on qp and qn next to the loads
    tail = ("bias", "vss", "tail")
    force, partner = ("force", "tail", "qp"), ("vss", "tail", "qn")
    clock_s, clock_h = ("cks", "tail", "sense"), ("ckh", "tail", "hold")
    hold_p, hold_n = ("qp", "hold", "qn"), ("qn", "hold", "qp")
    sense_p, sense_n = ("dp", "sense", "qn"), ("dn", "sense", "qp")
    rows = [
        (TAIL, [None, tail, tail, tail, tail, None], [("d", "tail"), ("g", "bias")], (), ties),
        (SENSE, [None, clock_h, clock_s, clock_s, clock_h, None],
         [("d", "sense"), ("d", "hold"), ("g", "cks"), ("g", "ckh")], ("tail",), ties),
        (FORCE, [None, force, partner, partner, force, None],
         [("d", "qp"), ("g", "force"), ("d", "qn"), ("g", "vss")], ("tail",), ties),
        (SENSE, [None, hold_p, hold_n, hold_n, hold_p, None],
         [("d", "qn"), ("d", "qp"), ("g", "qp"), ("g", "qn")], ("hold",), ties),
        (SENSE, [None, sense_p, sense_n, sense_n, sense_p, None],
         [("d", "qn"), ("d", "qp"), ("g", "dp"), ("g", "dn")], ("sense",), ties),
    ]
    placed = stack_rows(cell, wiring, rows, centre, RAIL + 0.8)
    top = placed[-1][2]

    # widen the tail's tracks to 0.6 um, the drain track down towards its row, the source tracks up
    drain_track = placed[0][2] - TRACK
    wiring.tracks[("tail", round(drain_track, 3))] = (drain_track - 0.45, drain_track + HALF)
    for _, below, _ in placed[1:]:
        if "tail" in below:
            level = below["tail"]
            wiring.tracks[("tail", round(level, 3))] = (level - HALF, level + 0.45)

    # xmfd gate on the strips
    level = [y for net, pads in wiring.pads.items() if net == "vss" for _, y in pads][0]
    for x in ties:
        stack(cell, "Metal1", "Metal3", x, level)
        wiring.pad("vss", x, level)

    # loads: dummy, xrp, xrn, dummy
    pitch = 2.2
    xs = [centre + (k - 1.5) * pitch for k in range(4)]
    bottom, head = resistor_bars(cell, LOAD, xs, top + 1.2)
    height = head + 0.15 + 0.6 + RAIL
    for x in xs:
        kit.rect(cell, "Metal1", x - 0.48, head - 0.15, x + 0.48, height - RAIL / 2)
    for x in (xs[0], xs[3]):
        kit.rect(cell, "Metal1", x - 0.48, bottom - 0.15, x + 0.48, head)
    for x, net in ((xs[1], "qn"), (xs[2], "qp")):
        kit.via(cell, "Metal1", "Metal3", x, bottom, 2, 1)
        wiring.pad(net, x, bottom)

    # vss strips with ptaps
    for x in ties:
        strip(cell, PTAP, x, RAIL / 2, top + 0.4)

    # trunks 1.1 um apart, the outputs between quiet nets
    order = ("tail", "force", "dp", "sense", "qn", "cks", "qp", "hold", "dn", "ckh", "bias")
    columns = {net: centre + (k - 5) * 1.1 for k, net in enumerate(order)}
    return cell, height, wiring.trunks(columns)


def bias_block(cell, x0, height, tail_y, cap_y):
    """The swing loop: replica, cascodes, error amplifier, PMOS mirror, folded bars and the 100 fF cap.

    Returns the Metal4 trunk of bias and the block's width.
    """
    wiring = Wiring(cell)
    width_mos = 2 * (1.2 + GAP) + row_width(AMPLIFIER, 6)
    centre = x0 + width_mos / 2
    ties = (x0 + 0.6, x0 + width_mos - 0.6)

    # replica beside the tails, cascodes, amplifier pair, PMOS mirror
    amp_1, amp_2 = ("rep", "asource", "amirror"), ("target", "asource", "bias")
    mirror_1, mirror_2 = ("amirror", "vdd", "amirror"), ("amirror", "vdd", "bias")
    rows = [
        (REPLICA, [None, ("bias", "vss", "rtail"), None], [("d", "rtail"), ("g", "bias")], (), ties),
        (CASCODE, [None, ("vdd", "rsense", "rep"), ("vdd", "rtail", "rsense"), None],
         [("d", "rep"), ("d", "rsense"), ("g", "vdd")], ("rtail", "rsense"), ties),
        (AMPLIFIER, [None, amp_1, amp_2, amp_2, amp_1, None],
         [("d", "amirror"), ("d", "bias"), ("g", "rep"), ("g", "target")], ("asource",), ties),
        (MIRROR, [None, mirror_1, mirror_2, mirror_2, mirror_1, None],
         [("d", "amirror"), ("d", "bias"), ("g", "amirror")], ("vdd",), ties),
    ]
    mirror_y, below, _ = stack_rows(cell, wiring, rows, centre, tail_y)[-1]

    # strips: vss taps below the well, vdd taps inside it
    for x in ties:
        strip(cell, PTAP, x, RAIL / 2, below["vdd"] - 0.6)
        strip(cell, NTAP, x, below["vdd"] - 0.2, mirror_y + 1.8, step=10)
        stack(cell, "Metal1", "Metal3", x, below["vdd"])
        wiring.pad("vdd", x, below["vdd"])
    # The well stays under 3 um tall, so that the kit generates no buried layer under it.
    kit.rect(cell, "NWell", x0 - 0.2, mirror_y - 0.4, x0 + width_mos + 0.2, mirror_y + 1.31)
    row = row_width(MIRROR, 6)
    kit.rect(cell, "pSD", centre - row / 2 - 0.18, mirror_y - 0.3, centre + row / 2 + 0.18, mirror_y + 1.3)

    # folded bars, tops level with the loads; each segment adds the kit's head resistance at both ends
    # xrrep 23.5 um in 2 segments, xrtop 65 in 5, xrbot 60 in 4, xras 24.8 in 2
    wide, narrow = 1.9, 1.35
    body_top = height - RAIL - 0.75 - 0.28
    # (name, width, segment, count, pitch, first jumper at the bottom, body bottom)
    segments = [("rrep", "1u", 23.5 / 2, 2, wide, True, body_top - 23.5 / 2),
                ("rtop", "0.5u", 13.0, 5, narrow, True, body_top - 13.0),
                ("rbot", "0.5u", 15.0, 4, narrow, False, body_top - 15.0),
                ("ras", "0.5u", 12.4, 2, narrow, False, body_top - 15.0)]
    x = x0 + 0.9
    heads = {}
    for name, w, length, count, pitch, low_first, body_bottom in segments:
        bar = kit.pcell("rppd", w=w, l=f"{length:g}u", b="0")
        xs = [x + k * pitch for k in range(count)]
        bottom, head = resistor_bars(cell, bar, xs, body_bottom)
        heads[name] = (bar, xs, bottom, head)
        for k in range(count - 1):
            jumper(cell, bar, xs[k], xs[k + 1], bottom if (k % 2 == 0) == low_first else head)
        x = xs[-1] + pitch
    rail = height - RAIL / 2
    for name in ("rrep", "rtop"):
        bar, xs, bottom, head = heads[name]
        kit.rect(cell, "Metal1", xs[0] - 0.2, head, xs[0] + 0.2, rail)
    bar, xs, bottom, head = heads["rrep"]
    stack(cell, "Metal1", "Metal3", xs[-1], head)
    wiring.pad("rep", xs[-1], head)
    # target where xrtop meets xrbot
    top_bar, top_xs, top_bottom, _ = heads["rtop"]
    low_bar, low_xs, low_bottom, _ = heads["rbot"]
    kit.rect(cell, "Metal1", top_xs[-1], low_bottom - 0.15, low_xs[0], low_bottom + 0.15)
    kit.rect(cell, "Metal1", top_xs[-1] - 0.2, low_bottom - 0.15, top_xs[-1] + 0.2, top_bottom + 0.15)
    stack(cell, "Metal1", "Metal3", top_xs[-1], top_bottom)
    wiring.pad("target", top_xs[-1], top_bottom)
    # xrbot and xras meet on vss; xras's other end is asource
    _, ras_xs, ras_bottom, _ = heads["ras"]
    jumper(cell, low_bar, low_xs[-1], ras_xs[0], ras_bottom)
    stack(cell, "Metal1", "Metal3", ras_xs[0], ras_bottom)
    wiring.pad("vss", ras_xs[0], ras_bottom)
    stack(cell, "Metal1", "Metal3", ras_xs[-1], ras_bottom - TRACK)
    kit.rect(cell, "Metal1", ras_xs[-1] - 0.2, ras_bottom - TRACK, ras_xs[-1] + 0.2, ras_bottom)
    wiring.pad("asource", ras_xs[-1], ras_bottom - TRACK)

    # cap: top plate bias, bottom plate vss, beside the rows
    cap = kit.pcell("cmim", w="8u", l="8u")
    cap_x = x0 + width_mos + 1.2
    cell.add(gdstk.Reference(cap, (cap_x, cap_y)))
    columns = {}
    for k, net in enumerate(("vss", "bias", "rtail", "rsense", "rep", "asource", "target", "amirror", "vdd")):
        columns[net] = x0 + 2.0 + k * TRACK
    kit.rect(cell, "TopMetal1", columns["bias"] - 0.82, cap_y + 5.0, cap_x + 4.0, cap_y + 6.64)
    kit.via(cell, "Metal4", "TopMetal1", columns["bias"], cap_y + 5.82)
    wiring.reach["bias"].append(cap_y + 5.82)
    kit.rect(cell, "Metal5", columns["vss"] - 0.2, cap_y + 1.0, cap_x, cap_y + 1.6)
    kit.via(cell, "Metal4", "Metal5", columns["vss"], cap_y + 1.3)
    wiring.reach["vss"].append(cap_y + 1.3)

    # supplies from the rails
    wiring.reach["vss"].append(RAIL / 2)
    kit.via(cell, "Metal3", "Metal4", columns["vss"], RAIL / 2)
    wiring.reach["vdd"].append(rail)
    kit.via(cell, "Metal3", "Metal4", columns["vdd"], rail)
    return wiring.trunks(columns)["bias"], max(x, cap_x + 8.6) - x0


def build(path):
    top = gdstk.Cell("cml_div2")
    cell, height, ports = latch()
    master_x = 2.0
    bias_x = master_x + LATCH_WIDTH + 0.8

    # bias block, its cap between the reset bus and the output buses
    cap_y = ports["force"][1] + 2.0
    bias, bias_width = bias_block(top, bias_x, height, RAIL + 0.8, cap_y)
    slave_x = bias_x + bias_width + 0.4
    width = slave_x + LATCH_WIDTH + 2.0

    # master and slave, one drawing
    top.add(gdstk.Reference(cell, (master_x, 0)))
    top.add(gdstk.Reference(cell, (slave_x, 0)))

    # rails, Metal1 with Metal3 above
    for y0 in (0.0, height - RAIL):
        kit.rect(top, "Metal1", 0, y0, width, y0 + RAIL)
        kit.rect(top, "Metal3", 0, y0, width, y0 + RAIL)
        x = 1.0
        while x < width - 1.0:
            kit.via(top, "Metal1", "Metal3", x, y0 + 0.45 if y0 == 0.0 else y0 + RAIL - 0.45, 3, 1)
            x += 4.0
    kit.pin(top, "Metal3", "vss", 0, 0, width, RAIL)
    kit.pin(top, "Metal3", "vdd", 0, height - RAIL, width, height)

    def drop(x, y_from, y_to):
        """A trunk carried on Metal4 to a Metal5 bus."""
        kit.rect(top, "Metal4", x - HALF, min(y_from, y_to) - 0.25, x + HALF, max(y_from, y_to) + 0.25)
        kit.via(top, "Metal4", "Metal5", x, y_to)

    def bus(y, x0, x1):
        kit.rect(top, "Metal5", x0 - HALF, y - HALF, x1 + HALF, y + HALF)

    def port(net, latch_x, y):
        x, low, high = ports[net]
        drop(latch_x + x, low if y < low else min(high, max(low, y)), y)
        return latch_x + x

    # crossed feedback over the loads, the four wires 3 um apart; each has one output and one
    # input trunk, and every trunk runs up to the top wire so that I and Q carry the same metal
    base = height - RAIL - 12.6
    levels = {"i_p": base + 1.0, "i_n": base + 4.0, "q_p": base + 7.0, "q_n": base + 10.0}
    for latch_x in (master_x, slave_x):
        for net in ("dp", "dn", "qp", "qn"):
            x, low, _ = ports[net]
            kit.rect(top, "Metal4", latch_x + x - HALF, low, latch_x + x + HALF, base + 10.25)
    east = width - 1.0
    start = master_x + min(ports[net][0] for net in ("dp", "dn", "qp", "qn"))
    wires = {"i_p": [(master_x, "qp"), (slave_x, "dp")], "i_n": [(master_x, "qn"), (slave_x, "dn")],
             "q_p": [(slave_x, "qp"), (master_x, "dn")], "q_n": [(slave_x, "qn"), (master_x, "dp")]}
    for net, ends in wires.items():
        y = levels[net]
        for latch_x, port_net in ends:
            port(port_net, latch_x, y)
        bus(y, start, east)
        stack(top, "Metal2", "Metal5", east, y)
        kit.pin(top, "Metal2", net, east - HALF, y - HALF, width, y + HALF)

    # clocks from the west edge, master sampling on ckp and slave on ckn, 1.8 um apart
    west = 1.0
    clocks = {"ckp": [(master_x, "cks"), (slave_x, "ckh")], "ckn": [(master_x, "ckh"), (slave_x, "cks")]}
    far = slave_x + max(ports["cks"][0], ports["ckh"][0])
    for net, ends in clocks.items():
        y = ports[ends[0][1]][1] + (-TRACK if net == "ckp" else TRACK)
        for latch_x, port_net in ends:
            port(port_net, latch_x, y)
        bus(y, west, far)
        stack(top, "Metal3", "Metal5", west, y)
        kit.pin(top, "Metal3", net, 0, y - HALF, west + HALF, y + HALF)

    # reset to the slave's force gate; the master's force gate on vss
    y = ports["force"][1]
    bus(y, west, port("force", slave_x, y))
    stack(top, "Metal2", "Metal5", west, y)
    kit.pin(top, "Metal2", "rst", 0, y - HALF, west + HALF, y + HALF)
    x, low, _ = ports["force"]
    kit.rect(top, "Metal4", master_x + x - HALF, RAIL / 2, master_x + x + HALF, low)
    kit.via(top, "Metal3", "Metal4", master_x + x, RAIL / 2)

    # bias to both tails
    y = ports["bias"][1]
    x, low, high = bias
    drop(x, low, y)
    bus(y, port("bias", master_x, y), port("bias", slave_x, y))

    kit.rect(top, "prBoundary", 0, 0, width, height)
    library = gdstk.Library()
    library.add(top, *top.dependencies(True))
    library.write_gds(path)
    print(f"cml_div2: {width:.2f} um by {height:.2f} um, written to {path}")


if __name__ == "__main__":
    build(sys.argv[1])
