"""Receive bus tests"""

import tomllib
from pathlib import Path

import numpy as np
import pytest

from benches import lane, lane_deck
from measure import energy
from benches.lane_deck import REPLICAS, UI, Timing

ROOT = Path(__file__).resolve().parent.parent
CODES = {"pu": 52, "pd": 44, "t": 48, "vref": 39, "trim": 15}
VDD, VDDQ = 1.2, 0.4
DATA_CELLS = {"xvref": "rx_vref", "xpa": "rx_preamp", "xlim": "rx_limit", "xdbuf": "rx_dbuf",
              "xsle": "rx_slicer", "xslo": "rx_slicer", "xdes": "des2to8"}
CLOCK_LOADS = ("xlde", "xldo", "xldd")


def stimulus():
    timing = Timing(reset_release=5e-9, ck250_first_rise=8.7e-9, tx_grid=0.2e-9, stop=96e-9)
    sent, words = lane.stimulus(timing, timing.stop)
    return sent, timing, "channel.spice", words


def deck(ideal=()):
    return lane_deck.lane_deck("transistor lane", CODES, *stimulus(), ideal=ideal)


def instances(text):
    """Each statement of the deck by its name, as tokens."""
    found = {}
    for line in text.splitlines():
        if line and not line.startswith(("*", ".", "+")):
            tokens = line.split()
            found[tokens[0]] = tokens
    return found


def die_rails(ground):
    return [rail for rail, (_, rail_ground, _) in lane_deck.RAILS.items() if rail_ground == ground]


def test_receive_slice_current_is_drawn_fifteen_times():
    print("lane deck: the receive slice's core current is copied fifteen times on the other wires' branch")
    found = instances(deck())
    assert found["bslices_rx"] == ["bslices_rx", "vdd_rep_rx", "vss_rx", f"i={REPLICAS}*i(vcells_rx)*min(1,time/1e-09)"]
    assert found["vcells_rx"][1:] == ["vdd_rxd", "vdd_cells_rx", "0"]
    # the transmit side keeps its own copy
    assert found["fslices"] == ["fslices", "vdd_rep_tx", "vss_tx", "vcells", str(REPLICAS)]


def test_receive_copy_ramps_in_before_reset_release():
    print("lane deck: the receive copy is off at the operating point and whole from 1 ns, before the 5 ns reset release")
    assert lane_deck.COPY_RAMP == pytest.approx(1e-9)
    assert lane_deck.COPY_RAMP < Timing().reset_release / 2
    expression = instances(deck())["bslices_rx"][3].partition("=")[2]
    for time, share in ((0.0, 0.0), (0.25e-9, 0.25), (1e-9, 1.0), (5e-9, 1.0)):
        value = eval(expression.replace("i(vcells_rx)", "0.002"), {"min": min, "time": time})
        assert value == pytest.approx(REPLICAS * 0.002 * share, abs=1e-12), time


def test_receive_data_cells_sit_behind_the_probe():
    print("lane deck: every receive data cell is on the probed net, the pad, termination and clock path are not")
    found = instances(deck())
    for name, cell in DATA_CELLS.items():
        tokens = found[name]
        assert tokens[-1] == cell
        assert tokens[-3:-1] == ["vdd_cells_rx", "vss_rx"], name
    assert found["xvref"][-4] == "vddq_r"
    assert found["xpadrx"][-3:-1] == ["vdd_rxd", "vss_rx"]
    assert found["xterm"][-3:-1] == ["vdd_rxd", "vss_rx"]
    for name in ("xpac", "xlimc", "xtree", "xtrim", "xrstrx", "xdr500"):
        assert found[name][-3:-1] == ["vdd_rxc", "vss_rx"], name
    users = [name for name, tokens in found.items() if "vdd_cells_rx" in tokens[1:]]
    assert sorted(users) == sorted([*DATA_CELLS, "vcells_rx"])


