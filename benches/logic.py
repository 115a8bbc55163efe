#!/usr/bin/env python3
"""Logic bench"""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

CORNERS = ("typical", "slow", "slow_cold", "fast")
OWN_SETS = ("ideal", "offset")
TABLE_FILES = ("zcal_pu.hex", "zcal_pd.hex", "zcal_t.hex", "cktrim.hex", "vref_mask.hex")
WIRES = 16
SAFE = {"pu_code": 64, "pd_code": 64, "t_code": 64, "trim_code": 16, "vref_code": 64}
MISSION_WORDS = 64

# Sequencer states and error causes of bringup_seq
CAL_PU, CAL_PD, CAL_T, TRIM, TX_PRBS, RX_WAIT, RX_VREF, MISSION, RX_CLOCK = 1, 2, 3, 4, 5, 7, 8, 10, 11
TIMEOUT, STUCK, NO_RANGE, END_CLEAN, CLOCK_LOST, NARROW, UNSTEADY, CLOCK_STOPPED = 1, 2, 3, 4, 5, 6, 7, 8
LEG_STATES = {"pu": CAL_PU, "pd": CAL_PD, "t": CAL_T}
CYCLE_US = 0.008
HOST_POLL_US = 1.0

# vref_search's parameters: the 80 mV eye at 1.85 mV a code, and the codes at each edge that noise can turn
EYE_CODES = 43
NOISE_CODES = 4
LEAST_WIDTH = EYE_CODES - 2 * NOISE_CODES
# Outcomes of the search in the order that the sequencer takes them, with their error causes
SEARCH_CAUSES = {"no_range": NO_RANGE, "end_clean": END_CLEAN, "narrow": NARROW, "unsteady": UNSTEADY}
# A trained wire must sit exactly on the centre of its clean run, as the reference finds it
CENTRE_TOLERANCE = 0
# A stop or burst this long, from this far into the receive die's search, splits its first sweep
BURST_US = 5
STOP_US = 10

# Case groups in the order they run
GROUPS = ("training", "transmit", "zcal", "failing", "stuck", "search", "stagger", "window", "forward", "spread",
          "framing", "stopped", "tables", "reset")

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def parse_figures(text):
    """Figures printed as 'name = number', one a line; other lines are progress text."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"figure {name} has no number: {line!r}") from None
        if name in figures:
            raise ValueError(f"figure {name} is printed twice")
        figures[name] = number
    return figures


def read_bits(path, count):
    """A table of count lines, one hex digit 0 or 1 each."""
    lines = [line.strip() for line in Path(path).read_text().splitlines()]
    values = [line for line in lines if line and not line.startswith("//")]
    if len(values) != count:
        raise ValueError(f"{path} has {len(values)} values, not {count}")
    bits = []
    for number, value in enumerate(values, 1):
        if value not in ("0", "1"):
            raise ValueError(f"{path} line {number} is {value!r}, not 0 or 1")
        bits.append(int(value))
    return bits


def read_masks(path):
    """128 error masks of 32 hex digits, bit 127 clear."""
    lines = [line.strip() for line in Path(path).read_text().splitlines()]
    values = [line for line in lines if line and not line.startswith("//")]
    if len(values) != 128:
        raise ValueError(f"{path} has {len(values)} masks, not 128")
    masks = []
    for number, value in enumerate(values, 1):
        if not re.fullmatch(r"[0-9a-fA-F]{32}", value):
            raise ValueError(f"{path} line {number} is not 32 hex digits")
        mask = int(value, 16)
        if mask >> 127:
            raise ValueError(f"{path} line {number} sets bit 127, which lies outside the period")
        masks.append(mask)
    return masks


def search_runs(table, bits, twice):
    """The run of each swap state: successive approximation as the logic runs it."""
    runs = []
    for swap in ((0, 1) if twice else (0,)):
        result = 0
        for position in reversed(range(bits)):
            trial = result | (1 << position)
            if table[swap * (1 << bits) + trial] ^ swap:
                result = trial
        runs.append(result)
    return runs


def search(table, bits, twice):
    """6 bits twice with swap, or 5 bits once: the summed code, and whether a run ended at an end code."""
    runs = search_runs(table, bits, twice)
    top = (1 << bits) - 1
    stuck = any(run in (0, top) for run in runs)
    return sum(runs), stuck


def held_table(table, bits, level, swaps):
    """The raw comparator lines with the output held at level in the given swap states."""
    size = 1 << bits
    return [level if index // size in swaps else value for index, value in enumerate(table)]


def clean_runs(clean):
    """(start, length) of every run of clean codes, lowest first."""
    runs, start = [], None
    for code, good in enumerate(list(clean) + [False]):
        if good and start is None:
            start = code
        if not good and start is not None:
            runs.append((start, code - start))
            start = None
    return runs


def reference_search(masks, all_zero=False):
    """The outcome of one sweep and its checks on one wire, as vref_search judges them.

    The run is the longest clean one, the lower on a tie. The sweep fails when code 127 is clean (at once), when
    the run is narrower than LEAST_WIDTH (no run at all when no code is clean), or when it is unsteady: a
    second run of NOISE_CODES or more, or a clean code NOISE_CODES beyond either end of the run. A failed sweep
    other than a clean top code is repeated once, and a table gives the same result twice.
    """
    clean = [not all_zero and mask == 0 for mask in masks]
    if len(clean) != 128:
        raise ValueError(f"{len(clean)} masks, not 128")
    runs = clean_runs(clean)
    start, width = max(runs, key=lambda run: (run[1], -run[0])) if runs else (0, 0)
    below, above = start - NOISE_CODES, start + width - 1 + NOISE_CODES
    beyond = width > 0 and ((below >= 0 and clean[below]) or (above <= 127 and clean[above]))
    counted = sum(1 for _, length in runs if length >= NOISE_CODES)
    if width == 0:
        outcome = "no_range"
    elif clean[127]:
        outcome = "end_clean"
    elif width < LEAST_WIDTH:
        outcome = "narrow"
    elif counted > 1 or beyond:
        outcome = "unsteady"
    else:
        outcome = "ok"
    return {"outcome": outcome, "start": start, "width": width, "centre": start + (width - 1) // 2,
            "repeated": outcome not in ("ok", "end_clean")}


def reference_vref(masks, all_zero=False):
    """Middle of the longest error-free run of codes and "ok", or None and the outcome that fails the search."""
    found = reference_search(masks, all_zero)
    return (found["centre"] if found["outcome"] == "ok" else None), found["outcome"]


def worst_outcome(outcomes):
    """The outcome that the sequencer reports when wires differ: the first failure in SEARCH_CAUSES order."""
    for outcome in SEARCH_CAUSES:
        if outcome in outcomes:
            return outcome
    if set(outcomes) != {"ok"}:
        raise ValueError(f"unknown search outcomes {sorted(set(outcomes))}")
    return "ok"


def wire_spread(wire):
    """Codes by which the bench moves a wire's eye under +wire_spread."""
    return (wire % 5) * 3 - 6


