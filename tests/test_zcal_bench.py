"""Calibration bench: code drive, segments and the logic program"""

import math
import stat

import numpy as np
import pytest

from benches import zcal as bench
from measure import zcal


def evaluate(expression, index, vdd=1.0):
    """Value of a B-source expression of the bench at one swept index, rounded to an integer."""
    text = expression.replace("{vdd}", str(vdd)).replace("v(index)", str(float(index)))
    text = text.replace("floor", "math.floor").replace(" < 0.5 ? 1 : 0)", " < 0.5)")
    return int(round(eval(text, {"math": math, "abs": abs})))


@pytest.mark.parametrize("index", [0, 1, 2, 3, 31, 32, 63, 64, 100, 383])
def test_code_bits_follow_gray_order(index):
    print(f"bit_expression: index {index} drives twice the Gray code of its place in the block")
    code = 2 * ((index % 64) ^ ((index % 64) >> 1))
    bits = [0] + [evaluate(bench.bit_expression(bit), index) for bit in range(1, 7)]
    assert sum(bit << position for position, bit in enumerate(bits)) == code


@pytest.mark.parametrize("index, leg1, leg0, swap", [(0, 0, 0, 0), (64, 0, 0, 1), (130, 0, 1, 0),
                                                     (200, 0, 1, 1), (256, 1, 0, 0), (383, 1, 0, 1)])
def test_segments_select_leg_and_swap(index, leg1, leg0, swap):
    print(f"segment_expression: index {index} selects leg1 {leg1}, leg0 {leg0}, swap {swap}")
    assert evaluate(bench.segment_expression(1), index) == leg1
    assert evaluate(bench.segment_expression(2), index) == leg0
    assert evaluate(bench.segment_expression(3), index) == swap


def tables(folder, target=23.5):
    codes = np.arange(zcal.CODES)
    for leg in zcal.LEGS:
        values = zcal.table(zcal.decisions(target - codes, 0.0), zcal.decisions(codes - target, 0.0))
        zcal.write_hex(folder / f"zcal_{leg}.hex", values)


def program(path, text):
    path.write_text(text)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return path


def test_logic_codes_from_program(tmp_path, monkeypatch, capsys):
    print("logic_codes: the program's printed codes are taken as they are")
    tables(tmp_path)
    fake = program(tmp_path / "train", "#!/bin/sh\necho 'pu_code = 47'\necho 'pd_code = 45'\n"
                                       "echo 't_code = 44'\necho 'sequencer_error = 0'\n")
    monkeypatch.setattr(bench, "LOGIC", fake)
    assert bench.logic_codes(tmp_path) == {"pu": 47, "pd": 45, "t": 44}
    assert "stand-in" not in capsys.readouterr().out


def test_logic_failure_raises(tmp_path, monkeypatch):
    print("logic_codes: a program that exits 1 fails the bench")
    tables(tmp_path)
    fake = program(tmp_path / "train", "#!/bin/sh\necho 'pu_code = 47'\nexit 1\n")
    monkeypatch.setattr(bench, "LOGIC", fake)
    with pytest.raises(RuntimeError):
        bench.logic_codes(tmp_path)


def test_logic_missing_code_raises(tmp_path, monkeypatch):
    print("logic_codes: a program that prints no t_code fails the bench")
    tables(tmp_path)
    fake = program(tmp_path / "train", "#!/bin/sh\necho 'pu_code = 47'\necho 'pd_code = 45'\n")
    monkeypatch.setattr(bench, "LOGIC", fake)
    with pytest.raises(RuntimeError):
        bench.logic_codes(tmp_path)


def test_missing_program_fails(tmp_path, monkeypatch):
    print("logic_codes: without the compiled logic the bench fails")
    tables(tmp_path)
    monkeypatch.setattr(bench, "LOGIC", tmp_path / "absent")
    with pytest.raises(FileNotFoundError):
        bench.logic_codes(tmp_path)


def clocked_file(path, decisions, vdd=1.2):
    """A wrdata file of clock and cmp whose cmp holds each decision from one edge to the next."""
    time = np.arange(0, 2 * bench.PERIOD * len(bench.CHECKS), 0.1e-9)
    clock = np.where((time % bench.PERIOD) >= bench.PERIOD / 2, vdd, 0.0)
    slots = np.clip(((time - bench.PERIOD / 2) // bench.PERIOD).astype(int), 0, 2 * len(decisions) - 1)
    cmp = np.array([decisions[slot // 2] * vdd for slot in slots])
    lines = [" time v(ck) v(cmp)"] + [f" {t:.6e} {c:.6e} {o:.6e}" for t, c, o in zip(time, clock, cmp)]
    path.write_text("\n".join(lines) + "\n")


def check_blocks():
    """Tables whose pull-up decides 1 at code 0 and 0 at code 63 in swap 0, the reverse in swap 1."""
    codes = np.arange(zcal.CODES)
    swap0 = zcal.decisions(23.5 - codes, 0.0)
    return {("pu", 0): swap0, ("pu", 1): 1 - swap0}


def test_clocked_check_agrees(tmp_path):
    print("clocked_check: decisions 1 0 0 1 at codes 0 and 126 in both swaps match the table")
    clocked_file(tmp_path / "clocked.txt", [1, 0, 0, 1])
    assert bench.clocked_check(tmp_path / "clocked.txt", 1.2, check_blocks()) == 0


def test_clocked_check_counts_inverted(tmp_path):
    print("clocked_check: an inverted comparator is wrong at all four points")
    clocked_file(tmp_path / "clocked.txt", [0, 1, 1, 0])
    assert bench.clocked_check(tmp_path / "clocked.txt", 1.2, check_blocks()) == 4


def test_clocked_check_missing(tmp_path):
    print("clocked_check: a missing waveform is refused")
    with pytest.raises(FileNotFoundError):
        bench.clocked_check(tmp_path / "clocked.txt", 1.2, check_blocks())
