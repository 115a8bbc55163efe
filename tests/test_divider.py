"""Divide-by-two lock check tests"""

import tomllib

import numpy as np
import pytest

from benches import divider as bench
from measure import divider

GHZ = 1e9
STEP = 5e-12
EDGE = 30e-12


def clock(frequency, stop, phase=0.1, step=STEP, amplitude=0.6):
    """A differential square wave with 30 ps edges at frequency, sampled every step."""
    time = np.arange(0, stop + step / 2, step)
    position = (time * frequency + phase) % 1.0
    edge = EDGE * frequency
    values = np.clip((np.minimum(position, 1 - position) - 0.25) / edge, -1, 1) * amplitude
    return time, -values


def from_rises(rises, stop, step=STEP, amplitude=0.6):
    """A differential square wave that rises through zero at each of rises and falls halfway between them."""
    rises = np.asarray(rises, dtype=float)
    falls = (rises[:-1] + rises[1:]) / 2
    points = [(0.0, -amplitude)]
    for rise, fall in zip(rises[:-1], falls):
        points += [(rise - EDGE / 2, -amplitude), (rise + EDGE / 2, amplitude),
                   (fall - EDGE / 2, amplitude), (fall + EDGE / 2, -amplitude)]
    points.append((stop, -amplitude))
    time = np.arange(0, stop + step / 2, step)
    corners, levels = zip(*points)
    return time, np.interp(time, corners, levels)


def window(frequency=2 * GHZ):
    """The bench's counted window at an input frequency in Hz."""
    return bench.window(frequency / GHZ)


def displaced(offsets, frequency=2 * GHZ):
    """An output at half of frequency whose rises in the bench's window move by offsets, in output periods."""
    start, stop = window(frequency)
    period = 2 / frequency
    grid = np.arange(0.3 * period, stop + 2e-9, period)
    inside = np.flatnonzero((grid >= start) & (grid <= stop))
    moved = grid.copy()
    for index, offset in offsets.items():
        moved[inside[index]] += offset * period
    return (*from_rises(moved, stop + 1e-9), frequency, start, stop)


def with_period_scaled(time, values, start, stop, scales):
    """The waveform with the output periods in the window numbered in scales multiplied by their factor."""
    rises = divider.rising_zeros(time, values, start, stop)
    values = values.copy()
    for index, scale in scales.items():
        inside = (time >= rises[index]) & (time <= rises[index + 1])
        values[inside] *= scale
    return values


# Locked outputs

@pytest.mark.parametrize("frequency", [1 * GHZ, 2 * GHZ, 3.5 * GHZ])
def test_half_rate_output_is_locked(frequency):
    print(f"division: an output at half of {frequency / GHZ:g} GHz passes")
    start, stop = window(frequency)
    check = divider.division(*clock(frequency / 2, stop + 1e-9), frequency, start, stop)
    assert check.passed, check.reason
    assert check.periods.size >= divider.LEAST_PERIODS
    assert check.worst < 0.01
    assert check.drift < 0.01
    assert check.swing == pytest.approx(1.2, rel=1e-3)


def test_small_wander_within_the_grid_passes():
    print("division: crossings 3% either side of the grid stay locked")
    check = divider.division(*displaced({2: 0.03, 4: -0.03}))
    assert check.passed, check.reason
    assert check.drift == pytest.approx(0.03, abs=2e-3)


# Outputs out of lock

@pytest.mark.parametrize("ratio", [0.45, 0.55, 0.6, 0.4, 1.0, 0.25])
def test_output_far_out_of_lock_fails(ratio):
    print(f"division: an output at {ratio:g} of the input frequency fails")
    start, stop = window()
    check = divider.division(*clock(2 * GHZ * ratio, stop + 1e-9), 2 * GHZ, start, stop)
    assert not check.passed
    print(f"  {check.reason}")


@pytest.mark.parametrize("ratio", [0.48, 0.49, 0.51, 0.52])
def test_output_near_half_rate_fails_on_the_grid(ratio):
    print(f"division: an output at {ratio:g} f passes period by period and fails on the grid")
    start, stop = window()
    check = divider.division(*clock(2 * GHZ * ratio, stop + 1e-9), 2 * GHZ, start, stop)
    assert not check.passed
    assert check.worst < divider.TOLERANCE
    assert "off the grid" in check.reason
    print(f"  {check.reason}")

    # compare the drift with the slip of 1 / (2 ratio) - 1 of a period each period
    assert check.drift == pytest.approx((check.rises.size - 1) * abs(1 / (2 * ratio) - 1), rel=0.02)


