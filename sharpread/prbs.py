import numpy as np

TAPS = {7: (7, 6), 9: (9, 5), 11: (11, 9)}


def prbs(order, count, seed=1):
    """Bits of the Fibonacci LFSR x^order + x^tap + 1, first output bit first."""
    if order not in TAPS:
        raise ValueError(f"no taps for PRBS{order}")
    state = seed & ((1 << order) - 1)
    if state == 0:
        raise ValueError("an all-zero seed locks the register")
    high, low = TAPS[order]
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        feedback = ((state >> (high - 1)) ^ (state >> (low - 1))) & 1
        bits[index] = feedback
        state = ((state << 1) | feedback) & ((1 << order) - 1)
    return bits


class AlignError(ValueError):
    pass


def _bits(values, name):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise AlignError(f"{name} must be a non-empty sequence of bits")
    if not np.isin(array, (0, 1)).all():
        raise AlignError(f"{name} holds values other than 0 and 1")
    return array.astype(np.int8)


def align(received, sent, period=127, minimum=254):
    """Latency of a received stream within one pattern period, with its errors.

    received[i] is compared with sent[i + offset] for every offset in 0 .. period - 1, and every
    received bit that falls inside the sent stream at that offset is counted. The offset with the
    most matching bits is kept, and of equal ones the smallest. A later offset compares fewer bits,
    so it cannot win by leaving errors at the end of the stream out. Raises AlignError on garbled
    input and when fewer than minimum bits are compared. Returns (offset, errors, compared).
    """
    received = _bits(received, "the received stream")
    sent = _bits(sent, "the sent stream")
    if period < 1:
        raise AlignError("the pattern period must be one bit or more")
    best = None
    for offset in range(min(period, sent.size)):
        length = min(received.size, sent.size - offset)
        errors = int(np.count_nonzero(received[:length] != sent[offset:offset + length]))
        if best is None or length - errors > best[2] - best[1]:
            best = (offset, errors, length)
    if best[2] < minimum:
        raise AlignError(f"only {best[2]} bits compared at offset {best[0]}, {minimum} needed")
    return best