def shifted_masks(masks, shift):
    """The masks of an eye moved up by shift codes, the end rows held beyond the range."""
    return [masks[min(max(code - shift, 0), 127)] for code in range(128)]


def reference_codes(folder, zcal_only=False):
    """The codes that the logic must find on one table folder."""
    folder = Path(folder)
    codes = {}
    stuck = {}
    for leg in ("pu", "pd", "t"):
        codes[f"{leg}_code"], stuck[leg] = search(read_bits(folder / f"zcal_{leg}.hex", 128), 6, True)
    if not zcal_only:
        codes["trim_code"], stuck["trim"] = search(read_bits(folder / "cktrim.hex", 32), 5, False)
        codes["vref_code"], codes["vref_outcome"] = reference_vref(read_masks(folder / "vref_mask.hex"))
    return codes, stuck


class Bench:
    def __init__(self, workdir, program=None):
        self.workdir = Path(workdir)
        self.program = Path(program) if program else ROOT / "build" / "logic" / "train"
        self.failures = 0
        self.cases = 0
        self.passed = {}

    def report(self, name, value):
        text = f"{value:.6g}" if isinstance(value, float) else f"{value}"
        print(f"{name} = {text}", flush=True)

    def check(self, case, what, good):
        if not good:
            self.failures += 1
            print(f"progress: case {case} FAILED check: {what}", flush=True)
        return bool(good)

    def run(self, args, name):
        command = [str(self.program)] + args
        result = subprocess.run(command, capture_output=True, text=True, timeout=600, cwd=self.workdir)
        (self.workdir / f"{name}.log").write_text(result.stdout + result.stderr)
        try:
            figures = parse_figures(result.stdout)
        except ValueError as error:
            print(f"progress: case {name} printed garbled figures: {error}", flush=True)
            figures = {}
        return result.returncode, figures


def table_sets(workdir, model):
    """Model tables where they exist, else the bench's own sets."""
    model = Path(model).resolve()
    found = [(corner, model / corner) for corner in CORNERS if (model / corner).is_dir()]
    if found:
        missing = [corner for corner in CORNERS if not (model / corner).is_dir()]
        print(f"progress: training on the model's tables in {model} of {', '.join(c for c, _ in found)}"
              + (f"; no model tables for {', '.join(missing)}" if missing else ""), flush=True)
        return found, len(missing)
    print(f"progress: {model} holds no corner yet, so training runs on the bench's own tables "
          f"({', '.join(OWN_SETS)}) from tests/cases/logic_tables.py", flush=True)
    return [(name, own_tables(workdir, name)) for name in OWN_SETS], len(CORNERS)


def own_tables(workdir, name):
    sys.path.insert(0, str(ROOT / "tests" / "cases"))
    import logic_tables
    return logic_tables.write_case(Path(workdir) / "tables" / name, name)


