"""Calibration table and trip point tests"""

import numpy as np
import pytest

from measure import zcal


def leg_table(target, offset=0.0):
    """Raw decisions of a leg whose balance lies between codes, with a comparator offset.

    The input difference falls by 1 a code and crosses zero at target; swap 1 sees it negated.
    """
    codes = np.arange(zcal.CODES)
    difference = target - codes.astype(float)
    return zcal.table(zcal.decisions(difference, offset), zcal.decisions(-difference, offset))

def test_search_known_answer():
    print("search: balance at 6-bit code 23.5 gives 23 in both states, 46 in all")
    code, halves = zcal.search(leg_table(23.5))
    assert halves == [23, 23]
    assert code == 46

@pytest.mark.parametrize("offset", [3.0, -3.0])
def test_search_cancels_offset(offset):
    print(f"search: an offset of {offset} codes moves the two states apart and cancels in the sum")
    code, halves = zcal.search(leg_table(23.5, offset))
    assert halves == [23 - int(offset), 23 + int(offset)]
    assert code == 46

def test_search_stuck_ends():
    print("search: a leg above target everywhere ends at the top code, below everywhere at zero")
    assert zcal.search(leg_table(80.0))[0] == 126
    assert zcal.search(leg_table(-10.0))[0] == 0

def test_search_swapped_states_fail_to_cancel():
    print("search: a table whose swap-1 half is not inverted ends at an end code, not the balance")
    codes = np.arange(zcal.CODES)
    plain = zcal.decisions(23.5 - codes, 0.0)
    code, _ = zcal.search(zcal.table(plain, plain))
    assert code not in (46, 47, 48)

def test_search_rejects_short_table():
    print("search: a table of 127 lines is refused")
    with pytest.raises(ValueError):
        zcal.search(np.zeros(127, dtype=int))

def test_decisions_sign():
    print("decisions: 1 above the trip, 0 below")
    difference = np.linspace(-1, 1, zcal.CODES)
    decided = zcal.decisions(difference, 0.25)
    assert decided[0] == 0 and decided[-1] == 1
    assert np.all(decided == (difference > 0.25))

def test_decisions_reject_nan():
    print("decisions: a NaN difference is refused")
    difference = np.zeros(zcal.CODES)
    difference[5] = np.nan
    with pytest.raises(ValueError):
        zcal.decisions(difference, 0.0)

def test_hex_round_trip(tmp_path):
    print("write_hex and read_hex: 128 digits survive the round trip")
    values = leg_table(40.2)
    zcal.write_hex(tmp_path / "zcal_pu.hex", values)
    assert np.array_equal(zcal.read_hex(tmp_path / "zcal_pu.hex"), values)
    assert len((tmp_path / "zcal_pu.hex").read_text().splitlines()) == 128

@pytest.mark.parametrize("text", ["", "0\n" * 127, "0\n" * 127 + "2\n", "0\n" * 127 + "x\n"])
def test_read_hex_rejects_garbled(tmp_path, text):
    print("read_hex: an empty, short or garbled file is refused")
    path = tmp_path / "zcal_pd.hex"
    path.write_text(text)
    with pytest.raises(ValueError):
        zcal.read_hex(path)

def test_read_hex_missing(tmp_path):
    print("read_hex: a missing file is refused")
    with pytest.raises(FileNotFoundError):
        zcal.read_hex(tmp_path / "zcal_t.hex")

def test_gray_order_known_answer():
    print("gray_order: the sweep of Gray codes 0 1 3 2 ... comes back in code order")
    swept = np.array([index ^ (index >> 1) for index in range(zcal.CODES)])
    assert np.array_equal(zcal.gray_order(swept), np.arange(zcal.CODES))


def test_gray_order_rejects_short():
    print("gray_order: a block of 63 points is refused")
    with pytest.raises(ValueError):
        zcal.gray_order(np.arange(63))


def test_read_sweep(tmp_path):
    print("read_sweep: columns by name; a missing name or a garbled row is refused")
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep v(a) v(b)\n 0 1.0 2.0\n 1 1.5 2.5\n")
    columns = zcal.read_sweep(path, ["v(b)", "v(a)"])
    assert np.allclose(columns["v(a)"], [1.0, 1.5])
    assert np.allclose(columns["v(b)"], [2.0, 2.5])
    with pytest.raises(ValueError):
        zcal.read_sweep(path, ["v(c)"])
    path.write_text(" v-sweep v(a)\n 0 1.0\n 1 oops\n")
    with pytest.raises(ValueError):
        zcal.read_sweep(path, ["v(a)"])
    with pytest.raises(FileNotFoundError):
        zcal.read_sweep(tmp_path / "none.txt", ["v(a)"])
