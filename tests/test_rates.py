"""Bit rate tests"""

import re

import numpy as np
import pytest

import two_gbps_texts
from benches import lane, lane_deck
from measure import prbs
from model import clock_path, inputs as model_inputs, link, rates
from test_lane import VDD, VDDQ, clock_wave, energy_per_bit, synthetic_lane
from test_model_link import square_response

PS = 1e-12
NS = 1e-9
FAST = rates.rate("2.5")

# Digests of the 2 Gb/s decks. The receive and model decks are as they were written before the bit rate
# became a parameter, and the lane and launch decks as renewed when the mux clock selectors were added.
# A deliberate change of one of these decks must renew its digest.
TWO_GBPS_DIGESTS = {
    "lane": "3a24f15891748f6dfb0a41c4dad89a6ffbf6f8ae8951949d2f80a959f1b64fc3",
    "lane_ideal": "78203bddc60de57a4c60cd1840e4ba4c8e1230a424ca233e8b91a54297bb6459",
    "launch": "5875056b157487985e3efb8d3f0b607eea2dc10a62e7bb70bc7e376c9167e06e",
    "receive": "13cf72e50a571ab118a281d49943ddb25b79de1a0eca07edcabd7934e12a8c3f",
    "legs": "26f385cd22624e3d4a2d257264bfcc0a902ef09dc85c85eb29109883057971b0",
    "pads": "1ca98cc807cf056c985d8552c4390c0f423ccb3f3ef83ec9ed5988f51af8ca70",
    "edge": "9e12c07cb2d1beecb5997db215a3815805c98bad821af2740196dd0571f8dae9",
}


def fast_timing():
    timing = lane_deck.Timing(reset_release=5 * NS, ck250_first_rise=12.3 * NS, tx_grid=0.137 * NS, ui=FAST.ui)
    timing.stop = timing.ck250_first_rise + (lane.PREAMBLE_WORDS + lane.PRBS_WORDS + 2) * timing.word
    return timing


def fast_lane_deck():
    timing = fast_timing()
    sent, words = lane.stimulus(timing, timing.stop)
    return lane_deck.lane_deck("transistor lane", two_gbps_texts.CODES, sent, timing, "channel.spice", words,
                               vectors=lane_deck.CLOCK_PATH_VECTORS)


def test_rates_known_answers():
    print("rates: 2 Gb/s has a 500 ps UI, a 1 ns clock and 4 ns words; 2.5 Gb/s 400 ps, 0.8 ns and 3.2 ns")
    slow, fast = rates.rate("2"), rates.rate("2.5")
    assert rates.DEFAULT is slow
    assert (slow.ui, slow.period, slow.word) == (500 * PS, 1 * NS, 4 * NS)
    assert fast.ui == pytest.approx(400 * PS) and fast.period == pytest.approx(0.8 * NS)
    assert fast.word == pytest.approx(3.2 * NS) and fast.gbps == pytest.approx(2.5)


@pytest.mark.parametrize("name", ["3", "2.50", ""])
def test_unknown_rate_fails(name):
    print(f"rates: {name!r} is no rate of the link")
    with pytest.raises(ValueError, match="no bit rate"):
        rates.rate(name)


def test_two_gbps_decks_are_unchanged():
    print("2 Gb/s: the lane, launch, receive and model block decks are those written before the rate was a parameter")
    digests = two_gbps_texts.digests()
    changed = [name for name, digest in TWO_GBPS_DIGESTS.items() if digests[name] != digest]
    assert not changed, f"2 Gb/s decks changed: {', '.join(changed)}"


