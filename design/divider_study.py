"""Divider frequency against supply current, CML and static CMOS"""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.spice import all_cells_netlist, corner_header, spice_init, run  # noqa: E402

CELLS = ROOT / "cells"
BUILD = ROOT / "build" / "divider_study"
PLOT = ROOT / "doc" / "img" / "divider_study.png"
FREQUENCIES_GHZ = (0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0, 2.5, 3.0, 3.5, 4.0, 5.0, 6.0, 8.0, 10.0)
CML_SCALES = (0.25, 0.4, 0.6, 1.0, 1.5, 2.5, 4.0)
CMOS_SCALES = (1.0, 2.0)
SETTLE_PERIODS = 6
COUNT_PERIODS = 15
CML_THRESHOLD = 0.2
Z1, Z2, WMIN = 0.34, 0.38, 0.15
RPPD_SHEET = 260.0
RPPD_CONTACT = 57.0


def junctions(width, fingers):
    """Source and drain geometry by the kit's own formulas for sg13_lv devices."""
    finger = max(width / fingers, WMIN)
    if fingers == 1:
        area, perimeter = width * Z1, 2 * (width + Z1)
        return area, area, perimeter, perimeter
    if fingers % 2:
        area = finger * (Z1 + (fingers - 1) / 2 * Z2)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + Z1 + (fingers - 1) / 2 * Z2)
        return area, area, perimeter, perimeter
    source = finger * (2 * Z1 + max(0, (fingers - 2) / 2) * Z2)
    drain = finger * Z2 / 2 * fingers
    source_perimeter = 2 * (finger * (2 + max(fingers - 2, 0) / 2) + 2 * Z1 + max(fingers - 2, 0) / 2 * Z2)
    drain_perimeter = (finger + Z2) * fingers
    return source, drain, source_perimeter, drain_perimeter


def scale_line(line, factor):
    """Scale one netlist line's device widths, keeping lengths, wires and loads."""
    words = line.split()
    if not words or not words[0].lower().startswith("x"):
        return line
    if "sg13_lv_nmos" in words or "sg13_lv_pmos" in words:
        width = re.search(r"\bw=([\d.]+)u", line)
        if not width:
            return line
        fingers = int((re.search(r"\bng=(\d+)", line) or [None, 1])[1])
        new_width = float(width.group(1)) * factor
        area_s, area_d, perim_s, perim_d = junctions(new_width, fingers)
        line = re.sub(r"\bw=[\d.]+u", f"w={new_width:.4g}u", line)
        line = re.sub(r"\bas=[\d.]+p", f"as={area_s:.4g}p", line)
        line = re.sub(r"\bad=[\d.]+p", f"ad={area_d:.4g}p", line)
        line = re.sub(r"\bps=[\d.]+u", f"ps={perim_s:.4g}u", line)
        return re.sub(r"\bpd=[\d.]+u", f"pd={perim_d:.4g}u", line)
    if "rppd" in words:
        width = float(re.search(r"\bw=([\d.]+)u", line).group(1))
        length = float(re.search(r"\bl=([\d.]+)u", line).group(1))
        ohms = (RPPD_SHEET * length + RPPD_CONTACT) / width / factor
        new_length = (ohms * width - RPPD_CONTACT) / RPPD_SHEET
        if new_length < width:
            width = width * 2
            new_length = (ohms * width - RPPD_CONTACT) / RPPD_SHEET
        line = re.sub(r"\bw=[\d.]+u", f"w={width:.4g}u", line)
        return re.sub(r"\bl=[\d.]+u", f"l={new_length:.4g}u", line)
    return re.sub(r"\b(wn|wp)=([\d.]+)u", lambda m: f"{m.group(1)}={float(m.group(2)) * factor:.4g}u", line)


