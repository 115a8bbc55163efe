"""Divide-by-two period check tests"""

import tomllib

import numpy as np
import pytest

from benches import divider as bench
from measure import divider

GHZ = 1e9
STEP = 5e-12


def clock(frequency, stop, phase=0.1, step=STEP):
    """A differential square wave with 30 ps edges at frequency, sampled every step."""
    time = np.arange(0, stop + step / 2, step)
    position = (time * frequency + phase) % 1.0
    edge = 30e-12 * frequency
    values = np.clip((np.minimum(position, 1 - position) - 0.25) / edge, -1, 1) * 0.6
    return time, -values


def window(frequency=2 * GHZ):
    """The bench's counted window at an input frequency in Hz."""
    return bench.window(frequency / GHZ)


@pytest.mark.parametrize("frequency", [1 * GHZ, 2 * GHZ, 3.5 * GHZ])
def test_half_rate_output_divides(frequency):
    print(f"division: an output at half of {frequency / GHZ:g} GHz passes")
    start, stop = window(frequency)
    check = divider.division(*clock(frequency / 2, stop + 1e-9), frequency, start, stop)
    assert check.passed, check.reason
    assert check.periods.size >= divider.LEAST_PERIODS
    assert check.worst < 0.01


@pytest.mark.parametrize("ratio", [0.45, 0.55, 0.6, 0.4, 1.0, 0.25])
def test_output_out_of_lock_fails(ratio):
    print(f"division: an output at {ratio:g} of the input frequency fails")
    start, stop = window()
    check = divider.division(*clock(2 * GHZ * ratio, stop + 1e-9), 2 * GHZ, start, stop)
    assert not check.passed
    print(f"  {check.reason}")


def test_crossing_count_passes_what_periods_refuse():
    print("division: 0.45 f gives 7 rising crossings in 15 input periods, as a divider does, and still fails")
    start, stop = window()
    time, values = clock(0.9 * GHZ, stop + 1e-9)
    assert divider.rising_zeros(time, values, start, stop).size in (7, 8)
    assert not divider.division(time, values, 2 * GHZ, start, stop).passed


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


def test_output_that_stops_fails():
    print("division: an output that stops toggling halfway through the window fails")
    start, stop = window()
    time, values = clock(1 * GHZ, stop + 1e-9)
    values[time > (start + stop) / 2] = 0.6
    check = divider.division(time, values, 2 * GHZ, start, stop)
    assert not check.passed
    assert "last rising crossing" in check.reason


def test_stuck_output_fails():
    print("division: a stuck output fails without raising")
    start, stop = window()
    time = np.arange(0, stop + 1e-9, STEP)
    check = divider.division(time, np.full(time.size, 0.6), 2 * GHZ, start, stop)
    assert not check.passed


def test_window_with_too_few_periods_raises():
    print("division: a window of 10 input periods holds too few output periods and raises")
    time, values = clock(1 * GHZ, 20e-9)
    with pytest.raises(ValueError, match="needed"):
        divider.division(time, values, 2 * GHZ, 5e-9, 10e-9)


def test_empty_input_raises():
    print("division: an empty waveform raises")
    with pytest.raises(ValueError):
        divider.division(np.array([]), np.array([]), 2 * GHZ, *window())


def test_waveform_short_of_the_window_raises():
    print("division: a waveform that ends inside the window raises")
    start, stop = window()
    with pytest.raises(ValueError, match="does not hold the window"):
        divider.division(*clock(1 * GHZ, stop - 1e-9), 2 * GHZ, start, stop)


def write_outputs(path, frequency, stop, ratio=0.5):
    """A wrdata file of the divider's four outputs, I and Q a quarter of an output period apart."""
    time, i = clock(frequency * ratio, stop)
    _, q = clock(frequency * ratio, stop, phase=0.35)
    rows = [" ".join(f"{value:.9e}" for value in row) for row in zip(time, 0.9 + i / 2, 0.9 - i / 2,
                                                                     0.9 + q / 2, 0.9 - q / 2)]
    path.write_text("time v(ip) v(in) v(qp) v(qn)\n" + "\n".join(rows) + "\n")
    return path


def test_file_with_both_outputs_divides(tmp_path):
    print("outputs: I and Q read from a wrdata file both divide")
    start, stop = window()
    checks = divider.outputs(write_outputs(tmp_path / "run.txt", 2 * GHZ, stop + 1e-9), 2 * GHZ, start, stop)
    assert sorted(checks) == ["i", "q"]
    assert all(check.passed for check in checks.values())


def test_file_out_of_lock_fails(tmp_path):
    print("outputs: I and Q at 0.55 f both fail")
    start, stop = window()
    path = write_outputs(tmp_path / "run.txt", 2 * GHZ, stop + 1e-9, ratio=0.55)
    assert not any(check.passed for check in divider.outputs(path, 2 * GHZ, start, stop).values())


@pytest.mark.parametrize("text, problem", [("", "empty"), ("time v(ip) v(in)\n0 1 0\n1e-9 0 1\n", "no v\\(qp\\)"),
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


def test_bench_window_holds_enough_periods():
    print("bench: every counted window holds the periods the check needs")
    for frequency in bench.FREQUENCIES:
        start, stop = bench.window(frequency)
        assert (stop - start) * frequency * GHZ / 2 >= divider.LEAST_PERIODS + 1


def test_bench_deck_sets_its_frequency_once():
    print("bench: each run's deck sets fghz once, writes its outputs, and measures swing only at 1 GHz")
    for frequency in bench.FREQUENCIES:
        text = bench.deck(frequency, "run.txt")
        assert [line for line in text.splitlines() if "fghz=" in line] == [f".param fghz={frequency:g}"]
        assert "wrdata run.txt v(ip) v(in) v(qp) v(qn)" in text
        assert ("swing_mv" in text) == (frequency == bench.FIGURES_GHZ)
        assert text.count(".end\n") == 1 and text.endswith(".endc\n.end\n")


def test_bench_loads_the_divider_with_real_converters():
    print("bench: cml2cmos cells load the divider's outputs and the clock, with no ideal tail left")
    text = bench.NETLIST.read_text()
    instances = [line.split() for line in text.splitlines() if line.startswith("x")]
    converters = [fields[1:3] for fields in instances if "cml2cmos" in fields]
    assert converters == [["inp", "inn"], ["ip", "in"], ["qp", "qn"]]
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