def test_fast_lane_clock_sources():
    print("2.5 Gb/s lane: ck1g I and Q at 1.25 GHz, Q a quarter period behind I, each pair opposed")
    deck = fast_lane_deck()
    assert "* bench 1.25 GHz quadrature clock" in deck
    phases = {}
    for net in ("ckip", "ckin", "ckqp", "ckqn"):
        match = re.search(rf"^v{net} {net}_s 0 sin\(\S+ 0.275 (\S+) 0 0 (\S+)\)$", deck, re.MULTILINE)
        assert match, f"no source for {net}"
        assert float(match.group(1)) == pytest.approx(1.25e9)
        phases[net] = float(match.group(2))
    assert phases["ckin"] - phases["ckip"] == pytest.approx(-180.0)
    assert phases["ckqp"] - phases["ckip"] == pytest.approx(-90.0)
    assert phases["ckqn"] - phases["ckqp"] == pytest.approx(-180.0)
    assert "v(ck500r)" in deck and "v(sq0)" in deck


@pytest.mark.parametrize("ui", [lane_deck.UI, FAST.ui])
def test_every_pwl_of_the_lane_rises_in_time(ui):
    print(f"lane deck at a {ui / PS:.0f} ps UI: every B-source PWL has strictly increasing instants")
    timing = fast_timing()
    timing.ui = ui
    timing.stop = timing.ck250_first_rise + (lane.PREAMBLE_WORDS + lane.PRBS_WORDS + 2) * timing.word
    sent, words = lane.stimulus(timing, timing.stop)
    deck = lane_deck.lane_deck("transistor lane", two_gbps_texts.CODES, sent, timing, "channel.spice", words)
    sources = re.findall(r"^(b\S+) .*pwl\(time, (.*)\)$", deck, re.MULTILINE)
    assert len(sources) == 12
    for name, points in sources:
        instants = [float(value) for value in points.split(", ")[0::2]]
        assert np.all(np.diff(instants) > 0), f"{name} goes back in time"


def test_fast_neighbours_and_words_keep_their_rate():
    print("2.5 Gb/s lane: neighbour edges on a 400 ps grid, word changes 3.2 ns apart")
    timing = fast_timing()
    sent, words = lane.stimulus(timing, timing.stop)
    lines = lane_deck.neighbour_sources(sent, timing, two_gbps_texts.CODES)
    points = [float(value) for value in re.search(r"pwl\(time, (.*)\)", lines[1]).group(1).split(", ")[0::2]]
    centres = (np.array(points[1:-1:2]) + np.array(points[2::2])) / 2
    steps = (centres - timing.tx_grid) / FAST.ui
    assert np.allclose(steps, np.round(steps), atol=1e-3)
    words_text = "\n".join(lane_deck.word_sources(sent.victim, timing, words))
    first = [float(value) for value in re.search(r"^bd0 .*pwl\(time, (.*)\)$", words_text, re.MULTILINE)
             .group(1).split(", ")[0::2]][1:-1]
    spacing = np.diff((np.array(first[0::2]) + np.array(first[1::2])) / 2) / FAST.word
    assert np.allclose(spacing, np.round(spacing), atol=1e-6) and spacing.min() > 0.99


def test_measure_lane_at_400_ps():
    print("measure_lane at 2.5 Gb/s: the synthetic lane's figures follow its 400 ps UI")
    data, sent, timing = synthetic_lane(ui=FAST.ui)
    figures = lane.measure_lane(data, sent, timing, VDD, VDDQ)
    assert figures["bit_errors"] == 0
    assert figures["startup_bits"] == pytest.approx(20 * NS / FAST.ui, abs=0.01)
    assert figures["eye_width_ui"] == pytest.approx((FAST.ui - 60 * PS) / FAST.ui, abs=0.01)
    assert figures["eye_height_mv"] == pytest.approx(150.0, abs=0.5)
    assert figures["clock_offset_ps"] == pytest.approx(30.0, abs=1.0)
    assert figures["ckrxb_spacing_error_ps"] == pytest.approx(40.0, abs=0.5)
    assert figures["energy_pj_per_bit"] == pytest.approx(energy_per_bit(FAST.ui), rel=1e-3)
    print("measure_lane at 2.5 Gb/s: the supplies' shares cover the same 127 bits as the total")
    shares = sum(value for name, value in figures.items() if name.startswith("energy_v"))
    assert shares == pytest.approx(figures["energy_pj_per_bit"], rel=1e-3)