def test_grid_drift_is_anchored_on_the_first_crossing():
    print("grid_drift: rises 1% of a period long each drift by 0, 1, 2 and 3%")
    offsets = divider.grid_drift([0.0, 1.01, 2.02, 3.03], 1.0)
    assert offsets == pytest.approx([0.0, 0.01, 0.02, 0.03])


@pytest.mark.parametrize("early, late", [(0.06, -0.09), (0.09, -0.06)])
def test_grid_reports_the_farthest_crossing(early, late):
    print(f"division: crossings {early:+.0%} and {late:+.0%} off the grid name the farther one")
    check = divider.division(*displaced({1: early / 2, 2: early, 3: early / 2, 5: late / 2, 6: late, 7: late / 2}))
    assert not check.passed
    assert check.worst < divider.TOLERANCE
    farthest = 3 if abs(early) > abs(late) else 7
    assert check.reason.startswith(f"rising crossing {farthest} of")
    assert check.drift == pytest.approx(max(abs(early), abs(late)), abs=2e-3)


def test_crossing_count_passes_what_periods_refuse():
    print("division: 0.45 f gives 7 rising crossings in 15 input periods, as a divider does, and still fails")
    start, stop = window()
    time, values = clock(0.9 * GHZ, stop + 1e-9)
    assert divider.rising_zeros(time, values, start, stop).size in (7, 8)
    assert not divider.division(time, values, 2 * GHZ, start, stop).passed


# Swing

@pytest.mark.parametrize("amplitude", [1e-6, 0.45 * divider.LEAST_SWING])
def test_half_rate_output_without_swing_fails(amplitude):
    print(f"division: an output at 0.5 f with {2 * amplitude * 1e3:.4g} mV peak to peak fails")
    start, stop = window()
    check = divider.division(*clock(1 * GHZ, stop + 1e-9, amplitude=amplitude), 2 * GHZ, start, stop)
    assert not check.passed
    assert check.reason.startswith("swing")
    assert check.swing == pytest.approx(2 * amplitude, rel=1e-3)


def test_half_rate_output_just_above_the_least_swing_passes():
    print("division: an output at 0.5 f with 10% more than the least swing passes")
    start, stop = window()
    amplitude = 0.55 * divider.LEAST_SWING
    check = divider.division(*clock(1 * GHZ, stop + 1e-9, amplitude=amplitude), 2 * GHZ, start, stop)
    assert check.passed, check.reason


@pytest.mark.parametrize("first, second", [(0.3, 0.4), (0.4, 0.3)])
def test_swing_reports_the_narrowest_period(first, second):
    print(f"division: periods at {first:g} and {second:g} of full swing report the smaller")
    start, stop = window()
    time, values = clock(1 * GHZ, stop + 1e-9)
    values = with_period_scaled(time, values, start, stop, {1: first, 4: second})
    check = divider.division(time, values, 2 * GHZ, start, stop, least_swing=1.0)
    assert not check.passed
    assert check.swing == pytest.approx(1.2 * min(first, second), rel=1e-3)
    assert f"in period {2 if first < second else 5} of" in check.reason


def test_least_swing_must_be_positive():
    print("division: a least swing of zero raises")
    start, stop = window()
    with pytest.raises(ValueError, match="least swing"):
        divider.division(*clock(1 * GHZ, stop + 1e-9), 2 * GHZ, start, stop, least_swing=0.0)


# Missing, extra and late edges

def without_period(time, values, frequency, start, number):
    """The waveform with its output held low through one whole output period after start."""
    period = 2 / frequency
    begin = start + number * period
    held = (time > begin) & (time < begin + period)
    values = values.copy()
    values[held] = -0.6
    return values


def test_missing_edge_fails():
    print("division: one output period held low fails")
    start, stop = window()
    time, values = clock(1 * GHZ, stop + 1e-9)
    check = divider.division(time, without_period(time, values, 2 * GHZ, start, 3), 2 * GHZ, start, stop)
    assert not check.passed
    assert "period" in check.reason


