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
