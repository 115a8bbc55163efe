#!/usr/bin/env python3
"""Datasheet tables from a signoff run"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.spice import FIGURE  # noqa: E402

CORNERS = ("typical", "slow", "slow_cold", "fast")
BENCHES = ("blocks", "lane", "divider", "cktrim", "logic")
# groups of decks that the blocks bench runs, named apart so that each row keeps its source
GROUP_BENCH = {"txblocks": "blocks", "rxblocks": "blocks"}
SOURCE = re.compile(r"^source commit: (\S+)\s*$", re.MULTILINE)
# benches that simulate the drawn cml_clkbuf, cml_div2 and cml_mux2 as extracted netlists
EXTRACTED = ("lane", "txblocks", "divider")

SECTIONS = {
    "Lane (transistors, 127-bit PRBS7 through pads and channel)": [
        ("lane", "bit_errors", "PRBS7 bit errors", "bits"),
        ("lane", "bits_compared", "bits compared", "bits"),
        ("lane", "eye_height_mv", "eye height at the receive pad", "mV"),
        ("lane", "eye_margin_vref_mv", "margin about vref at the opening's centre, smaller side", "mV"),
        ("lane", "eye_width_ui", "eye width at the receive pad", "UI"),
        ("lane", "model_pattern_eye_height_mv", "model: eye height of the same bits", "mV"),
        ("lane", "model_pattern_eye_width_ui", "model: eye width of the same bits", "UI"),
        ("lane", "eye_height_model_err_pct", "model against transistors, eye height", "%"),
        ("lane", "eye_width_model_err_pct", "model against transistors, eye width", "%"),
        ("lane", "clock_offset_ps", "slicer clock edge farthest from the opening's centre", "ps"),
        ("lane", "energy_pj_per_bit", "energy, one wire and a sixteenth of the clock path", "pJ/bit"),
        ("lane", "startup_bits", "start-up before the first PRBS bit", "UI"),
        ("lane", "vddq_d_noise_mv", "driver rail noise, peak to peak against the transmit die ground", "mV"),
        ("lane", "vdd_txd_noise_mv", "transmit core rail noise at the data slice, peak to peak", "mV"),
        ("lane", "vdd_txc_noise_mv", "transmit core rail noise at the clock path, peak to peak", "mV"),
        ("lane", "vss_tx_noise_mv", "transmit die ground bounce, peak to peak", "mV"),
        ("lane", "lane_cpu_s", "CPU time of the lane's decks", "s"),
    ],
    "Calibration and model (codes that the logic found on each corner's model)": [
        ("blocks", "pu_code", "pull-up code", ""),
        ("blocks", "pd_code", "pull-down code", ""),
        ("blocks", "t_code", "termination code", ""),
        ("blocks", "vref_code", "reference code", ""),
        ("blocks", "trim_code", "clock receiver trim code", ""),
        ("blocks", "model_cal_time_us", "model estimate: receive die's bring-up (legs, clock check, trim, reference search)", "us"),
        ("blocks", "model_zcal_time_us", "model estimate: the three impedance legs alone", "us"),
        ("blocks", "model_eye_height_mv", "model: worst-case eye height", "mV"),
        ("blocks", "model_eye_width_ui", "model: worst-case eye width", "UI"),
        ("blocks", "model_eye_width_1e12_ui", "model estimate: eye width at 1e-12 (2 ps rms RJ, 2 mV rms noise)", "UI"),
    ],
    "Transmitter": [
        ("blocks", "driver_pullup_ohm", "pull-up impedance at the logic's code", "ohm"),
        ("blocks", "driver_pulldown_ohm", "pull-down impedance at the logic's code", "ohm"),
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
        ("txblocks", "cml2cmos_dcd_ps", "cml2cmos duty-cycle error", "ps"),
        ("txblocks", "clkbuf_swing_mv", "clock buffer swing a side into the full spine", "mV"),
        ("txblocks", "mux_latch_swing_mv", "mux latch swing a side", "mV"),
        ("txblocks", "div_common_source_v", "divider common source", "V"),
        ("divider", "fmax_ghz", "cml_div2 highest input frequency", "GHz"),
        ("divider", "swing_mv", "cml_div2 swing a side at 1 GHz in", "mV"),
        ("divider", "iq_spacing_ps", "cml_div2 I to Q at 1 GHz in", "ps"),
    ],
    "Receiver": [
        ("blocks", "termination_ohm", "termination at the logic's code", "ohm"),
        ("blocks", "rx_return_loss_db", "return loss at the receive pads to 2 GHz, worst case", "dB"),
        ("lane", "rx_pattern_jitter_ps", "pattern jitter at the slicer inputs, peak to peak", "ps"),
        ("lane", "rx_added_jitter_ps", "pattern jitter added by the front end", "ps"),
        ("lane", "rx_pad_to_slicer_skew_ps", "pad-to-slicer skew, data against clock", "ps"),
        ("rxblocks", "rx_threshold_err_mv", "decision threshold against vref", "mV"),
        ("rxblocks", "rx_preamp_gain_min", "preamplifier gain, worst common mode", ""),
        ("rxblocks", "rx_preamp_bw_min_ghz", "preamplifier bandwidth, worst common mode", "GHz"),
        ("rxblocks", "rx_limit_dcd_ps", "limiter duty-cycle error", "ps"),
        ("rxblocks", "rx_clkbuf_duty_error_ps", "clock tree duty-cycle error", "ps"),
        ("rxblocks", "rx_dbuf_skew_ps", "rx_dbuf against rx_clkbuf", "ps"),
        ("rxblocks", "rx_slicer_ck_to_q_ps", "slicer clock to q", "ps"),
        ("rxblocks", "handoff_des_ck500r_setup_ps", "deserialiser: ck500r before the next ckrx rise", "ps"),
        ("rxblocks", "handoff_des_ck250r_hold_ps", "deserialiser: word after ck250r", "ps"),
        ("rxblocks", "rx_vref_settle_ns", "reference DAC settling", "ns"),
        ("rxblocks", "rx_clkref_mean_err_mv", "clock reference against the wire's mean", "mV"),
        ("cktrim", "clock_duty_err_ps", "ckrx duty-cycle error after trim, bench clock with 60 ps edges", "ps"),
        ("lane", "ckrx_duty_error_ps", "ckrx duty-cycle error in the lane, at the logic's trim code", "ps"),
        ("lane", "ckrxb_spacing_error_ps", "ckrxb rise after ckrx rise, less one UI, in the lane", "ps"),
    ],
}

# The bring-up order that the host must keep, with the windows that the logic bench works out
BRING_UP = """## Bring-up