def test_clock_loads_draw_from_their_own_source():
    print("lane deck: the other wires' slicer and deserialiser clock loads are off the copied branch")
    found = instances(deck())
    assert found["vckload_rx"][1:] == ["vdd_ckload_rx", "vss_rx", "{vdd}"]
    for name in CLOCK_LOADS:
        assert "vdd_ckload_rx" in found[name] and "vdd_rep_rx" not in found[name], name
        assert f"mult={REPLICAS}" in found[name]


def test_each_die_has_the_bump_sites_of_sixteen_slices():
    print("bump counts: 32 sites a die, half of them on the die's ground")
    for ground in lane_deck.DIE_GROUNDS:
        rails = die_rails(ground)
        assert sum(lane_deck.BUMP_COUNTS[name] for name in (ground, *rails)) == 32, ground
        assert lane_deck.BUMP_COUNTS[ground] == 16
    assert lane_deck.BUMP_COUNTS["vdd_rx"] > lane_deck.BUMP_COUNTS["vddq_rx"]


def test_both_core_rails_are_damped_on_every_branch():
    print("lane deck: every branch of vdd_tx and vdd_rx holds decap_vdd for its number of wires")
    found = instances(deck())
    for rail in ("vdd_tx", "vdd_rx"):
        _, ground, branches = lane_deck.RAILS[rail]
        for branch, (wires, cells) in branches.items():
            assert found[f"xdamped_{branch}"] == [f"xdamped_{branch}", branch, ground, "decap_vdd", f"slices={wires}"]
            assert found[f"xdecap_{branch}"][-1] == f"m={wires * cells}"
            # 20 of a slice's 28 MIM cells, and of the clock path's 64, are in the damped cell
            assert cells + 20 == (64 if branch.endswith("c") else 28), branch


def test_ideal_rails_of_one_die():
    print("lane deck: ideal rails on the receive die leave the transmit die on its network")
    found = instances(deck(ideal=("vss_rx",)))
    assert "rgnd_vss_rx" in found and "rgnd_vss_tx" not in found
    assert "lbump_vss_tx" in found and "lbump_vss_rx" not in found
    assert found["vvdd_rxd"][1:] == ["vdd_rxd_source", "vss_rx", "{vdd}"]
    assert found["vvdd_txd"][1:] == ["vdd_txd_strap", "vdd_tx", "0"]
    both = instances(deck(ideal=lane_deck.DIE_GROUNDS))
    assert not [name for name in both if name.startswith(("lbump", "vboard"))]
    with pytest.raises(ValueError, match="no die has the ground vss"):
        deck(ideal=("vss",))


def supply_currents(milliamps):
    time = np.linspace(0, 200 * UI, 2001)
    data = {"time": time}
    for net in lane_deck.LANE_SUPPLIES:
        data[f"i(v{net})"] = np.full(time.size, -milliamps.get(net, 1.0) * 1e-3)
    return data


def energy_per_bit(data):
    return energy.per_bit(data["time"], lane.supply_domains(data, VDD, VDDQ), 10 * UI, 137 * UI, 127)


def test_other_receive_slices_stay_out_of_the_energy():
    print("supply_domains: fifteen times the slice's current on the receive copy branch leaves the energy per bit alone")
    base = energy_per_bit(supply_currents({}))
    loaded = energy_per_bit(supply_currents({"vdd_rep_rx": 34.0}))
    assert loaded == pytest.approx(base, rel=1e-12)
    # 1 mA more on the data slice's core branch adds 1.2 V x 1 mA x one UI
    busier = energy_per_bit(supply_currents({"vdd_rxd": 2.0}))
    assert busier - base == pytest.approx(VDD * 1e-3 * UI, rel=1e-6)
    assert "vdd_rep_rx" in lane_deck.OTHER_SUPPLIES


