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
    instants, and by default spans the whole record. The window is trimmed to the
    first and last data crossing inside it, so that a run of identical bits at
    either end leaves no instant without a crossing before and after it.
    """
    data_time, data_value = waveform(data_time, data_value, "data")
    clock_time, clock_value = waveform(clock_time, clock_value, "clock")
    if not ui > 0:
        raise ValueError(f"ui must be positive, got {ui}")

    edges = crossings(data_time, data_value)
    instants = crossings(clock_time, clock_value)
    if len(edges) == 0:
        raise ValueError("data never crosses zero")

    # Trim the window to its first and last data crossing
    if window is not None:
        start, stop = window
        if not start < stop:
            raise ValueError(f"empty window {window}")
        edges = edges[(edges >= start) & (edges <= stop)]
        if len(edges) == 0:
            raise ValueError(f"no data crossing in the window {window}")
    if len(edges) < 2:
        raise ValueError(f"{len(edges)} data crossing in the window, need at least 2 to bracket an instant")
    start, stop = edges[0], edges[-1]
    chosen = instants[(instants >= start) & (instants <= stop)]
    if len(chosen) < 2:
        raise ValueError(f"{len(chosen)} sampling instants between the data crossings, need at least 2")

    # Reject a clock that is not at one instant a UI
    spacing = np.median(np.diff(chosen))
    if abs(spacing / ui - 1) > 0.2:
        raise ValueError(f"sampling instants are {spacing:.4g} s apart, not one UI of {ui:.4g} s")

    # Bracket each instant by data crossings; an instant on the last crossing is late by zero
    following = np.minimum(np.searchsorted(edges, chosen, side="right"), len(edges) - 1)
    early = float(np.min(chosen - edges[following - 1]))
    late = float(np.min(edges[following] - chosen))
    return Margin(early=early, late=late, margin_ui=min(early, late) / ui, instants=len(chosen))


def crossing_phase(data_time, data_value, clock_time, clock_value, ui):
    """Circular mean of the time from each sampling instant to the next data crossing, in [0, ui).

    Half a UI means the data crossings lie midway between sampling instants.
    """
    data_time, data_value = waveform(data_time, data_value, "data")
    clock_time, clock_value = waveform(clock_time, clock_value, "clock")
    if not ui > 0:
        raise ValueError(f"ui must be positive, got {ui}")
    instants = crossings(clock_time, clock_value)
    edges = crossings(data_time, data_value)
    if len(instants) < 2:
        raise ValueError(f"{len(instants)} sampling instants, need at least 2")
    edges = edges[(edges > instants[0]) & (edges < instants[-1])]
    if len(edges) < 8:
        raise ValueError(f"{len(edges)} data crossings between the sampling instants, need at least 8")

    # Average on the circle, so that crossings near 0 and near one UI do not cancel
    previous = instants[np.searchsorted(instants, edges) - 1]
    angle = 2 * np.pi * (edges - previous) / ui
    mean = np.angle(np.mean(np.exp(1j * angle)))
    return float((mean % (2 * np.pi)) / (2 * np.pi) * ui)


def edge_offset(time, late_value, early_value):
    """Mean delay of late_value's rising crossings after early_value's, modulo early_value's period."""
    time, late_value = waveform(time, late_value, "late clock")
    _, early_value = waveform(time, early_value, "early clock")
    late = crossings(time, late_value, direction="rising")
    early = crossings(time, early_value, direction="rising")
    if len(late) < 4 or len(early) < 4:
        raise ValueError("too few rising crossings to time one clock against the other")
    period = float(np.mean(np.diff(early)))
    late = late[late > early[0]]
    previous = early[np.searchsorted(early, late) - 1]
    return float(np.mean((late - previous) % period))