def check_codes(bench, case, figures, expected, prefix="", per_wire=None):
    good = True
    if per_wire is not None:
        wires = [figures.get(f"vref_code_w{w}") for w in range(WIRES)]
        good &= bench.check(case, f"vref codes {wires} against {per_wire}", wires == per_wire)
        expected = {key: value for key, value in expected.items() if key != "vref_code"}
    for key in ("pu_code", "pd_code", "t_code", "trim_code"):
        if key in expected:
            good &= bench.check(case, f"{key} {figures.get(prefix + key)} against {expected[key]}",
                                figures.get(prefix + key) == expected[key])
    if "vref_code" in expected:
        wires = [figures.get(f"vref_code_w{w}") for w in range(WIRES)]
        good &= bench.check(case, f"vref codes {wires} against {expected['vref_code']}",
                            all(code == expected["vref_code"] for code in wires))
    return good


def check_mission(bench, case, code, figures):
    good = bench.check(case, f"exit status {code}", code == 0)
    good &= bench.check(case, "no sequencer error", figures.get("sequencer_error") == 0)
    good &= bench.check(case, "both dies in mission",
                        figures.get("die_a_state") == MISSION and figures.get("die_b_state") == MISSION)
    good &= bench.check(case, f"{figures.get('mission_words_checked')} mission words checked",
                        figures.get("mission_words_checked") == MISSION_WORDS)
    good &= bench.check(case, f"{figures.get('mission_words_bad')} mission words shifted or wrong",
                        figures.get("mission_words_bad") == 0)
    good &= check_transmit_die(bench, case, figures)
    return good


def check_transmit_die(bench, case, figures):
    """Die A has no receive clock and never trims."""
    good = bench.check(case, f"die a started {figures.get('die_a_trim_starts')} trims",
                       figures.get("die_a_trim_starts") == 0)
    good &= bench.check(case, f"die a saw {figures.get('die_a_receive_clock_edges')} receive clock edges",
                        figures.get("die_a_receive_clock_edges") == 0)
    good &= bench.check(case, f"die a trim code {figures.get('die_a_trim_code')} not safe 16",
                        figures.get("die_a_trim_code") == SAFE["trim_code"])
    return good


def check_bringup_time(bench, case, figures):
    """The receive bring-up time is the sum of its four parts, the first of them the calibration time."""
    parts = [figures.get(key) for key in ("zcal_time_us", "clock_check_time_us", "trim_time_us", "vref_time_us")]
    total = figures.get("rx_bringup_time_us")
    if None in parts or total is None:
        return bench.check(case, "receive bring-up time or a part of it not printed", False)
    good = bench.check(case, f"parts {parts} do not add up to {total} us", abs(sum(parts) - total) < 0.002)
    good &= bench.check(case, f"zcal time {parts[0]} us against calibration time {figures.get('cal_time_us')} us",
                        abs(parts[0] - figures.get("cal_time_us", -1.0)) < 0.002)
    return good


def check_error(bench, case, code, figures, die, state, cause):
    good = bench.check(case, "non-zero exit", code != 0)
    good &= bench.check(case, f"die {die} in the error state", figures.get(f"die_{die}_error") == 1)
    good &= bench.check(case, f"error in state {figures.get(f'die_{die}_error_state')}, not {state}",
                        figures.get(f"die_{die}_error_state") == state)
    good &= bench.check(case, f"error cause {figures.get(f'die_{die}_error_cause')}, not {cause}",
                        figures.get(f"die_{die}_error_cause") == cause)
    for key, value in SAFE.items():
        good &= bench.check(case, f"die {die} {key} {figures.get(f'die_{die}_{key}')} not safe {value}",
                            figures.get(f"die_{die}_{key}") == value)
    good &= bench.check(case, f"die {die} transmitter quiet", figures.get(f"die_{die}_tx_beats_nonzero") == 0)
    good &= bench.check(case, "host did not time out first", figures.get("host_timeout") == 0)
    return good


def check_early(bench, case, figures):
    """The error comes from the sequencer's own check, long before any time-out."""
    return bench.check(case, f"ended at {figures.get('end_time_us')} us", 0 < figures.get("end_time_us", 0) < 200)


def finish_case(bench, case, good, figures, keys):
    bench.cases += 1
    bench.passed[case] = bool(good)
    for key in keys:
        if key in figures:
            bench.report(f"case_{case}_{key}", figures[key])
    bench.report(f"case_{case}_pass", int(good))


