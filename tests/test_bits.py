"""Bit decision and comparison tests"""

import numpy as np
import pytest

from measure import bits, prbs

UI = 500e-12


def nrz(pattern, ui=UI, edge=50e-12, low=0.0, high=0.2, step=5e-12):
    """Linear-edge NRZ waveform, bit k centred at (k + 0.5) * ui."""
    time = np.arange(0, len(pattern) * ui + step / 2, step)
    levels = np.where(np.asarray(pattern) == 1, high, low)
    corners_t, corners_v = [0.0], [levels[0]]
    for k in range(1, len(pattern)):
        corners_t += [k * ui - edge / 2, k * ui + edge / 2]
        corners_v += [levels[k - 1], levels[k]]
    corners_t.append(len(pattern) * ui)
    corners_v.append(levels[-1])
    return time, np.interp(time, corners_t, corners_v)


def test_sample_recovers_pattern():
    print("sample: mid-UI decisions of a 0.2 V NRZ give its bits back")
    pattern = prbs.prbs7(40)
    time, values = nrz(pattern)
    decided = bits.sample(time, values, (np.arange(40) + 0.5) * UI, 0.1)
    assert decided.dtype == np.uint8
    assert np.array_equal(decided, pattern)


def test_sample_threshold_matters():
    print("sample: a threshold between 0.1 and 0.3 V separates a 0.2 V level by side")
    time = np.array([0.0, 1e-9])
    values = np.array([0.2, 0.2])
    assert bits.sample(time, values, [0.5e-9], 0.1).tolist() == [1]
    assert bits.sample(time, values, [0.5e-9], 0.3).tolist() == [0]


def test_sample_interpolates():
    print("sample: an instant between samples uses the line between them")
    time = np.array([0.0, 100e-12])
    values = np.array([0.0, 1.0])
    assert bits.sample(time, values, [40e-12, 60e-12], 0.5).tolist() == [0, 1]


def test_sample_bad_input():
    print("sample: instants outside, none, NaN, a tie on the threshold raise")
    time, values = nrz([0, 1, 0, 1])
    with pytest.raises(ValueError, match="outside"):
        bits.sample(time, values, [1e-12, 3e-9], 0.1)
    with pytest.raises(ValueError, match="no sampling instants"):
        bits.sample(time, values, [], 0.1)
    with pytest.raises(ValueError, match="NaN"):
        bits.sample(time, values, [float("nan")], 0.1)
    with pytest.raises(ValueError, match="threshold"):
        bits.sample(time, values, [1e-10], float("nan"))
    with pytest.raises(ValueError, match="exactly on the threshold"):
        bits.sample(time, values, [1e-10], 0.0)
    broken = values.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError, match="nan"):
        bits.sample(time, broken, [1e-10], 0.1)


def test_align_finds_offset_without_errors():
    print("align_and_compare: 127 bits of PRBS7 started at bit 40 align at 40")
    sent = prbs.prbs7(127)
    received = np.roll(sent, -40)
    result = bits.align_and_compare(received, sent, 126)
    assert result == {"errors": 0, "compared": 127, "offset": 40}


def test_align_wraps_the_sent_stream():
    print("align_and_compare: a capture longer than the pattern wraps round it")
    sent = prbs.prbs7(127)
    received = np.tile(sent, 4)[100:100 + 300]
    result = bits.align_and_compare(received, sent, 200)
    assert result == {"errors": 0, "compared": 300, "offset": 100}


@pytest.mark.parametrize("flips", [[3], [5, 60, 99], [0, 126]])
def test_align_counts_errors(flips):
    print(f"align_and_compare: {len(flips)} flipped bits are counted at the right offset")
    sent = prbs.prbs7(127)
    received = np.roll(sent, -17)
    received[flips] ^= 1
    result = bits.align_and_compare(received, sent, 126)
    assert result == {"errors": len(flips), "compared": 127, "offset": 17}


