"""Branch currents of the drawn CML core"""

import argparse
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import spice  # noqa: E402

DRAWN = ("cml_clkbuf", "cml_div2", "cml_mux2")
# unit deck of each cell and the window of its steady state (s)
DECKS = {"cml_clkbuf": ("cml_clkbuf.sp", 5e-9, 10e-9),
         "cml_div2": ("cml_div2.sp", 10e-9, 20e-9),
         "cml_mux2": ("cml_mux2.sp", 9e-9, 25e-9)}
PROBED = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd")

# average current limits at 105 C for 11 years (SG13G2 Process Specification, 2.15), mA
# narrowest width, top of the narrow band, limit in the band and mA/um above it
BANDS = {"Metal1": (0.16, 0.36, 0.36, 1.0), "Metal2": (0.20, 0.30, 0.60, 2.0),
         "Metal3": (0.20, 0.30, 0.60, 2.0), "Metal4": (0.20, 0.30, 0.60, 2.0),
         "Metal5": (0.20, 0.30, 0.60, 2.0), "TopMetal1": (1.64, 0.0, 0.0, 15.0), "rppd": (0.5, 0.0, 0.0, 1.2)}
CUTS = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4}

# nominal sheet resistance of each metal (ohm/sq), which sets a rail's share on each of its layers
SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088, "TopMetal1": 0.018}

# Black's law with a current exponent of 2 and 0.9 eV halves each limit from 105 C to 125 C
HOT = 0.5

# branches, as regular expressions on "model first second third", the largest average taken
TAIL = r"nmos \S*tail bias vss"
CLOCK = r"nmos \S*_(sense|hold|sela|selb) ck[pn] \S*tail"
SIDE = r"nmos (l[01][pn]|out[pn]) \S+ \S*_(sense|hold|sela|selb)"
LOAD = r"rppd vdd (l[01][pn]|out[pn]|i_[pn]|q_[pn]|x\w+_q[pn]) vss"
REPLICA = r"rppd vdd xbias_rep vss"
DIV_CLOCK = r"nmos x\w+_(sense|hold) \S+ x\w+_tail"