def run_jobs(bench, jobs):
    """Run (name, arguments, ...) jobs two at a time; their exit codes and figures in order."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(lambda job: bench.run(job[1], job[0]), jobs))


def training_cases(bench, sets):
    jobs = []
    for name, folder in sets:
        jobs.append((f"train_{name}", ["+tables=" + str(folder), f"+trace={bench.workdir}/trace_{name}.csv"],
                     folder))
    for (case, _, folder), (code, figures) in zip(jobs, run_jobs(bench, jobs)):
        print(f"progress: case {case} on {folder}", flush=True)
        try:
            expected, _ = reference_codes(folder)
        except (OSError, ValueError) as error:
            bench.check(case, f"tables unreadable: {error}", False)
            finish_case(bench, case, False, figures, ())
            continue
        good = check_mission(bench, case, code, figures)
        good &= bench.check(case, "reference search expected to succeed", expected["vref_outcome"] == "ok")
        good &= check_codes(bench, case, figures, expected)
        good &= check_bringup_time(bench, case, figures)
        finish_case(bench, case, good, figures, ("pu_code", "pd_code", "t_code", "vref_code", "trim_code",
                                                 "cal_time_us", "clock_check_time_us", "trim_time_us",
                                                 "vref_time_us", "rx_bringup_time_us", "train_time_us",
                                                 "frame_offset"))


def transmit_case(bench, ideal):
    """The transmit die reaches PRBS7 on its own clocks, with its receive clock idle."""
    case = "tx_receive_clock_idle"
    code, figures = bench.run(["+tables=" + str(ideal)], case)
    good = check_mission(bench, case, code, figures)
    good &= bench.check(case, f"die a sent PRBS7 {figures.get('tx_prbs_time_us')} us after release",
                        0 < figures.get("tx_prbs_time_us", 0) < 10)
    good &= bench.check(case, "die a never saw the forwarded clock", figures.get("die_a_clock_running") == 0)
    good &= bench.check(case, "die a not trimmed", figures.get("die_a_trimmed") == 0)
    good &= bench.check(case, "die b saw the forwarded clock and trimmed",
                        figures.get("die_b_clock_running") == 1 and figures.get("die_b_trimmed") == 1)
    finish_case(bench, case, good, figures, ("tx_prbs_time_us", "die_a_trim_starts", "die_a_receive_clock_edges",
                                             "die_a_trim_code"))


def zcal_only_case(bench, folder):
    case = "zcal_only"
    code, figures = bench.run(["+tables=" + str(folder), "+zcal_only"], case)
    expected, _ = reference_codes(folder, zcal_only=True)
    good = bench.check(case, f"exit status {code}", code == 0)
    good &= check_codes(bench, case, figures, expected)
    finish_case(bench, case, good, figures, ("pu_code", "pd_code", "t_code", "cal_time_us"))


def check_runs(bench, case, figures, runs):
    """The failed leg's two runs, read back from the register that keeps them."""
    read = [figures.get("die_b_zcal_run0"), figures.get("die_b_zcal_run1")]
    return bench.check(case, f"register runs {read} against {runs}", read == list(runs))


def failing_cases(bench, ideal):
    open_tables = own_tables(bench.workdir, "open")
    short_tables = own_tables(bench.workdir, "short")
    cases = [
        ("cal_open", ["+tables=" + str(open_tables)], CAL_PU, STUCK, open_tables),
        ("cal_short", ["+tables=" + str(short_tables)], CAL_PU, STUCK, short_tables),
        ("eye_whole_range", ["+tables=" + str(own_tables(bench.workdir, "eye_whole"))], RX_VREF, END_CLEAN, None),
        ("trim_stuck", ["+tables=" + str(own_tables(bench.workdir, "trim_high"))], TRIM, STUCK, None),
        ("all_zero", ["+tables=" + str(ideal), "+all_zero"], RX_VREF, NO_RANGE, None),
    ]
    for (case, _, state, cause, leg_tables), (code, figures) in zip(cases, run_jobs(bench, cases)):
        good = check_error(bench, case, code, figures, "b", state, cause)
        good &= check_early(bench, case, figures)
        if leg_tables is not None:
            good &= check_runs(bench, case, figures, search_runs(read_bits(leg_tables / "zcal_pu.hex", 128), 6, True))
        finish_case(bench, case, good, figures, ("die_b_error_state", "die_b_error_cause", "end_time_us",
                                                 "die_b_pu_code", "die_b_vref_code", "die_b_zcal_run0",
                                                 "die_b_zcal_run1"))


def low_end_case(bench):
    """An eye whose error-free codes reach code 0, as a receiver offset can move it: the search keeps code 0 as
    the lower edge and trains."""
    case = "eye_low_end"
    folder = own_tables(bench.workdir, "eye_low")
    code, figures = bench.run(["+tables=" + str(folder)], case)
    expected, _ = reference_codes(folder)
    good = bench.check(case, "code 0 error-free in the table", read_masks(folder / "vref_mask.hex")[0] == 0)
    good &= bench.check(case, "reference search expected to succeed", expected["vref_outcome"] == "ok")
    good &= check_mission(bench, case, code, figures)
    good &= check_codes(bench, case, figures, expected)
    finish_case(bench, case, good, figures, ("vref_code", "train_time_us"))


def stuck_jobs(ideal):
    """Die B's raw comparator held at 0 and at 1: each leg in swap state 0, 1 or both, and the trim."""
    jobs = []
    for index, leg in enumerate(("pu", "pd", "t")):
        table = read_bits(Path(ideal) / f"zcal_{leg}.hex", 128)
        for level in (0, 1):
            for swap, swaps in ((0, (0,)), (1, (1,)), (2, (0, 1))):
                runs = search_runs(held_table(table, 6, level, swaps), 6, True)
                jobs.append((f"stuck_{leg}_level{level}_swap{swap}",
                             ["+tables=" + str(ideal), f"+stuck_leg={index}", f"+stuck_level={level}",
                              f"+stuck_swap={swap}"], LEG_STATES[leg], runs, 63))
    table = read_bits(Path(ideal) / "cktrim.hex", 32)
    for level in (0, 1):
        runs = search_runs(held_table(table, 5, level, (0,)), 5, False)
        jobs.append((f"stuck_trim_level{level}", ["+tables=" + str(ideal), "+stuck_leg=3", f"+stuck_level={level}"],
                     TRIM, runs, 31))
    return jobs


