"""Datasheet generator tests"""

import sys

import pytest

from design import datasheet


def write_run(folder, commits, figures="eye_height_mv = 141.2\nbit_errors = 0\n"):
    """A signoff run folder with one lane log a corner, each naming its commit."""
    for corner, commit in zip(datasheet.CORNERS, commits):
        log = folder / "lane" / corner / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"source commit: {commit}\nrunning lane\n{figures}")
    return folder


def generate(monkeypatch, run, out, *extra):
    monkeypatch.setattr(sys, "argv", ["datasheet.py", str(run), "--out", str(out), *extra])
    datasheet.main()
    return out.read_text()


def test_datasheet_quotes_the_run_commit(tmp_path, monkeypatch):
    print("datasheet: the commit is the one that the run's logs name, not the checkout's")
    run = write_run(tmp_path / "run", ["abc1234"] * 4)
    text = generate(monkeypatch, run, tmp_path / "sheet.md")
    assert "on the commit abc1234." in text
    assert "| eye height at the receive pad | mV | extracted | 141 | 141 | 141 | 141 |" in text
    assert "| PRBS7 bit errors | bits | extracted | 0 | 0 | 0 | 0 |" in text


def test_datasheet_refuses_mixed_or_missing_commits(tmp_path, monkeypatch):
    print("datasheet: logs naming two commits, or none, need --commit")
    run = write_run(tmp_path / "mixed", ["abc1234", "abc1234", "def5678", "abc1234"])
    assert datasheet.run_commit(run) is None
    with pytest.raises(SystemExit, match="no single source commit"):
        generate(monkeypatch, run, tmp_path / "sheet.md")
    assert "on the commit def5678." in generate(monkeypatch, run, tmp_path / "sheet.md", "--commit", "def5678")


def test_datasheet_refuses_a_modified_tree(tmp_path, monkeypatch):
    print("datasheet: a run of uncommitted changes is not quoted")
    run = write_run(tmp_path / "run", ["abc1234-modified"] * 4)
    with pytest.raises(SystemExit, match="uncommitted"):
        generate(monkeypatch, run, tmp_path / "sheet.md")


def test_datasheet_marks_what_was_not_run(tmp_path, monkeypatch):
    print("datasheet: a bench with no log reads not run, a figure missing from a log not measured")
    run = write_run(tmp_path / "run", ["abc1234"] * 4, figures="bit_errors = 0\n")
    text = generate(monkeypatch, run, tmp_path / "sheet.md")
    assert "| eye height at the receive pad | mV | extracted | not measured | not measured | not measured | not measured |" in text
    assert "| pull-up impedance at the logic's code | ohm | schematic | not run | not run | not run | not run |" in text


def test_divider_rows_from_the_drawn_core(tmp_path, monkeypatch):
    print("datasheet: --core fills the divider at every corner, and a missing corner fails")
    run = write_run(tmp_path / "run", ["abc1234"] * 4)
    core = tmp_path / "core"
    for corner, fmax in zip(datasheet.CORNERS, (3.0, 2.5, 3.5, 4.0)):
        log = core / "divider" / corner / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"fmax_ghz = {fmax}\nswing_mv = 600\n")
    text = generate(monkeypatch, run, tmp_path / "sheet.md", "--core", str(core))
    assert "| cml_div2 highest input frequency | GHz | extracted | 3 | 2.5 | 3.5 | 4 |" in text
    assert "from the `signoff run signoff/cml_core.toml`" in text
    (core / "divider" / "fast" / "command.log").unlink()
    with pytest.raises(SystemExit, match="no divider log at fast"):
        generate(monkeypatch, run, tmp_path / "sheet.md", "--core", str(core))


def test_each_row_names_its_source():
    print("datasheet: the benches on the drawn core are extracted, the rest schematic, model rows model")
    assert datasheet.source("lane", "eye height at the receive pad") == "extracted"
    assert datasheet.source("divider", "cml_div2 highest input frequency") == "extracted"
    assert datasheet.source("rxblocks", "slicer clock to q") == "schematic"
    assert datasheet.source("lane", "model: eye height of the same bits") == "model"
    assert datasheet.source("lane", "model against transistors, eye height") == "model and extracted"
    assert datasheet.source("blocks", "model estimate: calibration time") == "model"


def test_datasheet_without_a_run(tmp_path, monkeypatch):
    print("datasheet: a missing run folder fails")
    with pytest.raises(SystemExit, match="no signoff run"):
        generate(monkeypatch, tmp_path / "absent", tmp_path / "sheet.md")


def test_bring_up_quotes_the_logic_bench_windows(tmp_path, monkeypatch):
    print("datasheet: the host windows come from the logic bench's log, and a log without them says so")
    run = write_run(tmp_path / "run", ["abc1234"] * 4)
    log = run / "logic" / "typical" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("host_limit_us = 1048.58\nhost_window_tx_first_us = 1003.89\nhost_window_rx_first_us = 1049.2\n")
    text = generate(monkeypatch, run, tmp_path / "sheet.md")
    assert "error state after 1048.6 us" in text
    assert "the window is 1003.9 us" in text and "receive die first 1049.2 us" in text
    log.write_text("host_limit_us = 1048.58\n")
    text = generate(monkeypatch, run, tmp_path / "sheet.md")
    assert "printed no host window" in text