# each wire or cut: cell, wire or cut, drawing, branch, share of the branch, layer, width (um) or cuts
# A share follows from the drawing: fingers share a device's current evenly, and a stripe fed by cuts
# all along carries on Metal1 only the contacts beyond its last cut.
JOINTS = [
    ("cml_clkbuf", "input pair drain stripe, Metal1 below its lowest cut", "0.26 um, 3.75 um finger",
     r"nmos out[pn] in[pn] tail", 0.0209, "Metal1", 0.26),
    ("cml_clkbuf", "input pair drain Via1, lowest of 5 a stripe", "5 cuts",
     r"nmos out[pn] in[pn] tail", 0.0241, "Via1", 1),
    ("cml_clkbuf", "input pair source stripe, Metal1 above its top cut", "0.26 um",
     r"nmos out[pn] in[pn] tail", 0.0255, "Metal1", 0.26),
    ("cml_clkbuf", "input pair source Via1, top of 4 a stripe", "4 cuts",
     r"nmos out[pn] in[pn] tail", 0.0288, "Via1", 1),
    ("cml_clkbuf", "input pair unit drain riser, Via2 and Via3", "3 x 3 cuts",
     r"nmos out[pn] in[pn] tail", 1 / 6, "Via2", 9),
    ("cml_clkbuf", "input pair source band, Metal2, beside the tail plate", "2.42 um",
     r"nmos out[pn] in[pn] tail", 0.25, "Metal2", 2.42),
    ("cml_clkbuf", "drain bus, Metal4, worst half", "3.4 um", r"nmos out[pn] in[pn] tail", 0.5, "Metal4", 3.4),
    ("cml_clkbuf", "bus to strip, Via4", "11 x 4 cuts", r"nmos out[pn] in[pn] tail", 1.0, "Via4", 44),
    ("cml_clkbuf", "bus to strip, TopVia1", "5 x 2 cuts", r"nmos out[pn] in[pn] tail", 1.0, "TopVia1", 10),
    ("cml_clkbuf", "output strip, TopMetal1", "5 um", LOAD, 1.0, "TopMetal1", 5.0),
    ("cml_clkbuf", "load head to strip, Via1 to Via4", "22 x 2 cuts each", LOAD, 1.0, "Via1", 44),
    ("cml_clkbuf", "load head to strip, TopVia1", "5 x 2 cuts", LOAD, 1.0, "TopVia1", 10),
    ("cml_clkbuf", "load head contact bar", "11.86 um, 74 cuts' width", LOAD, 1.0, "Cont", 74),
    ("cml_clkbuf", "load, rppd", "12 um", LOAD, 1.0, "rppd", 12.0),
    ("cml_clkbuf", "tail drain and source strips, Metal2", "0.6 um", TAIL, 2 / 48, "Metal2", 0.6),
    ("cml_clkbuf", "tail stripe, Metal1 beyond the last cut", "0.26 um, 10 um finger", TAIL, 0.006, "Metal1", 0.26),
    ("cml_clkbuf", "tail Via1, lowest of 22 a stripe", "22 cuts", TAIL, 0.006, "Via1", 1),
    ("cml_clkbuf", "replica rtail line, Metal3", "1.2 um", REPLICA, 1.0, "Metal3", 1.2),
    ("cml_clkbuf", "replica rtail, Via2", "6 x 2 and 8 x 2 cuts", REPLICA, 1.0, "Via2", 12),
    ("cml_clkbuf", "xmrs stripe, Metal1 beyond its cuts", "0.26 um, 1.875 um finger", REPLICA, 0.1627, "Metal1", 0.26),
    ("cml_clkbuf", "xmrs Via1, top source cut", "2 cuts a stripe", REPLICA, 0.202, "Via1", 1),
    ("cml_clkbuf", "rep link, Metal2", "1.4 um", REPLICA, 1.0, "Metal2", 1.4),
    ("cml_clkbuf", "rep head, Via1", "4 x 2 cuts", REPLICA, 1.0, "Via1", 8),
    ("cml_clkbuf", "replica load, rppd", "2 um", REPLICA, 1.0, "rppd", 2.0),
    ("cml_clkbuf", "vss and vdd rails, Metal1 to Metal5, from one end", "5 um each", "+" + TAIL, 1.0,
     "Metal1+Metal2+Metal3+Metal4+Metal5", 5.0),

    ("cml_mux2", "tail and replica stripe, Metal1 beyond its last cut", "0.26 um, 4 um finger",
     TAIL, 0.5 * 0.985 / 4, "Metal1", 0.26),
    ("cml_mux2", "tail and replica Via1, end cut of 8 a stripe", "8 cuts", TAIL, 0.5 * 1.19 / 4, "Via1", 1),
    ("cml_mux2", "tail strips, Metal2", "0.6 um", TAIL, 0.5, "Metal2", 0.6),
    ("cml_mux2", "tail sources to the vss bus, Via1 and Via2", "at least 24 cuts each", TAIL, 1.0, "Via1", 24),
    ("cml_mux2", "tail to the clock pair, Via2 along the drain strap", "9 cuts", TAIL, 1.0, "Via2", 9),
    ("cml_mux2", "tail to the clock pair, Metal3 plate", "3.78 um", TAIL, 1.0, "Metal3", 3.78),
    ("cml_mux2", "clock pair unit, drain stripe", "0.26 um, 1 cut", CLOCK, 0.5, "Metal1", 0.26),
    ("cml_mux2", "clock pair unit, drain Via1", "1 cut", CLOCK, 0.5, "Via1", 1),
    ("cml_mux2", "clock pair's drains and a pair's sources, Via2 and Via3 at each change", "2 cuts",
     CLOCK, 1.0, "Via2", 2),
    ("cml_mux2", "the same, Metal3 line and Metal4 track", "0.29 um", CLOCK, 1.0, "Metal3", 0.29),
    ("cml_mux2", "input or hold device, B drains' Via2 and each Via3 to op or on", "2 cuts", SIDE, 1.0, "Via2", 2),
    ("cml_mux2", "load head to its band, Via1 to Via3", "2 x 2 cuts", LOAD, 1.0, "Via1", 4),
    ("cml_mux2", "band to the op or on track, Via2 and Via3", "3 cuts", LOAD, 1.0, "Via3", 3),
    ("cml_mux2", "band, Metal2 or Metal3", "1.11 um", LOAD, 1.0, "Metal2", 1.11),
    ("cml_mux2", "op and on tracks, Metal4", "0.5 um", LOAD, 1.0, "Metal4", 0.5),
    ("cml_mux2", "load, rppd", "1 um", LOAD, 1.0, "rppd", 1.0),
    ("cml_mux2", "replica switch and sense device, drain stripe, Metal1 beyond its last cut", "0.26 um, 4 um finger",
     REPLICA, 0.985 / 4, "Metal1", 0.26),
    ("cml_mux2", "replica switch and sense device, source strip, Metal2", "0.29 um", REPLICA, 0.5, "Metal2", 0.29),
    ("cml_mux2", "replica switch and sense device, Via2 on the source strap", "3 cuts", REPLICA, 1.0, "Via2", 3),
    ("cml_mux2", "replica drain strips, Via1 and Via2, end cut of 8", "8 cuts", REPLICA, 1.19 / 4, "Via1", 1),
    ("cml_mux2", "replica head, Via1 to Via2", "2 x 2 cuts", REPLICA, 1.0, "Via1", 4),
    ("cml_mux2", "replica joints, Metal3 plates", "1.28 um", REPLICA, 1.0, "Metal3", 1.28),
    ("cml_mux2", "replica load, rppd", "1 um", REPLICA, 1.0, "rppd", 1.0),
    ("cml_mux2", "vss and vdd rails, Metal1 and Metal3, from one end", "2 um each", "+" + TAIL, 1.0,
     "Metal1+Metal3", 2.0),

    ("cml_div2", "tail unit, drain stripe", "0.26 um, 1 cut", TAIL, 0.25, "Metal1", 0.26),
    ("cml_div2", "tail unit, drain Via1 and riser Via2", "1 cut", TAIL, 0.25, "Via1", 1),
    ("cml_div2", "tail tracks, Metal3", "0.6 um", TAIL, 1.0, "Metal3", 0.6),
    ("cml_div2", "tail trunk, Metal4", "0.7 um", TAIL, 1.0, "Metal4", 0.7),
    ("cml_div2", "tail trunk, Via3 at each track", "3 cuts", TAIL, 1.0, "Via3", 3),
    ("cml_div2", "clock pair unit, drain stripe", "0.26 um, 1 cut", DIV_CLOCK, 0.5, "Metal1", 0.26),
    ("cml_div2", "clock pair unit, drain Via1 and riser Via2", "1 cut", DIV_CLOCK, 0.5, "Via1", 1),
    ("cml_div2", "sense and hold trunks, Via3 at each track", "2 cuts", DIV_CLOCK, 1.0, "Via3", 2),
    ("cml_div2", "sense and hold tracks and trunks", "0.3 um", DIV_CLOCK, 1.0, "Metal3", 0.3),
    ("cml_div2", "load head to Metal3, a level, and the output trunk's Via3", "2 cuts", LOAD, 1.0, "Via1", 2),
    ("cml_div2", "output trunks, Metal4", "0.3 um", LOAD, 1.0, "Metal4", 0.3),
    ("cml_div2", "load, rppd", "1 um", LOAD, 1.0, "rppd", 1.0),
    ("cml_div2", "vss and vdd rails, Metal1 and Metal3, from one end", "2 um each", "+" + TAIL, 1.0,
     "Metal1+Metal3", 2.0),
]
SUBCKT = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n?", re.IGNORECASE | re.MULTILINE | re.DOTALL)