def test_align_respects_max_offset():
    print("align_and_compare: an offset beyond max_offset is not found")
    sent = prbs.prbs7(127)
    received = np.roll(sent, -40)
    result = bits.align_and_compare(received, sent, 30)
    assert result["offset"] != 40
    assert result["errors"] > 30


def test_align_inverted_stream_fails():
    print("align_and_compare: an inverted PRBS7 gives many errors, never a pass")
    sent = prbs.prbs7(127)
    result = bits.align_and_compare(1 - sent, sent, 126)
    assert result["errors"] >= 50


def test_align_short_ambiguous():
    print("align_and_compare: 20 bits of a 0011 pattern match at two offsets and raise")
    sent = np.array([0, 0, 1, 1] * 8)
    received = np.array([0, 0, 1, 1] * 5)
    with pytest.raises(ValueError, match="ambiguous"):
        bits.align_and_compare(received, sent, 8)


def test_align_long_repeating_is_accepted():
    print("align_and_compare: 127 bits or more may match at equivalent offsets")
    sent = np.array([0, 0, 1, 1] * 8)
    received = np.array([0, 1, 1, 0] * 40)
    result = bits.align_and_compare(received, sent, 31)
    assert result == {"errors": 0, "compared": 160, "offset": 1}


def test_align_short_unique_prbs():
    print("align_and_compare: 16 bits of PRBS7 are enough when the alignment is unique")
    sent = prbs.prbs7(127)
    result = bits.align_and_compare(sent[70:86], sent, 126)
    assert result == {"errors": 0, "compared": 16, "offset": 70}


def test_align_bad_input():
    print("align_and_compare: empty, short, non-binary, NaN and constant inputs raise")
    sent = prbs.prbs7(127)
    with pytest.raises(ValueError, match="empty"):
        bits.align_and_compare([], sent, 10)
    with pytest.raises(ValueError, match="15 received bits"):
        bits.align_and_compare(sent[:15], sent, 10)
    with pytest.raises(ValueError, match="0 or 1"):
        bits.align_and_compare(np.append(sent[:20], 2), sent, 10)
    with pytest.raises(ValueError, match="0 or 1"):
        bits.align_and_compare(np.append(sent[:20], np.nan), sent, 10)
    with pytest.raises(ValueError, match="all 0s"):
        bits.align_and_compare(np.zeros(40), np.zeros(127), 10)
    with pytest.raises(ValueError, match="max_offset"):
        bits.align_and_compare(sent[:40], sent, -1)
    with pytest.raises(ValueError, match="ragged"):
        bits.align_and_compare([[0, 1], [1]], sent, 10)


def test_words_to_stream_order():
    print("words_to_stream: q0 is the oldest bit, msb_first reverses each word")
    words = np.array([[1, 0, 0, 0, 0, 0, 0, 0],
                      [0, 0, 0, 0, 0, 0, 1, 1]])
    assert bits.words_to_stream(words).tolist() == [1, 0, 0, 0, 0, 0, 0, 0,
                                                    0, 0, 0, 0, 0, 0, 1, 1]
    assert bits.words_to_stream(words, "msb_first").tolist() == [0, 0, 0, 0, 0, 0, 0, 1,
                                                                 1, 1, 0, 0, 0, 0, 0, 0]


def test_words_round_trip_prbs():
    print("words_to_stream: PRBS7 cut into words and joined again is still PRBS7")
    stream = prbs.prbs7(160)
    assert np.array_equal(bits.words_to_stream(stream.reshape(20, 8)), stream)
    assert prbs.is_prbs7(bits.words_to_stream(stream.reshape(20, 8)))


def test_words_bad_input():
    print("words_to_stream: wrong width, ragged rows, no words, bad values, bad order raise")
    with pytest.raises(ValueError, match="shape"):
        bits.words_to_stream(np.zeros((4, 7)))
    with pytest.raises(ValueError, match="ragged"):
        bits.words_to_stream([[0] * 8, [1] * 7])
    with pytest.raises(ValueError, match="empty"):
        bits.words_to_stream(np.zeros((0, 8)))
    with pytest.raises(ValueError, match="0 or 1"):
        bits.words_to_stream(np.full((2, 8), 3))
    with pytest.raises(ValueError, match="dimension"):
        bits.words_to_stream(np.zeros(8))
    with pytest.raises(ValueError, match="order"):
        bits.words_to_stream(np.zeros((2, 8)), "reverse")


