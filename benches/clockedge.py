#!/usr/bin/env python3
"""Clock edge bench"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from benches import calibrate, lane_deck
from benches.lane_deck import PERIOD, UI
from measure import cktrim, prbs, skew, spice, waves
from model import channel

START = 1e-9
# the receive deck's settling window, then one PRBS7 period at the slicers
WINDOW = 8e-9
STOP = WINDOW + 127 * UI + 2.5e-9
# trial transients of the search: the clock settles, then whole periods are averaged
TRIAL_SETTLE = 7e-9
TRIAL_PERIODS = 3
TRIAL_STOP = TRIAL_SETTLE + TRIAL_PERIODS * PERIOD
MIDDLE = 16
# nets and devices of the trim cell that the search reads
DETECTOR = {"high": "v(ckrx)", "low": "v(ckrxb)",
            "lift_current": "@n.xtrim.xmhalf.nsg13_lv_pmos[ids]",
            "lift_resistors": ("@n.xtrim.xravgfirst.nr1[r_dc]", "@n.xtrim.xravg.nr1[r_dc]")}
WAVES = ("v(rxpad)", "v(rxpadc)", "v(vref)", "v(cref)", "v(sl)", "v(slb)", "v(ckrx)", "v(ckrxb)")
TRIAL = re.compile(r"^trim trial (\d+): input ([-+0-9.eE]+) V$", re.MULTILINE)


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def corner_codes(header, netlist, workdir, corner):
    """Termination and reference codes that the logic finds on this run's model of the corner."""
    table, _, _ = calibrate.corner_codes(header, netlist, workdir / "calibration", corner)
    return {**{code: table[code] for code in ("pu", "pd", "t", "vref")}, "trim": MIDDLE}


def trim_sources():
    """Trim code bits from the trim_code parameter, so that the search can alter it in the run."""
    lines = ["* drive the trim code bits from trim_code, CMOS levels"]
    for bit in range(lane_deck.TRIM_BITS):
        lines.append(f"vtrim{bit} trim{bit} vss {{vdd * (floor(trim_code / {2 ** bit}) - "
                     f"2 * floor(trim_code / {2 ** (bit + 1)}))}}")
    return lines


def quiet_data(line):
    """The data source with its swing scaled by data_on, so that the search runs on a quiet wire."""
    head, _, rest = line.partition("pwl(")
    values, _, tail = rest.rpartition(")")
    tokens = values.split()
    if not head.startswith("vtxpad ") or len(tokens) % 2:
        raise ValueError(f"the data source is not a PWL of time and level pairs: {line[:60]}")
    levels = {"0": "{vddq*(1-data_on)/2}", "{vddq}": "{vddq*(1+data_on)/2}", "{vddq/2}": "{vddq/2}"}
    for index in range(1, len(tokens), 2):
        if tokens[index] not in levels:
            raise ValueError(f"unknown data level {tokens[index]!r}")
        tokens[index] = levels[tokens[index]]
    return f"{head}pwl({' '.join(tokens)}){tail}"


def search_control():
    """Control block: the trim search on the settled comparator input, then PRBS7 at the found code.

    Each trial re-loads the circuit with alterparam and reset, which keeps the run's mismatch. The
    comparator input is the ckrx average less the ckrxb average plus the half-step lift, which is
    the lift source's current through the two resistors of the ckrx average.
    """
    high, low = DETECTOR["high"], DETECTOR["low"]
    current = DETECTOR["lift_current"]
    resistance = " + ".join(DETECTOR["lift_resistors"])
    lines = [".control",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
             "",
             "* search the code as the logic's trim loop does",
             "let result = 0",
             f"let step = {MIDDLE}",
             f"let trial = {MIDDLE}",
             f"repeat {lane_deck.TRIM_BITS}",
             "  alterparam trim_code = $&const.trial",
             "  reset",
             f"  save {high} {low}",
             f"  tran 1e-12 {TRIAL_STOP:.4e} 0 25e-12",
             f"  meas tran trial_high avg {high} from={TRIAL_SETTLE:.4e} to={TRIAL_STOP:.4e}",
             f"  meas tran trial_low avg {low} from={TRIAL_SETTLE:.4e} to={TRIAL_STOP:.4e}",
             f"  let input = trial_high - trial_low + abs({current}) * ({resistance})",
             "  echo trim trial $&const.trial: input $&input V",
             "  if input > 0",
             "    let const.result = const.trial",
             "  end",
             "  let const.step = const.step / 2",
             "  let const.trial = const.result + floor(const.step)",
             "end",
             "echo trim_code = $&const.result",
             "",
             "* run PRBS7 at the found code",
             "alterparam trim_code = $&const.result",
             "alterparam data_on = 1",
             "reset",
             f"save {' '.join(WAVES)}",
             f"tran 1e-12 {STOP:.4e} 0 25e-12",
             f"wrdata clockedge.txt {' '.join(WAVES)}",
             ".endc"]
    return lines