def probed(extracted_text):
    """An extracted cell with a 0 V source at the first terminal of every MOS finger and rppd bar.

    Dummies, with every terminal on one net, get none. Returns the text and each source's device nets.
    """
    lines, probes = [], {}
    for line in extracted_text.splitlines():
        fields = line.split()
        words = [field for field in fields[1:] if "=" not in field]
        if fields and fields[0][0] in "xX" and words and words[-1] in PROBED and len(set(words[:-1])) > 1:
            name = fields[0].lower()
            nodes = words[:-1]
            inner = f"{nodes[0]}__{name}"
            lines.append(" ".join([fields[0], inner] + fields[2:]))
            lines.append(f"vp_{name} {nodes[0]} {inner} 0")
            probes[f"vp_{name}"] = (words[-1], *nodes[:3])
            continue
        lines.append(line)
    return "\n".join(lines) + "\n", probes


def netlist(folder, dut):
    """The project's schematics with the drawn cells' extracted netlists in their place, DUT probed."""
    text = spice.all_cells_netlist(folder / "schematics.spice").read_text()
    text = SUBCKT.sub(lambda match: "" if match.group(1).lower() in DRAWN else match.group(0), text)
    probes = {}
    for cell in DRAWN:
        path = ROOT / "build" / "extracted" / f"{cell}.spice"
        if not path.exists():
            raise SystemExit(f"no {path}: run signoff extract signoff/cml_core.toml first")
        body = path.read_text()
        if cell == dut:
            body, probes = probed(body)
        text += "\n" + body
    path = folder / "cells.spice"
    path.write_text(text)
    return path, probes