def test_extra_edge_fails():
    print("division: a glitch across zero inside one output period fails")
    start, stop = window()
    time, values = clock(1 * GHZ, stop + 1e-9)
    rises = divider.rising_zeros(time, values, start, stop)
    glitch = (time > rises[2] + 400e-12) & (time < rises[2] + 440e-12)
    values[glitch] = -0.6
    check = divider.division(time, values, 2 * GHZ, start, stop)
    assert not check.passed
    assert divider.rising_zeros(time, values, start, stop).size == rises.size + 1


@pytest.mark.parametrize("first, second", [(0.07, 0.12), (0.12, 0.07)])
def test_period_check_reports_the_worst_period(first, second):
    print(f"division: periods {first:.0%} and {second:.0%} long name the longer")
    check = divider.division(*displaced({index: first for index in range(2, 8)} | {index: first + second
                                                                                  for index in range(5, 8)}))
    assert not check.passed
    assert check.reason.startswith(f"period {2 if first > second else 5} of")
    assert check.worst == pytest.approx(max(first, second), abs=2e-3)


def test_output_that_stops_fails():
    print("division: an output that stops toggling halfway through the window fails")
    start, stop = window()
    time, values = clock(1 * GHZ, stop + 1e-9)
    values[time > (start + stop) / 2] = 0.6
    check = divider.division(time, values, 2 * GHZ, start, stop)
    assert not check.passed
    assert "last rising crossing" in check.reason


def test_output_that_starts_late_fails():
    print("division: an output that starts toggling halfway through the window fails")
    start, stop = window()
    time, values = clock(1 * GHZ, stop + 1e-9)
    values[time < (start + stop) / 2] = -0.6
    check = divider.division(time, values, 2 * GHZ, start, stop)
    assert not check.passed
    assert "first rising crossing" in check.reason


def test_stuck_output_fails():
    print("division: a stuck output fails without raising")
    start, stop = window()
    time = np.arange(0, stop + 1e-9, STEP)
    check = divider.division(time, np.full(time.size, 0.6), 2 * GHZ, start, stop)
    assert not check.passed
    assert "over the window" in check.reason


# Inputs that prove nothing

def test_window_with_too_few_periods_raises():
    print("division: a window of 10 input periods holds too few output periods and raises")
    time, values = clock(1 * GHZ, 20e-9)
    with pytest.raises(ValueError, match="needed"):
        divider.division(time, values, 2 * GHZ, 5e-9, 10e-9)


def test_empty_input_raises():
    print("division: an empty waveform raises")
    with pytest.raises(ValueError):
        divider.division(np.array([]), np.array([]), 2 * GHZ, *window())


