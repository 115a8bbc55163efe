"""Tests of the logic bench's parsing and reference searches"""

import sys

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


def test_search_parameters_give_a_run_of_35_codes():
    # 80 mV at 1.85 mV a code, less 4 codes of edge noise at each end
    assert logic.EYE_CODES == round(80 / 1.85)
    assert logic.LEAST_WIDTH == 35


def test_reference_vref_takes_the_middle_of_the_clean_run():
    code, outcome = logic.reference_vref(masks_with_clean(range(20, 91)))
    assert (code, outcome) == (55, "ok")


def test_reference_vref_takes_the_lower_middle_of_an_even_run():
    assert logic.reference_vref(masks_with_clean(range(20, 90))) == (54, "ok")


def test_reference_vref_ignores_a_short_run_on_either_side():
    # Runs under 4 codes are edge noise, wherever they lie against the main run
    assert logic.reference_vref(masks_with_clean(list(range(10, 13)) + list(range(40, 90)))) == (64, "ok")
    assert logic.reference_vref(masks_with_clean(list(range(40, 90)) + list(range(95, 98)))) == (64, "ok")


def test_reference_vref_counts_a_second_run_of_4_codes():
    assert logic.reference_vref(masks_with_clean(list(range(10, 50)) + list(range(60, 64)))) == (None, "unsteady")
    assert logic.reference_vref(masks_with_clean(list(range(10, 14)) + list(range(40, 80)))) == (None, "unsteady")
    assert logic.reference_vref(masks_with_clean(list(range(10, 50)) + list(range(60, 63)))) == (29, "ok")


def test_reference_vref_takes_the_longest_run_in_either_order():
    first = logic.reference_search(masks_with_clean(list(range(10, 13)) + list(range(40, 80))))
    second = logic.reference_search(masks_with_clean(list(range(10, 50)) + list(range(70, 73))))
    assert (first["start"], first["width"]) == (40, 40)
    assert (second["start"], second["width"]) == (10, 40)


def test_reference_vref_measures_4_codes_beyond_each_end():
    run = list(range(40, 80))
    assert logic.reference_vref(masks_with_clean(run + [36])) == (None, "unsteady")
    assert logic.reference_vref(masks_with_clean(run + [83])) == (None, "unsteady")
    # Closer in is edge noise, and further out a lone code is noise too
    assert logic.reference_vref(masks_with_clean(run + [37, 82])) == (59, "ok")
    assert logic.reference_vref(masks_with_clean(run + [35, 84])) == (59, "ok")


def test_reference_vref_needs_35_codes():
    assert logic.reference_vref(masks_with_clean(range(40, 75))) == (57, "ok")
    assert logic.reference_vref(masks_with_clean(range(40, 74))) == (None, "narrow")
    assert logic.reference_vref(masks_with_clean(range(30, 32))) == (None, "narrow")


def test_reference_vref_fails_on_a_clean_top_code():
    assert logic.reference_vref(masks_with_clean(range(60, 128)))[1] == "end_clean"
    assert logic.reference_vref(masks_with_clean(range(0, 128)))[1] == "end_clean"


def test_reference_vref_takes_a_clean_code_0_as_the_lower_edge_of_a_wide_run():
    assert logic.reference_vref(masks_with_clean(range(0, 60))) == (29, "ok")
    assert logic.reference_vref(masks_with_clean(range(0, 34))) == (None, "narrow")
    assert logic.reference_vref(masks_with_clean(range(0, 2))) == (None, "narrow")


def test_reference_vref_fails_with_no_clean_code():
    assert logic.reference_vref(masks_with_clean([])) == (None, "no_range")
    assert logic.reference_vref(masks_with_clean(range(20, 90)), all_zero=True) == (None, "no_range")


def test_reference_search_repeats_every_failure_but_a_clean_top_code():
    assert not logic.reference_search(masks_with_clean(range(20, 91)))["repeated"]
    assert not logic.reference_search(masks_with_clean(range(60, 128)))["repeated"]
    assert logic.reference_search(masks_with_clean(range(30, 50)))["repeated"]
    assert logic.reference_search(masks_with_clean([]))["repeated"]


def test_reference_search_refuses_a_short_table():
    with pytest.raises(ValueError, match="127 masks"):
        logic.reference_search(masks_with_clean(range(20, 91))[:127])


def test_worst_outcome_follows_the_sequencer_in_either_order():
    assert logic.worst_outcome(["ok", "narrow", "unsteady"]) == "narrow"
    assert logic.worst_outcome(["unsteady", "narrow", "ok"]) == "narrow"
    assert logic.worst_outcome(["end_clean", "no_range"]) == "no_range"
    assert logic.worst_outcome(["ok"] * 16) == "ok"
    with pytest.raises(ValueError):
        logic.worst_outcome(["ok", "nothing"])


def test_search_cases_get_the_outcomes_that_they_require(tmp_path):
    typical = logic.ROOT / "model" / "tables" / "typical"
    own = logic.ROOT / "tests" / "cases"
    sys.path.insert(0, str(own))
    import logic_tables
    narrow = logic_tables.write_case(tmp_path / "eye_narrow", "eye_narrow")
    noisy = logic_tables.write_case(tmp_path / "edge_noise", "edge_noise")
    jobs = logic.search_jobs(typical, narrow, noisy)
    names = [job[0] for job in jobs]
    print(f"search cases: {', '.join(names)}")
    assert names == ["eye_down_14", "eye_down_45", "eye_down_70", "eye_down_75", "eye_narrow_40", "edge_noise",
                     "tx_stop_0us", "tx_stop_5us", "tx_stop_15us", "tx_stop_17us", "tx_stop_12us_eye_down_14"]
    for name, _, folder, shift, required, _ in jobs:
        masks = logic.shifted_masks(logic.read_masks(folder / "vref_mask.hex"), shift)
        assert logic.reference_search(masks)["outcome"] == required, name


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