def measured(deck_text, probes, start, stop):
    """The deck with the average, largest and least current of every probe after its first transient."""
    measures = []
    for name in probes:
        for kind in ("avg", "max", "min"):
            measures.append(f"meas tran {kind}_{name} {kind} i(v.xdut.{name}) from={start} to={stop}")
            measures.append(f'echo "{kind}_{name} = $&{kind}_{name}"')
    lines = deck_text.splitlines()
    first = next(index for index, line in enumerate(lines) if line.strip().lower().startswith("tran "))
    return "\n".join(lines[:first + 1] + measures + lines[first + 1:]) + "\n"


def branches(probes, figures):
    """Average, peak and least current of each branch (model and nets), its fingers added up."""
    found = defaultdict(lambda: [0.0, 0.0, 0.0, 0])
    for name, (model, *nets) in probes.items():
        try:
            average, peak, least = (float(figures[f"{kind}_{name}"]) for kind in ("avg", "max", "min"))
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"no average, peak and least current measured for {name}") from None

        # turn a MOS listed source first round, so that its current is positive
        if model != "rppd" and average < 0:
            nets = nets[::-1]
            average, peak, least = -average, -least, -peak
        branch = found[(model, *nets)]
        branch[0] += average
        branch[1] += peak
        branch[2] += least
        branch[3] += 1
    return found


def shares(layers, size):
    """Share of a current on each of parallel wires SIZE um wide, by their sheet conductance."""
    unknown = [layer for layer in layers if layer not in SHEET]
    if unknown:
        raise ValueError(f"no sheet resistance for {', '.join(unknown)}")
    conductance = {layer: size / SHEET[layer] for layer in layers}
    total = sum(conductance.values())
    return {layer: value / total for layer, value in conductance.items()}


def limit(layer, size):
    """Average current limit at 105 C in mA: SIZE is a wire's width in um, or a number of cuts.

    Layers joined by "+" are parallel wires of the same width, such as a rail on Metal1 under Metal3.
    The current divides by sheet conductance, so the stack reaches its limit when its first layer does.
    """
    if "+" in layer:
        parts = layer.split("+")
        return min(limit(part, size) / share for part, share in shares(parts, size).items())
    if layer in CUTS:
        if size < 1 or size != int(size):
            raise ValueError(f"{layer}: {size} is no number of cuts")
        return CUTS[layer] * size
    if layer not in BANDS:
        raise ValueError(f"no current limit for {layer}")
    narrowest, band, flat, per_um = BANDS[layer]
    if size < narrowest - 1e-9:
        raise ValueError(f"{layer} {size} um is under its minimum width {narrowest} um")
    return flat if size <= band + 1e-9 else per_um * size


