#!/usr/bin/env python3
"""Lane and block benches"""

import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from benches import lane_deck
from benches.lane_deck import UI, WORD, Stimulus, Timing
from measure import bits, edges, energy, eye, jitter, prbs, retloss, skew, spice, waves
from model import channel

PREAMBLE_WORDS = 2
PRBS_WORDS = 17
FLUSH_WORDS = 4
NEIGHBOUR_PHASES = (42, 85)
# mid-level of the received swing at typical, about 150 mV after the channel's DC loss
VREF_CODE = 36
VREF_FULL_SCALE = 0.6
UNIT_DECKS = ("cml_clkbuf", "cml_div2", "cmos_div2", "rst_sync", "cml2cmos", "cml_mux2", "ser_cmos8to2",
              "handoff", "tx_predrv", "tx_driver", "rx_term", "rx_vref", "rx_clkref", "rx_preamp", "rx_limit",
              "rx_threshold", "rx_clkbuf", "rx_dbuf", "rx_skew", "rx_slicer", "des2to8")
RETURN_LOSS = {"return_loss_tx": "tx_return_loss_db", "return_loss_rx": "rx_return_loss_db"}


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def codes():
    """Impedance codes from the typical DC sweep, and the reference code."""
    with open(ROOT / "benches" / "codes.toml", "rb") as handle:
        table = tomllib.load(handle)
    return {"pu": int(table["pu"]), "pd": int(table["pd"]), "t": int(table["t"]), "vref": VREF_CODE}


def code_params(table):
    return (f".param pu_code={table['pu']} pd_code={table['pd']} t_code={table['t']} "
            f"vref_code={table['vref']}\n")


def run_unit_decks(header, netlist, workdir, table):
    """Every block's own deck, with the codes in use."""
    for name in UNIT_DECKS:
        deck = ROOT / "benches" / f"{name}.sp"
        figures = spice.run(deck.read_text(), workdir / name, name, header, netlist, code_params(table))
        for key, value in figures.items():
            report(key, value)
    for name, figure in RETURN_LOSS.items():
        deck = ROOT / "benches" / f"{name}.sp"
        folder = workdir / name
        spice.run(deck.read_text(), folder, name, header, netlist, code_params(table))
        report(figure, retloss.worst_db(folder / f"{name}.txt", fmax=2e9))


def run_launch(header, netlist, workdir, table, vdd, vddq):
    """Transmitter alone: ck250 phase, launch grid and launch offset."""
    text, timing = lane_deck.launch_deck("transmitter launch", table)
    spice.run(text, workdir / "launch", "launch", header, netlist)
    data = waves.read(workdir / "launch" / "launch.txt")
    time = data["time"]
    settled = timing.reset_release + 12e-9

    frequency, duty = edges.duty_cycle(time, data["v(ck250)"], vdd / 2, settled)
    report("ck250_freq_mhz", frequency / 1e6)
    report("ck250_duty_pct", duty)

    ck250 = edges.crossings(time, data["v(ck250)"], vdd / 2, "rise")
    ck250 = ck250[ck250 > timing.reset_release]
    if len(ck250) < 2:
        raise ValueError("ck250 does not run after reset release")

    data_pad = edges.crossings(time, data["v(txpad)"], vddq / 4, "both")
    clock_pad = edges.crossings(time, data["v(txpadc)"], vddq / 4, "both")
    data_pad = data_pad[data_pad > settled]
    clock_pad = clock_pad[clock_pad > settled]
    launch = skew.launch_offset(data_pad, clock_pad, UI)
    report("launch_offset_ps", launch["mean_s"] * 1e12)
    report("launch_offset_err_ps", abs(launch["mean_s"] - UI / 2) * 1e12)

    grid = edges.phase(data_pad, UI)
    return Timing(reset_release=timing.reset_release, ck250_first_rise=float(ck250[0]), tx_grid=grid)


