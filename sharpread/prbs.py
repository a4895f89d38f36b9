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


def align(received, sent, skip=0):
    """Best latency of a received stream against the sent one.

    received[i] is compared with sent[i + offset] for i >= skip; every offset that keeps at least
    half the received bits inside the sent stream is tried. Returns (offset, errors, compared).
    """
    received = np.asarray(received, dtype=np.int8)
    sent = np.asarray(sent, dtype=np.int8)
    if received.ndim != 1 or sent.ndim != 1 or received.size <= skip:
        raise ValueError("nothing to compare")
    if not (np.isin(received, (0, 1)).all() and np.isin(sent, (0, 1)).all()):
        raise ValueError("bits must be 0 or 1")
    tail = received[skip:]
    best = None
    for offset in range(-skip, sent.size - skip):
        start = skip + offset
        length = min(tail.size, sent.size - start)
        if length < tail.size // 2 or start < 0:
            continue
        errors = int(np.count_nonzero(tail[:length] != sent[start:start + length]))
        if best is None or errors < best[1] or (errors == best[1] and length > best[2]):
            best = (offset, errors, length)
    if best is None:
        raise ValueError("the sent stream is too short for the received one")
    return best
