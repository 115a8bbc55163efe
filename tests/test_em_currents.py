"""Branch currents of the drawn CML core against the kit's current-density limits"""

import sys
from pathlib import Path

import pytest

from measure import spice

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))
import em_currents as em

# a 1 kohm path whose probe sees 0 to 1 mA and back over 4 ns: 0.75 mA on average, 1 mA at peak
PROBE_CELL = """* probed path
.subckt probe_path a b
vp_xr1 a inner 0
xr1 inner b rideal
.ends probe_path
.subckt rideal a b
r1 a b 1k
.ends rideal
"""
PROBE_DECK = """probe deck
vin in 0 pwl(0 0 1n 1 3n 1 4n 0)
xdut in 0 probe_path
.control
tran 2p 4n
quit
.endc
.end
"""


def test_probe_measures_known_average_and_peak(tmp_path):
    print("a trapezoid of current through a probe: average 0.75 mA, peak 1 mA, least 0")
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(PROBE_CELL)
    probes = {"vp_xr1": ("rppd", "in", "inner", "0")}
    deck = em.measured(PROBE_DECK, probes, 0, 4e-9)
    figures = spice.run(deck, tmp_path, "probe", header, cells)
    found = em.branches(probes, figures)
    average, peak, least, count = found[("rppd", "in", "inner", "0")]
    print(f"measured {1e3 * average:.4f} mA average, {1e3 * peak:.4f} mA peak")
    assert average == pytest.approx(0.75e-3, rel=1e-3)
    assert peak == pytest.approx(1e-3, rel=1e-3)
    assert least == pytest.approx(0.0, abs=1e-6)
    assert count == 1


def test_fingers_add_and_a_reversed_finger_turns_round():
    print("two fingers of one branch, one listed drain first, give one positive branch")
    probes = {"vp_x1": ("sg13_lv_nmos", "out", "in", "tail"), "vp_x2": ("sg13_lv_nmos", "tail", "in", "out")}
    figures = {"avg_vp_x1": 1e-4, "max_vp_x1": 3e-4, "min_vp_x1": -1e-5,
               "avg_vp_x2": -2e-4, "max_vp_x2": 2e-5, "min_vp_x2": -5e-4}
    found = em.branches(probes, figures)
    assert list(found) == [("sg13_lv_nmos", "out", "in", "tail")]
    average, peak, least, count = found[("sg13_lv_nmos", "out", "in", "tail")]
    assert (average, peak, least, count) == pytest.approx((3e-4, 8e-4, -3e-5, 2))


def test_probes_every_finger_but_dummies():
    print("a probe goes on each device with two nets or more, none on a dummy")
    text = ("X1 out in tail vss sg13_lv_nmos w=4u l=0.13u\n"
            "X2 vss vss vss vss sg13_lv_nmos w=4u l=0.13u\n"
            "X3 vdd out vss rppd w=1u l=5u\n")
    probed, probes = em.probed(text)
    assert probes == {"vp_x1": ("sg13_lv_nmos", "out", "in", "tail"), "vp_x3": ("rppd", "vdd", "out", "vss")}
    assert "vp_x1 out out__x1 0" in probed
    assert "X2 vss vss vss vss" in probed


def test_limits_in_each_band():
    print("Metal1 0.36 mA up to 0.36 um then 1 mA/um, Metal2 to Metal5 0.6 mA up to 0.3 um then 2 mA/um")
    assert em.limit("Metal1", 0.16) == pytest.approx(0.36)
    assert em.limit("Metal1", 0.26) == pytest.approx(0.36)
    assert em.limit("Metal1", 0.5) == pytest.approx(0.5)
    assert em.limit("Metal3", 0.29) == pytest.approx(0.6)
    assert em.limit("Metal4", 0.7) == pytest.approx(1.4)
    assert em.limit("TopMetal1", 5.0) == pytest.approx(75.0)
    assert em.limit("rppd", 1.0) == pytest.approx(1.2)
    assert em.limit("Via2", 3) == pytest.approx(1.2)
    assert em.limit("Cont", 49) == pytest.approx(14.7)
    assert em.limit("TopVia1", 10) == pytest.approx(14.0)
    assert em.limit("Metal1+Metal3", 2.0) == pytest.approx(4.5)


def test_rail_current_shared_by_sheet_conductance():
    print("Metal1 (0.110 ohm/sq) under Metal3 (0.088 ohm/sq), 2 um each: Metal1 takes 44.4% and binds at 4.5 mA")
    shares = em.shares(["Metal1", "Metal3"], 2.0)
    assert shares["Metal1"] == pytest.approx(0.088 / 0.198)
    assert shares["Metal3"] == pytest.approx(0.110 / 0.198)
    assert em.limit("Metal1+Metal3", 2.0) == pytest.approx(2.0 * 0.198 / 0.088)
    assert em.limit("Metal3+Metal1", 2.0) == pytest.approx(4.5)


def test_the_layer_that_binds_first_sets_the_limit():
    print("TopMetal1 over Metal5, 2 um each: Metal5 takes 17% of the current and binds at 23.6 mA")
    assert em.shares(["TopMetal1", "Metal5"], 2.0)["Metal5"] == pytest.approx(0.018 / 0.106)
    assert em.limit("TopMetal1+Metal5", 2.0) == pytest.approx(4.0 * 0.106 / 0.018)
    assert em.limit("Metal5+TopMetal1", 2.0) == pytest.approx(4.0 * 0.106 / 0.018)