def hot(limit_105):
    """The limit at 125 C."""
    return HOT * limit_105


def worst(found, pattern):
    """Average and peak in mA of the branch that matches PATTERN with the largest average, or with a
    leading "+" the sum of all that match."""
    matches = [(1e3 * values[0], 1e3 * values[1]) for key, values in found.items()
               if re.search(pattern.lstrip("+"), " ".join(key))]
    if not matches:
        raise ValueError(f"no branch matches {pattern}")
    if pattern.startswith("+"):
        return tuple(sum(match[index] for match in matches) for index in (0, 1))
    return max(matches)


def joints(cell, found):
    """Rows of the current-density table of CELL: wire, drawing, average and peak, limits and margin."""
    rows = []
    for name, wire, drawn, pattern, share, layer, size in JOINTS:
        if name != cell:
            continue

        # give a joint of several cuts per cut
        cuts = size if layer in CUTS else 1
        average, peak = (share * value / cuts for value in worst(found, pattern))
        cold = limit(layer, size) / cuts
        rows.append((wire, drawn, average, peak, cold, hot(cold), hot(cold) / average))
    return rows


def main():
    parser = argparse.ArgumentParser(description="branch currents of the drawn CML core, on its extracted netlists")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--cell", choices=DRAWN, action="append")
    parser.add_argument("--out", default=str(ROOT / "build" / "dev" / "em"))
    arguments = parser.parse_args()
    values = spice.corner_values(arguments.corner)
    init = spice.spice_init(Path(arguments.out) / "spiceinit")
    os.environ.setdefault("SPICE_USERINIT_DIR", str(init))

    for cell in arguments.cell or DRAWN:
        # run the unit deck with every finger probed
        folder = Path(arguments.out) / arguments.corner / cell
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(spice.corner_header(arguments.corner))
        cells, probes = netlist(folder, cell)
        deck, start, stop = DECKS[cell]
        text = measured((ROOT / "benches" / deck).read_text(), probes, start, stop)
        figures = spice.run_started(text, folder, cell, header, cells)
        for key, value in figures.items():
            if not key.startswith(("avg_vp_", "max_vp_", "min_vp_")):
                print(f"{key} = {value:.6g}", flush=True)

        # print the branches, largest first
        print(f"{cell} at {arguments.corner} ({values['vdd']:g} V, {values['temp']:g} C), extracted, mA "
              f"from {start * 1e9:g} to {stop * 1e9:g} ns:")
        print(f"{'model':14} {'first':>16} {'second':>16} {'third':>16} {'count':>5} {'average':>8} "
              f"{'peak':>8} {'least':>8}")
        found = branches(probes, figures)
        for key, (average, peak, least, count) in sorted(found.items(), key=lambda item: -abs(item[1][0])):
            print(f"{key[0]:14} {key[1]:>16} {key[2]:>16} {key[3]:>16} {count:5d} {1e3 * average:8.3f} "
                  f"{1e3 * peak:8.3f} {1e3 * least:8.3f}", flush=True)

        # hold each wire and cut against its limits
        print(f"{cell}: wire or cut | drawn | average / peak, mA | limit at 105 C, mA | limit at 125 C, mA | "
              "margin at 125 C")
        for wire, drawn, average, peak, cold, warm, margin in joints(cell, found):
            print(f"| {cell} | {wire} | {drawn} | {average:.3f} / {peak:.3f} | {cold:.2f} | "
                  f"{warm:.2f} | {margin:.2f} |", flush=True)


if __name__ == "__main__":
    main()
