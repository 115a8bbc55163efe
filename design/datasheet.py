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
BENCHES = ("blocks", "txblocks", "rxblocks", "lane", "divider")
SOURCE = re.compile(r"^source commit: (\S+)\s*$", re.MULTILINE)

SECTIONS = {
    "Lane (transistors, 127-bit PRBS7 through pads and channel)": [
        ("lane", "bit_errors", "PRBS7 bit errors", "bits"),
        ("lane", "bits_compared", "bits compared", "bits"),
        ("lane", "eye_height_mv", "eye height at the receive pad", "mV"),
        ("lane", "eye_width_ui", "eye width at the receive pad", "UI"),
        ("lane", "clock_offset_ps", "slicer clock edge farthest from the opening's centre", "ps"),
        ("lane", "clock_offset_ckrx_ps", "even slicer's farthest edge (late positive)", "ps"),
        ("lane", "clock_offset_ckrxb_ps", "odd slicer's farthest edge (late positive)", "ps"),
        ("lane", "energy_pj_per_bit", "energy, one wire and a sixteenth of the clock path", "pJ/bit"),
        ("lane", "startup_bits", "start-up before the first PRBS bit", "UI"),
        ("lane", "vddq_d_noise_mv", "driver rail noise, peak to peak against the transmit die ground", "mV"),
        ("lane", "vdd_rxd_noise_mv", "receive data path rail noise, peak to peak", "mV"),
        ("lane", "vss_tx_noise_mv", "transmit die ground bounce, peak to peak", "mV"),
        ("lane", "lane_cpu_s", "CPU time of the lane's launch and lane decks", "s"),
    ],
    "Transmitter": [
        ("blocks", "driver_pullup_ohm", "pull-up impedance at the code in use", "ohm"),
        ("blocks", "driver_pulldown_ohm", "pull-down impedance at the code in use", "ohm"),
        ("blocks", "tx_return_loss_db", "return loss at the transmit pad to 2 GHz", "dB"),
        ("txblocks", "tx_pad_edge_ps", "pad edge 10-90%, unit deck", "ps"),
        ("txblocks", "tx_leg_overlap_ps", "both legs conducting", "ps"),
        ("txblocks", "tx_leg_gap_ps", "both legs off", "ps"),
        ("txblocks", "launch_offset_ps", "clock wire after data wire at the pads", "ps"),
        ("txblocks", "handoff_setup_ps", "setup margin at the CML retiming latch", "ps"),
        ("txblocks", "handoff_hold_ps", "hold margin at the CML retiming latch", "ps"),
        ("txblocks", "ck250_freq_mhz", "ck250 from the transistor clock chain", "MHz"),
        ("txblocks", "ck250_duty_pct", "ck250 duty cycle", "%"),
        ("txblocks", "cml2cmos_dcd_ps", "cml2cmos duty-cycle error", "ps"),
        ("txblocks", "cml_clkbuf_swing_mv", "clock buffer swing, peak to peak a side", "mV"),
        ("divider", "fmax_ghz", "cml_div2 highest input frequency (schematic)", "GHz"),
    ],
    "Receiver": [
        ("blocks", "termination_ohm", "termination at the code in use", "ohm"),
        ("blocks", "rx_return_loss_db", "return loss at the receive pad to 2 GHz", "dB"),
        ("rxblocks", "rx_threshold_err_mv", "decision threshold against vref", "mV"),
        ("rxblocks", "rx_preamp_gain_min", "preamplifier gain, worst common mode", ""),
        ("rxblocks", "rx_preamp_bw_min_ghz", "preamplifier bandwidth, worst common mode", "GHz"),
        ("rxblocks", "rx_limit_dcd_ps", "limiter duty-cycle error", "ps"),
        ("rxblocks", "rx_clkbuf_duty_error_ps", "clock tree duty-cycle error", "ps"),
        ("rxblocks", "rx_dbuf_skew_ps", "rx_dbuf against rx_clkbuf", "ps"),
        ("rxblocks", "rx_pad_to_slicer_skew_ps", "pad-to-slicer skew, data against clock", "ps"),
        ("rxblocks", "rx_slicer_ck_to_q_ps", "slicer clock to q", "ps"),
        ("rxblocks", "rx_vref_dnl_lsb", "reference DAC worst DNL", "LSB"),
        ("rxblocks", "rx_vref_settle_ns", "reference DAC settling, code 30 to 90", "ns"),
        ("rxblocks", "rx_clkref_mean_err_mv", "clock reference against the wire's mean", "mV"),
    ],
}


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
    args = parser.parse_args()
    run = Path(args.run)
    if not run.is_dir():
        sys.exit(f"no signoff run at {run}")
    table = collect(run)
    if not any(table.values()):
        sys.exit(f"no figures found under {run}")
    commit = args.commit or run_commit(run)
    if not commit or commit == "unknown":
        sys.exit(f"the logs under {run} name no single source commit; give it with --commit")
    if commit.endswith("-modified"):
        sys.exit(f"the run under {run} simulated uncommitted changes to {commit[:-9]}; "
                 "quote a run of a clean tree")

    lines = ["# caelum-bridge datasheet", "",
             "Generated by design/datasheet.py from the logs of one `signoff run signoff/lane.toml`",
             f"on the commit {commit}. Every figure is from the schematic (transistor netlists with estimated",
             "wire loads, no layout); none comes from the link model, which is not built yet. The lane",
             "simulates 127 PRBS7 bits a corner, which proves no low error rate. The limits are the",
             "specification's and stand in signoff/lane.limits.toml.", ""]
    for title, rows in SECTIONS.items():
        lines += [f"## {title}", "", "| Figure | Unit | " + " | ".join(CORNERS) + " |",
                  "|---|---|" + "---|" * len(CORNERS)]
        for bench, name, text, unit in rows:
            values = ["not run" if table[(bench, corner)] is None else cell(table[(bench, corner)].get(name))
                      for corner in CORNERS]
            lines.append(f"| {text} | {unit} | " + " | ".join(values) + " |")
        lines.append("")
    Path(args.out).write_text("\n".join(lines))
    print(f"wrote {args.out} from {run}")


if __name__ == "__main__":
    main()
