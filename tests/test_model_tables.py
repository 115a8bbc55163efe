"""Calibration table tests"""

import numpy as np
import pytest

from measure import prbs
from model import tables

CASES = tables.ROOT / "tests" / "cases"


def falling_impedances(top=76.0, bottom=31.0):
    """Leg impedance against code, conductance linear in the code as the segments make it."""
    conductance = np.linspace(1 / top, 1 / bottom, 128)
    return 1 / conductance


def test_comparison_sign_in_both_orders():
    for leg in ("pu", "pd", "t"):
        above = tables.comparison_error(leg, 60.0, 50.0, 0.4)
        below = tables.comparison_error(leg, 40.0, 50.0, 0.4)
        level = tables.comparison_error(leg, 50.0, 50.0, 0.4)
        print(f"{leg}: {above * 1e3:+.1f} mV at 60 ohm, {below * 1e3:+.1f} mV at 40 ohm, {level * 1e3:+.1f} mV at 50 ohm")
        assert above > 0 > below
        assert level == pytest.approx(0.0, abs=1e-12)
    # pull-up replica against vddq/2: 60 ohm into 50 ohm gives 0.4 * 50/110
    assert tables.comparison_error("pu", 60.0, 50.0, 0.4) == pytest.approx(0.2 - 0.4 * 50 / 110)


def test_zcal_search_lands_on_target_and_cancels_offset():
    impedances = falling_impedances()
    target = 50.0
    nearest = int(np.argmin(np.abs(impedances - target)))
    codes = {}
    for offset in (-10.0, 0.0, 10.0):
        table = tables.zcal_table("pd", impedances, target, 0.4, offset_mv=offset)
        assert len(table) == 128 and set(table) <= {0, 1}
        codes[offset] = tables.zcal_code(table)
    plain = tables.successive_approximation(
        lambda code: tables.zcal_table("pd", impedances, target, 0.4, offset_mv=10.0)[code] == 1, 6)
    print(f"nearest code {nearest} ({impedances[nearest]:.2f} ohm); searches give {codes}, "
          f"the plain search alone {2 * plain} with a 10 mV offset")
    assert all(abs(code - nearest) <= 2 for code in codes.values())
    assert abs(codes[10.0] - codes[-10.0]) <= 1
    assert abs(2 * plain - nearest) > 2


def test_zcal_swap_half_is_inverted():
    impedances = falling_impedances()
    table = tables.zcal_table("t", impedances, 50.0, 0.4, offset_mv=0.0)
    plain, swapped = np.array(table[:64]), np.array(table[64:])
    print(f"swap 0 is 1 up to code6 {np.flatnonzero(plain)[-1]}, swap 1 is 1 from code6 {np.flatnonzero(swapped)[0]}")
    assert plain[0] == 1 and plain[-1] == 0
    assert np.array_equal(plain ^ swapped, np.ones(64, dtype=int))


def test_vref_mask_marks_the_wrong_bits():
    period = prbs.prbs7(127)
    samples = np.where(period == 1, 0.14, 0.01)
    samples[5] = 0.06 if period[5] else 0.09
    references = np.linspace(0, 0.24, 128)
    masks = tables.vref_mask(period, samples, references, offset_mv=0.0, sensitivity_mv=0.0)
    middle = int(np.argmin(np.abs(references - 0.075)))
    print(f"bit 5 is {period[5]} at {samples[5] * 1e3:.0f} mV; mask at code {middle} is {masks[middle]:#x}")
    assert masks[middle] == 1 << 5
    assert masks[0] == sum(1 << int(k) for k in np.flatnonzero(period == 0))
    assert masks[127] == sum(1 << int(k) for k in np.flatnonzero(period == 1))
    assert all((mask >> 127) == 0 for mask in masks)

    # bit 5 is a zero at 90 mV: a +20 mV offset lifts the threshold above it, -20 mV does not
    assert period[5] == 0
    raised = tables.vref_mask(period, samples, references, offset_mv=20.0, sensitivity_mv=0.0)
    lowered = tables.vref_mask(period, samples, references, offset_mv=-20.0, sensitivity_mv=0.0)
    assert raised[middle] == 0
    assert lowered[middle] == 1 << 5