def stuck_cases(bench, ideal):
    """A comparator stuck at one level must end its search in the error state, whatever the sum of the runs."""
    jobs = stuck_jobs(ideal)
    for (case, _, state, runs, top), (code, figures) in zip(jobs, run_jobs(bench, jobs)):
        good = bench.check(case, f"reference runs {runs} reach no end code 0 or {top}",
                           any(run in (0, top) for run in runs))
        good &= check_error(bench, case, code, figures, "b", state, STUCK)
        good &= check_early(bench, case, figures)
        if state != TRIM:
            good &= check_runs(bench, case, figures, runs)
        for number, run in enumerate(runs):
            bench.report(f"case_{case}_reference_run{number}", run)
        finish_case(bench, case, good, figures, ("die_b_error_state", "die_b_error_cause", "end_time_us"))


def search_jobs(typical, narrow, noisy):
    """(name, arguments, table folder, eye shift, required outcome, repeat expected) of the search cases, on the
    typical tables, the own eye of 20 codes and the own eye with clean codes beyond its edges."""
    stop = [f"+stop_tx_len_us={STOP_US}"]
    jobs = [(f"eye_down_{down}", ["+tables=" + str(typical), f"+eye_shift={-down}"], typical, -down,
             "ok" if down == 14 else "narrow", down != 14) for down in (14, 45, 70, 75)]
    jobs.append(("eye_narrow_40", ["+tables=" + str(narrow)], narrow, 0, "narrow", True))
    jobs.append(("edge_noise", ["+tables=" + str(noisy)], noisy, 0, "ok", False))
    jobs += [(f"tx_stop_{at}us", ["+tables=" + str(typical), f"+stop_tx_us={at}"] + stop, typical, 0, "ok", True)
             for at in (0, 5, 15, 17)]
    jobs.append(("tx_stop_12us_eye_down_14", ["+tables=" + str(typical), "+stop_tx_us=12", "+eye_shift=-14"] + stop,
                 typical, -14, "ok", True))
    return jobs


def search_cases(bench, typical):
    """Eyes moved down, narrow and noisy at the edges, and the transmit die's clk125 stopped for 10 us within the
    receive die's search. The eyes moved down and the stops use the model's typical tables, whose clean run is
    codes 2 to 76."""
    narrow = own_tables(bench.workdir, "eye_narrow")
    noisy = own_tables(bench.workdir, "edge_noise")
    if typical is None:
        for case, *_ in search_jobs(typical, narrow, noisy):
            bench.check(case, "no model tables of the typical corner to run on", False)
            finish_case(bench, case, False, {}, ())
        return
    jobs = search_jobs(typical, narrow, noisy)
    for (case, _, folder, shift, required, repeat), (code, figures) in zip(jobs, run_jobs(bench, jobs)):
        found = reference_search(shifted_masks(read_masks(Path(folder) / "vref_mask.hex"), shift))
        good = bench.check(case, f"reference outcome {found['outcome']}, not {required}", found["outcome"] == required)
        if required == "ok":
            good &= check_mission(bench, case, code, figures)
            wires = [figures.get(f"vref_code_w{w}") for w in range(WIRES)]
            good &= bench.check(case, f"vref codes {wires} not within {CENTRE_TOLERANCE} of {found['centre']}",
                                all(wire is not None and abs(wire - found["centre"]) <= CENTRE_TOLERANCE
                                    for wire in wires))
            good &= bench.check(case, f"run {figures.get('vref_width_w0')} codes wide, not {found['width']}",
                                figures.get("vref_width_w0") == found["width"])
        else:
            good &= check_error(bench, case, code, figures, "b", RX_VREF, SEARCH_CAUSES[required])
            good &= check_early(bench, case, figures)
        good &= bench.check(case, f"search repeated {figures.get('die_b_search_repeated')}, expected {int(repeat)}",
                            figures.get("die_b_search_repeated") == int(repeat))
        figures["reference_centre"] = found["centre"]
        figures["reference_width"] = found["width"]
        finish_case(bench, case, good, figures, ("reference_centre", "reference_width", "vref_code", "vref_width_w0",
                                                 "die_b_search_repeated", "vref_time_us", "die_b_error_cause",
                                                 "end_time_us"))


