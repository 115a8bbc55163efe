"""2 Gb/s deck texts and model figures"""

import hashlib
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

CODES = {"pu": 52, "pd": 44, "t": 48, "vref": 39, "trim": 15}


def synthetic_inputs():
    """Model inputs of a made-up corner, with leg tables that fall with the code."""
    import test_model_link

    inputs = test_model_link.synthetic_inputs()
    falling = 80.0 * (32.0 / 80.0) ** (np.arange(128) / 127)
    inputs["tables"] = dict(inputs["tables"], pullup=falling, pulldown=falling, termination=falling)
    inputs["clock_trim"] = {"table": [int(code < 16) for code in range(32)]}
    return inputs


def texts():
    """Every deck that the lane bench and the model write at 2 Gb/s, and the model's figures, by name."""
    from benches import lane, lane_deck
    from measure import prbs
    from model import clock_path, inputs as model_inputs, link, tables

    result = {}

    # transistor decks of the lane bench
    timing = lane_deck.Timing(reset_release=5e-9, ck250_first_rise=12.3e-9, tx_grid=0.137e-9)
    timing.stop = timing.ck250_first_rise + (lane.PREAMBLE_WORDS + lane.PRBS_WORDS + 2) * lane_deck.WORD
    sent, words = lane.stimulus(timing, timing.stop)
    result["lane"] = lane_deck.lane_deck("transistor lane", CODES, sent, timing, "channel.spice", words)
    result["lane_ideal"] = lane_deck.lane_deck("transistor lane", CODES, sent, timing, "channel.spice", words,
                                               nodeset=False, ideal=("vss_rx",), copy_ramp=False)
    result["launch"] = lane_deck.launch_deck("transmitter launch", CODES, stop=lane.LAUNCH_STOP)[0]
    bits = prbs.prbs7(300).tolist()
    result["receive"] = lane_deck.receive_deck("receiver on PRBS7", CODES, bits, "channel.spice", 1e-9, 74e-9)

    # model decks
    measured = synthetic_inputs()
    response = link.responses(measured, CODES)
    result["legs"] = model_inputs.legs_deck(1.2)
    result["pads"] = model_inputs.pad_deck(CODES, 1.2, {"high": 0.2, "low": 0.0}, 0.1)
    result["edge"] = model_inputs.edge_deck(CODES, 1.2)
    pattern_time, pattern_values = model_inputs.pattern_pad_waveform(response)
    result["front_end"] = model_inputs.front_end_deck(CODES, 1.2, 0.1, pattern_time, pattern_values)
    mean, harmonics = clock_path.pad_clock(response)
    result["clock_sweep"] = clock_path.sweep_deck([f"vpad pad 0 {mean:.5f}"])
    result["clock_transient"] = clock_path.transient_deck(16, [clock_path.pad_source(mean, harmonics)])

    # model figures
    worst = link.worst_case(response)
    figures = dict(link.report(measured, CODES))
    built = tables.build(measured)
    figures.update({f"code_{name}": value for name, value in built["codes"].items()})
    figures["vref_masks"] = sum(bin(mask).count("1") for mask in built["vref_mask"])
    figures["threshold_v"] = worst["threshold_v"]
    start = timing.ck250_first_rise + 3e-9
    figures.update(link.compare_lane(measured, CODES, sent, timing, start, worst["threshold_v"], 100.0, 0.8))
    result["figures"] = json.dumps({key: float(value) for key, value in sorted(figures.items())}, indent=1)

    # lane figures of a synthetic lane
    import test_lane

    data, sent, timing = test_lane.synthetic_lane()
    figures = lane.measure_lane(data, sent, timing, test_lane.VDD, test_lane.VDDQ)
    result["lane_figures"] = json.dumps({key: float(value) for key, value in sorted(figures.items())}, indent=1)
    return result


def digests():
    return {name: hashlib.sha256(text.encode()).hexdigest() for name, text in texts().items()}


if __name__ == "__main__":
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in texts().items():
        (folder / f"{name}.txt").write_text(text)
        print(f"wrote {folder / name}.txt")
