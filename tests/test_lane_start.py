"""Lane operating point start"""

from pathlib import Path

import pytest

from benches import lane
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
    text = spice.operating_point_deck(DECK)
    assert text.endswith(".control\nsave all\nop\nprint all\n.endc\n.end\n")
    assert "tran 1p" not in text and "vboard_vdd vdd_board 0 1.2" in text
    print("the short transient operating point comes first in the control block when asked for")
    assert spice.operating_point_deck(DECK, optran=True).endswith(
        ".control\n" + spice.OPTRAN + "\nsave all\nop\nprint all\n.endc\n.end\n")
    with pytest.raises(ValueError):
        spice.operating_point_deck("title\nr1 a 0 1\n.end\n")


def test_fixed_nodes_are_the_ones_a_source_holds_to_ground():
    print("either terminal of a source may be the ground; a source between two nets holds neither")
    assert spice.fixed_nodes(DECK) == {"vdd_board", "ckn_src"}


def test_nodeset_leaves_out_fixed_nets_and_branch_currents():
    voltages = {"vdd_board": 1.2, "vdd": 1.19, "xdiv.xmaster_tail": 0.3141592, "vprobe#branch": 1e-3,
                "ckn_src": 0.0, "q": 0.6}
    lines = spice.nodeset_lines(voltages, {"vdd_board", "ckn_src"}, per_line=2)
    assert lines == [".nodeset v(q)=0.6 v(vdd)=1.19", ".nodeset v(xdiv.xmaster_tail)=0.3141592"]
    with pytest.raises(ValueError):
        spice.nodeset_lines({"vdd_board": 1.2}, {"vdd_board"})


def test_nodeset_goes_before_the_control_block():
    text = spice.with_nodeset(DECK, [".nodeset v(q)=0.6"])
    assert "\n.nodeset v(q)=0.6\n.control\nsave v(q)\n" in text
    with pytest.raises(ValueError):
        spice.with_nodeset("title\n.end\n", [".nodeset v(q)=0.6"])


def test_rppd_of_literal_size_becomes_its_typical_resistance():
    text = spice.nominal_resistors(NETLIST + "xr a b vss rppd w=0.5u l=2.35u b=0\n"
                                   + "xm a b vss rppd w={w} l=2u b=0\n"
                                   + "xu rail mid vss rppd w=0.5u l=6.5u b=0 m={units} ; 3.4k\n"
                                   + "xk vdd rep vss rppd w=1u l=5.07u b=0 m=3\n")
    print("6.5 squares of 1 um are 1690 ohm and the heads 70 ohm; 4.7 squares of 0.5 um are 1222 and 140 ohm")
    assert "rX3 vdd q 1760\n" in text
    assert "rxr a b 1362\n" in text
    assert "xm a b vss rppd w={w} l=2u b=0" in text
    assert "X1 q ckp tail vss sg13_lv_nmos" in text
    print("a multiplier stays, as a parameter or a number; 13 squares of 0.5 um are 3380 and 140 ohm")
    assert "rxu rail mid 3520 m={units}\n" in text
    assert "rxk vdd rep 1388.2 m=3\n" in text


SCHEMATIC = """.subckt latch ck tail vss
xm1 tail ck vss vss sg13_lv_nmos w=3u l=0.13u
xr tail vss vss rppd w=1u l=2u b=0
.ends latch
.subckt cml_div2 ckp ckn vdd vss
xmaster ckp tail vss latch
xslave ckn tail vss latch
xrl vdd q vss rppd w=1u l=6.5u b=0
.ends cml_div2
.subckt buf a y vdd vss
xlatch a y vss latch
.ends buf
"""
START_DECK = """start
vdd vdd 0 1.2
xdiv ckp ckn vdd vss cml_div2
xbuf ckp q vdd vss buf
.control
tran 1p 1n
.endc
.end
"""


