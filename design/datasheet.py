#!/usr/bin/env python3
"""Datasheet from a signoff run"""

import argparse
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.lane_deck import BALLS, BUMP, BUMP_COUNTS, GRID_RESISTANCE, PACKAGE_DECAP  # noqa: E402
from measure.spice import FIGURE  # noqa: E402

CORNERS = ("typical", "slow", "slow_cold", "fast")
REQUIRED = ("lane", "blocks", "logic")
OPTIONAL = ("divider", "cktrim", "lane25", "flow")
SAMPLED = ("zcal", "offsets", "cktrim", "clockedge")
# groups of decks that the blocks bench runs, named apart so that each row keeps its source
GROUP_BENCH = {"txblocks": "blocks", "rxblocks": "blocks"}
# benches that simulate the drawn cml_clkbuf, cml_div2 and cml_mux2 as extracted netlists
EXTRACTED = ("lane", "lane25", "txblocks", "divider")
NAMED = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=")
SOURCE = re.compile(r"^source commit: (\S+)\s*$", re.MULTILINE)
ASSUMES = re.compile(r"^model estimate at 1e-12 assumes (.+) at the pad\s*$", re.MULTILINE)
QUOTED = re.compile(r"\{(\w+)\.(\w+)\}")
SAMPLE = re.compile(r"^(\w+?)_sample_(\d+)$")

OVERVIEW = """caelum-bridge is the physical layer of a chiplet-to-chiplet link in IHP SG13G2 (sg13_lv devices). Sixteen
single-ended data wires run at 2 Gb/s beside one forwarded clock over 15 mm of organic-package microstrip
between a transmit die and a receive die. The transmit die serialises a 16-bit word a wire at 125 MHz in a
hybrid CMOS and CML serialiser and drives the wire from a calibrated N-over-N driver on a 0.4 V rail. The
receive die terminates each wire to ground, compares it with a trained reference in a pseudo-differential
preamplifier and samples it in two StrongARM slicers at half rate on the forwarded clock. The SystemVerilog
logic on each die calibrates the driver and termination against an off-die 1% resistor, trims the clock
receiver, trains the reference of every wire on PRBS7 and frames the words. The IP is delivered as one
slice in transistors (one data wire and the whole clock path) with the logic of one die."""

MODES = """## Modes

At 2 Gb/s (UI 500 ps) you supply the transmit die with a 1 GHz clock in quadrature (ck1g I and Q, CML
levels). The transmit die divides it to clk250 and clk125 for its logic and forwards it on the clock wire,
launched on the Q phase so that its edges arrive half a UI after the data edges. The receive die divides the
forwarded clock to clk250r and clk125r. In mission mode every wire carries 16 bits per clk125 cycle.
"""
MODE_25 = """A 2.5 Gb/s mode runs the same slice from a 1.25 GHz clock (UI 400 ps), with every divided clock faster by
the same factor. Its figures are given in the section on that mode."""
NO_MODE_25 = "This run has no 2.5 Gb/s bench (`lane25`), so the IP is specified at 2 Gb/s only."

SUPPLIES = """## Supplies

| Rail | Nominal | Feeds |
|---|---|---|
| vdd | 1.2 V | the core of both dies: serialiser, CML clock path, converters, pre-drivers, receive front end, slicers, deserialiser and logic |
| vddq | 0.4 V | the drivers' legs on the transmit die, and the reference DAC strings on the receive die |
| vss | 0 V | ground, one return a die |

Both rails must stay within 5% of nominal from -40 to 125 C. The sign-off corners are listed below, where
rext moves the off-die 1% calibration resistor with the corner.
"""

DIE_RAILS = """Each die has its own rails and ground. In the lane testbench every rail comes from a board source through
balls, a package plane with its decoupling, bumps and an on-die grid with MIM decoupling, and the other
fifteen wires draw their current from the same rails. The lane's rows hold on that network, whose parts are
given below. Every rail has its own balls and package capacitor, and each slice reaches the rail's bumps
through its own strap of the on-die grid.

| Part | Value |
|---|---|
| bumps, transmit die | {tx}, beside the signal bumps |
| bumps, receive die | {rx}, beside the signal bumps |
| each bump | {bump} |
| balls, each rail | {balls} |
| package capacitor, each rail | {package} |
| on-die grid | {grid:g} ohm strap a slice |
| decoupling | cap_cmim MIM on every branch, with the damped cells decap_vdd on both core rails and decap_vddq on the transmit driver rail of every slice |

The slicer clock edge depends on the receive core rail. With two bumps a rail and plain MIM decoupling it
failed its 50 ps limit ("Receive core rail resonance with the whole bus").

The data slice, the clock path and the other wires are fed as separate branches, so each can be read on its
own. The table gives the noise, peak to peak over the compared bits, of each branch against its die's ground,
and of each ground against the package."""

NOISE = [
    ("lane", "vddq_d_noise_mv", "transmit die: vddq at the data wire's driver", "mV"),
    ("lane", "vdd_txd_noise_mv", "transmit die: vdd at the data slice", "mV"),
    ("lane", "vdd_txc_noise_mv", "transmit die: vdd at the clock path", "mV"),
    ("lane", "vss_tx_noise_mv", "transmit die: ground bounce", "mV"),
    ("lane", "vdd_rxd_noise_mv", "receive die: vdd at the data slice", "mV"),
    ("lane", "vdd_rxc_noise_mv", "receive die: vdd at the clock path", "mV"),
    ("lane", "vddq_r_noise_mv", "receive die: vddq at the reference DAC", "mV"),
    ("lane", "vss_rx_noise_mv", "receive die: ground bounce", "mV"),
]

