"""Lane measurement tests"""

import numpy as np
import pytest

from benches import lane, lane_deck
from benches.lane_deck import UI, WORD, Timing

PS = 1e-12
NS = 1e-9
VDD = 1.2
VDDQ = 0.4
STEP = 5 * PS
STOP = 100 * NS
# the first PRBS bit leaves the transmit pad 40 UI after time zero
TX_START = 20 * NS - 8 * lane.PREAMBLE_WORDS * UI
CHANNEL_DELAY = 100 * PS
SLICER_DELAY = 600 * PS
# received word j holds sent bits 8j - LATENCY_BITS onwards
LATENCY_BITS = 20


def bit_wave(time, bits, start, edge, low, high, rise_shift=0.0, fall_shift=0.0, ui=UI):
    """Linear-edged waveform of bits from start, each edge centred on its boundary plus a shift."""
    points_t, points_v = [time[0]], [low]
    previous = 0
    for index, bit in enumerate(bits):
        if bit != previous:
            centre = start + index * ui + (rise_shift if bit else fall_shift)
            points_t += [centre - edge / 2, centre + edge / 2]
            points_v += [high if previous else low, high if bit else low]
        previous = bit
    points_t.append(time[-1])
    points_v.append(points_v[-1])
    return np.interp(time, points_t, points_v)


def clock_wave(time, rises, high_time):
    """Square clock with 20 ps edges, crossing mid-rail at each given instant."""
    level = np.zeros_like(time)
    for rise in rises:
        level += np.clip((time - rise) / (20 * PS) + 0.5, 0, 1)
        level -= np.clip((time - rise - high_time) / (20 * PS) + 0.5, 0, 1)
    return VDD * level


def synthetic_lane(order="lsb_first", flip=None, ckrx_offset=10 * PS, ckrxb_offset=-30 * PS, shift_ui=0, ui=UI):
    """Waveforms of a lane whose figures are known, with the stimulus and timing that made them."""
    timing = Timing(reset_release=5 * NS, ck250_first_rise=8.5 * NS, tx_grid=0.0, stop=STOP, ui=ui)
    sent, _ = lane.stimulus(timing, STOP)
    victim = np.array(sent.victim)
    time = np.arange(0.0, STOP + STEP / 2, STEP)
    tx_start = 20 * NS - 8 * lane.PREAMBLE_WORDS * ui + shift_ui * ui
    rx_start = tx_start + CHANNEL_DELAY
    data = {"time": time}

    # pads, reference and slicer inputs
    data["v(txpad)"] = bit_wave(time, victim, tx_start, 100 * PS, 0.0, 0.2, ui=ui)
    data["v(rxpad)"] = bit_wave(time, victim, rx_start, 100 * PS, 0.0, 0.15, rise_shift=30 * PS, fall_shift=-30 * PS, ui=ui)
    data["v(vref)"] = np.full_like(time, 0.075)
    # forwarded clock at the receive pad, rising midway between data crossings every other ui
    data["v(rxpadc)"] = 0.15 / VDD * clock_wave(time, rx_start + ui / 2 + np.arange(0, 2 * int(STOP / ui), 2) * ui, ui)
    data["v(cref)"] = np.full_like(time, 0.075)
    slicer = bit_wave(time, victim, rx_start + SLICER_DELAY, 50 * PS, -0.3, 0.3,
                      rise_shift=20 * PS, fall_shift=-20 * PS, ui=ui)
    data["v(sl)"] = VDD / 2 + slicer
    data["v(slb)"] = VDD / 2 - slicer

    # slicer clocks at the centre of the opening, which is 250 ps after the crossings
    centre = rx_start + SLICER_DELAY + ui / 2
    count = int((STOP - centre) / ui) - 1
    even = centre + np.arange(0, count, 2) * ui + ckrx_offset
    odd = centre + np.arange(1, count, 2) * ui + ckrxb_offset
    data["v(ckrx)"] = clock_wave(time, even, ui)
    data["v(ckrxb)"] = clock_wave(time, odd, ui)

    # deserialised words, settled 1 ns before each ck250r rise
    strobes = np.arange(10 * NS, STOP - NS, 8 * ui)
    data["v(ck250r)"] = clock_wave(time, strobes, 8 * ui / 2)
    data["v(ck250)"] = clock_wave(time, np.arange(timing.ck250_first_rise, STOP, 8 * ui), 8 * ui / 2)
    received = np.zeros((strobes.size, 8), dtype=int)
    for word in range(strobes.size):
        for n in range(8):
            index = 8 * word + n - LATENCY_BITS
            received[word, n] = victim[index] if 0 <= index < victim.size else 0
    if flip is not None:
        received.reshape(-1)[flip] ^= 1
    if order == "msb_first":
        received = received[:, ::-1]
    for n in range(8):
        levels = np.zeros_like(time)
        for word, strobe in enumerate(strobes):
            levels[time >= strobe - NS] = VDD * received[word, n]
        data[f"v(r{n})"] = levels

    # supplies: 1 mA on every branch, rails with known ripple
    for net in lane_deck.LANE_SUPPLIES:
        data[f"i(v{net})"] = np.full_like(time, -1e-3)
    for rail, ground in lane_deck.RAIL_NOISE.items():
        swing = 0.004 if rail.startswith("vss") else 0.010
        base = 0.0 if rail.startswith("vss") else (VDDQ if rail.startswith("vddq") else VDD)
        data[f"v({rail})"] = base + swing * np.sin(2 * np.pi * time / (3 * NS))
    return data, sent, timing


