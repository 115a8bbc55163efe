#!/usr/bin/env python3
"""Clock receiver trim bench"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from benches import calibrate, logic
from measure import cktrim, edges, spice, waves
from model import clock_path
from model.clock_path import MIDDLE, PERIOD, PERIODS, PROBE, bit_expression

EDGE = 60e-12
LOGIC_PERIOD = 8e-9
DETECTOR_PERIODS = 8
# comparator inputs about its turning point, in seconds, each sign
DETECTOR_MARGINS = (3e-12, -3e-12, 15e-12, -15e-12)


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def pad_source():
    """PWL of the bench clock, 0 to vddq through 50 ohm, starting at its own mean.

    The source starts at the mean, so that the operating point puts rx_clkref where the clock will
    hold it and the few-nanosecond settling of its two sections stays out of the run.
    """
    points = ["0 {vddq/2}", f"{PERIOD / 2 - EDGE / 2:.4e} {{vddq/2}}"]
    for k in range(PERIODS):
        start = PERIOD / 2 + k * PERIOD
        points += [f"{start + EDGE / 2:.4e} {{vddq}}", f"{start + PERIOD / 2 - EDGE / 2:.4e} {{vddq}}",
                   f"{start + PERIOD / 2 + EDGE / 2:.4e} 0", f"{start + PERIOD - EDGE / 2:.4e} 0"]
    return " ".join(points)


def detector_source(high):
    """PWL of a 1 GHz CMOS clock with the given high time, starting at its own mean level."""
    level = f"{{vdd*{high / PERIOD:.6f}}}"
    points = [f"0 {level}", f"{PERIOD / 2 - EDGE / 2:.7e} {level}"]
    for k in range(DETECTOR_PERIODS):
        start = PERIOD / 2 + k * PERIOD
        if k:
            points.append(f"{start - EDGE / 2:.7e} 0")
        points += [f"{start + EDGE / 2:.7e} {{vdd}}", f"{start + high - EDGE / 2:.7e} {{vdd}}",
                   f"{start + high + EDGE / 2:.7e} 0"]
    return " ".join(points)


def detector_cases(threshold):
    """Comparator inputs for the clocked check, each with the decision it must give."""
    return [(threshold + margin, int(margin > 0)) for margin in DETECTOR_MARGINS]


def detector_deck(threshold):
    """The duty comparator alone on bench clocks of known duty, clocked at 125 MHz."""
    lines = ["clock trim duty comparator",
             "",
             "* supplies",
             "vvdd vdd 0 {vdd}",
             "",
             "* logic clock through 100 ohm",
             f"vck cks 0 pulse(0 {{vdd}} {LOGIC_PERIOD / 2:.4e} 100p 100p {LOGIC_PERIOD / 2 - 100e-12:.4e} "
             f"{LOGIC_PERIOD:.4e})",
             "rck cks ck 100"]
    for number, (duty, _) in enumerate(detector_cases(threshold)):
        lines += ["",
                  f"* case {number}: ckrx {duty * 1e12:+.2f} ps, ckrxb the opposite, through 50 ohm",
                  f"vckrx{number} ckrxs{number} 0 pwl({detector_source(PERIOD / 2 + duty)})",
                  f"rckrx{number} ckrxs{number} ckrx{number} 50",
                  f"vckrxb{number} ckrxbs{number} 0 pwl({detector_source(PERIOD / 2 - duty)})",
                  f"rckrxb{number} ckrxbs{number} ckrxb{number} 50",
                  f"xdet{number} 0 0 0 0 vdd ref{number} ckrx{number} ckrxb{number} ck dcd{number} vdd 0 rx_cktrim",
                  f"rref{number} ref{number} 0 2.5k"]
    names = " ".join(f"v(dcd{number})" for number in range(len(DETECTOR_MARGINS)))
    lines += ["",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran 2p {DETECTOR_PERIODS * PERIOD:.4e} 0 20p",
              f"wrdata detector.txt v(ck) {names}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def detector_errors(path, threshold, vdd):
    """Cases in which the comparator's last decision differs from the one it must give."""
    data = waves.read(path)
    time = data["time"]
    rises = edges.crossings(time, data["v(ck)"], vdd / 2, "rise")
    rises = rises[rises + 0.4 * LOGIC_PERIOD <= time[-1]]
    if rises.size < 1:
        raise ValueError(f"{path}: no logic clock edge with its decision inside the run")
    instant = rises[-1] + 0.4 * LOGIC_PERIOD
    wrong = 0
    for number, (_, expected) in enumerate(detector_cases(threshold)):
        decided = int(np.interp(instant, time, data[f"v(dcd{number})"]) > vdd / 2)
        wrong += decided != expected
    return wrong


