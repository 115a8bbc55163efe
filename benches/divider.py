#!/usr/bin/env python3
"""CML divider bench"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import divider, spice

NETLIST = ROOT / "benches" / "divider.sp"
FREQUENCIES = (1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0)
# reset falls at 1.6 ns, then settling and counted input periods
START = 2e-9
SETTLING = 6
COUNTED = 15
# swing and I to Q spacing on the 1 GHz run, after 10 ns of settling
# That run takes 10 ps steps, because the sweep's 25 ps reads the swing 3.7 mV low (typical,
# extracted). Steps of 2 ps move it 1.2 mV more and cost four times as much.
FIGURES_GHZ = 1.0
FIGURE_STEP = 10e-12
# cells that load the divider and have no layout, taken from cells/ where signoff's netlist has none
LOADS = ("cml2cmos",)
# vectors that the lock check reads, the divider's outputs and their ck500 converters
VECTORS = tuple(name for plus, minus, _ in divider.OUTPUTS.values() for name in (plus, minus))


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def window(frequency):
    """Start and end of the counted window at an input frequency in GHz."""
    period = 1e-9 / frequency
    start = START + SETTLING * period
    return start, start + COUNTED * period


def load_includes(netlist):
    """.include lines of the schematic of each load cell that the netlist does not define."""
    defined = spice.netlist_cells(netlist)
    return [f".include {ROOT / 'cells' / f'{cell}.spice'}" for cell in LOADS if cell not in defined]


def deck(frequency, datafile, includes=()):
    """The divider's netlist at one input frequency, with its transient and the swing measures at 1 GHz."""
    period = 1e-9 / frequency
    _, stop = window(frequency)
    step = FIGURE_STEP if frequency == FIGURES_GHZ else period / 40
    lines = [NETLIST.read_text().rstrip().removesuffix(".end").rstrip(),
             "",
             *includes,
             f".param fghz={frequency:g}",
             "",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
             f"wrdata {datafile} {' '.join(VECTORS)}"]
    if frequency == FIGURES_GHZ:
        lines += ["let di = v(ip) - v(in)",
                  "let dq = v(qp) - v(qn)",
                  "meas tran ihigh max v(ip) from=10n to=20n",
                  "meas tran ilow min v(ip) from=10n to=20n",
                  "meas tran qhigh max v(qp) from=10n to=20n",
                  "meas tran qlow min v(qp) from=10n to=20n",
                  "meas tran ti1 trig at=0 targ di val=0 rise=1 td=12n",
                  "meas tran tq1 trig at=0 targ dq val=0 rise=1 td=$&ti1",
                  "let swing = 1000 * min(ihigh - ilow, qhigh - qlow)",
                  "let spacing = 1e12 * (tq1 - ti1)",
                  "echo \"swing_mv = $&swing\"",
                  "echo \"iq_spacing_ps = $&spacing\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    header, netlist, name, workdir = spice.environment()
    print(f"divider at {name}", flush=True)
    folder = workdir / "divider"

    # take the converters' schematic where signoff lists only the drawn cells
    includes = load_includes(netlist)
    for line in includes:
        print(f"load from the schematic: {line.split()[-1]}", flush=True)

    # sweep the input clock up to the first frequency that the divider does not halve
    # Each frequency is a run of its own, and the sweep stops at the first failure. The divider's I and
    # Q and both ck500 converters must all lock.
    fmax = 0.0
    figures = {}
    for frequency in FREQUENCIES:
        run = f"divider_{round(frequency * 1000)}mhz"
        printed = spice.run(deck(frequency, f"{run}.txt", includes), folder, run, header, netlist)
        if frequency == FIGURES_GHZ:
            figures = printed
        start, stop = window(frequency)
        checks = divider.outputs(folder / f"{run}.txt", frequency * 1e9, start, stop)
        for output, check in checks.items():
            print(f"{frequency:g} GHz, {output}: {'locked' if check.passed else 'fails'}, {check.reason}", flush=True)
            if not check.passed:
                print(f"  worst period {check.worst:.2%}, grid {check.drift:.2%}, swing {check.swing * 1e3:.4g} mV",
                      flush=True)
        if not all(check.passed for check in checks.values()):
            break
        fmax = frequency
    report("fmax_ghz", fmax)

    # swing and spacing from the 1 GHz run
    for figure in ("swing_mv", "iq_spacing_ps"):
        if figure not in figures:
            raise ValueError(f"the {FIGURES_GHZ:g} GHz run printed no {figure}")
        report(figure, figures[figure])
    print(f"divider CPU time {sum(spice.CPU_SECONDS.values()):.0f} s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, FileNotFoundError, KeyError, RuntimeError,
            subprocess.TimeoutExpired) as error:
        sys.exit(f"divider.py: {error}")
