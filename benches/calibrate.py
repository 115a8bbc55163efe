"""Calibration codes from the compiled logic"""

import subprocess
from pathlib import Path

from measure import spice
from model import rates

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "build" / "logic" / "train"
CODES = ("pu", "pd", "t", "vref", "trim")


def train(folder, zcal_only=False, program=LOGIC):
    """Run the logic's bring-up on the tables in folder; its printed figures, codes included.

    A missing program, an exit other than 0, or a code that it does not print fails.
    """
    program = Path(program)
    if not program.is_file():
        raise FileNotFoundError(f"{program} is missing; `make logic` builds it")
    arguments = [str(program), f"+tables={folder}"] + (["+zcal_only"] if zcal_only else [])
    print(f"running {' '.join(arguments)}", flush=True)
    result = subprocess.run(arguments, capture_output=True, text=True, timeout=300)
    Path(folder, "train.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{program.name} exited {result.returncode}, see {folder}/train.log")
    figures = spice.parse_figures(result.stdout)
    wanted = CODES[:3] if zcal_only else CODES
    missing = [f"{code}_code" for code in wanted if f"{code}_code" not in figures]
    if missing:
        raise RuntimeError(f"{program.name} printed no {', '.join(missing)}")
    return figures


def corner_codes(header, netlist, workdir, corner, rate=rates.DEFAULT):
    """Codes that the logic finds on the model of this corner at a bit rate, and the model's inputs at those codes.

    The model's block decks run first at the leg codes that the logic's zcal search reaches on the leg
    sweep, the logic trains on the tables built from them, and the decks run again when the logic's
    codes differ, so that the model and every later deck see the same codes. The leg sweep holds every
    code, so it runs once.
    """
    from model import inputs, tables

    # find the zcal codes on the leg sweep
    workdir = Path(workdir)
    vddq = float(corner["vddq"])
    sweep = inputs.sweep(header, netlist, workdir / "model", float(corner["vdd"]), vddq)
    zcal, _ = tables.zcal_tables(sweep, float(corner.get("rext_pct", 0.0)), vddq)
    search = {leg: tables.zcal_code(table) for leg, table in zcal.items()}

    # measure the model there and train the logic on it
    measured = inputs.measure(header, netlist, workdir / "model", corner, search, sweep, rate)
    folder = tables.write(tables.build(measured), workdir / "tables")
    figures = train(folder)
    codes = {code: int(figures[f"{code}_code"]) for code in CODES}
    print("codes from the logic: " + ", ".join(f"{code} {value}" for code, value in codes.items()), flush=True)
    if any(codes[code] != measured["codes"][code] for code in ("pu", "pd", "t", "vref")):
        measured = inputs.measure(header, netlist, workdir / "model_at_codes", corner, codes, measured["tables"], rate)
    return codes, measured, figures
