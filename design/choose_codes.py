#!/usr/bin/env python3
"""Pick the pull-up, pull-down and termination codes nearest 50 ohm at a corner."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import spice

TARGET_OHM = 50.0
CODES = range(128)
BITS = 7


def bit_sources(prefix, net_prefix):
    """Code bit sources, all low, each through 1k."""
    lines = []
    for bit in range(BITS):
        lines.append(f"v{prefix}{bit} s{prefix}{bit} 0 0")
        lines.append(f"r{prefix}{bit} s{prefix}{bit} {net_prefix}{bit} 1k")
    return lines


def sweep_lines(prefixes, measures, vdd):
    """Control lines that step every code and print each leg's impedance."""
    lines = []
    for code in CODES:
        for prefix in prefixes:
            for bit in range(BITS):
                level = vdd if (code >> bit) & 1 else 0
                lines.append(f"alter v{prefix}{bit} dc = {level}")
        lines.append("op")
        for name, expression in measures:
            lines.append(f"let {name} = {expression}")
            lines.append(f'echo "{name}_{code} = $&{name}"')
        lines.append("destroy all")
    return lines


def driver_deck(vdd):
    """Both driver legs held on, pad forced to vddq/2."""
    lines = ["Driver code sweep",
             "vdd vdd 0 {vdd}",
             "vddq vddq 0 {vddq}"]
    lines += bit_sources("pu", "pu")
    lines += bit_sources("pd", "pd")
    lines += ["vhigh high 0 {vdd}",
              "vlow low 0 0",
              "xup high low pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6 padu vddq vdd 0 tx_driver",
              "vpadu padu 0 {vddq/2}",
              "xdown low high pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6 padd vddq vdd 0 tx_driver",
              "vpadd padd 0 {vddq/2}",
              ".control"]
    lines += sweep_lines(("pu", "pd"), [("pullup", "(v(vddq) - v(padu)) / i(vpadu)"),
                                        ("pulldown", "v(padd) / (-i(vpadd))")], vdd)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def termination_deck(vdd):
    """Termination with the pad forced to vddq/4."""
    lines = ["Termination code sweep",
             "vdd vdd 0 {vdd}"]
    lines += bit_sources("t", "t")
    lines += ["xterm pad t0 t1 t2 t3 t4 t5 t6 vdd 0 rx_term",
              "vpad pad 0 {vddq/4}",
              ".control"]
    lines += sweep_lines(("t",), [("termination", "v(pad) / (-i(vpad))")], vdd)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def table(figures, name):
    """Impedance against code for one leg; every code must be present."""
    values = {}
    for code in CODES:
        key = f"{name}_{code}"
        if key not in figures:
            raise SystemExit(f"the sweep printed no {key}")
        values[code] = figures[key]
    return values


def nearest(values):
    return min(values, key=lambda code: (abs(values[code] - TARGET_OHM), code))


def setup(corner):
    """Header, cells and run folder for the corner, from signoff when it runs this script."""
    if os.environ.get("SIGNOFF_HEADER") or corner is None:
        header, netlist, name, workdir = spice.environment()
        if corner not in (None, name):
            raise SystemExit(f"signoff runs this script at {name}, not {corner}")
        return header, netlist, name, workdir
    if corner not in spice.corners():
        raise SystemExit(f"no corner {corner}; the corners are {', '.join(spice.corners())}")
    workdir = ROOT / "build" / "dev" / corner
    header, netlist = spice.local_setup(corner, workdir)
    return header, netlist, corner, workdir


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", nargs="?", help="corner name; the lane's code file is written only at typical")
    arguments = parser.parse_args()
    header, netlist, corner, workdir = setup(arguments.corner)
    folder = workdir / "choose_codes"
    vdd = spice.corner_values(corner)["vdd"]

    print("sweeping the driver legs over 128 codes", flush=True)
    driver = spice.run(driver_deck(vdd), folder, "driver_sweep", header, netlist)
    print("sweeping the termination over 128 codes", flush=True)
    termination = spice.run(termination_deck(vdd), folder, "termination_sweep", header, netlist)

    legs = {"pu": table(driver, "pullup"), "pd": table(driver, "pulldown"),
            "t": table(termination, "termination")}
    chosen = {}
    for leg, values in legs.items():
        code = nearest(values)
        chosen[leg] = code
        step = abs(values[min(code + 1, CODES[-1])] - values[max(code - 1, 0)]) / 2 / values[code] * 100
        print(f"{corner} {leg}: {values[0]:.2f} ohm at code 0, {values[127]:.2f} ohm at code 127, "
              f"code {code} gives {values[code]:.2f} ohm, step {step:.2f}%", flush=True)

    # refuse a code at either end, where 50 ohm may lie outside the range
    ends = [leg for leg, code in chosen.items() if code in (CODES[0], CODES[-1])]
    if ends:
        raise SystemExit(f"{corner}: 50 ohm lies at or beyond the end of the code range for {', '.join(ends)}")

    print(f"{corner}: codes pu {chosen['pu']} pd {chosen['pd']} t {chosen['t']}", flush=True)

if __name__ == "__main__":
    main()