def test_extracted_cells_are_the_ones_whose_instances_differ():
    cells = spice.subcircuits(NETLIST + SCHEMATIC.split(".subckt cml_div2")[0])
    schematic = spice.subcircuits(SCHEMATIC)
    assert spice.drawn_cells(cells, schematic) == ["cml_div2"]
    assert spice.drawn_cells(schematic, schematic) == []


def test_schematic_operating_point_maps_onto_the_extracted_nets():
    cells = spice.subcircuits(NETLIST + ".subckt buf a y vdd vss\nxlatch a y vss latch\n.ends buf\n")
    voltages = {"vdd": 1.2, "ckp": 0.9, "xdiv.q": 0.75, "xdiv.xmaster.tail": 0.3,
                "xdiv.xmaster.xr.n1": 0.2, "xdiv.xslave.tail": 0.31, "xbuf.xlatch.tail": 0.28, "vdd#branch": 1e-3}
    lines = spice.mapped_nodeset(voltages, START_DECK, cells)
    text = " ".join(lines)
    print("a flat cell's net takes its flat name, a hierarchical cell keeps its path, a fixed net is left out")
    assert "v(xdiv.q)=0.75" in text
    assert "v(xbuf.xlatch.tail)=0.28" in text
    assert "v(ckp)=0.9" in text and "v(vdd)=" not in text and "#" not in text
    print("the master's tail is no net of the extracted divider, so it goes; the slave's would be xslave_tail")
    assert "xmaster" not in text and "xslave" not in text
    cells["cml_div2"][1].add("xslave_tail")
    assert "v(xdiv.xslave_tail)=0.31" in " ".join(spice.mapped_nodeset(voltages, START_DECK, cells))


def test_failed_operating_point_is_run_again_from_the_schematic(tmp_path, monkeypatch):
    netlist = tmp_path / "extracted.spice"
    netlist.write_text(NETLIST)
    calls = []

    def run(deck_text, workdir, name, header, cells, extra="", may_fail=()):
        calls.append((name, Path(cells).name, extra))
        failed = name == "cml_div2" and len(calls) == 1
        (Path(workdir) / f"{name}.log").write_text("Transient op failed\n" if failed else "done\n")
        if failed:
            raise spice.SimulationError("ngspice exited 1")
        return {"xdiv.q": 0.75, "xdiv.xmaster.tail": 0.3} if name == "start" else {"swing_mv": 550.0}

    monkeypatch.setattr(spice, "run", run)
    figures = spice.run_started(START_DECK, tmp_path, "cml_div2", "h.spice", netlist, ".param a=1\n")
    print("the deck, its operating point on the schematics, then the deck from that point")
    assert figures == {"swing_mv": 550.0}
    assert [call[:2] for call in calls] == [("cml_div2", "extracted.spice"), ("start", "schematic.spice"),
                                            ("cml_div2", "extracted.spice")]
    assert calls[2][2].startswith(".param a=1\n.nodeset v(xdiv.q)=0.75")


def test_schematic_start_comes_first_when_asked(tmp_path, monkeypatch):
    netlist = tmp_path / "extracted.spice"
    netlist.write_text(NETLIST)
    calls = []

    def run(deck_text, workdir, name, header, cells, extra="", may_fail=()):
        calls.append((name, Path(cells).name, extra))
        (Path(workdir) / f"{name}.log").write_text("done\n")
        return {"xdiv.q": 0.75} if name == "start" else {"swing_mv": 550.0}

    monkeypatch.setattr(spice, "run", run)
    figures = spice.run_started(START_DECK, tmp_path, "launch", "h.spice", netlist, schematic_first=True)
    print("schematic first: the operating point on the schematics, then the deck from it, and no bare start")
    assert figures == {"swing_mv": 550.0}
    assert [call[:2] for call in calls] == [("start", "schematic.spice"), ("launch", "extracted.spice")]
    assert calls[1][2].startswith(".nodeset v(xdiv.q)=0.75")


