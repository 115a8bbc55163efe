"""Model pattern eye against a transistor lane run"""

import argparse
from pathlib import Path

import numpy as np

from benches import lane
from benches.lane_deck import UI, Timing
from measure import edges, eye, spice, waves
from model import link, tables


def lane_timing(data, vdd, vddq, reset_release=Timing().reset_release):
    """Bench instants of a lane run read from its own waveforms (ck250 and the transmit pad)."""
    time = data["time"]
    ck250 = edges.crossings(time, data["v(ck250)"], vdd / 2, "rise")
    ck250 = ck250[ck250 > reset_release]
    if len(ck250) == 0:
        raise ValueError("ck250 does not run after reset release in the lane waveforms")
    crossings = edges.crossings(time, data["v(txpad)"], vddq / 4, "both")
    crossings = crossings[crossings > reset_release + 12e-9]
    if len(crossings) < 8:
        raise ValueError("the transmit pad hardly switches in the lane waveforms")
    timing = Timing(reset_release=reset_release, ck250_first_rise=float(ck250[0]),
                    tx_grid=edges.phase(crossings, UI))
    timing.stop = timing.ck250_first_rise + (lane.PREAMBLE_WORDS + lane.PRBS_WORDS + 3) * lane.WORD
    return timing


def transistor_eye(data, sent, timing, vddq):
    """Receive-pad eye, transmit window and reference of a lane run, measured as the lane measures them."""
    time = data["time"]
    first = 8 * lane.PREAMBLE_WORDS
    transmit, _ = lane.pad_window(time, data["v(txpad)"], vddq / 4, sent.victim, first, timing)
    reference = float(np.mean(data["v(vref)"][time > timing.ck250_first_rise]))
    start, pad_bits = lane.pad_window(time, data["v(rxpad)"], reference, sent.victim, first, timing)
    mask = (time >= start - UI) & (time <= start + 128 * UI)
    opening = eye.measure(time[mask], data["v(rxpad)"][mask], UI, start, pad_bits, reference)
    return {"height_mv": opening["height_v"] * 1e3, "width_ui": opening["width_ui"],
            "victim_start": transmit - first * UI, "reference": reference}


def main():
    parser = argparse.ArgumentParser(description="Compare the model's pattern eye with a transistor lane run")
    parser.add_argument("corner", choices=sorted(spice.corners()))
    parser.add_argument("folder", help="the lane run's folder, holding lane/lane.txt")
    arguments = parser.parse_args()

    # read the lane run
    corner = spice.corner_values(arguments.corner)
    vdd, vddq = float(corner["vdd"]), float(corner["vddq"])
    data = waves.read(Path(arguments.folder) / "lane" / "lane.txt")
    timing = lane_timing(data, vdd, vddq)
    sent, _ = lane.stimulus(timing, timing.stop)
    transistor = transistor_eye(data, sent, timing, vddq)
    print(f"transistor pad eye: {transistor['height_mv']:.1f} mV, {transistor['width_ui']:.3f} UI", flush=True)

    # model the same bits at the lane's codes
    codes = lane.codes()
    measured = tables.measure_corner(arguments.corner, codes)
    figures = link.compare_lane(measured, codes, sent, timing, transistor["victim_start"], transistor["reference"],
                                transistor["height_mv"], transistor["width_ui"])
    for name, value in figures.items():
        print(f"{name} = {value:.4g}", flush=True)


if __name__ == "__main__":
    main()
