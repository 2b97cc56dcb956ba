"""Sampling margin from data and clock crossings."""

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Margin:
    early: float
    late: float
    margin_ui: float
    instants: int


def waveform(time, value, what):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError(f"{what}: time and value must be 1-D arrays of equal length")
    if len(time) < 2:
        raise ValueError(f"{what}: fewer than 2 samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError(f"{what}: NaN or infinity in the waveform")
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{what}: time runs backward")
    return time, value


def crossings(time, value, level=0.0, direction="both"):
    """Times at which value crosses level, by linear interpolation.

    A sample exactly on the level counts once, on the side it leaves toward.
    """
    time, value = waveform(time, value, "crossings")
    above = value >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if direction == "rising":
        change = change[above[change + 1]]
    elif direction == "falling":
        change = change[~above[change + 1]]
    elif direction != "both":
        raise ValueError(f"direction must be rising, falling or both, not {direction!r}")
    before = value[change] - level
    after = value[change + 1] - level
    fraction = before / (before - after)
    return time[change] + fraction * (time[change + 1] - time[change])


def sampling_margin(data_time, data_value, clock_time, clock_value, ui, window=None):
    """Smallest early and late distances from the clock's zero crossings to the data's.

    Every clock crossing is a sampling instant. window (start, stop) limits the
    instants, and by default spans the first to the last data crossing.
    """
    data_time, data_value = waveform(data_time, data_value, "data")
    clock_time, clock_value = waveform(clock_time, clock_value, "clock")
    if not ui > 0:
        raise ValueError(f"ui must be positive, got {ui}")

    edges = crossings(data_time, data_value)
    instants = crossings(clock_time, clock_value)
    if len(edges) == 0:
        raise ValueError("data never crosses zero")

    # Select instants in the window
    if window is None:
        start, stop = edges[0], edges[-1]
    else:
        start, stop = window
        if not start < stop:
            raise ValueError(f"empty window {window}")
        inside = edges[(edges >= start) & (edges <= stop)]
        if len(inside) == 0:
            raise ValueError(f"no data crossing in the window {window}")
    chosen = instants[(instants >= start) & (instants <= stop)]
    if len(chosen) < 2:
        raise ValueError(f"{len(chosen)} sampling instants in the window, need at least 2")

    # Reject a clock that is not at one instant a UI
    spacing = np.median(np.diff(chosen))
    if abs(spacing / ui - 1) > 0.2:
        raise ValueError(f"sampling instants are {spacing:.4g} s apart, not one UI of {ui:.4g} s")

    # Bracket each instant by data crossings
    following = np.searchsorted(edges, chosen, side="right")
    if following[0] == 0 or following[-1] == len(edges):
        raise ValueError("a sampling instant in the window has no data crossing before or after it")
    early = float(np.min(chosen - edges[following - 1]))
    late = float(np.min(edges[following] - chosen))
    return Margin(early=early, late=late, margin_ui=min(early, late) / ui, instants=len(chosen))