def test_waveform_with_a_bad_value_raises():
    print("division: a waveform holding NaN raises")
    start, stop = window()
    time, values = clock(1 * GHZ, stop + 1e-9)
    values[len(values) // 2] = np.nan
    with pytest.raises(ValueError, match="value nan"):
        divider.division(time, values, 2 * GHZ, start, stop)


def test_waveform_short_of_the_window_raises():
    print("division: a waveform that ends inside the window raises")
    start, stop = window()
    with pytest.raises(ValueError, match="does not hold the window"):
        divider.division(*clock(1 * GHZ, stop - 1e-9), 2 * GHZ, start, stop)


@pytest.mark.parametrize("frequency", [0.0, -2 * GHZ, float("nan")])
def test_bad_input_frequency_raises(frequency):
    print(f"division: an input frequency of {frequency} raises")
    start, stop = window()
    with pytest.raises(ValueError, match="input frequency"):
        divider.division(*clock(1 * GHZ, stop + 1e-9), frequency, start, stop)


# wrdata files of the bench

def write_outputs(path, frequency, stop, ratio=0.5, ratios=None, swings=None):
    """A wrdata file of the divider's outputs and converters, I and Q a quarter of an output period apart.

    ratios and swings set the output frequency, as a fraction of frequency, and the differential
    peak-to-peak swing of single outputs by name.
    """
    ratios = {name: ratio for name in divider.OUTPUTS} | (ratios or {})
    swings = {"i": 1.2, "q": 1.2, "ck500i": 2.4, "ck500q": 2.4} | (swings or {})
    phases = {"i": 0.1, "q": 0.35, "ck500i": 0.05, "ck500q": 0.3}
    common = {"i": 0.9, "q": 0.9, "ck500i": 0.6, "ck500q": 0.6}
    columns = []
    for name in divider.OUTPUTS:
        time, values = clock(frequency * ratios[name], stop, phase=phases[name], amplitude=swings[name] / 2)
        columns += [common[name] + values / 2, common[name] - values / 2]
    header = " ".join(["time", *bench.VECTORS])
    rows = [" ".join(f"{value:.9e}" for value in row) for row in zip(time, *columns)]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


def test_file_with_every_output_locked(tmp_path):
    print("outputs: I, Q and both ck500 converters read from a wrdata file are all locked")
    start, stop = window()
    checks = divider.outputs(write_outputs(tmp_path / "run.txt", 2 * GHZ, stop + 1e-9), 2 * GHZ, start, stop)
    assert sorted(checks) == ["ck500i", "ck500q", "i", "q"]
    assert all(check.passed for check in checks.values()), {name: check.reason for name, check in checks.items()}
    assert checks["i"].swing == pytest.approx(1.2, rel=1e-3)
    assert checks["ck500i"].swing == pytest.approx(2.4, rel=1e-3)


def test_file_out_of_lock_fails(tmp_path):
    print("outputs: every output at 0.52 f fails")
    start, stop = window()
    path = write_outputs(tmp_path / "run.txt", 2 * GHZ, stop + 1e-9, ratio=0.52)
    assert not any(check.passed for check in divider.outputs(path, 2 * GHZ, start, stop).values())


@pytest.mark.parametrize("name", ["i", "q", "ck500i", "ck500q"])
def test_file_with_one_output_out_of_lock_fails_that_output(tmp_path, name):
    print(f"outputs: {name} alone at 0.49 f fails, and the others stay locked")
    start, stop = window()
    path = write_outputs(tmp_path / "run.txt", 2 * GHZ, stop + 1e-9, ratios={name: 0.49})
    failed = [output for output, check in divider.outputs(path, 2 * GHZ, start, stop).items() if not check.passed]
    assert failed == [name]


@pytest.mark.parametrize("name, least", [("i", divider.LEAST_SWING), ("ck500q", divider.LEAST_CONVERTER_SWING)])
def test_file_with_one_weak_output_fails_that_output(tmp_path, name, least):
    print(f"outputs: {name} alone at 0.9 of its least swing fails")
    start, stop = window()
    path = write_outputs(tmp_path / "run.txt", 2 * GHZ, stop + 1e-9, swings={name: 0.9 * least})
    checks = divider.outputs(path, 2 * GHZ, start, stop)
    assert [output for output, check in checks.items() if not check.passed] == [name]
    assert checks[name].reason.startswith("swing")


@pytest.mark.parametrize("stuck", ["v(ck500i)", "v(ck500ib)"])
def test_converter_with_one_side_stuck_fails(tmp_path, stuck):
    print(f"outputs: {stuck} held low while its partner swings from rail to rail at 1.32 V fails")
    start, stop = window()
    path = write_outputs(tmp_path / "run.txt", 2 * GHZ, stop + 1e-9, swings={"ck500i": 2.64})
    lines = path.read_text().splitlines()
    column = lines[0].split().index(stuck)
    rows = []
    for line in lines[1:]:
        fields = line.split()
        fields[column] = "0"
        rows.append(" ".join(fields))
    path.write_text("\n".join([lines[0], *rows]) + "\n")
    check = divider.outputs(path, 2 * GHZ, start, stop)["ck500i"]
    assert not check.passed
    assert check.reason.startswith("swing")
    assert check.swing == pytest.approx(1.32, rel=1e-3)


def test_converter_needs_more_swing_than_the_divider():
    print("outputs: a converter's output at the divider's least swing fails")
    assert divider.LEAST_CONVERTER_SWING > divider.LEAST_SWING
    assert divider.OUTPUTS["ck500i"][2] == divider.OUTPUTS["ck500q"][2] == divider.LEAST_CONVERTER_SWING
    assert divider.OUTPUTS["i"][2] == divider.OUTPUTS["q"][2] == divider.LEAST_SWING


@pytest.mark.parametrize("text, problem", [("", "empty"), ("time v(ip) v(in)\n0 1 0\n1e-9 0 1\n", "no v\\(qp\\)"),
                                           ("time v(ip) v(in) v(qp) v(qn)\n0 1 0 1 0\n1e-9 1 0 1 0\n",
                                            "no v\\(ck500i\\)"),
                                           ("time v(ip) v(in) v(qp) v(qn)\n0 1 0 1\n1e-9 1 0 1 0\n", "fields"),
                                           ("time v(ip) v(in) v(qp) v(qn)\n0 1 0 1 x\n1e-9 1 0 1 0\n", "number"),
                                           ("time v(ip) v(in) v(qp) v(qn)\n0 1 0 1 0\n", "data rows")])
def test_garbled_file_raises(tmp_path, text, problem):
    print(f"outputs: a file with {problem} raises")
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=problem):
        divider.outputs(path, 2 * GHZ, *window())