def stagger_cases(bench, ideal, expected):
    """Dies released 100 us apart in either order, the forwarded clock from power-up or from 50 us, and B's
    oscillator 200 ppm slower than A's or, in the last two, 200 ppm faster."""
    jobs = [("stagger_b_late", ["+tables=" + str(ideal), "+stagger_us=100", "+late=1"]),
            ("stagger_a_late", ["+tables=" + str(ideal), "+stagger_us=100", "+late=0"]),
            ("forward_late_b_first", ["+tables=" + str(ideal), "+stagger_us=100", "+late=0", "+fwd_start_us=50"]),
            ("forward_late_a_first", ["+tables=" + str(ideal), "+stagger_us=100", "+late=1", "+fwd_start_us=50"]),
            ("oscillator_fast_b_late", ["+tables=" + str(ideal), "+stagger_us=100", "+late=1", "+ppm_b=-200"]),
            ("oscillator_fast_a_late", ["+tables=" + str(ideal), "+stagger_us=100", "+late=0", "+ppm_b=-200"])]
    for (case, arguments), (code, figures) in zip(jobs, run_jobs(bench, jobs)):
        ppm = -200 if "+ppm_b=-200" in arguments else 200
        good = check_mission(bench, case, code, figures)
        good &= bench.check(case, f"B's oscillator {figures.get('oscillator_b_ppm')} ppm, not {ppm}",
                            figures.get("oscillator_b_ppm") == ppm)
        good &= check_codes(bench, case, figures, expected)
        if case == "forward_late_b_first":
            # B leaves reset at 0.05 us and must wait in RX_CLOCK until the clock starts at 50 us
            good &= bench.check(case, f"B checked the clock for {figures.get('clock_check_time_us')} us",
                                figures.get("clock_check_time_us", 0) > 45)
        finish_case(bench, case, good, figures, ("train_time_us", "clock_check_time_us", "vref_code",
                                                 "end_time_us"))


def host_windows(figures):
    """Widest release spacing in each order, for a host that acts at once, from one unstaggered run."""
    host_limit_us = (figures["host_limit_cycles"] + 1) * CYCLE_US
    transmit_first = host_limit_us + figures["tx_prbs_time_us"] - figures["rx_bringup_time_us"]
    receive_first = host_limit_us + figures["rx_ready_time_us"] - figures["tx_prbs_time_us"]
    return host_limit_us, transmit_first, receive_first


def window_cases(bench, ideal):
    """Dies released just inside and just outside the shorter host window, the receive die's first sweep split
    by a burst of errors, so that its bring-up holds the repeated sweep."""
    burst = [f"+burst_us={BURST_US}", f"+burst_len_us={STOP_US}"]
    code, figures = bench.run(["+tables=" + str(ideal)] + burst, "host_window_base")
    needed = ("host_limit_cycles", "tx_prbs_time_us", "rx_bringup_time_us", "rx_ready_time_us")
    if code != 0 or any(key not in figures for key in needed) or figures.get("die_b_search_repeated") != 1:
        for case in ("host_window_inside", "host_window_outside"):
            bench.check(case, f"the unstaggered run with a split first sweep gave no window figures (exit {code}, "
                              f"search repeated {figures.get('die_b_search_repeated')})", False)
            finish_case(bench, case, False, {}, ())
        return
    host_limit_us, transmit_first, receive_first = host_windows(figures)
    bench.report("host_limit_us", host_limit_us)
    bench.report("host_window_rx_bringup_us", figures["rx_bringup_time_us"])
    bench.report("host_window_tx_first_us", transmit_first)
    bench.report("host_window_rx_first_us", receive_first)

    # The bench's host polls each microsecond, and it acts twice before the transmitter's time-out
    inside = math.floor(transmit_first - 2 * HOST_POLL_US) - 1
    outside = math.ceil(transmit_first) + 1
    jobs = [("host_window_inside", ["+tables=" + str(ideal), f"+stagger_us={inside}", "+late=1"] + burst),
            ("host_window_outside", ["+tables=" + str(ideal), f"+stagger_us={outside}", "+late=1"] + burst)]
    results = run_jobs(bench, jobs)
    order = bench.check("host_window_inside", f"transmit-first window {transmit_first:.1f} us is not the shorter",
                        transmit_first < receive_first)
    code, figures = results[0]
    good = order & check_mission(bench, jobs[0][0], code, figures)
    good &= bench.check(jobs[0][0], "the search did not repeat", figures.get("die_b_search_repeated") == 1)
    figures["stagger_us"] = inside
    finish_case(bench, jobs[0][0], good, figures, ("stagger_us", "vref_time_us", "train_time_us", "end_time_us"))
    code, figures = results[1]
    good = check_error(bench, jobs[1][0], code, figures, "a", TX_PRBS, TIMEOUT)
    figures["stagger_us"] = outside
    finish_case(bench, jobs[1][0], good, figures, ("stagger_us", "die_a_error_state", "die_a_error_cause",
                                                   "end_time_us"))


