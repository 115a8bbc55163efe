#!/usr/bin/env python3
"""Receiver input offset bench"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from measure import edges, spice, trip, waves

PERIOD = 1e-9
# reference levels about the middle of the received swing; the clocked ramp runs at the first
LEVELS = (0.07, 0.04, 0.11)
RAMP_SPAN = 30e-3
RAMP_STEPS = 41
LEAD = 2


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def ramp_points():
    """Input offset from the DC trip: up the ramp, then down, one step a clock."""
    levels = [-RAMP_SPAN / 2] * LEAD
    levels += list(np.linspace(-RAMP_SPAN / 2, RAMP_SPAN / 2, RAMP_STEPS))
    levels += [RAMP_SPAN / 2] * LEAD
    levels += list(np.linspace(RAMP_SPAN / 2, -RAMP_SPAN / 2, RAMP_STEPS))
    return levels


def deck():
    """Preamplifier to slicer as in the lane: DC trip at each reference, then a clocked ramp about it."""
    levels = ramp_points()
    pwl = " ".join(f"{k * PERIOD + 20e-12:.4e} {{ref+trip+{level:.6f}}} {(k + 1) * PERIOD:.4e} "
                   f"{{ref+trip+{level:.6f}}}" for k, level in enumerate(levels))
    lines = ["receiver input offset",
             ".param ref=0.07 trip=0",
             "",
             "* supplies",
             "vvdd vdd 0 {vdd}",
             "",
             "* 1 GHz slicer clock through 50 ohm and two inverters, rising mid-way through each step",
             f"vck cks 0 pulse(0 {{vdd}} {PERIOD / 2:.4e} 40p 40p {PERIOD / 2 - 40e-12:.4e} {PERIOD:.4e})",
             "rck cks ck 50",
             "xck1p ckb ck vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u",
             "xck1n ckb ck 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
             "xck2p cki ckb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u",
             "xck2n cki ckb 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u",
             "",
             "* pad through 50 ohm with its 200 fF; reference through the DAC's few kilohms",
             f"vpad pads 0 dc 0 pwl({pwl})",
             "rpad pads pad 50",
             "cpad pad 0 200f",
             "vref refs 0 {ref}",
             "rref refs refn 4k",
             "cref refn 0 1p",
             "",
             "* receive path",
             "xpreamp pad refn outp outn vdd 0 rx_preamp",
             "xlimit outp outn lim limb vdd 0 rx_limit",
             "xdbuf lim limb dout doutb vdd 0 rx_dbuf",
             "xslicer dout doutb cki q qb vdd 0 rx_slicer",
             "xqnp qn q vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u",
             "xqnn qn q 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u",
             "xqbnp qbn qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u",
             "xqbnn qbn qb 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u",
             "",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames"]
    for level in LEVELS:
        name = f"ref{round(level * 1000)}"
        lines += [f"* DC trip at {level} V, coarse then fine",
                  f"alterparam ref={level}",
                  "alterparam trip=0",
                  "reset",
                  f"dc vpad {level - 0.04:.4f} {level + 0.04:.4f} 0.002",
                  f"meas dc coarse_{name} when v(dout)=v(doutb)",
                  f"let low = coarse_{name} - 0.0025",
                  f"let high = coarse_{name} + 0.0025",
                  "dc vpad $&low $&high 0.0001",
                  f"meas dc level_{name} when v(dout)=v(doutb)",
                  f"let dc_{name} = level_{name} - {level}",
                  f"echo \"{name}_dc_trip = $&dc_{name}\""]
        if level == LEVELS[0]:
            lines += ["* clocked ramp about the DC trip",
                      f"alterparam trip=$&dc_{name}",
                      "reset",
                      f"tran 0.25n {len(levels) * PERIOD:.4e}",
                      f"wrdata ramp_{name}.txt v(ck) v(q) v(pad) v(refn)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def clocked_offset(path, vdd):
    """Signed offset from the up and down ramps: the mean of their trips, pad minus reference."""
    data = waves.read(path)
    time = data["time"]
    rises = edges.crossings(time, data["v(ck)"], vdd / 2, "rise")
    count = len(ramp_points())
    if rises.size < count:
        raise ValueError(f"{path}: {rises.size} clock edges, {count} needed")
    rises = rises[:count]
    difference = np.interp(rises, time, data["v(pad)"] - data["v(refn)"])
    decided = np.array([np.interp(rise + 0.45 * PERIOD, time, data["v(q)"]) > vdd / 2 for rise in rises],
                       dtype=int)
    half = LEAD + RAMP_STEPS
    up = trip.trip_point(difference[LEAD:half], decided[LEAD:half])
    down = trip.trip_point(difference[half + LEAD:], decided[half + LEAD:])
    return (up["trip"] + down["trip"]) / 2, abs(up["trip"] - down["trip"])


def main():
    header, netlist, name, workdir = spice.environment()
    vdd = float(spice.corner_values(name)["vdd"])
    print(f"offsets at {name}, seed {os.environ.get('SIGNOFF_SEED', 'none')}", flush=True)
    folder = workdir / "offsets"
    figures = spice.run(deck(), folder, "offsets", header, netlist)

    # clocked offset at the middle reference, DC trips at all three
    for level in LEVELS:
        run = f"ref{round(level * 1000)}"
        if f"{run}_dc_trip" not in figures:
            raise ValueError(f"the deck printed no DC trip at {level} V")
        report(f"rx_offset_dc_{run}_mv", figures[f"{run}_dc_trip"] * 1e3)
    offset, hysteresis = clocked_offset(folder / f"ramp_ref{round(LEVELS[0] * 1000)}.txt", vdd)
    report("rx_offset_mv", offset * 1e3)
    report("rx_hysteresis_mv", hysteresis * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, FileNotFoundError, KeyError) as error:
        sys.exit(f"offsets.py: {error}")