# analog slice: die, scope, ports, cell, direction, function
SLICE_PORTS = [
    ("transmit", "per wire", "d0..d7", "ser_cmos8to2", "in",
     "byte from the logic (`tx_beats`), taken on ck250, d0 sent first"),
    ("transmit", "per wire", "pu0..pu6, pd0..pd6", "tx_driver", "in",
     "pull-up and pull-down codes (`pu_code`, `pd_code`)"),
    ("transmit", "per wire", "pad", "pad_esd", "out", "data pad, about 200 fF with its ESD diodes"),
    ("transmit", "shared", "inp, inn", "cml_clkbuf", "in",
     "ck1g I into one buffer and ck1g Q into the other, 1 GHz, CML levels"),
    ("transmit", "shared", "rstin", "rst_sync", "in", "external reset, released on ck1g"),
    ("transmit", "shared", "q", "cmos_div2", "out",
     "clk250 and clk125 for the logic, from the two dividers after ck500"),
    ("transmit", "shared", "pad", "pad_esd", "out", "clock pad, placed between two ground pads"),
    ("transmit", "shared", "vdd, vddq, vss", "tx_driver", "supply", "core rail, driver rail and ground"),
    ("receive", "per wire", "pad", "pad_esd", "in", "data pad"),
    ("receive", "per wire", "t0..t6", "rx_term", "in", "termination code (`t_code`)"),
    ("receive", "per wire", "v0..v6", "rx_vref", "in", "the wire's reference code (its field of `vref_code`)"),
    ("receive", "per wire", "q0..q7", "des2to8", "out", "received byte (`rx_beats`) on ck250r, q0 received first"),
    ("receive", "shared", "pad", "pad_esd", "in", "clock pad"),
    ("receive", "shared", "tr0..tr4", "rx_cktrim", "in", "clock receiver trim code (`trim_code`)"),
    ("receive", "shared", "dcd", "rx_cktrim", "out", "duty comparator (`trim_cmp`), decided on ck125r"),
    ("receive", "shared", "rstin", "rst_sync", "in", "external reset, released on ckrx"),
    ("receive", "shared", "q", "cmos_div2", "out", "clk250r and clk125r for the logic"),
    ("receive", "shared", "vdd, vddq, vss", "rx_vref", "supply", "core rail, reference DAC rail and ground"),
    ("both", "shared", "pu0..pu6, pd0..pd6, t0..t6", "zcal", "in", "replica code of the leg under test (`zcal_code`)"),
    ("both", "shared", "leg0, leg1, swap", "zcal", "in", "leg under test and pin swap (`zcal_leg`, `zcal_swap`)"),
    ("both", "shared", "ck", "zcal", "in", "comparator clock, clk125"),
    ("both", "shared", "rext", "zcal", "inout", "off-die 1% resistor to ground"),
    ("both", "shared", "cmp", "zcal", "out", "comparator decision (`zcal_cmp`)"),
]

LOGIC_PORTS = [
    ("rst_n", "1", "in", "external reset, low active"),
    ("clk125, clk250", "1 each", "in", "transmit divider outputs"),
    ("clk125r, clk250r", "1 each", "in", "receive divider outputs, idle on the transmit die"),
    ("rx_role", "1", "in", "strap, 1 on the receive die"),
    ("reg_addr, reg_write, reg_wdata, reg_rdata", "5, 1, 16, 16", "in, in, in, out",
     "register port on clk125, read data one cycle after the address"),
    ("tx_data, rx_data, rx_valid", "256, 256, 1", "in, out, out", "mission words, wire w in bits 16w to 16w+15"),
    ("tx_beats, rx_beats", "128 each", "out, in", "bytes to ser_cmos8to2 and from des2to8, bit 0 first on the wire"),
    ("zcal_leg, zcal_swap, zcal_code, zcal_cmp", "2, 1, 7, 1", "out, out, out, in",
     "replica leg (0 pull-up, 1 pull-down, 2 termination), pin swap, replica code, comparator"),
    ("trim_code, trim_cmp", "5, 1", "out, in", "clock receiver trim and its duty comparator"),
    ("pu_code, pd_code, t_code", "7 each", "out", "calibrated codes, 64 until calibrated and in the error state"),
    ("vref_code", "112", "out", "reference code of each wire, 64 until trained and in the error state"),
    ("state, sequencer_error, mission", "4, 1, 1", "out", "sequencer state and flags"),
]