def clock_path_waves(swing_p=0.6, swing_n=0.55, q_after=(150 * PS, 250 * PS), ck500r_after=300 * PS):
    """Clock path nets at 2.5 Gb/s with known figures.

    ck1g I rises at 0.1 ns + k 0.8 ns, q0 changes q_after[0] after each rise and q1 q_after[1] after
    each fall, every other period, and ck500r changes ck500r_after after every other ckrx rise.
    """
    step = 2 * PS
    time = np.arange(0.0, 40 * NS, step)
    period = FAST.period
    phase = 2 * np.pi * (time - 0.1 * NS) / period
    data = {"time": time,
            "v(ck1i_p)": VDD - 0.3 + swing_p / 2 * np.sin(phase),
            "v(ck1i_n)": VDD - 0.3 - swing_n / 2 * np.sin(phase)}
    rises = 0.1 * NS + np.arange(50) * period
    for latch, delay in enumerate(q_after):
        changes = rises + latch * period / 2 + delay
        data[f"v(sq{latch})"] = clock_wave(time, changes[::4], 2 * period)
    data["v(ck500i)"] = clock_wave(time, rises[::2] + 100 * PS, period)
    data["v(ck500q)"] = clock_wave(time, rises[::2] + 100 * PS + FAST.ui, period)
    ckrx = 0.3 * NS + np.arange(50) * period
    data["v(ckrx)"] = clock_wave(time, ckrx, FAST.ui)
    data["v(ck500r)"] = clock_wave(time, ckrx[::2] + ck500r_after, period)
    timing = lane_deck.Timing(reset_release=2 * NS, ck250_first_rise=4 * NS, stop=38 * NS, ui=FAST.ui)
    return data, timing


def test_measure_clock_path_known_answer(capsys):
    print("measure_clock_path: 550 mV worst side, q0 150 ps after its close, q1 250 ps, ck500r 300 ps after ckrx")
    data, timing = clock_path_waves()
    figures = lane.measure_clock_path(data, timing, VDD)
    assert "not measured" not in capsys.readouterr().out
    assert figures["clkbuf_swing_mv"] == pytest.approx(550.0, abs=1.0)
    assert figures["ck500i_freq_mhz"] == pytest.approx(625.0, rel=1e-3)
    assert figures["ck500q_duty_pct"] == pytest.approx(50.0, abs=0.5)
    assert figures["handoff_hold_ps"] == pytest.approx(150.0, abs=2.0)
    assert figures["handoff_setup_ps"] == pytest.approx((FAST.period - 250 * PS) / PS, abs=2.0)
    assert figures["handoff_des_ck500r_hold_ps"] == pytest.approx(300.0, abs=2.0)
    assert figures["handoff_des_ck500r_setup_ps"] == pytest.approx((FAST.period - 300 * PS) / PS, abs=2.0)


@pytest.mark.parametrize("swings, q_after", [((0.55, 0.6), (250 * PS, 150 * PS)), ((0.6, 0.55), (150 * PS, 250 * PS))])
def test_measure_clock_path_worst_of_both_sides(swings, q_after):
    print(f"measure_clock_path: swings {swings} V and latch delays {q_after} give the same worst figures either way")
    data, timing = clock_path_waves(*swings, q_after=q_after)
    figures = lane.measure_clock_path(data, timing, VDD)
    assert figures["clkbuf_swing_mv"] == pytest.approx(550.0, abs=1.0)
    assert figures["handoff_hold_ps"] == pytest.approx(150.0, abs=2.0)
    assert figures["handoff_setup_ps"] == pytest.approx((FAST.period - 250 * PS) / PS, abs=2.0)