def test_locate_finds_the_lag_and_counts_errors():
    print("locate: 127 PRBS bits after a preamble, delayed by 11 captured bits, two of them flipped")
    preamble = [1, 1, 0, 0] * 4
    sequence = list(prbs.prbs7(140))
    sent = preamble + sequence
    received = np.array([0, 1] * 10 + sent[:-5], dtype=np.uint8)[9:]
    received[11 + 16 + 40] ^= 1
    received[11 + 16 + 90] ^= 1
    result = bits.locate(received, sent, first=16, count=127)
    assert result == {"errors": 2, "compared": 127, "start": 11 + 16}


def test_locate_refuses_short_or_garbled_input():
    print("locate: too few received bits, bad values, a window outside the sent bits")
    sent = [1, 1, 0, 0] * 4 + list(prbs.prbs7(127))
    with pytest.raises(ValueError, match="cannot hold"):
        bits.locate(np.ones(100, dtype=np.uint8), sent, 16, 127)
    with pytest.raises(ValueError):
        bits.locate(np.array([0, 1, 2] * 60), sent, 16, 127)
    with pytest.raises(ValueError, match="inside"):
        bits.locate(np.zeros(300, dtype=np.uint8), sent, 100, 127)


def test_locate_refuses_an_ambiguous_window():
    print("locate: a window that repeats inside the capture has no single lag")
    sent = [0, 1] * 40
    with pytest.raises(ValueError, match="not unique"):
        bits.locate(np.array([0, 1] * 40, dtype=np.uint8), sent, 0, 20)


def test_compare_stream_runs_past_the_alignment():
    print("compare_stream: aligned on 32 bits, then every bit that arrived is compared")
    sent = np.concatenate([[1, 1, 0, 0] * 4, prbs.prbs7(160)])
    received = np.concatenate([np.zeros(20, dtype=np.uint8), sent[16:150]])
    result = bits.compare_stream(received, sent, 16, 32)
    assert result == {"errors": 0, "compared": 134, "start": 20}


def test_compare_stream_counts_errors_after_the_alignment():
    print("compare_stream: errors before and after bit 32 of the window are both counted")
    sent = np.concatenate([[1, 1, 0, 0] * 4, prbs.prbs7(160)])
    received = np.concatenate([np.zeros(20, dtype=np.uint8), sent[16:176]])
    received[25] ^= 1
    received[160] ^= 1
    result = bits.compare_stream(received, sent, 16, 32)
    assert result == {"errors": 2, "compared": 160, "start": 20}


def test_compare_stream_stops_at_the_end_of_the_sent_bits():
    print("compare_stream: received bits after the last sent bit are not compared")
    sent = np.concatenate([[1, 1, 0, 0] * 4, prbs.prbs7(60)])
    received = np.concatenate([np.zeros(5, dtype=np.uint8), sent[16:], np.ones(30, dtype=np.uint8)])
    assert bits.compare_stream(received, sent, 16, 32)["compared"] == 60


def test_compare_stream_bad_input():
    print("compare_stream: too few received bits, non-binary bits and no match raise")
    sent = np.concatenate([[1, 1, 0, 0] * 4, prbs.prbs7(160)])
    with pytest.raises(ValueError, match="at least 16"):
        bits.compare_stream(sent[16:26], sent, 16, 32)
    with pytest.raises(ValueError, match="0 or 1"):
        bits.compare_stream(np.full(40, 2), sent, 16, 32)
    with pytest.raises(ValueError, match="not unique"):
        bits.compare_stream(np.tile([1, 0], 40), np.tile([0, 1], 60), 16, 32)