REGISTERS = """## Registers

Each die has one register port on clk125. Only CTRL can be written.

| Address | Name | Access | Bits |
|---|---|---|---|
| 0x00 | CTRL | read and write | 0 rx_go, 1 tx_proceed, 2 tx_mission |
| 0x01 | STATUS | read | 3:0 state, 4 calibrated, 5 sending PRBS7, 6 trained, 7 mission, 8 error, 9 rx_role, 10 forwarded clock running, 11 trimmed, 12 reference search repeated |
| 0x02 | ERROR | read | 7:4 state that failed, 3:0 cause |
| 0x03 to 0x06 | PU, PD, T, TRIM | read | the codes in use |
| 0x07 | RUNS | read | 5:0 the straight run and 13:8 the swapped run of the last impedance leg searched |
| 0x10 to 0x1F | VREF0 to VREF15 | read | 6:0 the wire's reference code, 15:8 the length of its error-free run |

States, error causes and the safe codes of the error state are described in "Bring-up logic", sections
Bring-up and Errors and safe codes.
"""

BRING_UP = """## Bring-up

Each die calibrates its pull-up, pull-down and termination legs against its off-die resistor when it
leaves reset. The codes are then held. The impedance rows hold at the temperature and supplies at which the
die left reset. Calibrated at typical and run at 125 C and low supply, the driver's legs fail the 10% window.
Reset both dies to calibrate again when temperature or supply has moved.

Once calibrated, the transmit die sends PRBS7 on every wire. The receive die waits until the forwarded
clock runs, trims its clock receiver and waits for the host. You must then:

1. Wait until the transmit die shows "sending PRBS7" and the receive die shows "trimmed", then set the
   receive die's rx_go. The receive die searches the reference code of every wire.
2. Wait until the receive die shows "trained", then set the transmit die's tx_proceed. The transmit die
   sends the framing word and the receive die aligns every wire.
3. Wait until the receive die shows "mission", then set the transmit die's tx_mission.
"""
HOST_WINDOW = """Every waiting state ends in the error state after {limit} us, so the two dies must leave reset close
enough together for you to act in time. With the transmit die released first the window is {tx} us,
and with the receive die first {rx} us, both from a bring-up whose reference search repeats its sweep once and
both less your own reaction times (logic bench on the model's tables).
"""

LINK_BUDGET = """## Link budget at the slow corner

The plan budgets the eye at the receive pad at the slow corner as a peak-distortion eye, with both
neighbours switching within 50 ps of the victim's grid in their worst patterns. Each line is shown beside
what this run measured for it at slow. The run measures loss, ISI and crosstalk only together, in the eye.

| Line of the plan | Height | Width | This run at slow | Source |
|---|---|---|---|---|
"""
BUDGET_LINES = [
    ("Swing at the receive pad, impedances 6% apart", "180 mV", "500 ps",
     "pull-up {blocks.driver_pullup_ohm}, pull-down {blocks.driver_pulldown_ohm} (chords at vddq/2), termination "
     "{blocks.termination_ohm} (at vddq/4) ohm at the logic's codes", "schematic, blocks"),
    ("Edge and channel loss on the main cursor", "-27 mV", "",
     "pad edge {blocks.pad_edge_min_ps} to {blocks.pad_edge_max_ps} ps (10-90%)", "extracted, blocks"),
    ("ISI of the channel and pads", "-35 mV", "-60 ps",
     "crossings at the receive pad spread over {lane.pad_pattern_jitter_ps} ps, with crosstalk and reflections",
     "extracted, lane"),
    ("Crosstalk, both neighbours, 150-200 ps edges", "-25 mV", "-30 ps", "in the line above and in the eye", ""),
    ("Residual reflections after calibration", "-3 mV", "-10 ps",
     "return loss {blocks.tx_return_loss_db} dB at the transmit pads and {blocks.rx_return_loss_db} dB at the "
     "receive pads, worst up to 2 GHz", "schematic, blocks"),
    ("Transmit duty-cycle error", "", "-10 ps", "cml2cmos duty-cycle error {blocks.cml2cmos_dcd_ps} ps",
     "extracted, blocks"),
    ("Left at the pad (limits 80 mV and 0.6 UI)", "90 mV", "390 ps (0.78 UI)",
     "model {blocks.model_eye_height_mv} mV and {blocks.model_eye_width_ui} UI, transistor lane "
     "{lane.eye_height_mv} mV and {lane.eye_width_ui} UI", "model, blocks; extracted, lane"),
]
EYE = [
    ("lane", "bits_compared", "PRBS7 bits compared in the transistor lane", "bits"),
    ("lane", "bit_errors", "PRBS7 errors in those bits", "bits"),
    ("lane", "eye_height_mv", "eye height at the receive pad", "mV"),
    ("lane", "eye_width_ui", "eye width at the receive pad", "UI"),
    ("lane", "eye_margin_vref_mv", "margin about vref at the opening's centre, smaller side", "mV"),
    ("lane", "model_pattern_eye_height_mv", "model: eye height of the same bits", "mV"),
    ("lane", "model_pattern_eye_width_ui", "model: eye width of the same bits", "UI"),
    ("lane", "eye_height_model_err_pct", "model against transistors, eye height", "%"),
    ("lane", "eye_width_model_err_pct", "model against transistors, eye width", "%"),
    ("blocks", "model_eye_height_mv", "model: worst-case eye height", "mV"),
    ("blocks", "model_eye_width_ui", "model: worst-case eye width", "UI"),
    ("blocks", "model_eye_width_1e12_ui", "model estimate: eye width at 1e-12", "UI"),
]

