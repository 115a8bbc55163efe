#!/usr/bin/env python3
"""Tables for the logic bench's own cases"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure.prbs import prbs7

ZMIN = 32.0
ZMAX = 80.0
TARGET = 50.0
VDDQ = 0.4
VREF_SPAN = 0.6
STEP = VREF_SPAN * VDDQ / 127.0
# Eye opening as a share of the swing: the lowest one (0.8) less the highest zero (0.15 + 0.05)
OPENING = 0.6

# Own table sets: comparator offset and resistor error per leg, trim crossing, eye swing and shift in volts
CASES = {
    "ideal": {"offsets": (0.03, -0.02, 0.01), "resistors": (0.0, 0.0, 0.0), "trim": 13.4, "swing": 0.19,
              "shift": 0.005},
    "offset": {"offsets": (-0.05, 0.04, 0.06), "resistors": (0.08, -0.07, 0.03), "trim": 21.7, "swing": 0.17,
               "shift": 0.03},
    "open": {"offsets": (0.0, 0.0, 0.0), "resistors": (0.0, 0.0, 0.0), "trim": 13.4, "swing": 0.19,
             "shift": 0.005, "resistor": "open"},
    "short": {"offsets": (0.0, 0.0, 0.0), "resistors": (0.0, 0.0, 0.0), "trim": 13.4, "swing": 0.19,
              "shift": 0.005, "resistor": "short"},
    "eye_low": {"offsets": (0.03, -0.02, 0.01), "resistors": (0.0, 0.0, 0.0), "trim": 13.4, "swing": 0.19,
                "shift": -0.045},
    "eye_whole": {"offsets": (0.03, -0.02, 0.01), "resistors": (0.0, 0.0, 0.0), "trim": 13.4, "swing": 0.45,
                  "shift": -0.1},
    "trim_high": {"offsets": (0.03, -0.02, 0.01), "resistors": (0.0, 0.0, 0.0), "trim": 40.0, "swing": 0.19,
                  "shift": 0.005},
    # Clean codes 31 to 50 exactly: the highest zero sits at code 30.5 and the lowest one at code 50.5
    "eye_narrow": {"offsets": (0.03, -0.02, 0.01), "resistors": (0.0, 0.0, 0.0), "trim": 13.4,
                   "swing": 20 * STEP / OPENING, "shift": 30.5 * STEP - 0.2 * 20 * STEP / OPENING},
    "edge_noise": {"offsets": (0.03, -0.02, 0.01), "resistors": (0.0, 0.0, 0.0), "trim": 13.4, "swing": 0.19,
                   "shift": 0.005, "edge_clean": 2},
}


def leg_impedance(code7, zmin=ZMIN, zmax=ZMAX):
    """Impedance of an ideal leg whose conductance rises evenly over the 7-bit code."""
    if not 0 <= code7 <= 127:
        raise ValueError(f"code {code7} is outside 0 to 127")
    return 1.0 / (1.0 / zmax + (1.0 / zmin - 1.0 / zmax) * code7 / 127.0)


def zcal_decisions(offset, resistor="fitted", error=0.0):
    """Raw comparator output at line swap * 64 + code6, the replica carrying 2 * code6.

    error moves the leg's whole impedance curve (a replica or process error), so each leg lands on
    its own code; offset is the comparator's, in the same relative units.
    """
    table = []
    for swap in (0, 1):
        for code6 in range(64):
            impedance = leg_impedance(2 * code6) * (1.0 + error)
            if resistor == "open":
                above = False
            elif resistor == "short":
                above = True
            else:
                # The offset moves the threshold one way with the inputs straight, the other way swapped
                threshold = TARGET * (1.0 + offset if swap == 0 else 1.0 - offset)
                above = impedance > threshold
            table.append(int(above) ^ swap)
    return table


def trim_decisions(crossing):
    """Duty comparator: 1 (the code must rise) below the crossing code."""
    return [int(code < crossing) for code in range(32)]


def eye_mask(swing, shift):
    """Error masks against reference code for a received level with two post-cursors."""
    bits = prbs7(127).astype(int)
    levels = [swing * (0.8 * bits[k] + 0.15 * bits[k - 1] + 0.05 * bits[k - 2]) + shift for k in range(127)]
    masks = []
    for code in range(128):
        reference = VREF_SPAN * VDDQ * code / 127.0
        word = 0
        for k in range(127):
            wrong = levels[k] <= reference if bits[k] else levels[k] >= reference
            if wrong:
                word |= 1 << k
        masks.append(word)
    return masks


def clean_beyond(masks, distance):
    """The masks with one code clean at distance codes below and above the longest clean run."""
    best_start, best_length, start = 0, 0, None
    for code, mask in enumerate(list(masks) + [1]):
        if mask == 0 and start is None:
            start = code
        if mask != 0 and start is not None:
            if code - start > best_length:
                best_start, best_length = start, code - start
            start = None
    low, high = best_start - distance, best_start + best_length - 1 + distance
    if best_length == 0 or low < 0 or high > 127:
        raise ValueError(f"no clean code {distance} beyond both ends of the run at {best_start}, "
                         f"{best_length} codes long")
    return [0 if code in (low, high) else mask for code, mask in enumerate(masks)]


def write_case(folder, name):
    """Write the five tables of one own case into folder."""
    if name not in CASES:
        raise ValueError(f"unknown table case {name!r}; known: {', '.join(CASES)}")
    spec = CASES[name]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    resistor = spec.get("resistor", "fitted")
    for leg, offset, error in zip(("pu", "pd", "t"), spec["offsets"], spec["resistors"]):
        # Fail only the pull-up leg, so the first search meets the fault
        leg_resistor = resistor if leg == "pu" else "fitted"
        values = zcal_decisions(offset, leg_resistor, error)
        (folder / f"zcal_{leg}.hex").write_text("".join(f"{value:x}\n" for value in values))
    (folder / "cktrim.hex").write_text("".join(f"{value:x}\n" for value in trim_decisions(spec["trim"])))
    masks = eye_mask(spec["swing"], spec["shift"])
    if "edge_clean" in spec:
        masks = clean_beyond(masks, spec["edge_clean"])
    (folder / "vref_mask.hex").write_text("".join(f"{mask:032x}\n" for mask in masks))
    return folder


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("case", choices=sorted(CASES))
    args = parser.parse_args()
    print(f"writing the {args.case} tables into {write_case(args.folder, args.case)}")


if __name__ == "__main__":
    main()
