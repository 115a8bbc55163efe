"""Figures from the stock flow's reports"""

import json
from pathlib import Path

import pytest

from measure import flow

CASES = Path(__file__).resolve().parent / "cases"


def write(path, text):
    path.write_text(text)
    return path


def test_slacks_known_answer():
    figures = flow.slacks(CASES / "flow_corners.rpt")
    assert figures == {"setup_slack_slow_ns": 0.412, "hold_slack_slow_ns": 0.087,
                       "setup_slack_fast_ns": 3.1015, "hold_slack_fast_ns": 0.021}


def test_slacks_keep_their_sign(tmp_path):
    text = (CASES / "flow_corners.rpt").read_text().replace("0.0870", "-0.0870")
    assert flow.slacks(write(tmp_path / "corners.rpt", text))["hold_slack_slow_ns"] == -0.087


@pytest.mark.parametrize("change", [
    ("hold_slack_fast_ns = 0.0210\n", ""),
    ("setup_slack_slow_ns = 0.4120", "setup_slack_slow_ns = fast"),
    ("setup_slack_fast_ns = 3.1015", "setup_slack_fast_ns = 1.0000e+30"),
    ("hold_slack_fast_ns = 0.0210", "hold_slack_fast_ns = 0.0210\nhold_slack_fast_ns = 0.5000"),
    ("hold_slack_fast_ns = 0.0210", "hold_slack_typical_ns = 0.0210"),
])
def test_slacks_refuse_an_incomplete_report(tmp_path, change):
    text = (CASES / "flow_corners.rpt").read_text().replace(*change)
    with pytest.raises(flow.FlowReportError):
        flow.slacks(write(tmp_path / "corners.rpt", text))


def test_slacks_need_the_report(tmp_path):
    with pytest.raises(flow.FlowReportError):
        flow.slacks(tmp_path / "corners.rpt")


def test_derate_known_answer():
    assert flow.derate_pct(CASES / "flow_final.sdc") == pytest.approx(5.0)


@pytest.mark.parametrize("lines, expected", [
    ("set_timing_derate -early 0.9000\nset_timing_derate -late 1.0300\n", 3.0),
    ("set_timing_derate -late 1.0300\nset_timing_derate -early 0.9000\n", 3.0),
    ("set_timing_derate -early 0.9600\nset_timing_derate -late 1.1000\n", 4.0),
    ("set_timing_derate -late 1.1000\nset_timing_derate -early 0.9600\n", 4.0),
    ("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
     "set_timing_derate -net_delay -late 1.0200\n", 2.0),
    ("set_timing_derate -cell_delay -early 0.9500\nset_timing_derate -cell_delay -late 1.0500\n", 0.0),
    ("set_timing_derate -late 1.0500\n", 0.0),
    ("set_timing_derate 1.0500\n", -5.0),
    ("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
     "set_timing_derate -cell_delay -late 1.2000 [get_cells {u1}]\n", 5.0),
])
def test_derate_takes_the_smallest_margin(tmp_path, lines, expected):
    assert flow.derate_pct(write(tmp_path / "final.sdc", lines)) == pytest.approx(expected)


@pytest.mark.parametrize("line", ["set_timing_derate -early\n", "set_timing_derate -early high\n",
                                  "set_timing_derate -sideways 0.95\n", "set_timing_derate -early 0.95 0.97\n"])
def test_derate_refuses_a_line_it_cannot_read(tmp_path, line):
    with pytest.raises(flow.FlowReportError):
        flow.derate_pct(write(tmp_path / "final.sdc", line))


def test_derate_needs_the_constraints(tmp_path):
    with pytest.raises(flow.FlowReportError):
        flow.derate_pct(tmp_path / "final.sdc")


def test_route_violations_known_answer(tmp_path):
    path = write(tmp_path / "route.json", json.dumps({"detailedroute__route__drc_errors": 12,
                                                      "detailedroute__route__wirelength": 4000}))
    assert flow.route_violations(path) == 12


@pytest.mark.parametrize("text", ["{}", "{\"detailedroute__route__drc_errors\": \"none\"}",
                                  "{\"detailedroute__route__drc_errors\": -1}",
                                  "{\"detailedroute__route__drc_errors\": 1.5}", "{not json"])
def test_route_violations_refuse_a_garbled_report(tmp_path, text):
    with pytest.raises(flow.FlowReportError):
        flow.route_violations(write(tmp_path / "route.json", text))


def test_route_violations_need_the_report(tmp_path):
    with pytest.raises(flow.FlowReportError):
        flow.route_violations(tmp_path / "route.json")


def test_sizes_known_answer(tmp_path):
    path = write(tmp_path / "report.json", json.dumps({"finish__design__die__area": 1724720.0,
                                                       "finish__design__instance__area__stdcell": 382577,
                                                       "finish__design__instance__count__stdcell": 20782}))
    assert flow.sizes(path) == {"die_area_um2": 1724720.0, "cell_area_um2": 382577.0, "cells": 20782.0}


@pytest.mark.parametrize("text", ["{\"finish__design__die__area\": 1.0, \"finish__design__instance__area__stdcell\": 2.0}",
                                  "{\"finish__design__die__area\": 1.0, \"finish__design__instance__area__stdcell\": 2.0, "
                                  "\"finish__design__instance__count__stdcell\": \"many\"}",
                                  "{\"finish__design__die__area\": 0, \"finish__design__instance__area__stdcell\": 2.0, "
                                  "\"finish__design__instance__count__stdcell\": 3}"])
def test_sizes_refuse_a_garbled_report(tmp_path, text):
    with pytest.raises(flow.FlowReportError):
        flow.sizes(write(tmp_path / "report.json", text))