def bench_drive(source):
    """Bench clock source through 50 ohm into the pad, a 50 ohm far-end load and the pad's ESD."""
    return [source, "rsource source pad 50", "rterm pad 0 50", "xpadesd pad vdd 0 pad_esd"]


def sweep_deck():
    """DC operating point at every trim code, the bench clock held at its mean."""
    return clock_path.sweep_deck(bench_drive("vsource source 0 {vddq/2}"))


def clock_drive():
    """The bench's 1 GHz clock with 60 ps edges into the pad."""
    return bench_drive(f"vsource source 0 pwl({pad_source()})")


def transient_deck(code):
    """The clock receive path on the bench's 1 GHz clock at one trim code."""
    return clock_path.transient_deck(code, clock_drive())


def clock_errors(code, folder, header, netlist, vdd):
    """Duty errors of ckrx and ckrxb at one trim code on the bench's clock, in seconds."""
    return clock_path.clock_errors(code, clock_drive(), folder, header, netlist, vdd)


def main():
    header, netlist, name, workdir = spice.environment()
    vdd = float(spice.corner_values(name)["vdd"])
    print(f"cktrim at {name}, seed {os.environ.get('SIGNOFF_SEED', 'none')}", flush=True)
    folder = workdir / "cktrim"

    # threshold shift of every trim code, pad held at the wire's mean
    shift, lift, threshold = clock_path.reference_sweep(sweep_deck(), folder, "sweep", header, netlist, vdd)
    report("trim_step_mv", (shift[-1] - shift[0]) / (cktrim.CODES - 1) * 1e3)
    report("trim_shift_mid_mv", shift[MIDDLE] * 1e3)
    report("detector_lift_mv", lift * 1e3)
    report("detector_threshold_ps", threshold * 1e12)

    # clocked check of the comparator about its turning point
    spice.run(detector_deck(threshold), folder / "detector", "detector", header, netlist)
    report("detector_clocked_errors", detector_errors(folder / "detector" / "detector.txt", threshold, vdd))

    # duty comparator input at the middle code and half a range toward its zero
    # The comparator sees the averages of ckrx and ckrxb, so its input is half the difference of
    # their duty errors. Two transients and the DC shifts place it at every code, because it is
    # nearly linear in the threshold shift.
    errors = {MIDDLE: clock_errors(MIDDLE, folder, header, netlist, vdd)}
    middle_input = cktrim.comparator_input(*errors[MIDDLE])
    probe = MIDDLE + PROBE if middle_input > 0 else MIDDLE - PROBE
    errors[probe] = clock_errors(probe, folder, header, netlist, vdd)
    for code, pair in errors.items():
        report(f"comparator_input_code{code}_ps", cktrim.comparator_input(*pair) * 1e12)
    points = {code: (shift[code], cktrim.comparator_input(*pair)) for code, pair in errors.items()}
    table = cktrim.decisions(threshold, cktrim.interpolate(shift, points))
    print("cktrim table: " + "".join(str(value) for value in table), flush=True)

    # search the code on the compiled logic, with the logic bench's ideal legs and eye around the table
    tables = logic.own_tables(folder, "ideal")
    cktrim.write_hex(tables / "cktrim.hex", table)
    code = int(calibrate.train(tables)["trim_code"])
    report("trim_code", code)

    # duty error of ckrx at the middle code and at the logic's code
    if code not in errors:
        errors[code] = clock_errors(code, folder, header, netlist, vdd)
        report(f"comparator_input_code{code}_ps", cktrim.comparator_input(*errors[code]) * 1e12)
    report("clock_duty_err_untrimmed_ps", abs(errors[MIDDLE][0]) * 1e12)
    report("clock_duty_err_ps", abs(errors[code][0]) * 1e12)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, FileNotFoundError, KeyError, RuntimeError,
            subprocess.TimeoutExpired) as error:
        sys.exit(f"cktrim.py: {error}")
