"""Calibration tables for the logic bench"""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import spice
from model import inputs as model_inputs
from model import link

ROOT = Path(__file__).resolve().parent.parent
# zcal comparator offset at its inputs, positive on the replica side
# The value is assumed: the zcal bench shows 3.3 mV sigma under mismatch, and 10 mV, about three sigma,
# shows that the swap cancels it.
COMPARATOR_OFFSET_MV = 10.0
SEARCH_BITS = 6
# comparison voltage of each leg against the off-die resistor, as a fraction of vddq
COMPARISON = {"pu": 0.5, "pd": 0.5, "t": 0.25}
GENERATOR = "python3 -m model.tables"


def comparison_error(leg, impedance, resistor, vddq):
    """Reference side minus replica side of the zcal comparator, in volts; positive while the leg is above target.

    The pull-up replica drives the resistor against vddq/2. The pull-down and termination replicas
    pass their current at their own level to the resistor through a mirror, compared at that level.
    """
    level = COMPARISON[leg] * vddq
    if leg == "pu":
        return level - vddq * resistor / (resistor + impedance)
    return level - level * resistor / impedance


def zcal_table(leg, impedances, resistor, vddq, offset_mv=COMPARATOR_OFFSET_MV):
    """Raw comparator output at line swap * 64 + code6, the replica at the 7-bit code 2 * code6."""
    offset = offset_mv * 1e-3
    table = []
    for swap in (0, 1):
        for code6 in range(2 ** SEARCH_BITS):
            error = comparison_error(leg, impedances[2 * code6], resistor, vddq)
            if swap == 0:
                table.append(int(error > offset))
            else:
                table.append(int(error < -offset))
    return table


def successive_approximation(decide, bits):
    """Result of a successive approximation that keeps each trial bit while decide(trial) is 1."""
    result = 0
    for bit in reversed(range(bits)):
        trial = result | (1 << bit)
        if decide(trial):
            result = trial
    return result


def zcal_code(table):
    """7-bit code that the logic's two searches (without and with swap) add up to."""
    half = 2 ** SEARCH_BITS
    plain = successive_approximation(lambda code: table[code] == 1, SEARCH_BITS)
    swapped = successive_approximation(lambda code: (table[half + code] ^ 1) == 1, SEARCH_BITS)
    return plain + swapped


def vref_mask(period, samples, references, offset_mv, sensitivity_mv):
    """Error bits of the PRBS7 period at every reference code, as 128-bit integers.

    A bit is wrong when the slicer decides against it or when its sample lies within half the
    sensitivity of the threshold.
    """
    masks = []
    for reference in references:
        threshold = reference + offset_mv * 1e-3
        margin = (samples - threshold) * np.where(period == 1, 1.0, -1.0)
        wrong = margin <= sensitivity_mv * 1e-3 / 2
        masks.append(sum(1 << int(k) for k in np.flatnonzero(wrong)))
    return masks


def trim_code(table):
    return successive_approximation(lambda code: table[code] == 1, 5)


def zero_error_centre(masks):
    """Middle of the widest run of error-free reference codes, as the reference search takes it."""
    clean = [mask == 0 for mask in masks]
    best_start, best_length, start = 0, 0, None
    for code, good in enumerate(clean + [False]):
        if good and start is None:
            start = code
        if not good and start is not None:
            if code - start > best_length:
                best_start, best_length = start, code - start
            start = None
    if best_length == 0:
        raise ValueError("no reference code decides the PRBS7 period without error")
    return best_start + (best_length - 1) // 2, best_start, best_length


def zcal_tables(sweep, rext_pct, vddq):
    """zcal comparator tables of the three legs from the leg sweep, and the off-die resistor."""
    resistor = 50.0 * (1 + rext_pct / 100)
    legs = {"pu": sweep["pullup"], "pd": sweep["pulldown"], "t": sweep["termination"]}
    return {leg: zcal_table(leg, values, resistor, vddq) for leg, values in legs.items()}, resistor


def build(inputs):
    """Every table of one corner, with the codes that the logic's searches would reach on them."""
    zcal, resistor = zcal_tables(inputs["tables"], inputs["rext_pct"], inputs["vddq"])
    codes = {leg: zcal_code(table) for leg, table in zcal.items()}

    period, samples, opening = link.decision_samples(inputs, codes)
    masks = vref_mask(period, samples, inputs["tables"]["vref"], inputs["rx_offset_mv"],
                      inputs["rx_sensitivity_mv"])
    codes["vref"], clean_start, clean_length = zero_error_centre(masks)
    trim = inputs["clock_trim"]["table"]
    codes["trim"] = trim_code(trim)
    return {"zcal": zcal, "vref_mask": masks, "cktrim": trim, "codes": codes, "resistor": resistor,
            "clean_codes": (clean_start, clean_start + clean_length - 1), "decision": opening}