def run_receive(header, netlist, workdir, table, vdd, vddq):
    """Receiver alone on PRBS7 through the channel: pattern jitter, skew and bias at the slicer inputs."""
    start, window = 1e-9, 8e-9
    stop = window + 127 * UI + 2.5e-9
    sent = prbs.prbs7(int((stop - start) / UI) + 2).tolist()
    folder = workdir / "receive"
    folder.mkdir(parents=True, exist_ok=True)
    channel.write_channels(folder / "channel.spice")
    text = lane_deck.receive_deck("receiver on PRBS7", table, sent, "channel.spice", start, stop)
    spice.run(text, folder, "receive", header, netlist)
    data = waves.read(folder / "receive.txt")
    time = data["time"]
    settled = time >= window

    # take one pattern period at the pads, and one at the slicers
    vref = float(np.mean(data["v(vref)"][settled]))
    cref = float(np.mean(data["v(cref)"][settled]))
    pad = edges.crossings(time, data["v(rxpad)"], vref, "both")
    padc = edges.crossings(time, data["v(rxpadc)"], cref, "rise")
    slicer = edges.crossings(time, data["v(sl)"] - data["v(slb)"], 0.0, "both")
    ckrx = edges.crossings(time, data["v(ckrx)"], vdd / 2, "rise")
    pad = pad[(pad >= window) & (pad < window + 127 * UI)]
    slicer = slicer[(slicer >= window + 2e-9) & (slicer < window + 2e-9 + 127 * UI)]

    # time both against their own clock edges
    at_pad = jitter.pattern_jitter(pad, padc, UI)
    at_slicer = jitter.pattern_jitter(slicer, ckrx, UI)
    report("rx_crossings_compared", slicer.size)
    report("pad_pattern_jitter_ps", at_pad["peak_to_peak_s"] * 1e12)
    report("rx_pattern_jitter_ps", at_slicer["peak_to_peak_s"] * 1e12)
    report("rx_added_jitter_ps", (at_slicer["peak_to_peak_s"] - at_pad["peak_to_peak_s"]) * 1e12)
    skew_s = jitter.skew(at_slicer["mean_s"], at_pad["mean_s"], UI)
    report("rx_pad_to_slicer_skew_ps", abs(skew_s) * 1e12)

    # report the tail currents of both front ends
    for cell, name in (("xpa", "rx_preamp"), ("xlim", "rx_limit"), ("xpac", "rx_preamp_clock"),
                       ("xlimc", "rx_limit_clock")):
        current = data[f"@n.{cell}.xmtail.nsg13_lv_pmos[ids]"][settled]
        report(f"{name}_tail_ua", abs(float(np.mean(current))) * 1e6)


def stimulus(timing, stop):
    """Victim words and neighbour bits: preamble, PRBS7, flush."""
    words = PREAMBLE_WORDS + PRBS_WORDS + FLUSH_WORDS
    preamble = [1, 1, 0, 0] * (2 * PREAMBLE_WORDS)
    sequence = prbs.prbs7(8 * (PRBS_WORDS + FLUSH_WORDS)).tolist()
    victim = preamble + sequence
    count = int(stop / UI) + 4
    period = prbs.prbs7(127).tolist()
    neighbours = [[period[(k + phase) % 127] for k in range(count)] for phase in NEIGHBOUR_PHASES]
    return Stimulus(victim, *neighbours), words


def run_lane(header, netlist, workdir, table, timing, corner):
    """The whole transistor lane and its figures."""
    vdd, vddq = corner["vdd"], corner["vddq"]
    timing.stop = timing.ck250_first_rise + (PREAMBLE_WORDS + PRBS_WORDS + 3) * WORD
    sent, words = stimulus(timing, timing.stop)
    folder = workdir / "lane"
    folder.mkdir(parents=True, exist_ok=True)
    channel.write_channels(folder / "channel.spice")
    text = lane_deck.lane_deck("transistor lane", table, sent, timing, "channel.spice", words)
    spice.run(text, folder, "lane", header, netlist)
    measure_lane(waves.read(folder / "lane.txt"), sent, timing, vdd, vddq)