def scaled_cell(cell, factor, tag):
    """Copy of a cell with every width times factor, renamed so that it sits beside the original."""
    text = (CELLS / f"{cell}.spice").read_text()
    text = re.sub(rf"\b{cell}(\w*)", rf"{tag}\1", text)
    return "\n".join(scale_line(line, factor) for line in text.splitlines()) + "\n"


def frequency_loop(output_p, output_n, threshold_high, threshold_low, supply):
    """Control block that runs one transient per frequency and counts output edges."""
    lines = [".control", "foreach f " + " ".join(f"{f:g}e9" for f in FREQUENCIES_GHZ),
             "alterparam freq=$f", "reset",
             "let per = 1/$f",
             f"let start = 2n + {SETTLE_PERIODS}*per",
             f"let stop = start + {COUNT_PERIODS}*per",
             "let step = per/50",
             "tran $&step $&stop 0 $&step",
             f"let out = {output_p}" + (f" - {output_n}" if output_n else ""),
             f"let high = out gt {threshold_high}",
             f"let low = out lt {threshold_low}",
             "let last = length(out) - 1",
             "let before = length(out) - 2",
             "let window = time[1,$&last] gt start",
             "let ups = mean((high[1,$&last] gt high[0,$&before]) * window) * last",
             "let downs = mean((low[1,$&last] gt low[0,$&before]) * window) * last",
             f"meas tran supply avg i({supply}) from=$&start to=$&stop",
             'echo "point $f $&ups $&downs $&supply"',
             "destroy all", "end", ".endc", ".end"]
    return lines


def cml_deck(tag):
    lines = [f"{tag} against frequency",
             "vblock vdd_b 0 {vdd}", "vgnd vss 0 0",
             ".param freq=1e9 edge={min(50p, 0.15/freq)}",
             "vckp srcp 0 pulse({vdd-0.55} {vdd} 0.5n {edge} {edge} {0.5/freq-edge} {1/freq})",
             "vckn srcn 0 pulse({vdd} {vdd-0.55} 0.5n {edge} {edge} {0.5/freq-edge} {1/freq})",
             "rckp srcp ckp 50", "rckn srcn ckn 50",
             "vrst rsrc 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0)", "rrst rsrc rst 100",
             f"xdut ckp ckn rst ip in qp qn vdd_b vss {tag}"]
    lines += ["vload vdd 0 {vdd}",
              "xc2ci ip in ck500i ck500ib vdd vss cml2cmos",
              "xc2cq qp qn ck500q ck500qb vdd vss cml2cmos"]
    return lines + frequency_loop("v(ip)", "v(in)", CML_THRESHOLD, -CML_THRESHOLD, "vblock")


def cmos_deck(tag):
    lines = [f"{tag} against frequency",
             "vblock vdd_b 0 {vdd}", "vload vdd 0 {vdd}", "vgnd vss 0 0",
             ".param freq=1e9 edge={min(50p, 0.15/freq)}",
             "vck src 0 pulse(0 {vdd} 0.5n {edge} {edge} {0.5/freq-edge} {1/freq})",
             "rck src ck 100",
             "vrst rsrc 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0)", "rrst rsrc rst 100",
             f"xdut ck rst q qb vdd_b vss {tag}",
             "xnext q rst q2 q2b vdd vss cmos_div2",
             "xser vss vss vss vss vss vss vss vss q vss vss rst sq0 sq1 vdd vss ser_cmos8to2",
             "cw_q q vss 20f",
             "vhalf half 0 {vdd}"]
    lines = lines + frequency_loop("v(q)", "", "0.7*v(half)", "0.3*v(half)", "vblock")
    return lines


def parse_points(log):
    points = []
    for line in log.splitlines():
        words = line.split()
        if len(words) == 5 and words[0] == "point":
            frequency, ups, downs, supply = (float(word) for word in words[1:])
            expected = COUNT_PERIODS / 2
            good = abs(ups - expected) <= 0.5 and abs(downs - expected) <= 0.5
            points.append((frequency / 1e9, good, abs(supply) * 1e3))
    if len(points) != len(FREQUENCIES_GHZ):
        raise RuntimeError(f"expected {len(FREQUENCIES_GHZ)} points, found {len(points)}")
    return points