CLOCK_BUDGET = """## Clock edge budget

The slicer clock edge must lie within 50 ps of the data opening's centre. The plan splits that into the
lines below, 44 ps in all, and leaves the supply networks out of the sum. The transistor lane includes
them, with the whole bus drawing its current on both dies, so its edge is the one to hold to the limit.
"""
CLOCK_LINES = [
    ("lane", "launch_offset_err_ps", "transmit launch, clock against half a UI after the data at the pads", "10"),
    ("rxblocks", "rx_dbuf_skew_ps", "rx_dbuf against rx_clkbuf", "15"),
    ("lane", "rx_pad_to_slicer_skew_ps",
     "data against clock from pad to slicer (the line above and the two front-end copies)", "20"),
    ("txblocks", "cml2cmos_dcd_ps", "cml2cmos duty-cycle error", "4"),
    ("rxblocks", "rx_limit_dcd_ps", "rx_limit duty-cycle error", "4"),
    ("lane", "ckrx_duty_error_ps", "clock tree duty-cycle error in the lane, at the logic's trim code", "4"),
    (None, None, "crosstalk on the shielded clock wire", "2"),
    ("lane", "clock_offset_ps", "slicer clock edge farthest from the opening's centre", "44"),
]

ENERGY = """## Energy per bit

Energy is charged to one data wire with a sixteenth of the clock path, over the compared bits of the
transistor lane. The plan's split at typical is given by supply branch beside the lane's.
"""
ENERGY_LINES = [
    ("vdd_txd", "1",
     "transmit core of the data slice (mux and latch 1.2, converter and pre-driver 0.4, serialiser 0.15)", "1.75"),
    ("vddq_d", "1", "driver rail, driver and termination", "0.4"),
    ("vdd_rxd", "1",
     "receive core of the data slice (preamplifier and limiter 0.8, delay and slicers 0.25, deserialiser 0.15)",
     "1.2"),
    ("vddq_r", "1", "reference DAC string", ""),
    ("vdd_txc", "1/16", "transmit clock path, core", "0.9 with the two below"),
    ("vddq_c", "1/16", "clock wire's driver", ""),
    ("vdd_rxc", "1/16", "receive clock path, core", ""),
]
IMPEDANCE = """Every impedance of the tables below is a chord with the pad at vddq/2 (termination at vddq/4), with
the pull-up taken as (vddq - V)/I and the pull-down and termination as V/I. The legs are not linear. Away
from that point the chord differs, and the pull-down's is lower with the pad near 0 V.
"""

NO_SPLIT = "The lane of this run printed no energy by supply branch, so those rows read not measured."

TIMING = """## Calibration and training time

Calibration and training are estimated by the compiled logic on each corner's model tables. The blocks
bench runs the logic on the tables that it builds at its corner, and the logic bench on the committed tables.
Both assume that the forwarded clock already runs and leave out the time that the receive die waits for
you. A search that is not repeated runs a fixed number of steps, so it takes the same time at every corner.
"""
TIMING_ROWS = [
    ("blocks", "model_zcal_time_us", "model estimate: the three impedance legs", "us"),
    ("blocks", "model_cal_time_us", "model estimate: receive die's release to trained", "us"),
    ("logic", "clock_check_time_us", "logic bench: forwarded-clock check", "us"),
    ("logic", "trim_time_us", "logic bench: clock receiver trim", "us"),
    ("logic", "vref_time_us", "logic bench: reference search", "us"),
    ("logic", "train_time_us", "logic bench: later release to mission, host polling every microsecond", "us"),
    ("blocks", "pu_code", "model: pull-up code found by the logic", ""),
    ("blocks", "pd_code", "model: pull-down code found by the logic", ""),
    ("blocks", "t_code", "model: termination code found by the logic", ""),
    ("blocks", "vref_code", "model: reference code found by the logic", ""),
    ("blocks", "trim_code", "model: clock receiver trim code found by the logic", ""),
]

