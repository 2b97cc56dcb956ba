"""Bit comparison against the sent stream."""

from dataclasses import dataclass

import numpy as np

MINIMUM_BITS = 16


@dataclass(frozen=True)
class Comparison:
    errors: int
    bits: int
    lag: int


def as_bits(bits, what):
    if isinstance(bits, str):
        bits = bits.strip()
        if not set(bits) <= {"0", "1"}:
            raise ValueError(f"{what} holds characters other than 0 and 1")
        return np.array([int(bit) for bit in bits], dtype=np.int64)
    values = list(bits)
    for index, bit in enumerate(values):
        if isinstance(bit, bool) or bit not in (0, 1):
            raise ValueError(f"{what} bit {index} is {bit!r}, not 0 or 1")
    return np.array(values, dtype=np.int64)


def read_bits(path):
    """Read a file of 0 and 1 characters, one string or one bit a line."""
    with open(path) as handle:
        text = "".join(handle.read().split())
    if not text:
        raise ValueError(f"{path}: no bits")
    return [int(bit) for bit in as_bits(text, path)]


def compare_bits(received, sent):
    """Align received within sent and count the errors at the best lag.

    received[i] is compared with sent[lag + i]. Polarity is never corrected, so an
    inverted stream shows about half its bits in error. The smallest lag wins a tie.
    """
    received = as_bits(received, "received")
    sent = as_bits(sent, "sent")
    if len(received) < MINIMUM_BITS:
        raise ValueError(f"{len(received)} received bits, need at least {MINIMUM_BITS}")
    if len(sent) < len(received):
        raise ValueError(f"sent stream ({len(sent)} bits) is shorter than received ({len(received)})")

    # Count mismatches at every lag by FFT correlation
    count = len(received)
    lags = len(sent) - count + 1
    size = 1 << int(np.ceil(np.log2(len(sent) + count)))
    correlation = np.fft.irfft(np.fft.rfft(sent, size) * np.conj(np.fft.rfft(received, size)), size)
    matches_of_ones = np.rint(correlation[:lags]).astype(np.int64)
    window = np.concatenate(([0], np.cumsum(sent)))
    ones_sent = window[count:count + lags] - window[:lags]
    mismatches = received.sum() + ones_sent - 2 * matches_of_ones

    # Recount the chosen lag exactly
    lag = int(np.argmin(mismatches))
    errors = int(np.count_nonzero(received != sent[lag:lag + count]))
    if errors != mismatches[lag]:
        raise ArithmeticError("FFT correlation lost precision")
    return Comparison(errors=errors, bits=count, lag=lag)
