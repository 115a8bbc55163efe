"""Tests of the logic bench's own tables"""

import sys

import pytest

from benches import logic

sys.path.insert(0, str(logic.ROOT / "tests" / "cases"))
import logic_tables  # noqa: E402


def test_leg_spans_32_to_80_ohm():
    assert logic_tables.leg_impedance(0) == pytest.approx(80.0)
    assert logic_tables.leg_impedance(127) == pytest.approx(32.0)
    assert logic_tables.leg_impedance(64) < logic_tables.leg_impedance(63)


def test_leg_refuses_a_code_out_of_range():
    with pytest.raises(ValueError):
        logic_tables.leg_impedance(128)


def test_ideal_leg_calibrates_to_50_ohm():
    # 50 ohm sits at code 50.8 on the 7-bit scale, and the offset cancels in the sum
    code, stuck = logic.search(logic_tables.zcal_decisions(0.03), 6, True)
    assert code in (50, 51)
    assert not stuck
    assert 0.94 < logic_tables.leg_impedance(code) / 50.0 < 1.06


def test_offset_moves_the_two_runs_apart():
    table = logic_tables.zcal_decisions(0.06)
    plain, _ = logic.search(table[:64] + [0] * 64, 6, False)
    code, _ = logic.search(table, 6, True)
    assert plain < code / 2 - 1


def test_open_and_short_resistors_stick():
    assert logic.search(logic_tables.zcal_decisions(0.0, "open"), 6, True) == (0, True)
    assert logic.search(logic_tables.zcal_decisions(0.0, "short"), 6, True) == (126, True)


def test_eye_has_a_clean_range_inside_the_reference():
    code, outcome = logic.reference_vref(logic_tables.eye_mask(0.19, 0.005))
    assert outcome == "ok"
    assert 40 < code < 70


def test_shifted_eye_reaches_code_zero():
    masks = logic_tables.eye_mask(0.19, -0.045)
    assert masks[0] == 0
    code, outcome = logic.reference_vref(masks)
    assert outcome == "ok" and 0 < code < 40


def test_whole_eye_is_clean_at_every_code():
    assert all(mask == 0 for mask in logic_tables.eye_mask(0.45, -0.1))


def test_trim_beyond_the_range_sticks_high():
    assert logic.search(logic_tables.trim_decisions(40.0), 5, False) == (31, True)


def test_top_codes_see_every_one_wrong():
    # Above the eye the slicer returns all zeros, so the mask is the pattern's own ones
    masks = logic_tables.eye_mask(0.19, 0.005)
    ones = sum(1 << k for k, bit in enumerate(logic_tables.prbs7(127)) if bit)
    assert masks[127] == ones


def test_write_case_writes_five_tables(tmp_path):
    folder = logic_tables.write_case(tmp_path / "ideal", "ideal")
    codes, stuck = logic.reference_codes(folder)
    assert codes["vref_outcome"] == "ok"
    assert codes["trim_code"] == 13
    assert not any(stuck.values())


def test_write_case_refuses_an_unknown_case(tmp_path):
    with pytest.raises(ValueError):
        logic_tables.write_case(tmp_path, "nokit")


def test_every_stuck_case_ends_a_run_at_an_end_code(tmp_path):
    folder = logic_tables.write_case(tmp_path / "ideal", "ideal")
    jobs = logic.stuck_jobs(folder)
    assert len(jobs) == 20
    assert len({job[0] for job in jobs}) == 20
    for name, _, state, runs, top in jobs:
        assert any(run in (0, top) for run in runs), name
        # A comparator held in one swap state leaves the other run in the middle
        if name.endswith(("swap0", "swap1")):
            assert sum(runs) not in (0, 2 * top), name


def clean_codes(masks):
    return [code for code, mask in enumerate(masks) if mask == 0]


def test_narrow_eye_is_clean_from_31_to_50(tmp_path):
    folder = logic_tables.write_case(tmp_path / "eye_narrow", "eye_narrow")
    assert clean_codes(logic.read_masks(folder / "vref_mask.hex")) == list(range(31, 51))


def test_edge_noise_cleans_one_code_two_beyond_each_edge(tmp_path):
    ideal = logic.read_masks(logic_tables.write_case(tmp_path / "ideal", "ideal") / "vref_mask.hex")
    noisy = logic.read_masks(logic_tables.write_case(tmp_path / "edge_noise", "edge_noise") / "vref_mask.hex")
    low, high = clean_codes(ideal)[0], clean_codes(ideal)[-1]
    assert clean_codes(noisy) == [low - 2] + clean_codes(ideal) + [high + 2]
    assert logic.reference_vref(noisy) == logic.reference_vref(ideal)


def test_clean_beyond_refuses_a_run_at_the_range_end():
    masks = [0 if code < 50 else 1 for code in range(128)]
    with pytest.raises(ValueError, match="no clean code 2 beyond"):
        logic_tables.clean_beyond(masks, 2)