TRANSMITTER = [
    ("blocks", "driver_pullup_ohm", "pull-up impedance at the logic's code, chord at vddq/2", "ohm"),
    ("blocks", "driver_pulldown_ohm", "pull-down impedance at the logic's code, chord at vddq/2", "ohm"),
    ("blocks", "tx_return_loss_db", "return loss at the transmit pads to 2 GHz, worst case", "dB"),
    ("txblocks", "pad_edge_min_ps", "pad edge 10-90%, fastest", "ps"),
    ("txblocks", "pad_edge_max_ps", "pad edge 10-90%, slowest", "ps"),
    ("txblocks", "legs_both_on_ps", "legs conducting together within a group", "ps"),
    ("txblocks", "legs_both_off_ps", "no group of either leg on", "ps"),
    ("lane", "launch_offset_ps", "clock wire after data wire at the pads", "ps"),
    ("txblocks", "handoff_setup_ps", "setup margin at the CML retiming latch", "ps"),
    ("txblocks", "handoff_hold_ps", "hold margin at the CML retiming latch", "ps"),
    ("lane", "ck250_freq_mhz", "ck250 from the transistor clock chain", "MHz"),
    ("lane", "ck250_duty_pct", "ck250 duty cycle", "%"),
    ("txblocks", "clkbuf_swing_mv", "clock buffer swing a side into the full spine", "mV"),
    ("txblocks", "mux_latch_swing_mv", "mux latch swing a side", "mV"),
    ("txblocks", "div_common_source_v", "divider common source", "V"),
    ("divider", "fmax_ghz", "cml_div2 highest input frequency", "GHz"),
    ("divider", "swing_mv", "cml_div2 swing a side at 1 GHz in", "mV"),
    ("divider", "iq_spacing_ps", "cml_div2 I to Q at 1 GHz in", "ps"),
    ("lane", "startup_bits", "start-up before the first compared bit", "UI"),
]
RECEIVER = [
    ("blocks", "termination_ohm", "termination at the logic's code, chord at vddq/4", "ohm"),
    ("blocks", "rx_return_loss_db", "return loss at the receive pads to 2 GHz, worst case", "dB"),
    ("lane", "rx_pattern_jitter_ps", "pattern jitter at the slicer inputs, peak to peak", "ps"),
    ("lane", "rx_added_jitter_ps", "pattern jitter added by the front end", "ps"),
    ("rxblocks", "rx_threshold_err_mv", "decision threshold against vref", "mV"),
    ("rxblocks", "rx_preamp_gain_min", "preamplifier gain, worst common mode", ""),
    ("rxblocks", "rx_preamp_bw_min_ghz", "preamplifier bandwidth, worst common mode", "GHz"),
    ("rxblocks", "rx_clkbuf_duty_error_ps", "clock tree duty-cycle error", "ps"),
    ("rxblocks", "rx_slicer_ck_to_q_ps", "slicer clock to q", "ps"),
    ("rxblocks", "handoff_des_ck500r_setup_ps", "deserialiser: ck500r before the next ckrx rise", "ps"),
    ("rxblocks", "handoff_des_ck250r_hold_ps", "deserialiser: word after ck250r", "ps"),
    ("rxblocks", "rx_vref_settle_ns", "reference DAC settling", "ns"),
    ("rxblocks", "rx_clkref_mean_err_mv", "clock reference against the wire's mean", "mV"),
    ("cktrim", "clock_duty_err_ps", "ckrx duty-cycle error after trim, bench clock with 60 ps edges", "ps"),
    ("lane", "ckrxb_spacing_error_ps", "ckrxb rise after ckrx rise, less one UI, in the lane", "ps"),
]

MISMATCH = [
    ("zcal", "driver_pullup_ohm", "pull-up after calibration, chord at vddq/2", "ohm"),
    ("zcal", "driver_pulldown_ohm", "pull-down after calibration, chord at vddq/2", "ohm"),
    ("zcal", "termination_ohm", "termination after calibration, chord at vddq/4", "ohm"),
    ("offsets", "rx_offset_mv", "receiver input offset, preamplifier to slicer", "mV"),
    ("cktrim", "clock_duty_err_ps", "ckrx duty-cycle error after trim", "ps"),
    ("clockedge", "clock_offset_ps", "slicer clock edge from the opening's centre, trimmed on its own sample", "ps"),
]

MODE_25_ROWS = [
    ("lane25", "bits_compared", "PRBS7 bits compared", "bits"),
    ("lane25", "bit_errors", "PRBS7 errors in those bits", "bits"),
    ("lane25", "eye_height_mv", "eye height at the receive pad", "mV"),
    ("lane25", "eye_width_ui", "eye width at the receive pad (UI of 400 ps)", "UI"),
    ("lane25", "eye_margin_vref_mv", "margin about vref at the opening's centre, smaller side", "mV"),
    ("lane25", "clock_offset_ps", "slicer clock edge farthest from the opening's centre", "ps"),
    ("lane25", "energy_pj_per_bit", "energy, one wire and a sixteenth of the clock path", "pJ/bit"),
]

FLOW_ROWS = [
    ("route_violations", "routing violations", "markers"),
    ("derate_pct", "on-chip variation derate applied", "%"),
    ("setup_slack_slow_ns", "setup slack, slow Liberty", "ns"),
    ("hold_slack_slow_ns", "hold slack, slow Liberty", "ns"),
    ("setup_slack_fast_ns", "setup slack, fast Liberty", "ns"),
    ("hold_slack_fast_ns", "hold slack, fast Liberty", "ns"),
    ("flow_cpu_s", "CPU time of the flow", "s"),
]


def figures(log):
    """Every 'name = number' line of a command or deck log; the first value of a name wins."""
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), float(match.group(2)))
        elif NAMED.match(line):
            sys.exit(f"{log} holds a garbled figure line: {line.strip()!r}")
    return found


def log_of(folder):
    """The command or deck log of one run folder, or None."""
    return next((path for path in (folder / "command.log", folder / "run.log") if path.exists()), None)


def collect(run):
    """Figures by bench and corner, and sampled figures by bench, from a signoff run folder."""
    table, samples = {}, {}
    for bench in REQUIRED + OPTIONAL:
        if not (run / bench).is_dir():
            if bench in REQUIRED:
                sys.exit(f"the run under {run} has no {bench} bench")
            continue
        for corner in CORNERS:
            log = log_of(run / bench / corner)
            table[(bench, corner)] = figures(log) if log else None
    for bench in SAMPLED:
        folders = sorted((run / bench).glob("*_sample_*")) if (run / bench).is_dir() else []
        samples[bench] = [(SAMPLE.match(folder.name).group(1), figures(log))
                          for folder in folders if SAMPLE.match(folder.name) and (log := log_of(folder))]
    return table, samples