def test_measure_clock_path_names_a_missing_net(capsys):
    print("measure_clock_path: without sq1 or ck500r the hand-offs are not measured and are named")
    data, timing = clock_path_waves()
    del data["v(sq1)"], data["v(ck500r)"]
    figures = lane.measure_clock_path(data, timing, VDD)
    out = capsys.readouterr().out
    assert "not measured (mux_handoff)" in out and "not measured (deserialiser)" in out
    assert "handoff_setup_ps" not in figures and "handoff_des_ck500r_hold_ps" not in figures
    assert figures["clkbuf_swing_mv"] == pytest.approx(550.0, abs=1.0)


def test_model_steps_at_400_ps():
    print("model at 2.5 Gb/s: bits follow the response's 400 ps UI, and a two-tap channel still opens to 60 mV")
    response = square_response(0.1, 0.8)
    assert link.unit_interval(response) == link.UI
    # a 20% post-cursor one UI long, whichever UI the response carries
    time = np.arange(len(response["rise"])) * link.STEP
    for name in ("rise", "fall"):
        response[name] = np.where(time < FAST.ui, 0.08, 0.1)
        response[name][0] = 0.0
    response["ui"] = FAST.ui
    grid = np.arange(0, 10 * FAST.ui, link.STEP)
    values = link.waveform(response, grid, [0, 1, 1, 0, 0, 0, 0, 0, 0, 0], 0.0)
    assert np.interp(1.5 * FAST.ui, grid, values) == pytest.approx(0.08, abs=1e-9)
    assert np.interp(2.5 * FAST.ui, grid, values) == pytest.approx(0.1, abs=1e-9)
    assert np.interp(3.5 * FAST.ui, grid, values) == pytest.approx(0.02, abs=1e-9)
    worst = link.worst_case(response)
    assert worst["height_mv"] == pytest.approx(60.0, abs=0.5)
    assert worst["phases"][-1] - worst["phases"][0] == pytest.approx(FAST.ui * 0.99, rel=1e-6)


def test_model_refuses_a_lane_of_another_rate():
    print("model: a lane at 400 ps compared with inputs measured at 500 ps fails")
    response = square_response(0.1, 0.8)
    timing = fast_timing()
    sent, _ = lane.stimulus(timing, timing.stop)
    with pytest.raises(ValueError, match="UI"):
        link.response_eye(response, sent, timing, 8 * NS, 0.05)


def test_model_inputs_carry_their_rate():
    print("model: inputs measured at 2.5 Gb/s give responses of 400 ps and a pad clock of 0.8 ns")
    measured = two_gbps_texts.synthetic_inputs()
    measured["ui_s"] = FAST.ui
    response = link.responses(measured, two_gbps_texts.CODES)
    assert link.unit_interval(response) == FAST.ui
    mean, harmonics = clock_path.pad_clock(response)
    assert harmonics[0][0] == pytest.approx(1.25e9)
    time = np.arange(0, 2 * FAST.period, 1 * PS)
    values = clock_path.harmonic_waveform(mean, harmonics, time)
    assert values[800:1600] == pytest.approx(values[:800], abs=1e-9)
    assert clock_path.periods_of(FAST.period) == 23 and clock_path.periods_of(clock_path.PERIOD) == 18
    slow = link.report(two_gbps_texts.synthetic_inputs(), two_gbps_texts.CODES)
    fast = link.report(measured, two_gbps_texts.CODES)
    print(f"worst-case eye: {slow['model_eye_height_mv']:.1f} mV at 2 Gb/s, {fast['model_eye_height_mv']:.1f} mV "
          f"at 2.5 Gb/s")
    assert fast["model_eye_height_mv"] < slow["model_eye_height_mv"]


