"""Tests of the logic bench's parsing and reference searches"""

import pytest

from benches import logic

CASES = logic.ROOT / "tests" / "cases"


def test_parse_figures_reads_names_and_numbers():
    text = "progress: building\npu_code = 51\ncal_time_us = 4.522\n- Verilator: $finish at 52us\n"
    assert logic.parse_figures(text) == {"pu_code": 51.0, "cal_time_us": 4.522}


def test_parse_figures_refuses_a_figure_printed_twice():
    with pytest.raises(ValueError):
        logic.parse_figures("pu_code = 51\npu_code = 52\n")


def test_parse_figures_skips_a_line_with_words_after_the_number():
    assert logic.parse_figures("table_error = 1 missing zcal_pu.hex\n") == {}


def test_read_bits_refuses_a_garbled_table():
    with pytest.raises(ValueError, match="line 4"):
        logic.read_bits(CASES / "logic_bits_garbled.hex", 4)


def test_read_bits_refuses_a_short_table():
    with pytest.raises(ValueError, match="2 values"):
        logic.read_bits(CASES / "logic_bits_short.hex", 128)


def test_read_bits_refuses_a_missing_table(tmp_path):
    with pytest.raises(OSError):
        logic.read_bits(tmp_path / "zcal_pu.hex", 128)


def test_read_masks_refuses_bit_127(tmp_path):
    path = tmp_path / "vref_mask.hex"
    path.write_text("8" + "0" * 31 + "\n" + ("0" * 32 + "\n") * 127)
    with pytest.raises(ValueError, match="bit 127"):
        logic.read_masks(path)


def test_read_masks_refuses_a_short_word(tmp_path):
    path = tmp_path / "vref_mask.hex"
    path.write_text(("0" * 31 + "\n") * 128)
    with pytest.raises(ValueError, match="32 hex digits"):
        logic.read_masks(path)


def threshold_table(plain, swapped):
    """Raw comparator lines: rise below plain unswapped, inverted output below swapped when swapped."""
    return [int(code < plain) for code in range(64)] + [1 - int(code < swapped) for code in range(64)]


def test_search_adds_the_two_swapped_runs():
    # An offset moves the two runs apart by the same amount, and the sum keeps the centre
    code, stuck = logic.search(threshold_table(30, 22), 6, True)
    assert code == 29 + 21
    assert not stuck


def test_search_reads_the_swapped_half_inverted():
    # Reading the swapped lines without inverting them would drive that run to an end
    code, stuck = logic.search(threshold_table(40, 10), 6, True)
    assert code == 39 + 9


def test_search_flags_a_run_stuck_at_either_end():
    # A comparator stuck at one level rises in one state and falls in the other: 63 + 0 looks central
    code, stuck = logic.search([1] * 128, 6, True)
    assert code == 63
    assert stuck
    assert logic.search([0] * 64 + [1] * 64, 6, True)[1]


def test_search_five_bits_once_for_the_trim():
    code, stuck = logic.search([int(code < 14) for code in range(32)], 5, False)
    assert code == 13
    assert not stuck


def masks_with_clean(codes):
    return [0 if code in codes else 1 << (code % 127) for code in range(128)]


def test_reference_vref_takes_the_middle_of_the_clean_run():
    code, outcome = logic.reference_vref(masks_with_clean(range(20, 91)))
    assert (code, outcome) == (55, "ok")


def test_reference_vref_takes_the_longer_run_in_either_order():
    first = masks_with_clean(list(range(10, 20)) + list(range(40, 80)))
    second = masks_with_clean(list(range(10, 50)) + list(range(70, 80)))
    assert logic.reference_vref(first) == (59, "ok")
    assert logic.reference_vref(second) == (29, "ok")


def test_reference_vref_takes_the_lower_run_on_a_tie():
    assert logic.reference_vref(masks_with_clean(list(range(10, 20)) + list(range(40, 50)))) == (14, "ok")


def test_reference_vref_fails_on_a_clean_top_code():
    assert logic.reference_vref(masks_with_clean(range(60, 128)))[1] == "end_clean"
    assert logic.reference_vref(masks_with_clean(range(0, 128)))[1] == "end_clean"


def test_reference_vref_takes_a_clean_code_0_as_the_lower_edge():
    assert logic.reference_vref(masks_with_clean(range(0, 60))) == (29, "ok")


def test_reference_vref_fails_with_no_clean_code():
    assert logic.reference_vref(masks_with_clean([])) == (None, "no_range")
    assert logic.reference_vref(masks_with_clean(range(20, 90)), all_zero=True) == (None, "no_range")


def test_shifted_masks_move_the_eye_up_and_down():
    masks = masks_with_clean(range(20, 91))
    assert logic.reference_vref(logic.shifted_masks(masks, 6)) == (61, "ok")
    assert logic.reference_vref(logic.shifted_masks(masks, -6)) == (49, "ok")


def test_wire_spread_covers_both_signs():
    shifts = {logic.wire_spread(w) for w in range(16)}
    assert min(shifts) == -6 and max(shifts) == 6


def test_search_runs_give_each_swap_state():
    assert logic.search_runs(threshold_table(30, 22), 6, True) == [29, 21]
    assert logic.search_runs([int(code < 14) for code in range(32)], 5, False) == [13]


def test_held_table_holds_only_the_named_swap_states():
    table = threshold_table(30, 22)
    held = logic.held_table(table, 6, 1, (1,))
    assert held[:64] == table[:64]
    assert held[64:] == [1] * 64
    assert logic.held_table(table, 6, 0, (0, 1)) == [0] * 128


def test_a_comparator_held_in_one_swap_state_ends_that_run():
    # The other run stays in the middle, so only a check of each run catches it
    for level, swap, end in ((0, 0, 0), (1, 0, 63), (0, 1, 63), (1, 1, 0)):
        runs = logic.search_runs(logic.held_table(threshold_table(30, 22), 6, level, (swap,)), 6, True)
        assert runs[swap] == end
        assert runs[1 - swap] in (29, 21)
        assert logic.search(logic.held_table(threshold_table(30, 22), 6, level, (swap,)), 6, True)[1]


def test_host_windows_take_the_time_out_less_each_order_start():
    figures = {"host_limit_cycles": 131071, "tx_prbs_time_us": 4.5, "rx_bringup_time_us": 49.2,
               "rx_ready_time_us": 5.1}
    host_limit, transmit_first, receive_first = logic.host_windows(figures)
    assert host_limit == pytest.approx(1048.576)
    assert transmit_first == pytest.approx(1048.576 + 4.5 - 49.2)
    assert receive_first == pytest.approx(1048.576 + 5.1 - 4.5)


def test_run_cases_refuses_an_unknown_group(tmp_path):
    with pytest.raises(ValueError, match="unknown case group"):
        logic.run_cases(tmp_path, tmp_path / "train", ("stuck", "nothing"))


def test_run_cases_refuses_a_missing_program(tmp_path):
    with pytest.raises(FileNotFoundError):
        logic.run_cases(tmp_path, tmp_path / "train", ("stuck",))