def run_commit(run):
    """The one commit that every log of the run names, or None when they name none or several."""
    named = set()
    for log in list(run.glob("*/*/command.log")) + list(run.glob("*/*/run.log")):
        named.update(SOURCE.findall(log.read_text()))
    return named.pop() if len(named) == 1 else None


def limits(files, sampled=False):
    """Limit text by figure, from the specification's rows and the project's own budget rows.

    sampled picks the rows judged over mismatch samples, whose text names the statistic if any.
    """
    bounds = {}
    for path, own in files:
        for row in tomllib.loads(path.read_text()).get("spec", []):
            if bool(row.get("samples")) != sampled:
                continue
            low, high = row.get("min"), row.get("max")
            text = f"{low:g} to {high:g}" if low is not None and high is not None else \
                f"at least {low:g}" if low is not None else f"at most {high:g}"
            if row.get("statistic"):
                text = f"{row['statistic'].replace('3sigma', '3 sigma')} {text}"
            entry = (("budget, " if own else "") + ("stretch, " if row.get("stretch") else "") + text,
                     tuple(row.get("corners") or ()))
            bounds.setdefault(row["figure"], []).append(entry)

    # Drop a bound held at some corners when the same bound holds at every corner.
    merged = {}
    for figure, entries in bounds.items():
        everywhere = {text for text, corners in entries if not corners}
        kept = [text + (f" at {', '.join(corners)}" if corners else "")
                for text, corners in entries if not corners or text not in everywhere]
        merged[figure] = "; ".join(dict.fromkeys(kept))
    return merged


def source(bench, text):
    """Where a row's figure comes from: the model, the extracted core or the schematics, and its bench."""
    netlists = "extracted" if bench in EXTRACTED else "schematic"
    if text.startswith("model against"):
        kind = f"model and {netlists}"
    else:
        kind = "model" if bench == "logic" or text.startswith("model") else netlists
    return f"{kind}, {GROUP_BENCH.get(bench, bench)}"


def cell(value):
    if value is None:
        return "not measured"
    if abs(value) >= 100 or value == int(value):
        return f"{value:.0f}"
    return f"{value:.3g}"


def value(table, bench, corner, name):
    """One figure as table text: a number, not measured, or not run."""
    bench = GROUP_BENCH.get(bench, bench)
    if bench == "logic":
        found = table.get(("logic", "typical"))
        name = f"case_train_{corner}_{name}"
    else:
        found = table.get((bench, corner))
    return "not run" if found is None else cell(found.get(name))


def corner_table(table, rows, bound):
    """A table of figures at every corner, each row with its limit and source."""
    lines = ["| Figure | Unit | Limit | Source | " + " | ".join(CORNERS) + " |",
             "|---|---|---|---|" + "---|" * len(CORNERS)]
    for bench, name, text, unit in rows:
        limit = bound.get(f"{GROUP_BENCH.get(bench, bench)}.{name}", "")
        values = [value(table, bench, corner, name) for corner in CORNERS]
        lines.append(f"| {text} | {unit} | {limit} | {source(bench, text)} | " + " | ".join(values) + " |")
    return lines + [""]


def spread(samples, bench, name):
    """Corner, count, least, greatest and mean plus and minus 3 sigma of a figure over a bench's samples."""
    found = [(corner, logged[name]) for corner, logged in samples.get(bench, []) if name in logged]
    if not found:
        return None
    values = [number for _, number in found]
    centre = statistics.mean(values)
    sigma = statistics.stdev(values) if len(values) > 1 else 0.0
    return (", ".join(dict.fromkeys(corner for corner, _ in found)), len(values), min(values), max(values),
            centre - 3 * sigma, centre + 3 * sigma)


def bumps(die):
    """Count of a die's supply bumps, then each rail's share."""
    own = {rail.removesuffix(f"_{die}"): count for rail, count in BUMP_COUNTS.items() if rail.endswith(f"_{die}")}
    return f"{sum(own.values())}: " + ", ".join(f"{rail} {count}" for rail, count in own.items())


def parasitics(inductance, resistance):
    return f"{inductance * 1e12:g} pH and {resistance * 1e3:g} mohm"


