"""Frequency from threshold crossings."""

import numpy as np

from .eye import crossings, waveform

MINIMUM_PERIODS = 32


def frequency(time, value, threshold, periods=MINIMUM_PERIODS):
    """Mean frequency over every whole period between rising crossings of threshold."""
    if isinstance(periods, bool) or not isinstance(periods, int) or periods < 1:
        raise ValueError(f"periods must be a positive int, got {periods!r}")
    time, value = waveform(time, value, "frequency")
    rising = crossings(time, value, threshold, direction="rising")
    found = len(rising) - 1
    if found < periods:
        raise ValueError(f"{found} whole periods found, need at least {periods}")
    return found / (rising[-1] - rising[0])
