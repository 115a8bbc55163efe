#!/usr/bin/env python3
"""Impedance calibration bench"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from benches import calibrate
from measure import edges, spice, trip, waves, zcal

LOGIC = ROOT / "build" / "logic" / "train"
PERIOD = 8e-9
COMMON_MODES = (0.19, 0.21)
# input steps about the comparator's trip point, large first, each sign in turn
STEPS = (-10e-3, 10e-3, -10e-3, 5e-3, -5e-3, 2e-3, -2e-3, 1e-3, -1e-3, 0.5e-3, -0.5e-3, 0.25e-3, -0.25e-3,
         0.1e-3, -0.1e-3)
LEAD = 1
# clocked check of the cell: swept index held two clocks each, pull-up at codes 0 and 126, both swaps
CHECKS = (0, 64, 42, 106)
# sweep blocks of 64 codes: leg, leg1, leg0, swap
SEGMENTS = (("pu", 0, 0, 0), ("pu", 0, 0, 1), ("pd", 0, 1, 0), ("pd", 0, 1, 1), ("t", 1, 0, 0), ("t", 1, 0, 1))
PROBES = ("v(xzcal.lim)", "v(xzcal.limb)", "v(rext)")


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def segment_expression(column):
    """B-source level that follows one column of SEGMENTS over the swept index."""
    terms = " + ".join(f"(abs(floor((v(index) + 0.25) / 64) - {number}) < 0.5 ? 1 : 0)"
                       for number, segment in enumerate(SEGMENTS) if segment[column])
    return f"{{vdd}} * ({terms})" if terms else "0"


def bit_expression(bit):
    """B-source level of one 7-bit code bit, the swept index's Gray code in the upper six bits."""
    def plain(position):
        return f"(floor((v(index) + 0.25) / {2 ** position}) - 2 * floor((v(index) + 0.25) / {2 ** (position + 1)}))"

    low = plain(bit - 1)
    if bit == 6:
        return f"{{vdd}} * {low}"
    high = plain(bit)
    return f"{{vdd}} * ({low} + {high} - 2 * {low} * {high})"


def check_points():
    """PWL of the swept index for the clocked check, each point held for two clocks."""
    points = []
    for number, index in enumerate(CHECKS):
        start = 2 * PERIOD * number
        points += [f"{start + 0.1e-9:.4e} {index}", f"{start + 2 * PERIOD:.4e} {index}"]
    return "0 0 " + " ".join(points)