def test_zero_error_centre():
    masks = [1] * 10 + [0] * 21 + [4] * 40 + [0] * 5 + [8] * 52
    centre, start, length = tables.zero_error_centre(masks)
    print(f"clean codes {start}..{start + length - 1}, centre {centre}")
    assert (start, length, centre) == (10, 21, 20)
    with pytest.raises(ValueError):
        tables.zero_error_centre([1] * 128)


def test_trim_code_keeps_the_last_code_that_asks_for_more():
    for zero, expected in ((18, 17), (12, 11)):
        table = [int(code < zero) for code in range(32)]
        code = tables.trim_code(table)
        print(f"comparator 1 below code {zero}: trim code {code}")
        assert code == expected


def test_written_tables_read_back(tmp_path):
    impedances = falling_impedances()
    zcal = {leg: tables.zcal_table(leg, impedances, 50.0, 0.4) for leg in ("pu", "pd", "t")}
    masks = [(1 << 126) | k for k in range(128)]
    trim = [int(code < 16) for code in range(32)]
    folder = tables.write({"zcal": zcal, "vref_mask": masks, "cktrim": trim}, tmp_path)
    print(f"wrote and read back the tables in {folder}")
    assert tables.read_hex(folder / "zcal_pu.hex", 128, 1) == zcal["pu"]
    assert tables.read_hex(folder / "vref_mask.hex", 128, 32) == masks
    assert tables.read_hex(folder / "cktrim.hex", 32, 1) == trim


@pytest.mark.parametrize("name", ["model_vref_mask_short.hex", "model_vref_mask_garbled.hex"])
def test_bad_tables_fail(name):
    print(f"{name} must be refused")
    with pytest.raises(ValueError):
        tables.read_hex(CASES / name, 128, 32)


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        tables.read_hex(tmp_path / "zcal_pu.hex", 128, 1)


def test_build_on_synthetic_inputs():
    import test_model_link

    measured = test_model_link.synthetic_inputs()
    measured["tables"] = dict(measured["tables"], pullup=falling_impedances(), pulldown=falling_impedances(),
                              termination=falling_impedances())
    measured["clock_trim"] = {"table": [int(code < 16) for code in range(32)]}
    built = tables.build(measured)
    codes = built["codes"]
    print(f"synthetic corner: codes {codes}, clean reference codes {built['clean_codes']}")
    nearest = int(np.argmin(np.abs(falling_impedances() - 50.0)))
    for leg in ("pu", "pd", "t"):
        assert abs(codes[leg] - nearest) <= 2
    high = 0.4 * 50 / (100 + tables.link.channel.TRACE.resistance * tables.link.channel.LENGTH)
    assert abs(built["clean_codes"][0] + built["clean_codes"][1] - 2 * high / 2 / (0.24 / 127)) < 20
    assert codes["trim"] == 15


def test_zcal_tables_take_the_corner_resistor():
    print("zcal_tables: rext_pct = 1 compares against 50.5 ohm, and a higher resistor gives a lower code")
    impedances = falling_impedances()
    sweep = {"pullup": impedances, "pulldown": impedances, "termination": impedances}
    zcal, resistor = tables.zcal_tables(sweep, 1.0, 0.4)
    assert resistor == pytest.approx(50.5)
    assert zcal["t"] == tables.zcal_table("t", impedances, 50.5, 0.4)
    high = tables.zcal_code(tables.zcal_tables(sweep, 10.0, 0.4)[0]["pu"])
    low = tables.zcal_code(tables.zcal_tables(sweep, -10.0, 0.4)[0]["pu"])
    nearest = {ohm: int(np.argmin(np.abs(impedances - ohm))) for ohm in (55.0, 45.0)}
    assert high < low
    assert abs(high - nearest[55.0]) <= 2 and abs(low - nearest[45.0]) <= 2
