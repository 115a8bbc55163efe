"""Clock edge bench tests"""

import math
import re

import numpy as np
import pytest

from benches import clockedge, lane_deck
from benches.lane_deck import UI
from tests.test_lane import clock_wave
from tests.test_netlists import blocks_of, configuration, model_decks, statements

PS = 1e-12
NS = 1e-9
VDD = 1.2
CODES = {"pu": 64, "pd": 64, "t": 48, "vref": 39, "trim": 16}


def deck_text():
    return clockedge.search_deck(CODES, [0, 1, 1, 0] * 40)


def test_search_deck_keeps_the_receive_deck_devices():
    print("search deck: the kit devices and cells of the receive deck, in the same order, trim bits renamed")
    receive = lane_deck.receive_deck("r", CODES, [0, 1, 1, 0] * 40, "channel.spice", clockedge.START, clockedge.STOP)
    instances = [[line.split() for line in statements(text) if line[0].lower() == "x"]
                 for text in (receive, deck_text())]
    assert [words[0] for words in instances[0]] == [words[0] for words in instances[1]]
    for before, after in zip(*instances):
        if before[0] == "xtrim":
            assert after[1:6] == [f"trim{bit}" for bit in range(5)] and after[6:] == before[6:]
        else:
            assert before == after


def test_bench_lists_the_blocks_it_simulates():
    print("clockedge: the cell list of the bench is exactly the blocks that its deck and its calibration simulate")
    entry = next(item for item in configuration()["bench"] if item["name"] == "clockedge")
    assert entry["command"] == "python3 benches/clockedge.py"
    assert blocks_of([deck_text()] + model_decks()) == set(entry["cell"])


@pytest.mark.parametrize("code, bits", [(17, [1, 0, 0, 0, 1]), (14, [0, 1, 1, 1, 0])])
def test_trim_bits_follow_the_parameter(code, bits):
    print(f"trim sources: trim_code {code} drives trim0..trim4 = {bits}")
    levels = []
    for line in clockedge.trim_sources()[1:]:
        expression = re.search(r"\{(.*)\}", line).group(1)
        levels.append(eval(expression.replace("vdd", "1").replace("trim_code", str(code)), {"floor": math.floor}))
    assert levels == bits


def test_quiet_data_scales_the_swing():
    print("data source: data_on 1 gives 0 and vddq, data_on 0 holds vddq/2, a strange level fails")
    line = "vtxpad txpad_s 0 pwl(0 {vddq/2} 1.0e-09 {vddq/2} 2.0e-09 0 2.2e-09 {vddq})"
    quiet = clockedge.quiet_data(line)
    levels = re.search(r"pwl\((.*)\)", quiet).group(1).split()[1::2]
    for data_on, expected in ((1, [0.2, 0.2, 0.0, 0.4]), (0, [0.2] * 4)):
        values = [eval(level.strip("{}").replace("vddq", "0.4").replace("data_on", str(data_on)))
                  for level in levels]
        assert values == pytest.approx(expected)
    with pytest.raises(ValueError, match="unknown data level"):
        clockedge.quiet_data(line.replace("2.0e-09 0 ", "2.0e-09 0.1 "))
    with pytest.raises(ValueError):
        clockedge.quiet_data("vtxpad txpad_s 0 pwl(0 {vddq/2} 1e-9)")


def search_log(pairs):
    return "\n".join(f"trim trial {code}: input {value} V" for code, value in pairs) + "\ntrim_code = 0\n"


def test_search_result_follows_the_decisions():
    print("search: inputs above zero keep the trial bit, so 16+, 24-, 20-, 18+, 19- ends on 18")
    pairs = [(16, 0.02), (24, -0.03), (20, -1e-3), (18, 4e-4), (19, -2e-3)]
    found = clockedge.trials(search_log(pairs))
    assert found == pairs
    assert clockedge.search_result(found) == 18
    flipped = [(16, -0.02), (8, 0.03), (12, 1e-3), (14, -4e-4), (13, 2e-3)]
    assert clockedge.search_result(flipped) == 13


