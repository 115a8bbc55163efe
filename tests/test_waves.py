"""Waveform reader tests"""

import numpy as np
import pytest

from measure import waves

# lay out rows as wrdata does with wr_singlescale, wr_vecnames and numdgt=7
HEADER = " time           v(in)          v(a)           i(v1)          \n"
ROWS = (" 0.0000000e+00  0.0000000e+00  0.0000000e+00  0.0000000e+00 \n"
        " 1.0000000e-10  5.0000000e-01  4.7561471e-02 -4.5243853e-04 \n"
        " 2.0000000e-10  1.0000000e+00  1.8126925e-01 -8.1873075e-04 \n"
        " 3.0000000e-10  1.0000000e+00  2.5918178e-01 -7.4081822e-04 \n")


def write(tmp_path, text, name="wave.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_read_keeps_names_and_values(tmp_path):
    print("read: names kept as written, columns in order")
    data = waves.read(write(tmp_path, HEADER + ROWS))
    assert list(data) == ["time", "v(in)", "v(a)", "i(v1)"]
    assert np.allclose(data["time"], [0, 1e-10, 2e-10, 3e-10], rtol=0, atol=1e-22)
    assert data["v(a)"][2] == pytest.approx(0.18126925)
    assert data["i(v1)"][1] == pytest.approx(-4.5243853e-4)
    assert data["v(in)"][1] == pytest.approx(0.5)


def test_read_missing_file(tmp_path):
    print("read: a missing file raises FileNotFoundError")
    with pytest.raises(FileNotFoundError, match="does not exist"):
        waves.read(tmp_path / "absent.txt")


def test_read_empty_file(tmp_path):
    print("read: an empty capture raises")
    with pytest.raises(ValueError, match="empty"):
        waves.read(write(tmp_path, "\n \n"))


def test_read_header_without_data(tmp_path):
    print("read: a header with no rows raises")
    with pytest.raises(ValueError, match="0 data rows"):
        waves.read(write(tmp_path, HEADER))


def test_read_single_row(tmp_path):
    print("read: one row is no waveform")
    with pytest.raises(ValueError, match="1 data rows"):
        waves.read(write(tmp_path, HEADER + ROWS.splitlines(True)[0]))


def test_read_missing_header(tmp_path):
    print("read: a file written without wr_vecnames raises")
    with pytest.raises(ValueError, match="wr_vecnames"):
        waves.read(write(tmp_path, ROWS))


def test_read_without_singlescale(tmp_path):
    print("read: a repeated time column raises")
    text = " time v(a) time v(b)\n 0 1 0 2\n 1e-10 1 1e-10 2\n"
    with pytest.raises(ValueError, match="repeats time"):
        waves.read(write(tmp_path, text))


def test_read_not_a_transient(tmp_path):
    print("read: a first column other than time raises")
    text = " frequency v(a)\n 1e6 1\n 2e6 1\n"
    with pytest.raises(ValueError, match="not time"):
        waves.read(write(tmp_path, text))


def test_read_ragged_row(tmp_path):
    print("read: a row with a missing field raises and names its line")
    rows = ROWS.splitlines(True)
    rows[2] = " 2.0000000e-10  1.0000000e+00  1.8126925e-01\n"
    with pytest.raises(ValueError, match="line 4: 3 fields"):
        waves.read(write(tmp_path, HEADER + "".join(rows)))


def test_read_non_numeric(tmp_path):
    print("read: a garbled number raises and names it")
    rows = ROWS.splitlines(True)
    rows[1] = rows[1].replace("5.0000000e-01", "5.00000x0e-01")
    with pytest.raises(ValueError, match="line 3: '5.00000x0e-01'"):
        waves.read(write(tmp_path, HEADER + "".join(rows)))


def test_read_nan(tmp_path):
    print("read: a NaN sample raises")
    rows = ROWS.splitlines(True)
    rows[3] = rows[3].replace("2.5918178e-01", "nan")
    with pytest.raises(ValueError, match="line 5: v\\(a\\) is nan"):
        waves.read(write(tmp_path, HEADER + "".join(rows)))


@pytest.mark.parametrize("times", [("2.0000000e-10", "1.0000000e-10"),
                                   ("1.0000000e-10", "1.0000000e-10")])
def test_read_time_not_increasing(tmp_path, times):
    print(f"read: time {times[0]} then {times[1]} raises")
    rows = ROWS.splitlines(True)
    rows[1] = rows[1].replace("1.0000000e-10", times[0], 1)
    rows[2] = rows[2].replace("2.0000000e-10", times[1], 1)
    with pytest.raises(ValueError, match="not increasing"):
        waves.read(write(tmp_path, HEADER + "".join(rows)))


def test_resample_linear_ramp():
    print("resample: a ramp on an uneven grid lands on the line")
    time = np.array([0.0, 1e-12, 4e-12, 10e-12])
    values = 2e11 * time + 0.1
    grid, resampled = waves.resample(time, values, 2e-12)
    assert np.allclose(grid, [0, 2e-12, 4e-12, 6e-12, 8e-12, 10e-12], rtol=0, atol=1e-24)
    assert np.allclose(resampled, 2e11 * grid + 0.1)


def test_resample_keeps_a_kink():
    print("resample: a triangle keeps its peak value at the peak time")
    time = np.array([0.0, 3e-12, 5e-12])
    values = np.array([0.0, 0.6, 0.2])
    grid, resampled = waves.resample(time, values, 1e-12)
    assert grid.size == 6
    assert resampled[3] == pytest.approx(0.6)
    assert resampled[4] == pytest.approx(0.4)


@pytest.mark.parametrize("step", [0.0, -1e-12, float("nan"), 1e-9])
def test_resample_bad_step(step):
    print(f"resample: step {step} raises")
    with pytest.raises(ValueError, match="step"):
        waves.resample([0.0, 1e-11], [0.0, 1.0], step)


def test_resample_bad_waveform():
    print("resample: NaN, mismatched lengths and backward time raise")
    with pytest.raises(ValueError, match="nan"):
        waves.resample([0.0, 1e-12, 2e-12], [0.0, float("nan"), 1.0], 1e-13)
    with pytest.raises(ValueError, match="3 time points but 2 values"):
        waves.resample([0.0, 1e-12, 2e-12], [0.0, 1.0], 1e-13)
    with pytest.raises(ValueError, match="not increasing"):
        waves.resample([0.0, 2e-12, 1e-12], [0.0, 1.0, 0.5], 1e-13)