def test_model_decks_at_400_ps():
    print("model decks at 2.5 Gb/s: the driver's pattern on 400 ps bits, the front end's square wave at 0.8 ns")
    edge = model_inputs.edge_deck(two_gbps_texts.CODES, 1.2, FAST.ui)
    stop = float(re.search(r"^tran \S+ (\S+)", edge, re.MULTILINE).group(1))
    assert stop == pytest.approx(model_inputs.EDGE_START + len(model_inputs.EDGE_PATTERN) * FAST.ui, rel=1e-4)
    front = model_inputs.front_end_deck(two_gbps_texts.CODES, 1.2, 0.1, period=FAST.period)
    points = [float(value) for value in re.search(r"pwl\((.*)\)", front).group(1).split()[0::2]]
    rises = np.array(points[1::4])
    assert np.diff(rises) == pytest.approx([FAST.period] * 2)
    assert len(rises) == 3
    transient = clock_path.transient_deck(16, ["vpad pad 0 0.1"], clock_path.periods_of(FAST.period), FAST.period)
    assert "tran 1p 1.8800e-08 0" in transient
    pads = model_inputs.pad_deck(two_gbps_texts.CODES, 1.2, {"high": 0.2, "low": 0.0}, 0.1, 1 / FAST.period)
    assert "ac lin 1 1.25e+09 1.25e+09" in pads


def test_block_modes_take_no_other_rate():
    print("lane.py: the block modes refuse 2.5 Gb/s, because their unit decks run at 2 Gb/s")
    with pytest.raises(ValueError, match="no other rate"):
        lane.main("blocks", rate=FAST)


def test_prbs_stimulus_at_400_ps():
    print("stimulus at 2.5 Gb/s: enough neighbour bits for the whole run")
    timing = fast_timing()
    sent, words = lane.stimulus(timing, timing.stop)
    assert len(sent.neighbour_a) == int(timing.stop / FAST.ui) + 4
    assert sent.victim[16:16 + 127] == prbs.prbs7(127).tolist()


def test_divider_phase_trial_moves_the_divider_and_its_reset():
    print("lane deck: the divider phase trial clocks cml_div2 and its reset converter on inverted I, and nothing else")
    built = lane_deck.transmitter(two_gbps_texts.CODES)
    trial = lane_deck.transmitter(two_gbps_texts.CODES, "i")
    changed = [(before, after) for before, after in zip(built, trial) if before != after]
    assert [after.split()[:3] for _, after in changed] == [["xc2crs", "ckin", "ckip"], ["xdiv", "ckin", "ckip"]]
    assert [before.split()[:3] for before, _ in changed] == [["xc2crs", "ckqn", "ckqp"], ["xdiv", "ckqn", "ckqp"]]
    with pytest.raises(KeyError):
        lane_deck.transmitter(two_gbps_texts.CODES, "nokit")


def test_block_modes_take_no_divider_trial():
    print("lane.py: the block modes refuse the divider phase trial")
    with pytest.raises(ValueError, match="divider phase"):
        lane.main("txblocks", divider="i")


def selector_lines(ui):
    return {line.split()[0]: line.split() for line in lane_deck.transmitter(two_gbps_texts.CODES, "q", ui)
            if line.split()[0] in ("xseli", "xselq", "xckbi", "xckbq", "xdiv")}


def test_rate_selects_the_mux_clocks():
    print("lane deck: the selectors pass I and Q at 2 Gb/s (mode pin low) and Q and inverted I at 2.5 Gb/s (high)")
    for ui, level in ((lane_deck.UI, "vss"), (FAST.ui, "vdd_txc")):
        lines = selector_lines(ui)
        assert lines["xseli"][1:6] == ["ckip", "ckin", "ckqp", "ckqn", level]
        assert lines["xselq"][1:6] == ["ckqp", "ckqn", "ckin", "ckip", level]
        assert lines["xckbi"][1:3] == lines["xseli"][6:8] and lines["xckbq"][1:3] == lines["xselq"][6:8]
        assert lines["xdiv"][1:3] == ["ckqn", "ckqp"]


def test_unknown_ui_has_no_mux_clock():
    print("lane deck: a UI of 450 ps is no rate of the link, so the transmitter is not written")
    with pytest.raises(ValueError, match="no bit rate has a UI of 450 ps"):
        lane_deck.transmitter(two_gbps_texts.CODES, "q", 450 * PS)
