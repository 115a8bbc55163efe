#!/usr/bin/env python3
"""Logic bench"""

import argparse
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
CAL_PU, TRIM, RX_WAIT, RX_VREF, TX_PRBS, MISSION = 1, 4, 7, 8, 5, 10
TIMEOUT, STUCK, NO_RANGE, END_CLEAN = 1, 2, 3, 4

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


def search(table, bits, twice):
    """Successive approximation as the logic runs it: 6 bits twice with swap, or 5 bits once."""
    runs = []
    for swap in ((0, 1) if twice else (0,)):
        result = 0
        for position in reversed(range(bits)):
            trial = result | (1 << position)
            if table[swap * (1 << bits) + trial] ^ swap:
                result = trial
        runs.append(result)
    top = (1 << bits) - 1
    stuck = any(run in (0, top) for run in runs)
    return sum(runs), stuck


def reference_vref(masks, all_zero=False):
    """Middle of the longest error-free run of codes, lower on a tie; None when the search must fail."""
    clean = [not all_zero and mask == 0 for mask in masks]
    if clean[0] or clean[-1]:
        return None, "end_clean"
    best_start, best_length, start, length = 0, 0, 0, 0
    for code, good in enumerate(clean):
        if good:
            if length == 0:
                start = code
            length += 1
            if length > best_length:
                best_start, best_length = start, length
        else:
            length = 0
    if best_length == 0:
        return None, "no_range"
    return best_start + (best_length - 1) // 2, "ok"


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
    def __init__(self, workdir):
        self.workdir = Path(workdir)
        self.failures = 0
        self.cases = 0

    def report(self, name, value):
        text = f"{value:.6g}" if isinstance(value, float) else f"{value}"
        print(f"{name} = {text}", flush=True)

    def check(self, case, what, good):
        if not good:
            self.failures += 1
            print(f"progress: case {case} FAILED check: {what}", flush=True)
        return bool(good)

    def run(self, args, name):
        command = [str(ROOT / "build" / "logic" / "train")] + args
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


def finish_case(bench, case, good, figures, keys):
    bench.cases += 1
    for key in keys:
        if key in figures:
            bench.report(f"case_{case}_{key}", figures[key])
    bench.report(f"case_{case}_pass", int(good))


def training_cases(bench, sets):
    jobs = []
    for name, folder in sets:
        jobs.append((f"train_{name}", ["+tables=" + str(folder), f"+trace={bench.workdir}/trace_{name}.csv"],
                     folder))
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: bench.run(job[1], job[0]), jobs))
    for (case, _, folder), (code, figures) in zip(jobs, results):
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
        finish_case(bench, case, good, figures, ("pu_code", "pd_code", "t_code", "vref_code", "trim_code",
                                                 "cal_time_us", "train_time_us", "frame_offset"))


def zcal_only_case(bench, folder):
    case = "zcal_only"
    code, figures = bench.run(["+tables=" + str(folder), "+zcal_only"], case)
    expected, _ = reference_codes(folder, zcal_only=True)
    good = bench.check(case, f"exit status {code}", code == 0)
    good &= check_codes(bench, case, figures, expected)
    finish_case(bench, case, good, figures, ("pu_code", "pd_code", "t_code", "cal_time_us"))


