"""Deserialised bytes to bits."""

import numpy as np

from .eye import crossings, waveform


def capture_instants(time, clock_value, level, start=None):
    """The clock's falling crossings after start, where the logic captures each byte."""
    time, clock_value = waveform(time, clock_value, "byte clock")
    instants = crossings(time, clock_value, level=level, direction="falling")
    if start is not None:
        instants = instants[instants > start]
    if len(instants) == 0:
        raise ValueError("the byte clock never falls in the record")
    return instants


def decode_bytes(time, bytes_values, clock_value, level, start=None):
    """Sample byte0..byte7 on the clock's falling crossings after start and return the bits.

    bytes_values holds the eight waveforms, byte0 first. byte0 is the earliest bit
    of a byte, so the bits come out in the order they were sent.
    """
    time, clock_value = waveform(time, clock_value, "byte clock")
    if len(bytes_values) != 8:
        raise ValueError(f"{len(bytes_values)} byte waveforms, expected 8")
    values = [waveform(time, value, f"byte{index}")[1] for index, value in enumerate(bytes_values)]

    # Sample where the logic does
    instants = capture_instants(time, clock_value, level, start)
    bits = []
    for instant in instants:
        for value in values:
            bits.append(1 if np.interp(instant, time, value) > level else 0)
    return bits
