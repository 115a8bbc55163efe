"""Bit decisions and error counts"""

import math

import numpy as np

from measure.waves import check_waveform

MINIMUM_BITS = 16
UNIQUE_LENGTH = 127
ORDERS = ("lsb_first", "msb_first")


def sample(time, values, instants, threshold):
    """Decisions (1 above threshold, 0 below) at the given instants, by linear interpolation."""
    time, values = check_waveform(time, values)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    threshold = float(threshold)
    if not math.isfinite(threshold):
        raise ValueError(f"threshold must be a finite number, not {threshold}")
    if instants.ndim != 1 or instants.size == 0:
        raise ValueError("no sampling instants given")
    if not np.all(np.isfinite(instants)):
        raise ValueError("sampling instants hold NaN or infinity")
    outside = (instants < time[0]) | (instants > time[-1])
    if np.any(outside):
        raise ValueError(f"sampling instant {instants[outside][0]:.6g} s lies outside the "
                         f"waveform ({time[0]:.6g} to {time[-1]:.6g} s)")

    levels = np.interp(instants, time, values)
    tied = levels == threshold
    if np.any(tied):
        raise ValueError(f"the waveform sits exactly on the threshold at {instants[tied][0]:.6g} s, "
                         "so that bit has no decision")
    return (levels > threshold).astype(np.uint8)


def align_and_compare(received, sent, max_offset):
    """Errors of received against the repeating sent stream at its best offset.

    received[k] is compared with sent[(offset + k) % len(sent)] for every offset from 0 to
    max_offset, and the offset with the fewest errors over the whole received sequence wins
    (the lowest such offset on a tie). Offsets of len(sent) and more repeat earlier ones and are
    not tried again. Returns dict(errors, compared, offset).
    """
    received = _binary(received, "received bits")
    sent = _binary(sent, "sent bits")
    if received.size < MINIMUM_BITS:
        raise ValueError(f"{received.size} received bits, at least {MINIMUM_BITS} are needed "
                         "to find the alignment")
    if np.all(sent == sent[0]):
        raise ValueError(f"the sent stream is all {sent[0]}s, so any alignment matches")
    if isinstance(max_offset, bool) or not isinstance(max_offset, (int, np.integer)) \
            or max_offset < 0:
        raise ValueError(f"max_offset must be a whole number from 0 up, not {max_offset!r}")

    # count errors at every distinct offset
    offsets = np.arange(min(int(max_offset), sent.size - 1) + 1)
    index = (offsets[:, None] + np.arange(received.size)[None, :]) % sent.size
    errors = np.count_nonzero(sent[index] != received[None, :], axis=1)
    best = int(np.argmin(errors))

    # refuse an alignment that a short sequence can't pin down
    winners = offsets[errors == errors[best]]
    if errors[best] == 0 and winners.size > 1 and received.size < UNIQUE_LENGTH:
        raise ValueError(f"{received.size} received bits match the sent stream without error at "
                         f"{winners.size} offsets ({', '.join(map(str, winners[:6]))}), so the "
                         "alignment is ambiguous. Compare a longer sequence")
    return {"errors": int(errors[best]), "compared": int(received.size), "offset": int(offsets[best])}


def words_to_stream(words, order="lsb_first"):
    """Serial bit stream from deserialiser words, shape (n, 8) of q0..q7 with q0 the oldest bit.

    With order="lsb_first" the stream is q0, q1, ... q7 of each word in turn; "msb_first"
    reverses the bits of each word.
    """
    if order not in ORDERS:
        raise ValueError(f"order must be one of {', '.join(ORDERS)}, not {order!r}")
    words = _binary(words, "word bits", ndim=2)
    if words.shape[1] != 8:
        raise ValueError(f"words must have shape (n, 8), not {words.shape}")
    if order == "msb_first":
        words = words[:, ::-1]
    return words.reshape(-1).copy()


def _binary(bits, label, ndim=1):
    try:
        bits = np.asarray(bits, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{label} are ragged or not numbers") from None
    if bits.ndim != ndim:
        raise ValueError(f"{label} must have {ndim} dimension(s), not shape {bits.shape}")
    if bits.size == 0:
        raise ValueError(f"{label}: the sequence is empty")
    good = (bits == 0) | (bits == 1)
    if not np.all(good):
        raise ValueError(f"{label} must be 0 or 1, found {np.unique(bits[~good])[:5].tolist()}")
    return bits.astype(np.uint8)


def locate(received, sent, first, count):
    """Find sent[first:first + count] in received at its best lag and count the errors there.

    The sent stream is the whole transmitted sequence (start-up bits included, not repeated),
    and received is every bit captured, earliest first. Returns dict(errors, compared, start),
    where received[start:start + count] are the bits compared. A best lag that is not unique
    is refused, because then the comparison says nothing about which bits arrived.
    """
    received = _binary(received, "received bits")
    sent = _binary(sent, "sent bits")
    if not (isinstance(count, (int, np.integer)) and count >= MINIMUM_BITS):
        raise ValueError(f"count must be a whole number of at least {MINIMUM_BITS}, not {count!r}")
    if not (isinstance(first, (int, np.integer)) and 0 <= first and first + count <= sent.size):
        raise ValueError(f"bits {first}..{first + count} do not lie inside the {sent.size} sent bits")
    window = sent[first:first + count]
    if np.all(window == window[0]):
        raise ValueError(f"the compared bits are all {window[0]}s, so any alignment matches")
    if received.size < count:
        raise ValueError(f"{received.size} received bits cannot hold the {count} bits to compare")

    # errors at every start
    starts = np.arange(received.size - count + 1)
    errors = np.array([np.count_nonzero(received[start:start + count] != window) for start in starts])
    best = int(errors.min())
    ties = starts[errors == best]
    if ties.size > 1:
        raise ValueError(f"the best alignment ({best} errors) is not unique: starts {ties[:4].tolist()}")
    return {"errors": best, "compared": count, "start": int(ties[0])}


def compare_stream(received, sent, first, align):
    """Errors of every received bit that has a sent bit, after aligning on sent[first:first + align].

    The alignment is the start in received with the fewest errors against the first align bits
    of the window (or every received bit, when fewer arrived). Starts that tie a whole PRBS7
    period apart are the same bits a period later, so the earliest wins; any other tie raises.
    From there each received bit is compared with its sent bit until either stream ends.
    Returns dict(errors, compared, start), where compared counts the bits actually compared.
    """
    received = _binary(received, "received bits")
    sent = _binary(sent, "sent bits")
    count = min(int(align), received.size, sent.size - first)
    if count < MINIMUM_BITS:
        raise ValueError(f"{count} bits to align on, at least {MINIMUM_BITS} are needed")
    window = sent[first:first + count]
    if np.all(window == window[0]):
        raise ValueError(f"the bits to align on are all {window[0]}s, so any alignment matches")

    # align on the first bits of the window
    starts = np.arange(received.size - count + 1)
    errors = np.array([np.count_nonzero(received[start:start + count] != window) for start in starts])
    ties = starts[errors == errors.min()]
    if np.any((ties - ties[0]) % UNIQUE_LENGTH):
        raise ValueError(f"the best alignment ({errors.min()} errors) is not unique: starts {ties[:4].tolist()}")
    start = int(ties[0])

    # compare every bit that arrived
    compared = min(received.size - start, sent.size - first)
    wrong = np.count_nonzero(received[start:start + compared] != sent[first:first + compared])
    return {"errors": int(wrong), "compared": int(compared), "start": start}
