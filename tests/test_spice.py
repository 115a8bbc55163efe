"""Deck runner: figures and failures from an ngspice log"""

import pytest

from measure import spice

LOG = """
Circuit: test
tpd                 =  2.257080e-11 targ=  1.325708e-10 trig=  1.100000e-10
swing_mv = 550.5
Total analysis time (seconds) = 0.06
"""


def test_reads_echoed_figures_only():
    print("echoed 'name = number' lines are figures; measure lines with targ= are not")
    figures = spice.parse_figures(LOG)
    assert figures == {"swing_mv": 550.5}


def test_failed_measure_raises():
    log = LOG + " meas tran tx when v(a)=2 rise=1 failed!\n"
    with pytest.raises(spice.SimulationError, match="tx"):
        spice.parse_figures(log)


def test_expected_failure_is_allowed():
    log = LOG + " meas tran tx when v(a)=2 rise=1 failed!\n"
    assert spice.parse_figures(log, may_fail=("tx",)) == {"swing_mv": 550.5}


def test_lost_vector_raises():
    log = LOG + "Warning from checkvalid: vector ty is not available or has zero length.\n"
    with pytest.raises(spice.SimulationError):
        spice.parse_figures(log)


def test_extra_lines_go_before_end(tmp_path):
    print("a later .param wins in ngspice, so code parameters go last")
    netlist = tmp_path / "n.spice"
    netlist.write_text(".subckt inv a y vdd vss\n.ends inv\n")
    deck = spice.compose("title\n.param a=1\n.end\n", "h.spice", str(netlist), ".param a=2\n")
    lines = deck.splitlines()
    assert lines[:3] == ["title", ".include h.spice", f".include {netlist}"]
    assert lines[-2:] == [".param a=2", ".end"]


def test_compose_fails_without_its_netlist(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice.compose("title\n.end\n", "h.spice", str(tmp_path / "missing.spice"))


FLAT = """* div, extracted
.subckt div ckp ckn q vdd vss
X0 q ckp xmaster_tail vss sg13_lv_nmos w=3u l=0.13u
X1 xmaster_tail ckn xslave_tail vss sg13_lv_nmos w=3u l=0.13u
.ends div
"""
HIERARCHICAL = """.subckt latch ck tail vss
xm1 tail ck vss vss sg13_lv_nmos w=3u l=0.13u
.ends latch
.subckt div ckp ckn q vdd vss
xmaster ckp tail vss latch
xslave ckn tail2 vss latch
.ends div
"""
DECK = """probe deck
xdut ckp ckn q vdd vss div
xbuf a b c d buf gain=2
meas tran master avg v(xdut.xmaster.tail) from=1n to=2n
meas tran slave avg V(xdut.xslave.tail)
meas tran other avg v(xbuf.xa.n)
.end
"""


def test_probe_into_an_extracted_cell_takes_the_flat_name():
    deck = spice.flat_probes(DECK, spice.subcircuits(FLAT))
    assert "v(xdut.xmaster_tail) from=1n" in deck
    assert "V(xdut.xslave_tail)" in deck
    print("a probe into a cell that the netlist does not hold is left alone")
    assert "v(xbuf.xa.n)" in deck


def test_probe_into_a_schematic_keeps_its_path():
    deck = spice.flat_probes(DECK, spice.subcircuits(HIERARCHICAL))
    assert "v(xdut.xmaster.tail)" in deck and "V(xdut.xslave.tail)" in deck


def test_probe_to_a_net_that_the_flat_cell_lacks_is_left_for_ngspice_to_refuse():
    deck = spice.flat_probes(DECK, spice.subcircuits(FLAT.replace("xslave_tail", "xslave_node")))
    assert "V(xdut.xslave.tail)" in deck
    assert "v(xdut.xmaster_tail)" in deck


def test_operating_point_failure_is_read_from_the_log(tmp_path):
    print("operating_point_failed: ngspice's op failure is seen, a clean log is not, a missing log fails")
    failed = tmp_path / "failed.log"
    failed.write_text("Error: Transient op failed, timestep too small\n"
                      "Error: The operating point could not be simulated successfully.\n")
    clean = tmp_path / "clean.log"
    clean.write_text("Note: Simulation executed from .control section\nwidth = 1e-10\n")
    assert spice.operating_point_failed(failed)
    assert not spice.operating_point_failed(clean)
    with pytest.raises(FileNotFoundError):
        spice.operating_point_failed(tmp_path / "absent.log")


def test_cpu_time_adds_up_every_run_of_a_name(tmp_path, monkeypatch):
    print("CPU_SECONDS: a second run of a deck adds its 5 s to the first run's 3 s, and a failed run counts")
    usage = iter([(0.0, 0.0), (2.0, 1.0), (10.0, 1.0), (14.0, 2.0)])

    class Usage:
        def __init__(self):
            self.ru_utime, self.ru_stime = next(usage)

    class Result:
        returncode = 0
        stdout = "swing_mv = 550.5\n"
        stderr = ""

    monkeypatch.setattr(spice.resource, "getrusage", lambda who: Usage())
    monkeypatch.setattr(spice.subprocess, "run", lambda *args, **kwargs: Result())
    monkeypatch.setattr(spice, "CPU_SECONDS", {"other": 7.0})
    netlist = tmp_path / "n.spice"
    netlist.write_text("")
    spice.run("title\n.end\n", tmp_path, "lane", "h.spice", str(netlist))
    Result.returncode = 1
    with pytest.raises(spice.SimulationError):
        spice.run("title\n.end\n", tmp_path, "lane", "h.spice", str(netlist))
    assert spice.CPU_SECONDS == {"other": 7.0, "lane": pytest.approx(8.0)}


def test_halved_step_halves_the_largest_step():
    print("halved_step: a 10 ps cap becomes 5 ps, and the rest of the deck stays")
    deck = "lane\n.control\nsave v(a)\ntran 1.000e-12 9.3709e-08 0 1.000e-11\nwrdata lane.txt v(a)\n.endc\n.end\n"
    halved = spice.halved_step(deck)
    assert "tran 1.000e-12 9.3709e-08 0 5e-12\n" in halved
    assert halved.replace("0 5e-12", "0 1.000e-11") == deck


@pytest.mark.parametrize("control", ["tran 1p 10n\n", "tran 1p 10n 0 10p\ntran 1p 5n 0 10p\n", "tran 1p 10n 0 ten\n"])
def test_halved_step_needs_one_capped_transient(control):
    print(f"halved_step: {control!r} raises")
    with pytest.raises(ValueError):
        spice.halved_step(f"deck\n.control\n{control}.endc\n.end\n")


def test_step_too_small_reads_the_log(tmp_path):
    print("step_too_small: ngspice's own words are found, a clean log is not")
    log = tmp_path / "lane.log"
    log.write_text('doAnalyses: TRAN:  Timestep too small; time = 9.3045e-08, timestep = 1.25e-23: trouble with node "x"\n')
    assert spice.step_too_small(log)
    log.write_text("No. of Data Rows : 9367\n")
    assert not spice.step_too_small(log)
    with pytest.raises(FileNotFoundError):
        spice.step_too_small(tmp_path / "absent.log")
