"""Lane operating point start"""

import pytest

from benches import lane_deck
from measure import spice

NETLIST = """* cml_div2, extracted
.subckt cml_div2 ckp ckn vdd vss
X0 vss vss vss vss sg13_lv_nmos ad=0.57p w=3u l=0.13u
X1 q ckp tail vss sg13_lv_nmos w=3u l=0.13u
X2 vdd vdd vss rppd l=6.5u w=1u
X3 vdd q vss rppd l=6.5u w=1u
X4 tail ckn tail vss sg13_lv_nmos w=3u l=0.13u
X5 vdd vdd vdd vdd sg13_lv_pmos w=1u l=0.5u
Cw0 q vss 1.2f
.ends cml_div2
"""

DECK = """transistor lane
vboard_vdd vdd_board 0 1.2
vck 0 ckn_src pulse(0 1 1n)
vprobe vdd_strap vdd 0
r1 vdd_board vdd 1
.nodeset v(vdd)=1.2
.control
save v(q)
tran 1p 10n
.endc
.end
"""


def test_shorted_dummies_are_taken_out():
    kept = spice.without_shorted_devices(NETLIST)
    for name in ("X0", "X2", "X5"):
        assert f"\n{name} " not in kept
    print("a resistor and a MOS with real nets stay, and so does a MOS whose drain and source alone meet")
    for name in ("X1", "X3", "X4", "Cw0"):
        assert f"\n{name} " in kept
    assert ".subckt cml_div2" in kept and ".ends cml_div2" in kept


def test_operating_point_deck_prints_every_node():
    text = lane_deck.operating_point_deck(DECK)
    assert text.endswith(".control\nsave all\nop\nprint all\n.endc\n.end\n")
    assert "tran 1p" not in text and "vboard_vdd vdd_board 0 1.2" in text
    print("the short transient operating point comes first in the control block when asked for")
    assert lane_deck.operating_point_deck(DECK, optran=True).endswith(
        ".control\n" + lane_deck.OPTRAN + "\nsave all\nop\nprint all\n.endc\n.end\n")
    with pytest.raises(ValueError):
        lane_deck.operating_point_deck("title\nr1 a 0 1\n.end\n")


def test_fixed_nodes_are_the_ones_a_source_holds_to_ground():
    print("either terminal of a source may be the ground; a source between two nets holds neither")
    assert lane_deck.fixed_nodes(DECK) == {"vdd_board", "ckn_src"}


def test_nodeset_leaves_out_fixed_nets_and_branch_currents():
    voltages = {"vdd_board": 1.2, "vdd": 1.19, "xdiv.xmaster_tail": 0.3141592, "vprobe#branch": 1e-3,
                "ckn_src": 0.0, "q": 0.6}
    lines = lane_deck.nodeset_lines(voltages, {"vdd_board", "ckn_src"}, per_line=2)
    assert lines == [".nodeset v(q)=0.6 v(vdd)=1.19", ".nodeset v(xdiv.xmaster_tail)=0.3141592"]
    with pytest.raises(ValueError):
        lane_deck.nodeset_lines({"vdd_board": 1.2}, {"vdd_board"})


def test_nodeset_goes_before_the_control_block():
    text = lane_deck.with_nodeset(DECK, [".nodeset v(q)=0.6"])
    assert "\n.nodeset v(q)=0.6\n.control\nsave v(q)\n" in text
    with pytest.raises(ValueError):
        lane_deck.with_nodeset("title\n.end\n", [".nodeset v(q)=0.6"])


def test_rppd_of_literal_size_becomes_its_typical_resistance():
    text = spice.nominal_resistors(NETLIST + "xr a b vss rppd w=0.5u l=2.35u b=0\n"
                                   + "xm a b vss rppd w={w} l=2u b=0\n")
    print("6.5 squares of 1 um are 1690 ohm and the heads 70 ohm; 4.7 squares of 0.5 um are 1222 and 140 ohm")
    assert "rX3 vdd q 1760\n" in text
    assert "rxr a b 1362\n" in text
    assert "xm a b vss rppd w={w} l=2u b=0" in text
    assert "X1 q ckp tail vss sg13_lv_nmos" in text