def energy_per_bit(ui=UI):
    """Energy that 1 mA on every branch charges to one wire per bit, in pJ."""
    volts = {"vdd": VDD, "vddq": VDDQ}
    power = sum(volts[lane_deck.LANE_SUPPLIES[net]] * 1e-3 for net in lane_deck.DATA_SUPPLIES)
    power += sum(volts[lane_deck.LANE_SUPPLIES[net]] * 1e-3 / 16 for net in lane_deck.CLOCK_SUPPLIES)
    return power * ui * 1e12


def test_measure_lane_known_answer(capsys):
    print("measure_lane: a clean synthetic lane gives its known figures")
    data, sent, timing = synthetic_lane()
    figures = lane.measure_lane(data, sent, timing, VDD, VDDQ)
    assert "not measured" not in capsys.readouterr().out
    assert figures["bit_errors"] == 0
    assert figures["bits_compared"] == len(sent.victim) - 8 * lane.PREAMBLE_WORDS - LATENCY_BITS
    assert figures["startup_bits"] == pytest.approx(40.0, abs=0.01)
    assert figures["eye_height_mv"] == pytest.approx(150.0, abs=0.5)
    assert figures["eye_width_ui"] == pytest.approx(0.88, abs=0.01)
    assert figures["clock_offset_ckrx_ps"] == pytest.approx(10.0, abs=1.0)
    assert figures["clock_offset_ckrxb_ps"] == pytest.approx(-30.0, abs=1.0)
    assert figures["clock_offset_ps"] == pytest.approx(30.0, abs=1.0)
    # ckrxb rises 40 ps early against one UI after ckrx, and ckrx is high for exactly one UI
    assert figures["ckrx_duty_error_ps"] == pytest.approx(0.0, abs=0.5)
    assert figures["ckrxb_spacing_error_ps"] == pytest.approx(40.0, abs=0.5)
    assert figures["energy_pj_per_bit"] == pytest.approx(energy_per_bit(), rel=1e-3)
    # the rail and its ground move together, so 10 and 4 mV swings leave 12 mV peak to peak
    assert figures["vddq_d_noise_mv"] == pytest.approx(12.0, abs=0.1)
    assert figures["vss_tx_noise_mv"] == pytest.approx(8.0, abs=0.1)
    # pad crossings 30 ps either side of the clock pad's midpoints, slicer crossings 20 ps either side of
    # 260 ps after ckrx, so the slicer sits 10 ps early against the pad
    assert figures["pad_pattern_jitter_ps"] == pytest.approx(60.0, abs=1.0)
    assert figures["rx_pattern_jitter_ps"] == pytest.approx(40.0, abs=1.0)
    assert figures["rx_added_jitter_ps"] == pytest.approx(-20.0, abs=1.5)
    assert figures["rx_pad_to_slicer_skew_ps"] == pytest.approx(10.0, abs=1.0)


