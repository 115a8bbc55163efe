"""Calibration codes from the compiled logic"""

import subprocess
from pathlib import Path

from measure import spice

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