def failing_cases(bench, ideal):
    cases = [
        ("cal_open", ["+tables=" + str(own_tables(bench.workdir, "open"))], CAL_PU, STUCK),
        ("cal_short", ["+tables=" + str(own_tables(bench.workdir, "short"))], CAL_PU, STUCK),
        ("eye_wide", ["+tables=" + str(own_tables(bench.workdir, "eye_low"))], RX_VREF, END_CLEAN),
        ("eye_whole_range", ["+tables=" + str(own_tables(bench.workdir, "eye_whole"))], RX_VREF, END_CLEAN),
        ("trim_stuck", ["+tables=" + str(own_tables(bench.workdir, "trim_high"))], TRIM, STUCK),
        ("all_zero", ["+tables=" + str(ideal), "+all_zero"], RX_VREF, NO_RANGE),
    ]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: bench.run(job[1], job[0]), cases))
    for (case, _, state, cause), (code, figures) in zip(cases, results):
        good = check_error(bench, case, code, figures, "b", state, cause)
        # The error arrives at the sequencer's own check, long before any time-out
        good &= bench.check(case, f"ended at {figures.get('end_time_us')} us",
                            0 < figures.get("end_time_us", 0) < 200)
        finish_case(bench, case, good, figures, ("die_b_error_state", "die_b_error_cause", "end_time_us",
                                                 "die_b_pu_code", "die_b_vref_code"))


def stagger_cases(bench, ideal, expected):
    jobs = [("stagger_b_late", ["+tables=" + str(ideal), "+stagger_us=100", "+late=1"]),
            ("stagger_a_late", ["+tables=" + str(ideal), "+stagger_us=100", "+late=0"])]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: bench.run(job[1], job[0]), jobs))
    for (case, _), (code, figures) in zip(jobs, results):
        good = check_mission(bench, case, code, figures)
        good &= check_codes(bench, case, figures, expected)
        finish_case(bench, case, good, figures, ("train_time_us", "vref_code", "end_time_us"))


def spread_case(bench, ideal, expected):
    """Each wire's eye moved by its own number of codes: every wire must find its own middle."""
    case = "wire_spread"
    code, figures = bench.run(["+tables=" + str(ideal), "+wire_spread"], case)
    masks = read_masks(Path(ideal) / "vref_mask.hex")
    per_wire = [reference_vref(shifted_masks(masks, wire_spread(w)))[0] for w in range(WIRES)]
    good = check_mission(bench, case, code, figures)
    good &= check_codes(bench, case, figures, expected, per_wire=per_wire)
    for w in (0, 4):
        bench.report(f"case_{case}_vref_code_w{w}", figures.get(f"vref_code_w{w}", -1))
    finish_case(bench, case, good, figures, ())


def framing_case(bench, ideal):
    case = "framing"
    jobs = [(f"framing_phase{phase}", ["+tables=" + str(ideal), f"+rx_phase={phase}"]) for phase in range(16)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: bench.run(job[1], job[0]), jobs))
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
            ("clk125_stopped_in_search", ["+tables=" + str(ideal), "+stall_b_us=20"], "a", TX_PRBS)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: bench.run(job[1], job[0]), jobs))
    for (case, _, die, state), (code, figures) in zip(jobs, results):
        good = check_error(bench, case, code, figures, die, state, TIMEOUT)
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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default=str(ROOT / "model" / "tables"),
                        help="folder of the model's corner folders")
    args = parser.parse_args()
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "run")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    print("progress: building build/logic/train", flush=True)
    built = subprocess.run(["make", "-s", "-C", str(ROOT), "logic"], capture_output=True, text=True)
    if built.returncode != 0:
        raise RuntimeError(f"make logic failed:\n{built.stdout}{built.stderr}")

    bench = Bench(workdir)
    sets, missing = table_sets(workdir, args.tables)
    bench.report("model_table_sets", len(sets) if missing < len(CORNERS) else 0)
    bench.report("model_table_sets_missing", missing)
    training_cases(bench, sets)

    ideal = own_tables(workdir, "ideal")
    expected, _ = reference_codes(ideal)
    zcal_only_case(bench, sets[0][1])
    failing_cases(bench, ideal)
    stagger_cases(bench, ideal, expected)
    spread_case(bench, ideal, expected)
    framing_case(bench, ideal)
    stopped_clock_cases(bench, ideal)
    bad_table_case(bench, ideal)
    reset_test(bench)

    bench.report("cases", bench.cases)
    bench.report("failures", bench.failures)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, subprocess.SubprocessError) as error:
        sys.exit(f"logic.py: {error}")