def highest_passing(points):
    """Highest listed frequency below which every listed frequency divides."""
    best = 0.0
    for frequency, good, _ in points:
        if not good:
            break
        best = frequency
    return best


def study(job):
    style, scale, corner = job
    tag = f"study_{style}_{int(round(scale * 100)):03d}"
    workdir = BUILD / corner
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    if not header.exists():
        header.write_text(corner_header(corner))
    netlist = workdir / f"{tag}.spice"
    cell = "cml_div2" if style == "cml" else "cmos_div2"
    all_cells_netlist(netlist)
    netlist.write_text(netlist.read_text() + scaled_cell(cell, scale, tag))
    deck = "\n".join(cml_deck(tag) if style == "cml" else cmos_deck(tag)) + "\n"
    print(f"{corner}: {style} divider at scale {scale}", flush=True)
    run(deck, workdir, tag, header, netlist)
    log = (workdir / f"{tag}.log").read_text()
    points = parse_points(log)
    return {"style": style, "scale": scale, "corner": corner, "points": points,
            "fmax_ghz": highest_passing(points)}


def current_at(result, frequency):
    for point_frequency, _, supply in result["points"]:
        if abs(point_frequency - frequency) < 1e-9:
            return supply
    raise KeyError(frequency)


def plot(results, corners):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=90)
    colours = {"typical": "tab:blue", "slow": "tab:red", "slow_cold": "tab:purple"}
    for corner in corners:
        cml = sorted((r for r in results if r["style"] == "cml" and r["corner"] == corner),
                     key=lambda r: r["scale"])
        axes.plot([current_at(r, 1.0) for r in cml], [r["fmax_ghz"] for r in cml], "o-",
                  color=colours.get(corner, "k"), label=f"CML, {corner}")
        for r in results:
            if r["style"] == "cmos" and r["corner"] == corner and r["scale"] == 1.0:
                working = [(supply, frequency) for frequency, good, supply in r["points"]
                           if good and frequency <= r["fmax_ghz"]]
                axes.plot([w[0] for w in working], [w[1] for w in working], "s--",
                          color=colours.get(corner, "k"), label=f"static CMOS, {corner}")
    axes.axhline(1.5, color="grey", linewidth=0.8)
    axes.set_xscale("log")
    axes.set_xlabel("supply current (mA)")
    axes.set_ylabel("input frequency divided (GHz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT)
    print(f"wrote {PLOT.relative_to(ROOT)}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=["typical", "slow"])
    parser.add_argument("--check-corner", default="slow_cold",
                        help="corner that repeats the CML sweep without entering the plot")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args()
    spice_init(BUILD)
    os.environ["SPICE_USERINIT_DIR"] = str(BUILD)
    corners = list(args.corners) + ([args.check_corner] if args.check_corner else [])
    jobs = [("cml", scale, corner) for corner in corners for scale in CML_SCALES]
    jobs += [("cmos", scale, corner) for corner in args.corners for scale in CMOS_SCALES]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(study, jobs))

    print("\nstyle  scale  corner      current_ma_at_1ghz  fmax_ghz")
    for r in results:
        try:
            current = f"{current_at(r, 1.0):.3f}"
        except KeyError:
            current = "-"
        print(f"{r['style']:5}  {r['scale']:5}  {r['corner']:10}  {current:>18}  {r['fmax_ghz']:.2f}")
    print("\nstatic CMOS supply current by frequency (mA), scale 1")
    for r in results:
        if r["style"] == "cmos" and r["scale"] == 1.0:
            row = "  ".join(f"{f:g}:{s:.3f}{'' if good else 'x'}" for f, good, s in r["points"])
            print(f"{r['corner']:10} {row}")
    plot([r for r in results if r["corner"] in args.corners], args.corners)


if __name__ == "__main__":
    main()