def test_search_refuses_a_broken_log():
    print("search: four trials, or a trial off the search's path, fail")
    with pytest.raises(ValueError, match="4 trials"):
        clockedge.trials(search_log([(16, 0.02), (24, -0.03), (20, -1e-3), (18, 4e-4)]))
    with pytest.raises(ValueError, match="was due"):
        clockedge.search_result([(16, 0.02), (8, -0.03), (4, -1e-3), (2, 4e-4), (1, -2e-3)])


def synthetic(ckrx_offset, ckrxb_offset, duty=0.0):
    """Slicer inputs with crossings at whole UIs from 0.3 ns, clocks at the opening's centre plus offsets."""
    time = np.arange(0.0, clockedge.STOP + 1 * NS, 1 * PS)
    bits = [0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0] * 20
    level = np.zeros_like(time)
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            edge = np.clip((time - 0.3 * NS - index * UI) / (40 * PS) + 0.5, 0, 1)
            level += edge if bits[index] else -edge
    centre = 0.3 * NS + UI / 2
    rises = centre + np.arange(0, 90) * 2 * UI
    return {"time": time, "v(sl)": 0.2 * level - 0.1, "v(slb)": np.zeros_like(time),
            "v(ckrx)": clock_wave(time, rises + ckrx_offset, UI + duty),
            "v(ckrxb)": clock_wave(time, rises + UI + ckrxb_offset, UI - duty)}


@pytest.mark.parametrize("ckrx, ckrxb, worst", [(10 * PS, -30 * PS, 30), (-30 * PS, 10 * PS, 30),
                                                (25 * PS, 5 * PS, 25)])
def test_clock_figures_known_answer(ckrx, ckrxb, worst):
    print(f"clock figures: ckrx {ckrx / PS:+.0f} ps and ckrxb {ckrxb / PS:+.0f} ps from the centre")
    figures = clockedge.clock_figures(synthetic(ckrx, ckrxb, duty=3 * PS), VDD)
    assert figures["clock_offset_ckrx_ps"] == pytest.approx(ckrx / PS, abs=0.2)
    assert figures["clock_offset_ckrxb_ps"] == pytest.approx(ckrxb / PS, abs=0.2)
    assert figures["clock_offset_ps"] == pytest.approx(worst, abs=0.2)
    assert figures["clock_spacing_err_ps"] == pytest.approx((ckrxb - ckrx) / PS, abs=0.2)
    assert figures["clock_duty_err_ps"] == pytest.approx(3, abs=0.2)


def test_clock_figures_need_the_whole_window():
    print("clock figures: a run that ends inside the window, or a clock that stops, fails")
    data = synthetic(0.0, 0.0)
    short = {key: values[data["time"] < 40 * NS] for key, values in data.items()}
    with pytest.raises(ValueError, match="before the window's end"):
        clockedge.clock_figures(short, VDD)
    flat = dict(data, **{"v(ckrxb)": np.zeros_like(data["time"])})
    with pytest.raises(ValueError):
        clockedge.clock_figures(flat, VDD)


def test_corner_codes_come_from_this_run(monkeypatch):
    print("codes: t and vref from this run's calibration, the trim left at its middle for the search")
    calls = []

    def fake(header, netlist, workdir, corner):
        calls.append(workdir)
        return {"pu": 70, "pd": 60, "t": 61, "vref": 37, "trim": 12}, {}, {}

    monkeypatch.setattr(clockedge.calibrate, "corner_codes", fake)
    codes = clockedge.corner_codes("header", "netlist", clockedge.Path("/run"), {})
    assert codes == {"pu": 70, "pd": 60, "t": 61, "vref": 37, "trim": 16}
    assert calls == [clockedge.Path("/run/calibration")]
