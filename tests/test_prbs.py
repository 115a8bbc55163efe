"""PRBS7 tests"""

import numpy as np
import pytest

from measure import prbs


def test_first_bits_from_all_ones():
    print("prbs7: seed 0x7F starts 0000001 0000011")
    bits = prbs.prbs7(14)
    assert bits.dtype == np.uint8
    assert "".join(map(str, bits)) == "00000010000011"


def test_period_and_balance():
    print("prbs7: period 127 with 64 ones, no shorter period")
    bits = prbs.prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    assert int(bits[:127].sum()) == 64
    for period in range(1, 127):
        assert not np.array_equal(bits[:127], np.roll(bits[:127], period))


def test_every_seven_bit_word_once():
    print("prbs7: each nonzero 7-bit window appears once a period")
    bits = prbs.prbs7(127 + 6)
    words = {int("".join(map(str, bits[k:k + 7])), 2) for k in range(127)}
    assert words == set(range(1, 128))


def test_seed_sets_the_phase():
    print("prbs7: a seed of seven bits continues the sequence that ends with them")
    reference = prbs.prbs7(40)
    seed = int("".join(map(str, reference[10:17])), 2)
    assert np.array_equal(prbs.prbs7(23, seed=seed), reference[17:40])


def test_recurrence_taps():
    print("prbs7: bit k is bit k-7 XOR bit k-6, not k-7 XOR k-1")
    bits = prbs.prbs7(200, seed=0x35)
    k = np.arange(7, 200)
    assert np.array_equal(bits[k], bits[k - 7] ^ bits[k - 6])
    assert not np.array_equal(bits[k], bits[k - 7] ^ bits[k - 1])


@pytest.mark.parametrize("seed", [0, 128, -1, True])
def test_bad_seed(seed):
    print(f"prbs7: seed {seed!r} raises")
    with pytest.raises(ValueError, match="seed"):
        prbs.prbs7(10, seed=seed)


@pytest.mark.parametrize("length", [-1, 2.5, "8"])
def test_bad_length(length):
    print(f"prbs7: length {length!r} raises")
    with pytest.raises(ValueError, match="length"):
        prbs.prbs7(length)


def test_is_prbs7_accepts_any_phase():
    print("is_prbs7: true for any seed and any slice")
    for seed in (0x01, 0x40, 0x7F, 0x2A):
        bits = prbs.prbs7(300, seed=seed)
        assert prbs.is_prbs7(bits)
        assert prbs.is_prbs7(bits[37:90])


def test_is_prbs7_rejects_one_flipped_bit():
    print("is_prbs7: one flipped bit, early or late, is caught")
    for position in (8, 150):
        bits = prbs.prbs7(160)
        bits[position] ^= 1
        assert not prbs.is_prbs7(bits)


def test_is_prbs7_rejects_other_polynomial():
    print("is_prbs7: x^7 + x + 1 (PRBS7 of the other taps) is rejected")
    bits = [1, 0, 0, 1, 0, 1, 1]
    for k in range(7, 120):
        bits.append(bits[k - 7] ^ bits[k - 1])
    assert not prbs.is_prbs7(bits)


def test_is_prbs7_rejects_lock_up():
    print("is_prbs7: all zeros obey the recurrence but are the lock-up state")
    assert not prbs.is_prbs7(np.zeros(40, dtype=np.uint8))


def test_is_prbs7_bad_input():
    print("is_prbs7: too few bits, a 2, a NaN and a ragged list raise")
    with pytest.raises(ValueError, match="at least 8"):
        prbs.is_prbs7(prbs.prbs7(7))
    with pytest.raises(ValueError, match="0 or 1"):
        prbs.is_prbs7([0, 1, 2, 0, 1, 0, 1, 1, 0])
    with pytest.raises(ValueError, match="0 or 1"):
        prbs.is_prbs7([0, 1, float("nan"), 0, 1, 0, 1, 1, 0])
    with pytest.raises(ValueError):
        prbs.is_prbs7([[0, 1], [1]])
