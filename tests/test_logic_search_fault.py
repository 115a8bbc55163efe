"""Planted reference-search bugs against the logic bench's search cases"""

from benches import logic
from test_logic_fault import build_copy, run_group

FAULTS = logic.ROOT / "tests" / "faults"
SEARCH_CASES = 11


def test_search_cases_catch_a_missing_width_test_and_a_missing_recheck(tmp_path):
    # Pass the unpatched copy first, so that each failing patched copy owes it to its planted bug
    clean = run_group(build_copy(tmp_path / "clean"), tmp_path / "clean_run", "search")
    assert clean.cases == SEARCH_CASES
    assert clean.failures == 0

    caught = {"vref_width_any": ("eye_down_45", "eye_down_70", "eye_down_75", "eye_narrow_40"),
              "vref_no_recheck": ("tx_stop_0us", "tx_stop_17us", "tx_stop_12us_eye_down_14")}
    for name, cases in caught.items():
        patched = run_group(build_copy(tmp_path / name, FAULTS / f"{name}.patch"), tmp_path / f"{name}_run", "search")
        failed = sorted(case for case, good in patched.passed.items() if not good)
        print(f"{name}: failed {', '.join(failed)}", flush=True)
        assert patched.cases == SEARCH_CASES
        assert set(cases) <= set(failed), name