def test_schematic_first_falls_back_to_the_deck_own_start(tmp_path, monkeypatch):
    netlist = tmp_path / "extracted.spice"
    netlist.write_text(NETLIST)
    calls = []

    def run(deck_text, workdir, name, header, cells, extra="", may_fail=()):
        calls.append((name, Path(cells).name))
        failed = name == "start"
        (Path(workdir) / f"{name}.log").write_text("Transient op failed\n" if failed else "done\n")
        if failed:
            raise spice.SimulationError("ngspice exited 1")
        return {"swing_mv": 550.0}

    monkeypatch.setattr(spice, "run", run)
    figures = spice.run_started(START_DECK, tmp_path, "launch", "h.spice", netlist, schematic_first=True)
    print("schematic first: both schematic starts fail, so the deck runs from its own start last")
    assert figures == {"swing_mv": 550.0}
    assert calls == [("start", "schematic.spice"), ("start", "nominal_schematic.spice"), ("launch", "extracted.spice")]


def test_other_failures_are_not_taken_for_an_operating_point(tmp_path, monkeypatch):
    netlist = tmp_path / "extracted.spice"
    netlist.write_text(NETLIST)

    def run(deck_text, workdir, name, header, cells, extra="", may_fail=()):
        (Path(workdir) / f"{name}.log").write_text("Error: measure tpd failed!\n")
        raise spice.SimulationError("measure tpd failed")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError, match="tpd"):
        spice.run_started(START_DECK, tmp_path, "cml_div2", "h.spice", netlist)


STOP = 93.045e-9
LANE_DECK = "lane\n.control\ntran 1.000e-12 9.3045e-08 0 1.000e-11\nwrdata lane.txt v(a)\n.endc\n.end\n"


def stopped_run(folder, stopped_at, written_to):
    """A lane folder whose log says that the transient stopped at stopped_at and whose waveform ends at written_to."""
    folder.mkdir(exist_ok=True)
    (folder / "lane.log").write_text(f"doAnalyses: TRAN:  Timestep too small; time = {stopped_at:.5g}, "
                                     f"timestep = 1.25e-23: trouble with node \"vddq_tx_ball\"\n")
    (folder / "lane.txt").write_text(" time v(a)\n 0.0 0.1\n" + f" {written_to:.7e} 0.2\n")


def test_a_transient_stopped_at_its_end_is_complete(tmp_path, monkeypatch):
    print("after_step_too_small: a run that failed on its last step at the stop time is taken as it is")
    stopped_run(tmp_path, STOP, STOP)
    monkeypatch.setattr(lane.spice, "converged", lambda *args, **kwargs: pytest.fail("ran the lane again"))
    assert lane.after_step_too_small(lane.spice.SimulationError("x"), LANE_DECK, tmp_path, "h", "n", STOP) == {}


@pytest.mark.parametrize("stopped_at, written_to", [(STOP - 5e-9, STOP - 5e-9), (STOP, STOP - 5e-9)])
def test_a_transient_stopped_early_runs_again_at_half_the_step(tmp_path, monkeypatch, stopped_at, written_to):
    print(f"after_step_too_small: stopped at {stopped_at:.4g} s, written to {written_to:.4g} s: run again at 5 ps")
    stopped_run(tmp_path, stopped_at, written_to)
    decks = []
    monkeypatch.setattr(lane.spice, "converged", lambda text, *args, **kwargs: decks.append(text) or {"ran": 1})
    assert lane.after_step_too_small(lane.spice.SimulationError("x"), LANE_DECK, tmp_path, "h", "n", STOP) == {"ran": 1}
    assert len(decks) == 1 and "tran 1.000e-12 9.3045e-08 0 5e-12" in decks[0]


def test_any_other_failure_is_raised(tmp_path):
    print("after_step_too_small: a failure that is no vanishing step raises the original error")
    tmp_path.joinpath("lane.log").write_text("Error: no such vector\n")
    with pytest.raises(lane.spice.SimulationError, match="original"):
        lane.after_step_too_small(lane.spice.SimulationError("original"), LANE_DECK, tmp_path, "h", "n", STOP)
