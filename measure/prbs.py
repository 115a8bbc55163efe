"""PRBS7 patterns"""

import numpy as np

PERIOD = 127


def prbs7(n, seed=0x7F):
    """n bits of PRBS7 from x^7 + x^6 + 1 in Fibonacci form, as a uint8 array.

    The register holds the last seven bits with the oldest in bit 6, so seed is the seven bits
    that come before the sequence, oldest first. Each new bit is bit 6 XOR bit 5, and it is both
    the output and the bit shifted into bit 0. Bit k therefore equals bit k-7 XOR bit k-6, and the
    sequence repeats every 127 bits. The default seed 0x7F gives 0000001 0000011 ...
    """
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 0:
        raise ValueError(f"PRBS7 length must be a whole number of bits, not {n!r}")
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed must be 1 to 127, not {seed!r}; "
                         "zero is the register's lock-up state")
    state = int(seed)
    bits = np.empty(n, dtype=np.uint8)
    for k in range(n):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[k] = new
    return bits


def is_prbs7(bits):
    """True when every bit from the eighth on equals bit k-7 XOR bit k-6.

    A run of seven zeros is the lock-up state, which obeys the recurrence, so it counts as no PRBS7.
    """
    bits = _binary(bits)
    if bits.size < 8:
        raise ValueError(f"{bits.size} bits can't show the PRBS7 recurrence, it needs at least 8")
    follows = np.array_equal(bits[7:], bits[:-7] ^ bits[1:-6])
    return bool(follows and not _has_zero_run(bits, 7))


def _binary(bits):
    try:
        bits = np.asarray(bits, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("bits are ragged or not numbers") from None
    if bits.ndim != 1:
        raise ValueError(f"bits must be a one-dimensional sequence, not shape {bits.shape}")
    if bits.size and not np.all((bits == 0) | (bits == 1)):
        others = np.unique(bits[(bits != 0) & (bits != 1)])
        raise ValueError(f"bits must be 0 or 1, found {others[:5].tolist()}")
    return bits.astype(np.uint8)


def _has_zero_run(bits, length):
    run = 0
    for bit in bits:
        run = run + 1 if bit == 0 else 0
        if run >= length:
            return True
    return False