Each die calibrates its pull-up, pull-down and termination legs against its off-die resistor when it
leaves reset. The transmit die then sends PRBS7 on every wire. The receive die waits until the forwarded
clock runs, trims its clock receiver and waits for the host. The host must then:

1. Wait until the transmit die shows "sending PRBS7" and the receive die shows "trimmed", then set the
   receive die's rx_go. The receive die searches the reference code of every wire.
2. Wait until the receive die shows "trained", then set the transmit die's tx_proceed. The transmit die
   sends the framing word and the receive die aligns every wire.
3. Wait until the receive die shows "mission", then set the transmit die's tx_mission.

Every waiting state ends in the error state after {limit} us, so the two dies must leave reset close
enough together for the host to act in time. With the transmit die released first the window is {tx} us,
and with the receive die first {rx} us, both from a bring-up whose reference search repeats its sweep once and
both less the host's own reaction times. Registers, states and error causes are listed in doc/logic.md.

The model's bring-up time below is the receive die's time from its release to trained on the logic bench
around the corner's model tables: the three legs, the forwarded-clock check, the trim and the reference
search. It assumes that the forwarded clock already runs and leaves out the time that the die waits for
the host. A search that is not repeated runs a fixed number of steps, so it is the same at every corner.
"""


def figures(log):
    """Every 'name = number' line of a command or deck log; the first value of a name wins."""
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) not in found:
            found[match.group(1)] = float(match.group(2))
    return found


def log_of(run, bench, corner):
    """The command or deck log of one bench at one corner, or None."""
    folder = run / bench / corner
    return next((path for path in (folder / "command.log", folder / "run.log") if path.exists()), None)


def collect(run):
    """Figures by bench and corner from a signoff run folder."""
    table = {}
    for bench in BENCHES:
        for corner in CORNERS:
            log = log_of(run, bench, corner)
            table[(bench, corner)] = figures(log) if log else None
    return table


def run_commit(run):
    """The one commit that every command log of the run names, or None when they name none or several."""
    named = set()
    for bench in BENCHES:
        for corner in CORNERS:
            log = log_of(run, bench, corner)
            if log:
                named.update(SOURCE.findall(log.read_text()))
    return named.pop() if len(named) == 1 else None


def source(bench, text):
    """Where a row's figure comes from: the model, the extracted core or the schematics."""
    netlists = "extracted" if bench in EXTRACTED else "schematic"
    if text.startswith("model against"):
        return f"model and {netlists}"
    return "model" if text.startswith("model") else netlists


