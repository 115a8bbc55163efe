"""Tests of the training-trace reader"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))
import plot_training  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_read_trace_keeps_columns_in_order():
    columns = plot_training.read_trace(CASES / "logic_trace.csv")
    assert columns["time_us"] == [0.204, 0.212, 1.5, 3.0, 3.1, 5.0]
    assert columns["pd_code"][2] == 32
    assert columns["trim_code"][-1] == 13


def test_state_spans_join_repeated_states():
    spans = plot_training.state_spans(plot_training.read_trace(CASES / "logic_trace.csv"))
    assert [span[0] for span in spans] == [0, 1, 2, 3, 8]
    assert spans[3] == (3, 3.0, 5.0)
    assert spans[-1] == (8, 5.0, 5.0)


@pytest.mark.parametrize("name, message", [("logic_trace_no_trim.csv", "header"),
                                           ("logic_trace_backwards.csv", "back in time"),
                                           ("logic_trace_garbled.csv", "not numeric")])
def test_read_trace_refuses_a_bad_file(name, message):
    with pytest.raises(ValueError, match=message):
        plot_training.read_trace(CASES / name)


def test_read_trace_refuses_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        plot_training.read_trace(tmp_path / "trace.csv")