def pending(path):
    """Key and reason of every row of a pending list."""
    rows = []
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            rows.append((key, reason.strip().replace("|", "\\|")))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=str(ROOT / "build/signoff/lane/spec"))
    parser.add_argument("--out", default=str(ROOT / "doc/datasheet.md"))
    parser.add_argument("--commit", help="commit of the run, when its logs do not name one")
    parser.add_argument("--core", help="spec folder of a signoff run of signoff/cml_core.toml, whose divider "
                                       "bench gives the divider rows at every corner")
    parser.add_argument("--checkout", help="the checkout that made the run, for its limits and pending list "
                                           "(default: four folders above the run)")
    args = parser.parse_args()
    run = Path(args.run)
    if not run.is_dir():
        sys.exit(f"no signoff run at {run}")
    checkout = Path(args.checkout) if args.checkout else run.resolve().parents[3]
    needed = [checkout / "signoff" / name for name in ("lane.limits.toml", "lane.toml", "pending")]
    if not all(path.exists() for path in needed):
        sys.exit(f"{checkout} holds no signoff/lane.limits.toml, lane.toml and pending for the run under {run}")
    table, samples = collect(run)

    # take the divider at every corner from the drawn core's run
    core_note = ""
    limit_files = [(needed[0], False), (needed[1], True)]
    if args.core:
        core = Path(args.core)
        logs = {corner: log_of(core / "divider" / corner) for corner in CORNERS}
        if not all(logs.values()):
            sys.exit(f"the drawn core's run under {core} has no divider log at "
                     f"{', '.join(corner for corner, log in logs.items() if not log)}")
        for corner, log in logs.items():
            table[("divider", corner)] = figures(log)
        core_note = ",\nand of `signoff run signoff/cml_core.toml` for the divider rows,"
        if (checkout / "signoff/cml_core.limits.toml").exists():
            limit_files.append((checkout / "signoff/cml_core.limits.toml", False))
    bound, sampled_bound = limits(limit_files), limits(limit_files, sampled=True)
    commit = args.commit or run_commit(run)
    if not commit or commit == "unknown":
        sys.exit(f"the logs under {run} name no single source commit; give it with --commit")
    if commit.endswith("-modified"):
        sys.exit(f"the run under {run} simulated uncommitted changes to {commit[:-9]}; "
                 "quote a run of a clean tree")

    # read what the model assumes for its rate
    stated = [ASSUMES.findall(log_of(run / "blocks" / corner).read_text())
              for corner in CORNERS if table[("blocks", corner)] is not None]
    if not stated or any(len(found) != 1 for found in stated) or len({found[0] for found in stated}) != 1:
        sys.exit(f"the blocks logs under {run} must each state the one set of jitter and noise of the model's rate")
    assumption = stated[0][0]
    bits = [value(table, "lane", corner, "bits_compared") for corner in CORNERS]

    # heading and sources
    lines = ["# caelum-bridge datasheet", "",
             "This file is generated by design/datasheet.py from the logs of `signoff run signoff/lane.toml`"
             f"{core_note}", f"on commit {commit}. Hand edits are lost when it is generated again.", "", OVERVIEW, "",
             "## Sources", "",
             "Every figure below comes from the run named above and names its source and bench. Model means the",
             "project's link model, built from the block runs of the same corner, or the compiled logic on the",
             "model's tables. Schematic means transistor netlists of the cells with estimated wire loads. Extracted",
             "means that the bench simulates the drawn cml_clkbuf, cml_div2 and cml_mux2 as extracted netlists and",
             f"every other cell as its schematic. The transistor lane compares {', '.join(bits)} PRBS7 bits at",
             f"{', '.join(CORNERS)}, which proves no low error rate. A rate from the model is an estimate",
             f"that assumes {assumption} at the receive pad. Limits are the specification's, and a",
             "limit marked budget is a line of the plan that the project holds as its own row.", ""]

    # modes and supplies
    benches = {bench for bench, _ in table}
    lines += MODES.split("\n") + [MODE_25 if "lane25" in benches else NO_MODE_25, ""]
    lines += SUPPLIES.split("\n")
    lines += ["| Corner | Devices | vdd | vddq | Temperature | Passives | rext |", "|---|---|---|---|---|---|---|"]
    for corner in tomllib.loads(needed[0].read_text())["corner"]:
        params = corner.get("params", {})
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {params.get('vddq', 0):g} V | "
                     f"{corner['temp']} C | {corner.get('res', 'typical')} | {params.get('rext_pct', 0):+g}% |")

    # the lane testbench's supply network
    network = DIE_RAILS.format(
        tx=bumps("tx"), rx=bumps("rx"), bump=parasitics(*BUMP), balls=parasitics(*BALLS),
        package=f"{PACKAGE_DECAP[0] * 1e9:g} nF with {parasitics(*PACKAGE_DECAP[1:])}", grid=GRID_RESISTANCE)
    lines += ["", network, ""] + corner_table(table, NOISE, bound)

    # ports
    lines += ["## Ports", "", "The analog slice of each die has the ports below. Per-wire ports are repeated on every",
              "data wire, and shared ports serve the whole bus.", "",
              "| Die | Scope | Port | Cell | Direction | Function |", "|---|---|---|---|---|---|"]
    lines += [f"| {die} | {scope} | {ports} | {name} | {direction} | {text} |"
              for die, scope, ports, name, direction, text in SLICE_PORTS]
    lines += ["", "The logic of each die (`phy_ctrl`) has the ports below, with 16 wires.", "",
              "| Port | Width | Direction | Function |", "|---|---|---|---|"]
    lines += [f"| {ports} | {width} | {direction} | {text} |" for ports, width, direction, text in LOGIC_PORTS]
    lines += ["", *REGISTERS.split("\n")]

    # bring-up
    logic = table.get(("logic", "typical")) or {}
    windows = [logic.get(name) for name in ("host_limit_us", "host_window_tx_first_us", "host_window_rx_first_us")]
    lines += BRING_UP.split("\n")
    if any(number is None for number in windows):
        lines += ["The logic bench of this run printed no host window, so none is given here.", ""]
    else:
        window = HOST_WINDOW.format(limit=f"{windows[0]:.1f}", tx=f"{windows[1]:.1f}", rx=f"{windows[2]:.1f}")
        lines += window.split("\n")

    # link and clock budgets
    lines += LINK_BUDGET.rstrip("\n").split("\n")
    for item, height, width, measured, where in BUDGET_LINES:
        quoted = QUOTED.sub(lambda match: value(table, match.group(1), "slow", match.group(2)), measured)
        lines.append(f"| {item} | {height} | {width} | {quoted} | {where} |")
    lines += ["", "The eye at every corner:", ""] + corner_table(table, EYE, bound)
    lines += CLOCK_BUDGET.split("\n")
    lines += ["| Line of the plan | Budget (ps) | Limit | Source | " + " | ".join(CORNERS) + " |",
              "|---|---|---|---|" + "---|" * len(CORNERS)]
    for bench, name, text, budget in CLOCK_LINES:
        values = [value(table, bench, corner, name) if bench else "not measured alone" for corner in CORNERS]
        limit = bound.get(f"{GROUP_BENCH.get(bench, bench)}.{name}", "") if bench else ""
        where = source(bench, text) if bench else ""
        lines.append(f"| {text} | {budget} | {limit} | {where} | " + " | ".join(values) + " |")
    edge = spread(samples, "clockedge", "clock_offset_ps")
    if edge:
        lines += ["", f"Under mismatch at {edge[0]} the clockedge bench, whose rails are quiet, puts the edge "
                      f"{cell(edge[2])} to",
                  f"{cell(edge[3])} ps from the centre over {edge[1]} samples (schematic), each trimmed on its own "
                  "sample,",
                  "against the receive path's share of 28 ps."]
    lines.append("")

    # energy
    lines += ENERGY.split("\n")
    lines += ["| Supply branch | Share | Plan (pJ/bit) | Limit | Source | " + " | ".join(CORNERS) + " |",
              "|---|---|---|---|---|" + "---|" * len(CORNERS)]
    for net, share, text, plan in ENERGY_LINES + [("", "", "all branches", "4.3")]:
        name = f"energy_{net}_pj_per_bit" if net else "energy_pj_per_bit"
        values = [value(table, "lane", corner, name) for corner in CORNERS]
        label = f"{net}: {text}" if net else text
        lines.append(f"| {label} | {share} | {plan} | {bound.get(f'lane.{name}', '')} | extracted, lane | "
                     + " | ".join(values) + " |")
    split = [value(table, "lane", corner, f"energy_{net}_pj_per_bit") for net, *_ in ENERGY_LINES for corner in CORNERS]
    lines += ["", NO_SPLIT, ""] if "not measured" in split else [""]

    # calibration and training
    lines += TIMING.split("\n") + corner_table(table, TIMING_ROWS, bound)

    # transmitter, receiver and mismatch
    lines += ["## Transmitter", ""] + IMPEDANCE.split("\n") + corner_table(table, TRANSMITTER, bound)
    lines += ["## Receiver", ""] + corner_table(table, RECEIVER, bound)
    lines += ["## Under mismatch", "", "Mismatch samples use fixed seeds, and every figure here is schematic. The mean",
              "plus and minus 3 sigma is given where the limit holds that statistic.", "",
              "| Figure | Unit | Limit | Bench | Corner | Samples | Least | Greatest | 3 sigma about the mean |",
              "|---|---|---|---|---|---|---|---|---|"]
    for bench, name, text, unit in MISMATCH:
        limit = sampled_bound.get(f"{bench}.{name}", "")
        found = spread(samples, bench, name)
        numbers = ["not run", "0", "", "", ""]
        if found:
            sigma = f"{cell(found[4])} to {cell(found[5])}" if "3 sigma" in limit else ""
            numbers = [found[0], str(found[1]), cell(found[2]), cell(found[3]), sigma]
        lines.append(f"| {text} | {unit} | {limit} | {bench} | " + " | ".join(numbers) + " |")
    lines.append("")

    # optional benches
    if "lane25" in benches:
        lines += ["## 2.5 Gb/s", "",
                  "The transistor lane at 2.5 Gb/s runs from a 1.25 GHz forwarded clock (UI 400 ps).", ""]
        lines += corner_table(table, MODE_25_ROWS, bound)
    if "flow" in benches:
        flow = table.get(("flow", "typical"))
        if flow is None:
            sys.exit(f"the flow bench under {run} has no log")
        lines += ["## Place and route of the logic", "",
                  "The logic goes through the kit's stock OpenROAD flow, timed with the slow and fast Liberty and an",
                  "on-chip variation derate. These figures come from the routed logic, not from transistors.", "",
                  "| Figure | Unit | Limit | Source | Value |", "|---|---|---|---|---|"]
        # The flow runs once, so the limits' corner means nothing here.
        lines += [f"| {text} | {unit} | {bound.get(f'flow.{name}', '').removesuffix(' at typical')} | "
                  f"routed logic, flow | {cell(flow.get(name))} |" for name, text, unit in FLOW_ROWS]
        lines.append("")

    # open items
    lines += ["## What stays open", "",
              "The rows below stand on the run's pending list. Each is still run and printed, and",
              "no release is cut while one stands.", "", "| Key | Reason |", "|---|---|"]
    lines += [f"| {key} | {reason} |" for key, reason in pending(needed[2])]
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"wrote {args.out} from {run}")


if __name__ == "__main__":
    main()
