"""Receive hand-off measurement of benches/des2to8.sp on bench edges"""

import re
from pathlib import Path

import pytest

from measure import spice

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "des2to8_edges.sp"


def control_block():
    """The measurement of the committed deck, from .control to .endc."""
    text = (ROOT / "benches" / "des2to8.sp").read_text()
    match = re.search(r"^\.control$.*^\.endc$", text, re.MULTILINE | re.DOTALL)
    assert match, "benches/des2to8.sp has no control block"
    return match.group(0)


def measure(tmp_path, params="", drop=None):
    """Run the deck's measurement on the case's sources and return its figures."""
    source = CASE.read_text().splitlines()
    if drop:
        source = [line for line in source if not line.startswith(drop)]
    deck = "\n".join(line for line in source if line.strip() != ".end") + "\n" + control_block() + "\n.end\n"
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    return spice.run(deck, tmp_path, "des2to8_edges", empty, empty, params)


def test_ck500r_and_ck250r_margins(tmp_path):
    print("ck500r 350 ps after ckrx rises: hold 350 ps, setup 650 ps to the next rise")
    print("ck250r 600 ps after a rise, o0 at 200 ps and he at 900 ps: setup 400 ps, hold 300 ps")
    figures = measure(tmp_path)
    assert figures["handoff_des_ck500r_hold_ps"] == pytest.approx(350, abs=5)
    assert figures["handoff_des_ck500r_setup_ps"] == pytest.approx(650, abs=5)
    assert figures["handoff_des_ck250r_setup_ps"] == pytest.approx(400, abs=5)
    assert figures["handoff_des_ck250r_hold_ps"] == pytest.approx(300, abs=5)


def test_worst_is_taken_in_both_orders(tmp_path):
    print("a late ck500r sets the setup margin, and o0 instead of he sets the ck250r hold (100 ps),")
    print("with o0's change 900 ps before the ck250r edge as its setup")
    figures = measure(tmp_path, ".param d5=800p d2=600p a=700p b=1500p\n")
    assert figures["handoff_des_ck500r_setup_ps"] == pytest.approx(200, abs=5)
    assert figures["handoff_des_ck500r_hold_ps"] == pytest.approx(800, abs=5)
    assert figures["handoff_des_ck250r_hold_ps"] == pytest.approx(100, abs=5)
    assert figures["handoff_des_ck250r_setup_ps"] == pytest.approx(900, abs=5)


def test_missing_clock_fails(tmp_path):
    print("a deck without ck500r must fail, not print a margin")
    with pytest.raises(spice.SimulationError):
        measure(tmp_path, drop="vck500r")
