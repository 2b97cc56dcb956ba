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


def control_for(vctrl, measured, target, kvco, span):
    """Control voltage at which a ring that runs at measured with vctrl runs at target, on a straight line of
    slope kvco in Hz/V. The line holds only over the span in V about vctrl that kvco was measured on, so a
    move larger than span fails."""
    for name, item in (("vctrl", vctrl), ("measured", measured), ("target", target), ("kvco", kvco), ("span", span)):
        if isinstance(item, bool) or not isinstance(item, (int, float)) or not np.isfinite(item):
            raise ValueError(f"{name} {item!r} is not a finite number")
    if not kvco > 0 or not span > 0 or not measured > 0 or not target > 0:
        raise ValueError("kvco, span and both frequencies must be positive")
    move = (target - measured) / kvco
    if abs(move) > span:
        raise ValueError(f"the ring runs at {measured / 1e6:.3f} MHz, so vctrl would move {move * 1e3:+.1f} mV, beyond "
                         f"the {span * 1e3:.0f} mV over which its slope holds")
    return vctrl + move