def search_deck(codes, bits):
    """The receive deck with its trim code from a parameter and the search ahead of the PRBS7 run.

    Sources only are added or changed, never a kit device, because a device's mismatch is drawn in
    the order of the deck's devices.
    """
    text = lane_deck.receive_deck("clock edge on PRBS7", codes, bits, "channel.spice", START, STOP)
    lines = text.splitlines()
    control = lines.index(".control")
    body = lines[1:control]
    trim = [number for number, line in enumerate(body) if line.startswith("xtrim ")]
    data = [number for number, line in enumerate(body) if line.startswith("vtxpad ")]
    if len(trim) != 1 or len(data) != 1:
        raise ValueError("the receive deck holds no single xtrim and vtxpad line")
    words = body[trim[0]].split()
    words[1:1 + lane_deck.TRIM_BITS] = [f"trim{bit}" for bit in range(lane_deck.TRIM_BITS)]
    body[trim[0]] = " ".join(words)
    body[data[0]] = quiet_data(body[data[0]])
    deck = [lines[0], f".param trim_code={MIDDLE} data_on=0"] + body + trim_sources()
    deck += search_control() + [".end"]
    return "\n".join(deck) + "\n"


def trials(log):
    """Trial codes of the search and their comparator inputs in volts, in the order run."""
    found = [(int(code), float(value)) for code, value in TRIAL.findall(log)]
    if len(found) != lane_deck.TRIM_BITS:
        raise ValueError(f"the search ran {len(found)} trials, not {lane_deck.TRIM_BITS}")
    return found


def search_result(found):
    """Code that a successive approximation ends on, from its trials' inputs."""
    result, step = 0, MIDDLE
    for code, value in found:
        if code != result + step:
            raise ValueError(f"trial {code} does not follow the search, {result + step} was due")
        if value > 0:
            result = code
        step //= 2
    return result


def clock_figures(data, vdd):
    """Slicer clock edges against the data opening, and the duty and spacing of ckrx and ckrxb."""
    time = data["time"]
    start, stop = WINDOW, WINDOW + 127 * UI + 1e-9
    if time[-1] < stop:
        raise ValueError(f"the run ends at {time[-1]:.4g} s, before the window's end at {stop:.4g} s")
    clocks = {clock: data[f"v({clock})"] for clock in ("ckrx", "ckrxb")}
    result, rises = skew.slicer_offsets(time, data["v(sl)"] - data["v(slb)"], clocks, vdd / 2, start, stop, UI)
    figures = {f"clock_offset_{clock}_ps": offset["worst_s"] * 1e12 for clock, offset in result["slicers"].items()}
    figures["clock_offset_ps"] = result["worst_s"] * 1e12
    figures["clock_duty_err_ps"] = cktrim.duty_error(time, data["v(ckrx)"], vdd / 2, start) * 1e12
    figures["clock_spacing_err_ps"] = cktrim.spacing_error(rises["ckrx"], rises["ckrxb"], UI) * 1e12
    return figures


def main():
    header, netlist, name, workdir = spice.environment()
    corner = spice.corner_values(name)
    spice.check_header(header.read_text(), corner)
    codes = corner_codes(header, netlist, workdir, corner)
    print(f"clockedge at {name}: vdd {corner['vdd']} V, vddq {corner['vddq']} V; codes t {codes['t']} "
          f"vref {codes['vref']}, trim searched in the run", flush=True)
    folder = workdir / "clockedge"
    folder.mkdir(parents=True, exist_ok=True)
    channel.write_channels(folder / "channel.spice")
    bits = prbs.prbs7(int((STOP - START) / UI) + 2).tolist()

    # search and measure in one run
    figures = spice.run(search_deck(codes, bits), folder, "clockedge", header, netlist)
    log = (folder / "clockedge.log").read_text()
    found = trials(log)
    code = search_result(found)
    if figures.get("trim_code") != code:
        raise ValueError(f"the run reports trim_code {figures.get('trim_code')}, its trials give {code}")
    for trial, value in found:
        report(f"trim_input_code{trial}_ps", value * PERIOD / (2 * corner["vdd"]) * 1e12)
    report("trim_code", code)

    # measure the clock edges at the found code
    for key, value in clock_figures(waves.read(folder / "clockedge.txt"), corner["vdd"]).items():
        report(key, abs(value) if key.startswith("clock_offset") else value)
    report("clockedge_cpu_s", sum(spice.CPU_SECONDS.values()))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, FileNotFoundError, KeyError, subprocess.TimeoutExpired) as error:
        sys.exit(f"clockedge.py: {error}")