def test_missing_file_raises(tmp_path):
    print("outputs: a missing file raises")
    with pytest.raises(FileNotFoundError):
        divider.outputs(tmp_path / "run.txt", 2 * GHZ, *window())


# The bench

def test_bench_window_holds_enough_periods():
    print("bench: every counted window holds the periods the check needs")
    for frequency in bench.FREQUENCIES:
        start, stop = bench.window(frequency)
        assert (stop - start) * frequency * GHZ / 2 >= divider.LEAST_PERIODS + 1


def test_bench_window_shows_the_slowest_slip():
    print("bench: a slip of 2% a period leaves the grid within every counted window")
    for frequency in bench.FREQUENCIES:
        start, stop = bench.window(frequency)
        whole = int((stop - start) * frequency * GHZ / 2) - 1
        assert whole * 0.02 > divider.GRID_TOLERANCE


def test_bench_deck_sets_its_frequency_once():
    print("bench: each run's deck sets fghz once, writes its outputs and converters, and measures swing only at 1 GHz")
    for frequency in bench.FREQUENCIES:
        text = bench.deck(frequency, "run.txt")
        assert [line for line in text.splitlines() if "fghz=" in line] == [f".param fghz={frequency:g}"]
        assert "wrdata run.txt v(ip) v(in) v(qp) v(qn) v(ck500i) v(ck500ib) v(ck500q) v(ck500qb)" in text
        assert ("swing_mv" in text) == (frequency == bench.FIGURES_GHZ)
        assert text.count(".end\n") == 1 and text.endswith(".endc\n.end\n")


def test_bench_loads_the_divider_with_real_converters():
    print("bench: cml2cmos cells load the divider's outputs and the clock, with no ideal tail left")
    text = bench.NETLIST.read_text()
    instances = [line.split() for line in text.splitlines() if line.startswith("x")]
    converters = [fields[1:5] for fields in instances if "cml2cmos" in fields]
    assert converters == [["inp", "inn", "ckrs", "ckrsb"], ["ip", "in", "ck500i", "ck500ib"],
                          ["qp", "qn", "ck500q", "ck500qb"]]
    assert not [line for line in text.splitlines() if line[:1].lower() == "i"]


def test_core_bench_lists_its_drawn_cells():
    print("cml_core: the divider bench lists every drawn cell that its deck instantiates, and the rest are loads")
    with open(bench.ROOT / "signoff" / "cml_core.toml", "rb") as handle:
        core = tomllib.load(handle)
    entry = next(item for item in core["bench"] if item["name"] == "divider")
    assert entry["command"] == "python3 benches/divider.py"
    instantiated = {[field for field in line.split() if "=" not in field][-1]
                    for line in bench.NETLIST.read_text().splitlines() if line.startswith("x")}
    assert set(entry["cell"]) == instantiated & set(core["library"]["cells"])
    assert instantiated - set(entry["cell"]) == set(bench.LOADS)


def test_loads_come_from_cells_only_where_missing(tmp_path):
    print("bench: cml2cmos is included from cells/ only when the netlist defines none")
    drawn = tmp_path / "drawn.spice"
    drawn.write_text(".subckt cml_div2 a b\n.ends\n")
    assert bench.load_includes(drawn) == [f".include {bench.ROOT / 'cells' / 'cml2cmos.spice'}"]
    full = tmp_path / "full.spice"
    full.write_text(".subckt cml_div2 a b\n.ends\n.subckt cml2cmos inp inn out outb vdd vss\n.ends\n")
    assert bench.load_includes(full) == []
