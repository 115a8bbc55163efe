"""Clock trim bench deck tests"""

import math
import re

import pytest

from benches import cktrim


def evaluate(expression, index):
    """Value of a bench bit expression at a swept index, vdd taken as 1."""
    text = expression.replace("{vdd}", "1").replace("v(index)", str(index))
    return eval(text, {"floor": math.floor})


@pytest.mark.parametrize("code, bits", [(17, [1, 0, 0, 0, 1]), (14, [0, 1, 1, 1, 0])])
def test_sweep_bits(code, bits):
    print(f"sweep: index {code} drives tr0..tr4 = {bits}")
    assert [evaluate(cktrim.bit_expression(bit), code) for bit in range(5)] == bits


@pytest.mark.parametrize("code, bits", [(17, [1, 0, 0, 0, 1]), (14, [0, 1, 1, 1, 0])])
def test_transient_bits(code, bits):
    print(f"transient: code {code} ties tr0..tr4 to {bits}")
    deck = cktrim.transient_deck(code)
    trim_code = int(re.search(r"\.param trim_code=(\d+)", deck).group(1))
    levels = []
    for bit in range(5):
        expression = re.search(rf"^vtr{bit} trs{bit} 0 \{{(.*)\}}$", deck, re.MULTILINE).group(1)
        levels.append(eval(expression.replace("vdd", "1").replace("trim_code", str(trim_code)),
                           {"floor": math.floor}))
    assert levels == bits


def test_pad_source_starts_at_the_mean():
    print("pad source: starts at vddq/2, then one rise and one fall a nanosecond")
    points = cktrim.pad_source().split()
    assert points[1] == "{vddq/2}"
    levels = points[1::2]
    assert levels.count("{vddq}") == 2 * cktrim.PERIODS
    assert levels.count("0") == 2 * cktrim.PERIODS


def detector_file(path, decisions, rises=5):
    """A wrdata file of the logic clock and the comparator outputs, each output held from the start."""
    import numpy as np

    time = np.arange(0, rises * cktrim.LOGIC_PERIOD + cktrim.LOGIC_PERIOD / 2, 0.1e-9)
    clock = np.where((time % cktrim.LOGIC_PERIOD) >= cktrim.LOGIC_PERIOD / 2, 1.2, 0.0)
    names = ["time", "v(ck)"] + [f"v(dcd{number})" for number in range(len(decisions))]
    rows = [[instant, level] + [1.2 * decided for decided in decisions] for instant, level in zip(time, clock)]
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_detector_cases_straddle_the_threshold():
    print("detector cases: above the threshold must give 1, below it 0")
    cases = cktrim.detector_cases(-2e-12)
    assert [expected for _, expected in cases] == [int(margin > 0) for margin in cktrim.DETECTOR_MARGINS]
    assert all((duty > -2e-12) == bool(expected) for duty, expected in cases)


def test_detector_errors_count(tmp_path):
    print("detector errors: the right decisions count 0, two swapped cases count 2")
    right = [expected for _, expected in cktrim.detector_cases(0.0)]
    assert cktrim.detector_errors(detector_file(tmp_path / "right.txt", right), 0.0, 1.2) == 0
    swapped = [right[1], right[0]] + right[2:]
    assert cktrim.detector_errors(detector_file(tmp_path / "swapped.txt", swapped), 0.0, 1.2) == 2


def test_detector_errors_need_the_file(tmp_path):
    print("detector errors: a missing file or one without clock edges fails")
    with pytest.raises(FileNotFoundError):
        cktrim.detector_errors(tmp_path / "missing.txt", 0.0, 1.2)
    (tmp_path / "flat.txt").write_text("time v(ck) v(dcd0)\n0 0 0\n1e-9 0 0\n")
    with pytest.raises(ValueError):
        cktrim.detector_errors(tmp_path / "flat.txt", 0.0, 1.2)