def forward_cases(bench, ideal):
    """The forwarded clock stopped in the reference search, or never started."""
    jobs = [("forward_stop_in_search", ["+tables=" + str(ideal), "+fwd_stop_us=20", "+fwd_stop_len_us=10"],
             RX_VREF, CLOCK_LOST),
            ("forward_absent", ["+tables=" + str(ideal), "+fwd_start_us=3000", "+stagger_us=100", "+late=0"],
             RX_CLOCK, TIMEOUT)]
    for (case, _, state, cause), (code, figures) in zip(jobs, run_jobs(bench, jobs)):
        good = check_error(bench, case, code, figures, "b", state, cause)
        if cause == CLOCK_LOST:
            good &= check_early(bench, case, figures)
        else:
            # A leaves reset 100 us after B, so B's clock wait times out first
            good &= bench.check(case, f"ended at {figures.get('end_time_us')} us",
                                1000 < figures.get("end_time_us", 0) < 1100)
        finish_case(bench, case, good, figures, ("die_b_error_state", "die_b_error_cause", "end_time_us"))


def spread_case(bench, ideal, expected):
    """Each wire's eye moved by its own number of codes: every wire must find its own middle."""
    case = "wire_spread"
    code, figures = bench.run(["+tables=" + str(ideal), "+wire_spread"], case)
    masks = read_masks(Path(ideal) / "vref_mask.hex")
    found = [reference_vref(shifted_masks(masks, wire_spread(w))) for w in range(WIRES)]
    per_wire = [centre for centre, _ in found]
    outcome = worst_outcome([outcome for _, outcome in found])
    good = bench.check(case, f"reference outcome {outcome}, not ok", outcome == "ok")
    good &= check_mission(bench, case, code, figures)
    good &= check_codes(bench, case, figures, expected, per_wire=per_wire)
    for w in (0, 4):
        bench.report(f"case_{case}_vref_code_w{w}", figures.get(f"vref_code_w{w}", -1))
    finish_case(bench, case, good, figures, ())


def framing_case(bench, ideal):
    case = "framing"
    jobs = [(f"framing_phase{phase}", ["+tables=" + str(ideal), f"+rx_phase={phase}"]) for phase in range(16)]
    results = run_jobs(bench, jobs)
    passed, offsets = 0, set()
    for (name, _), (code, figures) in zip(jobs, results):
        if check_mission(bench, name, code, figures):
            passed += 1
        if "frame_offset" in figures:
            offsets.add(figures["frame_offset"])
    good = bench.check(case, f"{passed} of 16 receive divider phases reach unshifted mission words", passed == 16)
    good &= bench.check(case, f"{len(offsets)} distinct slip offsets", len(offsets) == 16)
    bench.report(f"case_{case}_phases_passed", passed)
    bench.report(f"case_{case}_distinct_offsets", len(offsets))
    finish_case(bench, case, good, {}, ())


def stopped_clock_cases(bench, ideal):
    jobs = [("clk125_stopped_in_reset", ["+tables=" + str(ideal), "+stop_clk125"], "b", RX_WAIT),
            ("clk125_stopped_in_search", ["+tables=" + str(ideal), "+stall_b_us=20"], "a", TX_PRBS),
            ("clk125_rx_stopped_vref_safe", ["+tables=" + str(ideal), "+stall_b_us=30"], "a", TX_PRBS)]
    results = run_jobs(bench, jobs)
    for (case, _, die, state), (code, figures) in zip(jobs, results):
        good = check_error(bench, case, code, figures, die, state, TIMEOUT)
        if case == "clk125_rx_stopped_vref_safe":
            # B's logic stands still mid-search, and its own receive clock sets every reference code safe
            wires = [figures.get(f"vref_code_w{w}") for w in range(WIRES)]
            good &= bench.check(case, f"die b vref codes {wires} not all safe", wires == [SAFE["vref_code"]] * WIRES)
            good &= bench.check(case, f"die b in state {figures.get('die_b_state')}, not the reference search",
                                figures.get("die_b_state") == RX_VREF)
        if die == "b":
            # A's logic stays in reset while its clk125 is stopped: safe codes, quiet transmitter
            good &= bench.check(case, "die a held in reset", figures.get("die_a_state") == 0)
            for key, value in SAFE.items():
                good &= bench.check(case, f"die a {key} safe", figures.get(f"die_a_{key}") == value)
            good &= bench.check(case, "die a quiet", figures.get("die_a_tx_beats_nonzero") == 0)
        good &= bench.check(case, f"ended at {figures.get('end_time_us')} us",
                            1000 < figures.get("end_time_us", 0) < 1300)
        finish_case(bench, case, good, figures, (f"die_{die}_error_state", f"die_{die}_error_cause",
                                                 "end_time_us"))

    # B's clk125 stopped for 10 us in the search: safe codes while it stands, and the error state once it runs
    case = "clk125_rx_stall"
    code, figures = bench.run(["+tables=" + str(ideal), "+stall_b_us=30", "+stall_b_len_us=10"], case)
    good = check_error(bench, case, code, figures, "b", RX_VREF, CLOCK_STOPPED)
    good &= check_early(bench, case, figures)
    finish_case(bench, case, good, figures, ("die_b_error_state", "die_b_error_cause", "end_time_us"))