def test_measure_lane_energy_by_branch():
    print("measure_lane: each branch's energy carries its rail and share, and the branches add up to the total")
    data, sent, timing = synthetic_lane()
    data["i(vvdd_txc)"] = np.full_like(data["time"], -3e-3)
    figures = lane.measure_lane(data, sent, timing, VDD, VDDQ)
    # 1 mA over one UI is 0.6 pJ at 1.2 V and 0.2 pJ at 0.4 V; the clock path is charged a sixteenth
    assert figures["energy_vdd_txd_pj_per_bit"] == pytest.approx(0.6, rel=1e-3)
    assert figures["energy_vddq_d_pj_per_bit"] == pytest.approx(0.2, rel=1e-3)
    assert figures["energy_vdd_rxd_pj_per_bit"] == pytest.approx(0.6, rel=1e-3)
    assert figures["energy_vddq_c_pj_per_bit"] == pytest.approx(0.2 / 16, rel=1e-3)
    assert figures["energy_vdd_txc_pj_per_bit"] == pytest.approx(3 * 0.6 / 16, rel=1e-3)
    branches = [name for name in figures if name.startswith("energy_") and name != "energy_pj_per_bit"]
    assert len(branches) == len(lane_deck.DATA_SUPPLIES) + len(lane_deck.CLOCK_SUPPLIES)
    assert sum(figures[name] for name in branches) == pytest.approx(figures["energy_pj_per_bit"], rel=1e-9)


def test_measure_lane_without_a_supply_current_names_the_group(capsys):
    print("measure_lane: a branch without its current leaves every energy figure out and says so")
    data, sent, timing = synthetic_lane()
    del data["i(vvddq_r)"]
    figures = lane.measure_lane(data, sent, timing, VDD, VDDQ)
    assert not [name for name in figures if name.startswith("energy_")]
    assert "not measured (supply_energy)" in capsys.readouterr().out


@pytest.mark.parametrize("ckrx, skew", [(-40, 40), (40, 40), (0, 0)])
def test_measure_lane_receive_skew_either_sign(ckrx, skew):
    print(f"measure_lane: ckrx {ckrx} ps from the opening's centre gives a pad-to-slicer skew of {skew} ps")
    data, sent, timing = synthetic_lane(ckrx_offset=ckrx * PS)
    figures = lane.measure_lane(data, sent, timing, VDD, VDDQ)
    assert figures["rx_pad_to_slicer_skew_ps"] == pytest.approx(skew, abs=1.0)


def test_measure_lane_without_clock_pad_names_the_group(capsys):
    print("measure_lane: a missing clock pad leaves the receive skew out and says so")
    data, sent, timing = synthetic_lane()
    del data["v(rxpadc)"]
    figures = lane.measure_lane(data, sent, timing, VDD, VDDQ)
    assert "rx_pad_to_slicer_skew_ps" not in figures
    assert "not measured (receive_skew)" in capsys.readouterr().out


@pytest.mark.parametrize("ckrx, ckrxb, worst", [(-40, 15, 40), (15, -40, 40), (45, 0, 45), (0, 45, 45)])
def test_measure_lane_worst_slicer_either_order(ckrx, ckrxb, worst):
    print(f"measure_lane: slicers {ckrx} and {ckrxb} ps from the centre give {worst} ps")
    data, sent, timing = synthetic_lane(ckrx_offset=ckrx * PS, ckrxb_offset=ckrxb * PS)
    figures = lane.measure_lane(data, sent, timing, VDD, VDDQ)
    assert figures["clock_offset_ps"] == pytest.approx(worst, abs=1.0)


def test_measure_lane_window_follows_the_data():
    print("measure_lane: data leaving 6 UI later moves the window by 6 UI")
    data, sent, timing = synthetic_lane(shift_ui=6)
    figures = lane.measure_lane(data, sent, timing, VDD, VDDQ)
    assert figures["startup_bits"] == pytest.approx(46.0, abs=0.01)
    assert figures["bit_errors"] == 0


