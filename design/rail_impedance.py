"""Transmit vddq rail impedance"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import lane_deck  # noqa: E402
from measure.spice import all_cells_netlist, corner_header, run, spice_init  # noqa: E402

BUILD = ROOT / "build" / "rail_impedance"
MIM_CELL_CAPACITANCE = 0.6e-12
# Sixteen drivers of 100 ohm each, pad and line, send a one half the time.
DRIVER_LOAD = 100 / 16 * 2
PROBES = ("vddq_rep", "vddq_d")
REPORTED_FREQUENCIES = (0.1e9, 0.3e9, 0.5e9, 0.7e9, 0.9e9, 1.2e9, 1.5e9, 2e9, 3e9, 5e9)


def damped_cells():
    """MIM cells a slice in the transmit vddq rail's damped cell, read from the cell."""
    if "vddq_tx" not in lane_deck.DAMPED_DECAP:
        return 0
    cell = lane_deck.DAMPED_DECAP["vddq_tx"]
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    found = re.search(r"cap_cmim w=20u l=20u m=\{(\d+)\*slices\}", text)
    if not found:
        raise ValueError(f"{cell} holds no cap_cmim of 20 um by 20 um scaled by slices")
    return int(found.group(1))


def use_reference_network():
    """The undamped network that the lane had before: 16 plain cells a slice, two bumps a group."""
    lane_deck.BUMP_COUNTS = {name: 2 for name in lane_deck.BUMP_COUNTS}
    supply, ground, branches = lane_deck.RAILS["vddq_tx"]
    lane_deck.RAILS["vddq_tx"] = (supply, ground, {branch: (wires, 16) for branch, (wires, _) in branches.items()})
    lane_deck.DAMPED_DECAP = {}


def bank_capacitance():
    """MIM of the transmit vddq rail, plain and damped, for every wire."""
    damped = damped_cells()
    branches = lane_deck.RAILS["vddq_tx"][2]
    return sum(wires * (cells + damped) for wires, cells in branches.values()) * MIM_CELL_CAPACITANCE


def loop_inductance():
    """Loop of the on-die MIM: vddq bumps, package capacitor and the transmit ground bumps."""
    bump, counts = lane_deck.BUMP[0], lane_deck.BUMP_COUNTS
    return bump / counts["vddq_tx"] + lane_deck.PACKAGE_DECAP[1] + bump / counts["vss_tx"]


def impedance_deck():
    """Power network alone, a 1 A AC current between vddq_rep and vss_tx, the drivers as a load."""
    lines = ["transmit vddq rail impedance"]
    lines += lane_deck.power_network()
    lines += ["* drivers' average conductance, AC coupled so that it draws no DC",
              f"rdrivers vddq_rep drivers {DRIVER_LOAD:.4g}",
              "cdrivers drivers vss_tx 1n",
              "iprobe vddq_rep vss_tx dc 0 ac 1",
              ".control",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              "ac dec 100 10meg 20g",
              *[f"let z_{net} = vm({net}, vss_tx)" for net in PROBES],
              "wrdata impedance.txt " + " ".join(f"z_{net}" for net in PROBES),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def read_impedance(path):
    """Frequencies and the magnitude of each probe from the deck's wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"impedance file {path} does not exist")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows or rows[0][0] != "frequency":
        raise ValueError(f"{path}: no header line beginning with frequency")
    names = rows[0]
    try:
        values = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise ValueError(f"{path}: a row holds something other than numbers") from None
    if values.ndim != 2 or values.shape[0] < 2 or values.shape[1] != len(names):
        raise ValueError(f"{path}: expected rows of {len(names)} numbers")
    return values[:, 0], {name.removeprefix("z_"): values[:, index] for index, name in enumerate(names) if index}


def impedance_peak(frequencies, magnitudes):
    """Largest impedance and its frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    magnitudes = np.asarray(magnitudes, dtype=float)
    if frequencies.size < 2 or frequencies.shape != magnitudes.shape:
        raise ValueError("need at least two frequencies, each with one magnitude")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(magnitudes))):
        raise ValueError("frequencies and magnitudes must be finite")
    if np.any(np.diff(frequencies) <= 0):
        raise ValueError("frequencies must rise")
    index = int(np.argmax(magnitudes))
    return float(magnitudes[index]), float(frequencies[index])


def impedance_at(frequencies, magnitudes, frequency):
    """Impedance at one frequency, interpolated on a log scale."""
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise ValueError(f"{frequency:g} Hz is outside the sweep")
    return float(np.interp(math.log(frequency), np.log(frequencies), magnitudes))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--reference", action="store_true",
                        help="sweep the undamped network with two bumps a group instead of the lane's")
    args = parser.parse_args()
    if args.reference:
        use_reference_network()

    # write the corner's header and cells
    folder = BUILD / (f"{args.corner}_reference" if args.reference else args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    spice_init(folder)
    header = folder / "header.spice"
    header.write_text(corner_header(args.corner))
    netlist = all_cells_netlist(folder / "cells.spice")

    # run the sweep
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    run(impedance_deck(), folder, "rail_impedance", header, netlist)
    frequencies, probes = read_impedance(folder / "impedance.txt")

    # report the rail against its characteristic impedance
    inductance, capacitance = loop_inductance(), bank_capacitance()
    print(f"{'reference' if args.reference else 'lane'} network at {args.corner}")
    print(f"loop inductance {inductance * 1e12:.1f} pH, vddq MIM {capacitance * 1e12:.0f} pF, "
          f"resonance {1 / (2 * math.pi * math.sqrt(inductance * capacitance)) / 1e9:.2f} GHz, "
          f"sqrt(L/C) {math.sqrt(inductance / capacitance):.2f} ohm")
    for net, magnitudes in probes.items():
        peak, frequency = impedance_peak(frequencies, magnitudes)
        print(f"{net}: peak {peak:.2f} ohm at {frequency / 1e9:.2f} GHz")
    print("frequency (GHz)  " + "  ".join(f"{net:>9s}" for net in probes))
    for frequency in REPORTED_FREQUENCIES:
        values = "  ".join(f"{impedance_at(frequencies, probes[net], frequency):9.2f}" for net in probes)
        print(f"{frequency / 1e9:15.1f}  {values}")


if __name__ == "__main__":
    main()