def bad_table_case(bench, ideal):
    """A missing or garbled table stops the program with a non-zero exit before any reset."""
    case = "bad_tables"
    missing = bench.workdir / "tables" / "missing"
    garbled = bench.workdir / "tables" / "garbled"
    for folder in (missing, garbled):
        folder.mkdir(parents=True, exist_ok=True)
        for name in TABLE_FILES:
            (folder / name).write_text((Path(ideal) / name).read_text())
    (missing / "cktrim.hex").unlink()
    lines = (garbled / "vref_mask.hex").read_text().splitlines()
    lines[5] = lines[5][:20] + "zz" + lines[5][22:]
    (garbled / "vref_mask.hex").write_text("\n".join(lines) + "\n")
    good = True
    refused = 0
    for folder in (missing, garbled):
        name = f"{case}_{folder.name}"
        code, figures = bench.run(["+tables=" + str(folder)], name)
        log = (bench.workdir / f"{name}.log").read_text()
        ok = code != 0 and "table error" in log and "pu_code" not in figures
        good &= bench.check(case, f"{folder.name} table refused (exit {code})", ok)
        refused += int(ok)
    bench.report(f"case_{case}_refused", refused)
    finish_case(bench, case, good, {}, ())


def reset_test(bench):
    """Icarus: every output of phy_ctrl known in reset and after it."""
    rtl = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    vvp = bench.workdir / "reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "reset_tb",
                               str(ROOT / "rtl" / "bench" / "reset_tb.sv")] + rtl,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=300)
    (bench.workdir / "reset.log").write_text(result.stdout + result.stderr)
    figures = parse_figures(result.stdout)
    if result.returncode != 0 or "reset_unknown_outputs" not in figures:
        raise RuntimeError("the Icarus reset test printed no result")
    bench.report("reset_checked_bits", int(figures["reset_checked_bits"]))
    bench.report("reset_unknown_outputs", int(figures["reset_unknown_outputs"]))


def run_cases(workdir, program=None, groups=GROUPS, tables=ROOT / "model" / "tables"):
    """Run the chosen groups of cases in their fixed order; the bench with its counts."""
    unknown = [group for group in groups if group not in GROUPS]
    if unknown:
        raise ValueError(f"unknown case group {', '.join(unknown)}; known: {', '.join(GROUPS)}")
    bench = Bench(workdir, program)
    if not bench.program.is_file():
        raise FileNotFoundError(f"{bench.program} is missing")
    print(f"progress: running {', '.join(g for g in GROUPS if g in groups)} with {bench.program}", flush=True)
    ideal = own_tables(workdir, "ideal")
    expected, _ = reference_codes(ideal)
    typical = Path(tables).resolve() / "typical"
    typical = typical if typical.is_dir() else None

    # Train on the model's tables, or on the bench's own
    sets = None
    if "training" in groups or "zcal" in groups:
        sets, missing = table_sets(workdir, tables)
        bench.report("model_table_sets", len(sets) if missing < len(CORNERS) else 0)
        bench.report("model_table_sets_missing", missing)
    if "training" in groups:
        training_cases(bench, sets)

    # Run the remaining groups on the bench's ideal tables
    steps = {"transmit": lambda: transmit_case(bench, ideal),
             "zcal": lambda: zcal_only_case(bench, sets[0][1]),
             "failing": lambda: (failing_cases(bench, ideal), low_end_case(bench)),
             "stuck": lambda: stuck_cases(bench, ideal),
             "search": lambda: search_cases(bench, typical),
             "stagger": lambda: stagger_cases(bench, ideal, expected),
             "window": lambda: window_cases(bench, ideal),
             "forward": lambda: forward_cases(bench, ideal),
             "spread": lambda: spread_case(bench, ideal, expected),
             "framing": lambda: framing_case(bench, ideal),
             "stopped": lambda: stopped_clock_cases(bench, ideal),
             "tables": lambda: bad_table_case(bench, ideal),
             "reset": lambda: reset_test(bench)}
    for group in GROUPS[1:]:
        if group in groups:
            steps[group]()
    return bench


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default=str(ROOT / "model" / "tables"),
                        help="folder of the model's corner folders")
    parser.add_argument("--program", help="training program to run in place of a fresh build/logic/train")
    parser.add_argument("--only", help=f"comma-separated case groups, of {', '.join(GROUPS)}")
    parser.add_argument("--workdir", help="folder for the logs and tables (default $SIGNOFF_DIR or build/logic/run)")
    args = parser.parse_args()
    default = os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "run")
    workdir = Path(args.workdir or default).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    groups = tuple(group.strip() for group in args.only.split(",")) if args.only else GROUPS

    # Build the program unless one is given
    if args.program is None:
        print("progress: building build/logic/train", flush=True)
        built = subprocess.run(["make", "-s", "-C", str(ROOT), "logic"], capture_output=True, text=True)
        if built.returncode != 0:
            raise RuntimeError(f"make logic failed:\n{built.stdout}{built.stderr}")

    bench = run_cases(workdir, args.program, groups, args.tables)
    bench.report("cases", bench.cases)
    bench.report("failures", bench.failures)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, subprocess.SubprocessError) as error:
        sys.exit(f"logic.py: {error}")