def cell(value):
    if value is None:
        return "not measured"
    if abs(value) >= 100 or value == int(value):
        return f"{value:.0f}"
    return f"{value:.3g}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=str(ROOT / "build/signoff/lane/spec"))
    parser.add_argument("--out", default=str(ROOT / "doc/datasheet.md"))
    parser.add_argument("--commit", help="commit of the run, when its logs do not name one")
    parser.add_argument("--core", help="spec folder of a signoff run of signoff/cml_core.toml, whose divider "
                                       "bench gives the divider rows at every corner")
    args = parser.parse_args()
    run = Path(args.run)
    if not run.is_dir():
        sys.exit(f"no signoff run at {run}")
    table = collect(run)
    if not any(table.values()):
        sys.exit(f"no figures found under {run}")

    # take the divider at every corner from the drawn core's run
    core_note = []
    if args.core:
        core = Path(args.core)
        logs = {corner: log_of(core, "divider", corner) for corner in CORNERS}
        if not all(logs.values()):
            sys.exit(f"the drawn core's run under {core} has no divider log at "
                     f"{', '.join(corner for corner, log in logs.items() if not log)}")
        for corner, log in logs.items():
            table[("divider", corner)] = figures(log)
        core_note = ["The divider rows come from the `signoff run signoff/cml_core.toml` of the same CI run."]
    commit = args.commit or run_commit(run)
    if not commit or commit == "unknown":
        sys.exit(f"the logs under {run} name no single source commit; give it with --commit")
    if commit.endswith("-modified"):
        sys.exit(f"the run under {run} simulated uncommitted changes to {commit[:-9]}; "
                 "quote a run of a clean tree")

    lines = ["# caelum-bridge datasheet", "",
             "Generated by design/datasheet.py from the logs of one `signoff run signoff/lane.toml`",
             f"on the commit {commit}. Each row names its source. Extracted means that the bench simulates",
             "the drawn cml_clkbuf, cml_div2 and cml_mux2 as extracted netlists (wiring capacitance) and every",
             "other cell as its schematic. Schematic means transistor netlists with estimated wire loads only.",
             "Model rows come from the project's link model, built from the block runs of the same corner.",
             "The lane simulates about 130 PRBS7 bits a corner, which proves no low error rate; the model's",
             "rate at 1e-12 is an estimate with the jitter and noise stated. The limits are the",
             "specification's and stand in signoff/lane.limits.toml.", *core_note, ""]
    logic = table.get(("logic", "typical")) or {}
    windows = [logic.get(name) for name in ("host_limit_us", "host_window_tx_first_us", "host_window_rx_first_us")]
    if any(value is None for value in windows):
        lines += ["## Bring-up", "", "The logic bench of this run printed no host window, so none is given here.", ""]
    else:
        lines += BRING_UP.format(limit=f"{windows[0]:.1f}", tx=f"{windows[1]:.1f}", rx=f"{windows[2]:.1f}").split("\n")
    for title, rows in SECTIONS.items():
        lines += [f"## {title}", "", "| Figure | Unit | Source | " + " | ".join(CORNERS) + " |",
                  "|---|---|---|" + "---|" * len(CORNERS)]
        for bench, name, text, unit in rows:
            found = {corner: table[(GROUP_BENCH.get(bench, bench), corner)] for corner in CORNERS}
            values = ["not run" if found[corner] is None else cell(found[corner].get(name)) for corner in CORNERS]
            lines.append(f"| {text} | {unit} | {source(bench, text)} | " + " | ".join(values) + " |")
        lines.append("")
    Path(args.out).write_text("\n".join(lines))
    print(f"wrote {args.out} from {run}")


if __name__ == "__main__":
    main()