def test_three_layer_rail_from_one_end():
    print("8.16 mA on Metal1 to Metal3, 4 um each: Metal1 carries 28.6%, 2.33 mA against 2.0 mA at 125 C")
    assert em.shares(["Metal1", "Metal2", "Metal3"], 4.0)["Metal1"] == pytest.approx(0.2857, abs=1e-4)
    margin = em.hot(em.limit("Metal1+Metal2+Metal3", 4.0)) / 8.16
    print(f"margin {margin:.3f}")
    assert margin == pytest.approx(0.858, abs=1e-3)
    assert em.hot(em.limit("Metal1+Metal2+Metal3+Metal4+Metal5", 5.0)) == pytest.approx(15.0)


def test_a_layer_without_sheet_resistance_fails():
    print("a stack with a layer of no known sheet resistance has no limit")
    with pytest.raises(ValueError, match="rppd"):
        em.limit("Metal1+rppd", 2.0)


def test_clock_buffer_rails_carry_the_tail_and_replica():
    print("the clock buffer's rail row adds its tail's and its replica's current")
    found = {("sg13_lv_nmos", "tail", "bias", "vss"): [10.0e-3, 10.2e-3, 9.8e-3, 48],
             ("sg13_lv_nmos", "xbias_rtail", "bias", "vss"): [0.9e-3, 0.92e-3, 0.88e-3, 4],
             ("sg13_lv_nmos", "outp", "inn", "tail"): [5.0e-3, 9.0e-3, 1.0e-3, 48],
             ("rppd", "vdd", "outp", "vss"): [5.0e-3, 9.0e-3, 1.0e-3, 1],
             ("rppd", "vdd", "xbias_rep", "vss"): [0.9e-3, 0.92e-3, 0.88e-3, 1]}
    rows = {wire: row for wire, *row in em.joints("cml_clkbuf", found) if "rails" in wire}
    drawn, average, peak, cold, warm, margin = rows["vss and vdd rails, Metal1 to Metal5, from one end"]
    assert average == pytest.approx(10.9)
    assert warm == pytest.approx(15.0)
    assert margin == pytest.approx(15.0 / 10.9)


def test_every_drawn_cell_has_a_rail_row():
    print("each drawn cell's table holds its vss and vdd rails")
    for cell in em.DRAWN:
        assert any(name == cell and "rails" in wire for name, wire, *_ in em.JOINTS), cell


def test_limits_halve_at_125_c():
    print("each limit is taken at half its value at 125 C")
    assert em.hot(em.limit("Via1", 1)) == pytest.approx(0.2)
    assert em.hot(em.limit("Metal1", 0.26)) == pytest.approx(0.18)


def test_joint_margin_from_its_branch():
    print("the divider's tail, 0.475 mA through three Via3 cuts, has a margin of 1.26 at 125 C")
    found = {("sg13_lv_nmos", "xmaster_tail", "bias", "vss"): [0.475e-3, 0.488e-3, 0.4e-3, 8],
             ("sg13_lv_nmos", "xbias_rtail", "bias", "vss"): [0.12e-3, 0.13e-3, 0.1e-3, 2],
             ("sg13_lv_nmos", "xmaster_sense", "ckp", "xmaster_tail"): [0.24e-3, 0.69e-3, 0.0, 4],
             ("rppd", "vdd", "i_p", "vss"): [0.238e-3, 0.469e-3, 0.0, 1]}
    rows = {wire: row for wire, *row in em.joints("cml_div2", found)}
    drawn, average, peak, cold, warm, margin = rows["tail trunk, Via3 at each track"]
    assert average == pytest.approx(0.475 / 3)
    assert peak == pytest.approx(0.488 / 3)
    assert (cold, warm) == pytest.approx((0.4, 0.2))
    assert margin == pytest.approx(0.2 * 3 / 0.475)
    drawn, average, peak, cold, warm, margin = rows["vss and vdd rails, Metal1 and Metal3, from one end"]
    assert average == pytest.approx(0.595)


@pytest.mark.parametrize("figures", [
    {"avg_vp_x1": 1e-4, "max_vp_x1": 2e-4},
    {"avg_vp_x1": "1e-4?", "max_vp_x1": 2e-4, "min_vp_x1": 0.0},
])
def test_missing_or_garbled_figure_fails(figures):
    print("a probe without a readable average, peak and least current stops the run")
    with pytest.raises(ValueError, match="vp_x1"):
        em.branches({"vp_x1": ("rppd", "vdd", "out", "vss")}, figures)


def test_unknown_layer_or_size_fails():
    print("a layer without a limit, a wire under its minimum width or a part of a cut has no limit")
    with pytest.raises(ValueError):
        em.limit("Metal6", 1.0)
    with pytest.raises(ValueError):
        em.limit("Metal1", 0.1)
    with pytest.raises(ValueError):
        em.limit("Via1", 2.5)
    with pytest.raises(ValueError, match="no branch"):
        em.worst({("rppd", "vdd", "out", "vss"): [1e-4, 2e-4, 0.0, 1]}, em.TAIL)