def test_measure_lane_counts_a_flipped_bit():
    print("measure_lane: one received bit flipped inside the window is one error")
    data, sent, timing = synthetic_lane(flip=LATENCY_BITS + 8 * lane.PREAMBLE_WORDS + 50)
    assert lane.measure_lane(data, sent, timing, VDD, VDDQ)["bit_errors"] == 1


def test_measure_lane_word_bit_order(capsys):
    print("measure_lane: words read MSB first do not pass as PRBS7")
    data, sent, timing = synthetic_lane(order="msb_first")
    figures = lane.measure_lane(data, sent, timing, VDD, VDDQ)
    assert figures.get("bit_errors", 1) > 0


def test_measure_lane_fewer_bits_arrive(capsys):
    print("measure_lane: a run that ends early compares only the bits that arrived, and finds no pad window")
    data, sent, timing = synthetic_lane()
    keep = data["time"] <= 80 * NS
    short = {name: values[keep] for name, values in data.items()}
    figures = lane.measure_lane(short, sent, timing, VDD, VDDQ)
    arrived = (80 * NS - NS - 10 * NS) // WORD + 1
    assert figures["bits_compared"] == 8 * arrived - 8 * lane.PREAMBLE_WORDS - LATENCY_BITS
    assert figures["bit_errors"] == 0
    assert "eye_height_mv" not in figures and "startup_bits" not in figures
    assert "not measured (pad_eye)" in capsys.readouterr().out


def test_measure_lane_missing_vector_is_named(capsys):
    print("measure_lane: a missing slicer clock leaves clock_offset_ps out and says so")
    data, sent, timing = synthetic_lane()
    del data["v(ckrxb)"]
    figures = lane.measure_lane(data, sent, timing, VDD, VDDQ)
    assert "clock_offset_ps" not in figures
    assert "not measured (clock_edges)" in capsys.readouterr().out
    assert "bit_errors" in figures


def test_supply_domains_complete():
    print("supply_domains: every probed branch is in exactly one group, data at full and clock at 1/16")
    data, _, _ = synthetic_lane()
    domains = lane.supply_domains(data, VDD, VDDQ)
    assert set(domains) == set(lane_deck.DATA_SUPPLIES) | set(lane_deck.CLOCK_SUPPLIES)
    assert domains["vddq_d"][0] == VDDQ and domains["vddq_d"][2] == 1.0
    assert domains["vdd_txc"][0] == VDD and domains["vdd_txc"][2] == 1 / 16
    assert not set(domains) & set(lane_deck.OTHER_SUPPLIES)


def test_supply_domains_dropped_rail():
    print("supply_domains: a rail with no current saved raises")
    data, _, _ = synthetic_lane()
    del data["i(vvddq_d)"]
    with pytest.raises(ValueError, match="no current for supply vddq_d"):
        lane.supply_domains(data, VDD, VDDQ)


def test_supply_domains_extra_rail():
    print("supply_domains: a probed current that is no lane supply raises")
    data, _, _ = synthetic_lane()
    data["i(vvdd_spare)"] = data["i(vvdd_txd)"]
    with pytest.raises(ValueError, match="vdd_spare, which is no supply"):
        lane.supply_domains(data, VDD, VDDQ)


def test_supply_domains_unassigned_rail(monkeypatch):
    print("supply_domains: a rail in no group, or in two, raises")
    data, _, _ = synthetic_lane()
    monkeypatch.setattr(lane_deck, "OTHER_SUPPLIES", ("vdd_rep_tx", "vddq_rep"))
    with pytest.raises(ValueError, match="vdd_rep_rx belongs to 0 groups"):
        lane.supply_domains(data, VDD, VDDQ)
    monkeypatch.setattr(lane_deck, "OTHER_SUPPLIES", ("vdd_rep_tx", "vddq_rep", "vdd_rep_rx", "vdd_txd"))
    with pytest.raises(ValueError, match="vdd_txd belongs to 2 groups"):
        lane.supply_domains(data, VDD, VDDQ)