def measure_lane(data, sent, timing, vdd, vddq):
    """Lane figures from its waveforms; a figure that cannot be measured is left out and named."""
    time = data["time"]
    first = 8 * PREAMBLE_WORDS
    window = {}

    def received_bits():
        strobes = edges.crossings(time, data["v(ck250r)"], vdd / 2, "rise")
        strobes = strobes[strobes > timing.reset_release]
        captured = np.array([[bits.sample(time, data[f"v(r{n})"], [instant], vdd / 2)[0] for n in range(8)]
                             for instant in strobes])
        result = bits.locate(bits.words_to_stream(captured), sent.victim, first, 127)
        report("bit_errors", result["errors"])
        report("bits_compared", result["compared"])

    def transmit_window():
        window["tx"], _ = pad_window(time, data["v(txpad)"], vddq / 4, sent.victim, first, timing)
        report("startup_bits", window["tx"] / UI)

    def pad_eye():
        vref = float(np.mean(data["v(vref)"][time > timing.ck250_first_rise]))
        start, pad_bits = pad_window(time, data["v(rxpad)"], vref, sent.victim, first, timing)
        window["rx"] = start
        mask = (time >= start - UI) & (time <= start + 128 * UI)
        opening = eye.measure(time[mask], data["v(rxpad)"][mask], UI, start, pad_bits, vref)
        report("eye_height_mv", opening["height_v"] * 1e3)
        report("eye_width_ui", opening["width_ui"])

    def clock_edges():
        start, stop = window["rx"], window["rx"] + 127 * UI + 1e-9
        crossings = edges.crossings(time, data["v(sl)"] - data["v(slb)"], 0.0, "both")
        crossings = crossings[(crossings > start) & (crossings < stop)]
        worst = 0.0
        for clock in ("ckrx", "ckrxb"):
            rises = edges.crossings(time, data[f"v({clock})"], vdd / 2, "rise")
            offset = skew.clock_offset(crossings, rises[(rises > start) & (rises < stop)], UI)
            report(f"clock_offset_{clock}_ps", offset["offset_s"] * 1e12)
            worst = max(worst, abs(offset["offset_s"]))
        report("clock_offset_ps", worst * 1e12)

    def supply_energy():
        shares = {**{net: 1.0 for net in lane_deck.DATA_SUPPLIES},
                  **{net: 1 / 16 for net in lane_deck.CLOCK_SUPPLIES}}
        domains = {net: (vdd if lane_deck.SUPPLIES[net] == "vdd" else vddq, data[f"i(v{net})"], share)
                   for net, share in shares.items()}
        start = window["tx"]
        report("energy_pj_per_bit", energy.per_bit(time, domains, start, start + 127 * UI, 127) * 1e12)

    # each group stands alone, so that one closed measurement does not hide the others
    for group in (received_bits, transmit_window, pad_eye, clock_edges, supply_energy):
        try:
            group()
        except (ValueError, KeyError) as error:
            print(f"not measured ({group.__name__}): {error}", flush=True)


def pad_window(time, values, threshold, sent, first, timing):
    """Start of the compared bits at a pad, and those bits, found by sampling at the pad's own centres."""
    crossings = edges.crossings(time, values, threshold, "both")
    crossings = crossings[crossings > timing.reset_release]
    phase = edges.phase(crossings, UI)
    boundaries = phase + UI * np.arange(np.ceil((timing.reset_release - phase) / UI), (time[-1] - phase) // UI - 1)
    decisions = bits.sample(time, values, boundaries + UI / 2, threshold)
    located = bits.locate(decisions, sent, first, 127)
    window = np.asarray(sent[first:first + 127])
    return float(boundaries[located["start"]]), window


def main(mode):
    header, netlist, name, workdir = spice.environment()
    corner = spice.corner_values(name)
    corner["vdd"] = float(corner["vdd"])
    table = codes()
    print(f"{mode} at {name}: codes pu {table['pu']} pd {table['pd']} t {table['t']} vref {table['vref']}",
          flush=True)
    if mode == "blocks":
        run_unit_decks(header, netlist, workdir, table)
        run_receive(header, netlist, workdir, table, corner["vdd"], corner["vddq"])
    timing = run_launch(header, netlist, workdir, table, corner["vdd"], corner["vddq"])
    if mode == "lane":
        run_lane(header, netlist, workdir, table, timing, corner)


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("blocks", "lane"):
        sys.exit("usage: lane.py blocks|lane")
    try:
        main(sys.argv[1])
    except (spice.SimulationError, ValueError, FileNotFoundError, KeyError) as error:
        sys.exit(f"lane.py {sys.argv[1]}: {error}")
