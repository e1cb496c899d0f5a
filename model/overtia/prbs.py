import numpy as np

from .errors import MeasurementError

PERIOD = 127


def lfsr(count, order, state):
    # x^order + x^(order-1) + 1: new bit is b[k-order] xor b[k-order+1]
    mask = (1 << order) - 1
    bits = np.empty(count, dtype=np.uint8)
    for k in range(count):
        bit = ((state >> (order - 1)) ^ (state >> (order - 2))) & 1
        state = ((state << 1) | bit) & mask
        bits[k] = bit
    return bits


def prbs7(count, seed=0x7F):
    if not 0 < seed < 128:
        raise ValueError(f"prbs7 seed must be a non-zero 7-bit state, got {seed}")
    return lfsr(count, 7, seed)


def prbs7_phase(bits):
    """The phase d of a PRBS7 stream, 0 to 126: bits[n] equals bit n + d of prbs7() over the stream."""
    bits = _as_bits(bits, "stream")
    if len(bits) < PERIOD:
        raise MeasurementError(f"a PRBS7 phase needs {PERIOD} bits, the stream has {len(bits)}")
    if not np.array_equal(bits[7:], bits[:-7] ^ bits[1:-6]):
        raise MeasurementError("the stream does not follow x^7 + x^6 + 1")
    reference = prbs7(2 * PERIOD)
    for phase in range(PERIOD):
        if np.array_equal(reference[phase:phase + PERIOD], bits[:PERIOD]):
            return phase
    raise MeasurementError("the stream is all zeros, which no PRBS7 phase gives")


def _as_bits(values, name):
    bits = np.asarray(values)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError(f"{name} must be a one-dimensional stream of 0 and 1")
    return bits.astype(np.uint8)


def align(sent, received, max_shift, min_compared=127):
    sent = _as_bits(sent, "sent")
    received = _as_bits(received, "received")
    if max_shift < 0:
        raise ValueError("max_shift must not be negative")

    # every shift is scored on the same bits so that their error counts compare
    common = min(len(received), len(sent) - max_shift)
    if common < min_compared:
        raise MeasurementError(
            f"only {max(common, 0)} bits can be compared at every shift up to {max_shift}, "
            f"{min_compared} needed")
    scores = np.array([
        np.count_nonzero(received[:common] != sent[shift:shift + common])
        for shift in range(max_shift + 1)
    ])
    order = np.argsort(scores, kind="stable")
    best = int(order[0])
    if len(scores) > 1 and scores[order[1]] == scores[best]:
        raise MeasurementError(
            f"alignment is ambiguous: shifts {best} and {int(order[1])} both give "
            f"{scores[best]} errors in {common} bits")

    compared = min(len(received), len(sent) - best)
    errors = int(np.count_nonzero(received[:compared] != sent[best:best + compared]))
    return best, compared, errors