def test_missing_receive_copy_current_fails():
    print("supply_domains: a lane without the receive copies' current raises")
    data = supply_currents({})
    del data["i(vvdd_rep_rx)"]
    with pytest.raises(ValueError, match="no current for supply vdd_rep_rx"):
        lane.supply_domains(data, VDD, VDDQ)


def test_mismatch_row_holds_the_lane_below_the_clock_edge_limit():
    print("lane.toml: the lane's clock edge at slow is held to 50 ps less the clockedge bench's spread of 9.4 ps")
    configuration = tomllib.loads((ROOT / "signoff" / "lane.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff" / "lane.limits.toml").read_text())
    locked = next(row for row in limits["spec"] if row["name"] == "clock_edge_offset")
    row = next(row for row in configuration["spec"] if row["name"] == "lane_clock_edge_mismatch")
    assert row["figure"] == locked["figure"] == "lane.clock_offset_ps"
    assert row["corners"] == ["slow"] and row["reason"]
    worst_sample, nominal = 22.3, 12.9
    assert row["max"] == pytest.approx(locked["max"] - (worst_sample - nominal), abs=1e-9)
    assert row["max"] < locked["max"]


def test_starts_try_every_schematic_point_before_the_lane_own_starts(tmp_path, monkeypatch):
    print("lane_starts: the schematics' points with and without the rails' nodeset, ramped copy first, whole copy last")
    (tmp_path / "channel.spice").write_text("* channel\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    solved = []

    def fake_deck(rails, copy_ramp=True):
        return f"lane rails={rails} ramp={copy_ramp}\n.control\n.endc\n"

    def converged(text, folder, name, header, source):
        solved.append((text.splitlines()[0], source))
        return {"n1": 0.6}

    monkeypatch.setattr(lane.spice, "netlist_cells", lambda path: {})
    monkeypatch.setattr(lane.spice, "schematic_netlists", lambda folder: ("schematic.spice", "nominal.spice"))
    monkeypatch.setattr(lane.spice, "drawn_cells", lambda cells, schematic: ["cml_mux2"])
    monkeypatch.setattr(lane.spice, "operating_point_deck", lambda text, optran=False: text)
    monkeypatch.setattr(lane.spice, "converged", converged)
    monkeypatch.setattr(lane.spice, "mapped_nodeset", lambda voltages, text, cells: [f".nodeset v(from)={len(solved)}"])
    starts = lane.lane_starts(fake_deck, False, tmp_path / "start", "header.spice", netlist)
    found = [next(starts) for _ in range(5)]
    assert solved[:4] == [("lane rails=True ramp=True", "schematic.spice"),
                          ("lane rails=False ramp=True", "schematic.spice"),
                          ("lane rails=True ramp=False", "schematic.spice"),
                          ("lane rails=False ramp=False", "schematic.spice")]
    assert found[0][0] == "from the operating point with the schematics, with the rails' nodeset"
    assert found[3][0] == ("from the operating point with the schematics, without the rails' nodeset, "
                           "the receive copy whole")
    # every lane runs with the ramped copy and without the rails' nodeset, from the point it was given
    for number, (_, text) in enumerate(found[:4], start=1):
        assert text.startswith("lane rails=False ramp=True\n") and f".nodeset v(from)={number}" in text
    assert found[4][0].startswith("from the operating point with the schematics' rppd as ideal resistors, with")


def test_whole_copy_differs_only_in_its_ramp():
    print("lane deck: copy_ramp=False drops the ramp of the receive copy and nothing else")
    ramped = deck().splitlines()
    whole = lane_deck.lane_deck("transistor lane", CODES, *stimulus(), copy_ramp=False).splitlines()
    changed = [(a, b) for a, b in zip(ramped, whole) if a != b]
    assert len(ramped) == len(whole)
    assert changed == [(f"bslices_rx vdd_rep_rx vss_rx i={REPLICAS}*i(vcells_rx)*min(1,time/1e-09)",
                        f"bslices_rx vdd_rep_rx vss_rx i={REPLICAS}*i(vcells_rx)")]
