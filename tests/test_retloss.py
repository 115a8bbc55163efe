"""Return loss from pad impedance files"""

import math
from pathlib import Path

import pytest

from measure import retloss

CASES = Path(__file__).resolve().parent / "cases"


def write_rows(path, rows):
    """Impedance file in the return-loss decks' wrdata layout."""
    lines = [" frequency         z_re              z_im"]
    lines += [f" {frequency:.10e}  {impedance.real:.10e}  {impedance.imag:.10e}"
              for frequency, impedance in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def parallel_rc(frequency, resistance, capacitance):
    return resistance / (1 + 2j * math.pi * frequency * resistance * capacitance)


def rc_rows(frequencies, capacitance=200e-15):
    return [(frequency, parallel_rc(frequency, 50.0, capacitance)) for frequency in frequencies]


def test_pad_capacitance_known_answer(tmp_path):
    # 50 ohm parallel to 200 fF: |gamma| = wRC / sqrt(4 + (wRC)^2) = 0.0627 at 2 GHz, 24.05 dB
    print("checking 50 ohm with 200 fF at 2 GHz")
    path = write_rows(tmp_path / "pad.txt", rc_rows([1e7, 1e8, 1e9, 2e9]))
    assert retloss.worst_db(path) == pytest.approx(24.05, abs=0.01)


def test_resistor_known_answer():
    print("checking a flat 100 ohm load")
    assert retloss.worst_db(CASES / "retloss_100ohm.txt") == pytest.approx(9.542, abs=0.001)


def test_factor_of_two_in_capacitance_is_seen(tmp_path):
    # doubling the capacitance costs 6 dB at 2 GHz, so a factor of 2 in w, C or Z0 shows
    print("checking 400 fF against 200 fF")
    single = retloss.worst_db(write_rows(tmp_path / "single.txt", rc_rows([1e9, 2e9])))
    double = retloss.worst_db(write_rows(tmp_path / "double.txt", rc_rows([1e9, 2e9], 400e-15)))
    assert double == pytest.approx(18.08, abs=0.02)
    assert single - double == pytest.approx(5.97, abs=0.05)


def test_reflection_sign_and_reference():
    print("checking loads on both sides of 50 ohm")
    assert retloss.return_loss_db(25.0) == pytest.approx(9.542, abs=0.001)
    assert retloss.return_loss_db(75.0) == pytest.approx(13.979, abs=0.001)
    assert retloss.return_loss_db(50.0) == math.inf


@pytest.mark.parametrize("order", ["rising", "falling", "shuffled"])
def test_worst_point_in_any_order(tmp_path, order):
    print(f"checking the worst point with frequencies {order}")
    rows = [(1e7, 50.0 + 0j), (5e8, 60.0 + 0j), (1e9, 40.0 + 0j), (2e9, 70.0 + 0j), (1.5e9, 45.0 + 0j)]
    if order == "rising":
        rows.sort()
    elif order == "falling":
        rows.sort(reverse=True)
    path = write_rows(tmp_path / f"{order}.txt", rows)
    # 70 ohm is the worst: |gamma| = 20/120, 15.56 dB
    assert retloss.worst_db(path) == pytest.approx(15.563, abs=0.001)


def test_worst_point_at_the_low_end(tmp_path):
    print("checking a worst point at the first frequency")
    rows = [(2e9, 52.0 + 0j), (1e9, 51.0 + 0j), (1e7, 30.0 + 0j)]
    path = write_rows(tmp_path / "low.txt", rows)
    assert retloss.worst_db(path) == pytest.approx(12.041, abs=0.001)


def test_points_above_the_limit_are_ignored(tmp_path):
    print("checking that 3 GHz is left out of the 2 GHz figure")
    rows = [(1e9, 55.0 + 0j), (2e9, 60.0 + 0j), (3e9, 10.0 + 0j)]
    path = write_rows(tmp_path / "above.txt", rows)
    assert retloss.worst_db(path) == pytest.approx(20.828, abs=0.001)


def test_missing_file_raises(tmp_path):
    print("checking a missing file")
    with pytest.raises(retloss.ReturnLossError, match="no impedance file"):
        retloss.worst_db(tmp_path / "absent.txt")


@pytest.mark.parametrize("name, message", [
    ("retloss_empty.txt", "empty"),
    ("retloss_header_only.txt", "no data"),
    ("retloss_garbled.txt", "not numeric"),
    ("retloss_short_row.txt", "columns, not 3"),
    ("retloss_no_header.txt", "first line must name"),
])
def test_bad_file_raises(name, message):
    print(f"checking {name}")
    with pytest.raises(retloss.ReturnLossError, match=message):
        retloss.worst_db(CASES / name)


def test_no_point_below_limit_raises(tmp_path):
    print("checking a file with every point above 2 GHz")
    path = write_rows(tmp_path / "high.txt", [(3e9, 50.0 + 0j)])
    with pytest.raises(retloss.ReturnLossError, match="no point at or below"):
        retloss.worst_db(path)


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_worst_case_in_both_orders(tmp_path, order):
    print(f"checking the worst case with the {order}")
    # 70 ohm gives 15.56 dB and 60 ohm 20.83 dB, so the 70 ohm case is the worst
    high = write_rows(tmp_path / "high.txt", [(1e9, 70.0 + 0j)])
    low = write_rows(tmp_path / "low.txt", [(1e9, 60.0 + 0j)])
    files = {"high": high, "low": low} if order == "worst first" else {"low": low, "high": high}
    figures, worst = retloss.worst_case(files)
    assert worst == "high"
    assert figures["high"] == pytest.approx(15.563, abs=0.001)
    assert figures["low"] == pytest.approx(20.828, abs=0.001)


def test_worst_case_missing_file_raises(tmp_path):
    print("checking a case whose file is missing")
    present = write_rows(tmp_path / "present.txt", [(1e9, 50.0 + 0j)])
    with pytest.raises(retloss.ReturnLossError, match="no impedance file"):
        retloss.worst_case({"present": present, "absent": tmp_path / "absent.txt"})


def test_worst_case_garbled_file_raises():
    print("checking a case whose file is garbled")
    with pytest.raises(retloss.ReturnLossError, match="not numeric"):
        retloss.worst_case({"good": CASES / "retloss_100ohm.txt", "bad": CASES / "retloss_garbled.txt"})


def test_worst_case_needs_a_case():
    print("checking an empty case list")
    with pytest.raises(retloss.ReturnLossError, match="no return-loss case"):
        retloss.worst_case({})
