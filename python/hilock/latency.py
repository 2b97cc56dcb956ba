"""Pad-to-word latency of the lane."""

import numpy as np

from .compare import as_bits
from .eye import waveform

STEPS_PER_UI = 100


def pad_delay(time, pad_value, bits, launch, ui, first_bit, count, longest=None):
    """Delay from the far end's launch of each bit to the start of that bit at the pads.

    The pads are sampled at launch + delay + (index + 0.5) ui for bits first_bit to
    first_bit + count - 1, and the delay is the centre of the widest run of trial
    delays (from -ui/2 up to longest, default 4 UI) at which every sample matches the sent bit.
    """
    time, pad_value = waveform(time, pad_value, "pads")
    bits = as_bits(bits, "sent")
    if not ui > 0:
        raise ValueError(f"ui must be positive, got {ui}")
    if first_bit < 0 or count < 8 or first_bit + count > len(bits):
        raise ValueError(f"bits {first_bit}..{first_bit + count - 1} are not all in the sent stream")
    longest = 4 * ui if longest is None else longest
    index = np.arange(first_bit, first_bit + count)
    wanted = bits[index]

    # Try each delay on a grid of a hundredth of a UI
    trials = np.arange(-ui / 2, longest, ui / STEPS_PER_UI)
    clean = np.zeros(len(trials), dtype=bool)
    for position, delay in enumerate(trials):
        instants = launch + delay + (index + 0.5) * ui
        if instants[-1] > time[-1]:
            break
        clean[position] = np.array_equal(np.interp(instants, time, pad_value) > 0, wanted == 1)
    if not clean.any():
        raise ValueError("no delay makes the pads match the sent bits")

    # Centre of the widest clean run
    edges = np.diff(np.concatenate(([0], clean.astype(int), [0])))
    starts = np.nonzero(edges == 1)[0]
    stops = np.nonzero(edges == -1)[0]
    widest = int(np.argmax(stops - starts))
    return float((trials[starts[widest]] + trials[stops[widest] - 1]) / 2)


def pad_to_capture(captures, lag, launch, delay, ui):
    """Longest time from a byte's earliest bit at the pads to the byte_clk edge that captures the byte.

    captures[k] is the capture instant of received byte k, whose earliest bit is the
    sent bit lag + 8 k.
    """
    captures = np.asarray(captures, dtype=float)
    if captures.ndim != 1 or len(captures) == 0 or not np.all(np.isfinite(captures)):
        raise ValueError("capture instants must be a non-empty 1-D array of finite times")
    if lag < 0:
        raise ValueError(f"lag must not be negative, got {lag}")
    earliest = launch + delay + (lag + 8 * np.arange(len(captures))) * ui
    waits = captures - earliest
    if np.any(waits <= 0):
        raise ValueError("a byte is captured before its earliest bit reaches the pads")
    return float(np.max(waits))


def causal_lag(lag, period, captures, launch, delay, ui, sent_bits):
    """The latest lag, equal to lag modulo the pattern's period, at which every byte is captured after it arrives.

    A periodic pattern matches at every lag that differs by its period, so the bit
    compare alone cannot tell how long the lane took.
    """
    captures = np.asarray(captures, dtype=float)
    if period < 1 or len(captures) == 0:
        raise ValueError("period must be at least 1 and there must be captures")
    best = None
    candidate = lag % period
    while candidate + 8 * len(captures) <= sent_bits:
        earliest = launch + delay + (candidate + 8 * np.arange(len(captures))) * ui
        if np.all(captures > earliest):
            best = candidate
        candidate += period
    if best is None:
        raise ValueError("no lag places every capture after its bits reach the pads")
    return best


def latency_ui(pad_to_capture_s, rtl_byte_clocks, byte_clock_period, ui):
    """Pad to word: the lane's pad-to-capture time plus the logic's byte clock cycles, in UI."""
    if not (ui > 0 and byte_clock_period > 0 and pad_to_capture_s > 0):
        raise ValueError("times must be positive")
    if isinstance(rtl_byte_clocks, bool) or not isinstance(rtl_byte_clocks, (int, float)) or not rtl_byte_clocks >= 0:
        raise ValueError(f"rtl_byte_clocks must be a non-negative number, got {rtl_byte_clocks!r}")
    if rtl_byte_clocks * 2 != int(rtl_byte_clocks * 2):
        raise ValueError(f"rtl_byte_clocks must be a whole number of half cycles, got {rtl_byte_clocks}")
    return (pad_to_capture_s + rtl_byte_clocks * byte_clock_period) / ui