def clocked_check(path, vdd, blocks):
    """Decisions of the cell's own clocked comparator against the table at the check points."""
    data = waves.read(path)
    time = data["time"]
    rises = edges.crossings(time, data["v(ck)"], vdd / 2, "rise")
    if rises.size < 2 * len(CHECKS):
        raise ValueError(f"{path}: {rises.size} clock edges, {2 * len(CHECKS)} needed")
    wrong = 0
    for number, index in enumerate(CHECKS):
        decided = int(np.interp(rises[2 * number + 1] + 0.75 * PERIOD, time, data["v(cmp)"]) > vdd / 2)
        leg, _, _, swap = SEGMENTS[index // 64]
        code = (index % 64) ^ ((index % 64) >> 1)
        wrong += decided != blocks[(leg, swap)][code]
    return wrong


def sweep_deck():
    """DC sweep of every leg and swap state over the 6-bit codes, taken in Gray-code order."""
    lines = ["zcal replica sweep",
             "",
             "* supplies",
             "vvdd vdd 0 {vdd}",
             "vvddq vddq 0 {vddq}",
             "",
             "* swept index, six blocks of 64 codes, then the clocked check's four points",
             f"vindex index 0 dc 0 pwl({check_points()})",
             "",
             "* code bits, leg select and swap through 1k, as the logic's flops drive them",
             "* Gray order moves one bit a point, so each operating point starts close to the last.",
             "vbit0 bits0 0 0",
             "rbit0 bits0 b0 1k"]
    for bit in range(1, 7):
        lines.append(f"bbit{bit} bits{bit} 0 v = {bit_expression(bit)}")
        lines.append(f"rbit{bit} bits{bit} b{bit} 1k")
    for name, column in (("leg1", 1), ("leg0", 2), ("swap", 3)):
        lines.append(f"b{name} {name}s 0 v = {segment_expression(column)}")
        lines.append(f"r{name} {name}s {name} 1k")
    lines += ["",
              "* 125 MHz clock through 100 ohm, low in the sweep, so the limiter's output is the decision there",
              f"vck cks 0 dc 0 pulse(0 {{vdd}} {PERIOD / 2:.4e} 100p 100p {PERIOD / 2 - 100e-12:.4e} {PERIOD:.4e})",
              "rck cks ck 100",
              "",
              "* off-die resistor",
              "rbench rext 0 {50*(1+rext_pct/100)}",
              "",
              "* device under test and the logic's flop input",
              "xzcal b0 b1 b2 b3 b4 b5 b6 b0 b1 b2 b3 b4 b5 b6 b0 b1 b2 b3 b4 b5 b6 leg0 leg1 swap ck rext cmp "
              "vddq vdd 0 zcal",
              "xflopp flop cmp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
              "xflopn flop cmp 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u",
              "",
              "* Tie every node to ground through 1 Tohm, because a disabled replica leaves nodes that only",
              "* leakage holds and the sweep then falls back to gmin stepping. The error is under a picoamp.",
              ".option rshunt=1e12",
              "",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"dc vindex 0 {64 * len(SEGMENTS) - 1} 1",
              "wrdata sweep.txt " + " ".join(PROBES),
              f"tran 0.5n {2 * PERIOD * len(CHECKS):.4e}",
              "wrdata clocked.txt v(ck) v(cmp)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def comparator_deck():
    """The comparator's own cells: DC trip point at each common mode, then clocked decisions about it."""
    count = LEAD + len(STEPS)
    levels = [STEPS[0]] * LEAD + list(STEPS)
    points = []
    for k, level in enumerate(levels):
        points += [(k * PERIOD + 0.1e-9, level), ((k + 1) * PERIOD, level)]
    pwl = " ".join(f"{time:.4e} {{trip+{level:.6f}}}" for time, level in points)
    lines = ["zcal comparator trip and resolution",
             ".param cm=0.19 trip=0",
             "",
             "* supplies",
             "vvdd vdd 0 {vdd}",
             "",
             "* 125 MHz clock through 100 ohm and the cell's two-inverter buffer",
             f"vck cks 0 pulse(0 {{vdd}} {PERIOD / 2:.4e} 100p 100p {PERIOD / 2 - 100e-12:.4e} {PERIOD:.4e})",
             "rck cks ck 100",
             "xck1p ckb ck vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u",
             "xck1n ckb ck 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
             "xck2p cki ckb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u",
             "xck2n cki ckb 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u",
             "",
             "* inputs through 1k, about the cell's input switches, the steps held for one clock each",
             "vcm cmn 0 {cm}",
             f"vdiff ins cmn dc 0 pwl({pwl})",
             "rin ins cin 1k",
             "vref refs 0 {cm}",
             "rref refs cref 1k",
             "",
             "* comparator as in the cell, with its output loads",
             "xpreamp cin cref prep pren vdd 0 rx_preamp",
             "xlimit prep pren lim limb vdd 0 rx_limit",
             "xslicer lim limb cki q qb vdd 0 rx_slicer",
             "xqnp qn q vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
             "xqnn qn q 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u",
             "xqbnp qbn qb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
             "xqbnn qbn qb 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u",
             "",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames"]
    for mode in COMMON_MODES:
        name = f"cm{round(mode * 1000)}"
        lines += [f"* trip at {mode} V, coarse then fine, then the clocked steps about it",
                  f"alterparam cm={mode}",
                  "alterparam trip=0",
                  "reset",
                  "dc vdiff -0.04 0.04 0.002",
                  f"meas dc coarse_{name} when v(lim)=v(limb)",
                  f"let low = coarse_{name} - 0.0025",
                  f"let high = coarse_{name} + 0.0025",
                  "dc vdiff $&low $&high 0.0001",
                  f"meas dc trip_{name} when v(lim)=v(limb)",
                  f"echo \"{name}_trip = $&trip_{name}\"",
                  f"alterparam trip=$&trip_{name}",
                  "reset",
                  f"tran 0.5n {count * PERIOD:.4e}",
                  f"wrdata steps_{name}.txt v(ck) v(q) v(cin) v(cref)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def clocked_decisions(path, vdd):
    """The slicer's decision on each step, read after each rising clock edge."""
    data = waves.read(path)
    time = data["time"]
    rises = edges.crossings(time, data["v(ck)"], vdd / 2, "rise")
    if rises.size < LEAD + len(STEPS):
        raise ValueError(f"{path}: {rises.size} clock edges, {LEAD + len(STEPS)} needed")
    instants = rises[LEAD:LEAD + len(STEPS)] + 0.4 * PERIOD
    return np.array([np.interp(instant, time, data["v(q)"]) > vdd / 2 for instant in instants], dtype=int)


def logic_codes(folder):
    """The compiled logic's three codes from the tables."""
    figures = calibrate.train(folder, zcal_only=True, program=LOGIC)
    return {leg: int(figures[f"{leg}_code"]) for leg in zcal.LEGS}


def main():
    header, netlist, name, workdir = spice.environment()
    corner = spice.corner_values(name)
    vdd = float(corner["vdd"])
    print(f"zcal at {name}, seed {os.environ.get('SIGNOFF_SEED', 'none')}", flush=True)
    folder = workdir / "zcal"

    # comparator offset and resolution at both common modes
    figures = spice.run(comparator_deck(), folder / "comparator", "comparator", header, netlist)
    for mode in COMMON_MODES:
        run = f"cm{round(mode * 1000)}"
        if f"{run}_trip" not in figures:
            raise ValueError(f"the comparator deck printed no trip point at {mode} V")
        report(f"cmp_offset_{run}_mv", figures[f"{run}_trip"] * 1e3)
        decided = clocked_decisions(folder / "comparator" / f"steps_{run}.txt", vdd)
        # Report an unmeasured resolution and go on, because the impedance figures do not rest on it
        try:
            report(f"cmp_resolution_{run}_mv", trip.resolution(STEPS, decided) * 1e3)
        except ValueError as error:
            print(f"not measured (cmp_resolution_{run}_mv): {error}", flush=True)

    # sweep every replica against the resistor
    spice.run(sweep_deck(), folder, "sweep", header, netlist)
    sweep = zcal.read_sweep(folder / "sweep.txt", PROBES)
    if sweep["v(rext)"].size != 64 * len(SEGMENTS):
        raise ValueError(f"the sweep holds {sweep['v(rext)'].size} points, not {64 * len(SEGMENTS)}")

    # tabulate the decisions of each leg and swap state in code order
    # Each decision is the sign of the limiter's DC output at that code, because a transient of the
    # whole cell costs minutes. The comparator deck gives how far the clocked trip lies from it.
    blocks, points = {}, {}
    for number, (leg, _, _, swap) in enumerate(SEGMENTS):
        chunk = slice(64 * number, 64 * (number + 1))
        limiter = sweep["v(xzcal.lim)"][chunk] - sweep["v(xzcal.limb)"][chunk]
        blocks[(leg, swap)] = zcal.gray_order(zcal.decisions(limiter, 0.0))
        points[(leg, swap)] = zcal.gray_order(sweep["v(rext)"][chunk])
    report("cmp_clocked_errors", clocked_check(folder / "clocked.txt", vdd, blocks))
    tables = folder / "tables"
    tables.mkdir(exist_ok=True)
    for leg in zcal.LEGS:
        zcal.write_hex(tables / f"zcal_{leg}.hex", zcal.table(blocks[(leg, 0)], blocks[(leg, 1)]))

    # search the codes
    codes = logic_codes(tables)
    for leg in zcal.LEGS:
        _, halves = zcal.search(zcal.read_hex(tables / f"zcal_{leg}.hex"))
        report(f"{leg}_code", codes[leg])
        report(f"{leg}_code_swap0", halves[0])
        report(f"{leg}_code_swap1", halves[1])
        for swap in (0, 1):
            if leg != "pu":
                report(f"{leg}_point_swap{swap}_mv", points[(leg, swap)][min(codes[leg] // 2, 63)] * 1e3)

    # impedance of the real legs at those codes
    params = f".param pu_code={codes['pu']} pd_code={codes['pd']} t_code={codes['t']}\n"
    measured = {}
    for deck in ("tx_driver", "rx_term"):
        text = (ROOT / "benches" / f"{deck}.sp").read_text()
        measured.update(spice.run(text, folder / deck, deck, header, netlist, params))
    for figure in ("driver_pullup_ohm", "driver_pulldown_ohm", "termination_ohm"):
        if figure not in measured:
            raise ValueError(f"the impedance decks printed no {figure}")
        report(figure, measured[figure])


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, FileNotFoundError, KeyError, RuntimeError,
            subprocess.TimeoutExpired) as error:
        sys.exit(f"zcal.py: {error}")