def write(tables, folder):
    """Write the five table files in $readmemh form."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for leg in ("pu", "pd", "t"):
        (folder / f"zcal_{leg}.hex").write_text("".join(f"{value:x}\n" for value in tables["zcal"][leg]))
    (folder / "vref_mask.hex").write_text("".join(f"{mask:032x}\n" for mask in tables["vref_mask"]))
    (folder / "cktrim.hex").write_text("".join(f"{value:x}\n" for value in tables["cktrim"]))
    return folder


def read_hex(path, lines, width):
    """Values of a $readmemh file with exactly the given line count and digits a line."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} does not exist")
    rows = path.read_text().splitlines()
    if len(rows) != lines:
        raise ValueError(f"{path}: {len(rows)} lines, expected {lines}")
    values = []
    for number, row in enumerate(rows, start=1):
        if len(row) != width or any(digit not in "0123456789abcdef" for digit in row):
            raise ValueError(f"{path}, line {number}: {row!r} is not {width} hex digits")
        values.append(int(row, 16))
    return values


def source_commit():
    """Last commit that changed cells/, marked when cells/ has local changes."""
    try:
        commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", "cells"], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "cells"], cwd=ROOT, capture_output=True,
                                 text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return commit + (" with local changes to cells/" if changed else "")


def summary_lines(name, inputs, tables, figures):
    """Figures of one corner for its summary file."""
    codes = tables["codes"]
    lines = [f"corner = {name}", f"cells_commit = {source_commit()}"]
    for leg, label in (("pu", "pullup"), ("pd", "pulldown"), ("t", "termination")):
        lines.append(f"{leg}_code = {codes[leg]}")
        lines.append(f"{label}_ohm = {inputs['tables'][label][codes[leg]]:.2f}")
    lines += [f"vref_code = {codes['vref']}",
              f"vref_clean_codes = {tables['clean_codes'][0]}..{tables['clean_codes'][1]}",
              f"trim_code = {codes['trim']}",
              f"resistor_ohm = {tables['resistor']:.2f}",
              f"comparator_offset_mv = {COMPARATOR_OFFSET_MV:g}"]
    clock = inputs["clock_trim"]
    lines += [f"trim_threshold_ps = {clock['threshold_s'] * 1e12:.4g}",
              f"trim_step_mv = {clock['step_v'] * 1e3:.4g}"]
    lines += [f"trim_input_code{code}_ps = {value * 1e12:.4g}" for code, value in clock["inputs_s"].items()]
    for key in ("tx_edge_rise_ps", "tx_edge_fall_ps", "pad_tx_high_f", "pad_rx_f", "rx_offset_mv",
                "rx_sensitivity_mv", "rx_aperture_ps", "rx_duty_error_ps"):
        lines.append(f"{key} = {inputs[key]:.4g}")
    for key, value in figures.items():
        lines.append(f"{key} = {value:.4g}")
    return lines


def measure_corner(name, codes=None):
    """Model inputs at a corner, from the block decks run outside signoff in build/model/CORNER."""
    workdir = ROOT / "build" / "model" / name
    header, netlist = spice.local_setup(name, workdir)
    corner = spice.corner_values(name)
    corner["vdd"] = float(corner["vdd"])
    return model_inputs.measure(header, netlist, workdir, corner, codes)


def write_corner(name, measured, folder):
    """Tables, summary and model figures of one corner from its measured inputs; returns the implied codes."""
    tables = build(measured)
    figures = link.report(measured, tables["codes"])
    write(tables, folder)
    lines = summary_lines(name, measured, tables, figures)
    (Path(folder) / "summary.txt").write_text(f"# Generated by {GENERATOR} {name}; do not edit.\n"
                                              + "\n".join(lines) + "\n")
    for line in lines:
        print(line, flush=True)
    return tables["codes"]


def main():
    parser = argparse.ArgumentParser(description="Write the logic bench's tables for one corner")
    parser.add_argument("corner", choices=sorted(spice.corners()))
    parser.add_argument("folder", nargs="?", help="output folder (default model/tables/CORNER)")
    arguments = parser.parse_args()
    name = arguments.corner
    folder = Path(arguments.folder) if arguments.folder else ROOT / "model" / "tables" / name

    # run the block decks at the corner
    print(f"measuring the model inputs at {name}", flush=True)
    measured = measure_corner(name)

    # build the tables and the model figures at the codes they imply
    print("building the tables", flush=True)
    write_corner(name, measured, folder)
    print(f"wrote {folder}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, FileNotFoundError) as error:
        sys.exit(f"model.tables: {error}")
