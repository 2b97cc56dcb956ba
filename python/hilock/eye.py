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


def crossing_angles(data_time, data_value, clock_time, clock_value, ui):
    """Data crossings between the first and last sampling instants, and each one's angle after the
    sampling instant before it (2 pi a UI)."""
    data_time, data_value = waveform(data_time, data_value, "data")
    clock_time, clock_value = waveform(clock_time, clock_value, "clock")
    if not ui > 0:
        raise ValueError(f"ui must be positive, got {ui}")
    instants = crossings(clock_time, clock_value)
    edges = crossings(data_time, data_value)
    if len(instants) < 2:
        raise ValueError(f"{len(instants)} sampling instants, need at least 2")
    edges = edges[(edges > instants[0]) & (edges < instants[-1])]
    previous = instants[np.searchsorted(instants, edges) - 1]
    return edges, 2 * np.pi * (edges - previous) / ui


def crossing_phase(data_time, data_value, clock_time, clock_value, ui):
    """Circular mean of the time from each sampling instant to the next data crossing, in [0, ui).

    Half a UI means the data crossings lie midway between sampling instants.
    """
    edges, angle = crossing_angles(data_time, data_value, clock_time, clock_value, ui)
    if len(edges) < 8:
        raise ValueError(f"{len(edges)} data crossings between the sampling instants, need at least 8")

    # Average on the circle, so that crossings near 0 and near one UI do not cancel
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


@dataclass(frozen=True)
class Opening:
    height: float
    centre: float
    lowest_one: float
    highest_zero: float
    bits: int

    @property
    def zero_margin(self):
        """Distance of the inner eye from 0 V, where a decision with no offset is made"""
        return min(self.lowest_one, -self.highest_zero)


def best_lag(levels, sent):
    """Lag of sent whose bits, taken as +1 and -1, correlate best with levels; the smallest wins a tie."""
    levels = np.asarray(levels, dtype=float)
    signs = 2.0 * np.asarray(sent, dtype=float) - 1.0
    lags = len(signs) - len(levels) + 1
    if lags < 1:
        raise ValueError(f"{len(sent)} sent bits cannot cover {len(levels)} sampled levels")
    score = np.correlate(signs, levels - levels.mean(), mode="valid")
    return int(np.argmax(score[:lags]))


def eye_openings(time, value, instants, sent, phases=2):
    """Inner eye of each decision phase at its sampling instants.

    value is read at every instant by linear interpolation. Instant i carries sent[lag + i],
    at the lag that correlates best, and belongs to phase i % phases. A phase's height is the
    lowest value of a sent one less the highest value of a sent zero, negative where the eye
    is closed, and its centre is the mean of those two. Returns the lag and an Opening a phase.
    """
    time, value = waveform(time, value, "eye")
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or not np.all(np.isfinite(instants)):
        raise ValueError("sampling instants must be a 1-D array of finite times")
    if phases < 1 or len(instants) < 2 * phases:
        raise ValueError(f"{len(instants)} sampling instants for {phases} phases, need at least {2 * phases}")
    if np.any(np.diff(instants) <= 0):
        raise ValueError("sampling instants are not in increasing order")
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise ValueError(f"sampling instants {instants[0]:.4g} to {instants[-1]:.4g} s lie outside the record "
                         f"{time[0]:.4g} to {time[-1]:.4g} s")
    sent = np.array([int(bit) for bit in sent])
    if not np.all((sent == 0) | (sent == 1)):
        raise ValueError("sent bits must be 0 or 1")

    # Align the sampled levels with the sent bits
    levels = np.interp(instants, time, value)
    lag = best_lag(levels, sent)
    bits = sent[lag:lag + len(levels)]

    # Split the instants by phase
    openings = []
    for phase in range(phases):
        own = levels[phase::phases]
        ones = own[bits[phase::phases] == 1]
        zeros = own[bits[phase::phases] == 0]
        if len(ones) == 0 or len(zeros) == 0:
            raise ValueError(f"phase {phase} sees only {'ones' if len(ones) else 'zeros'}, so it has no eye")
        lowest, highest = float(ones.min()), float(zeros.max())
        openings.append(Opening(height=lowest - highest, centre=(lowest + highest) / 2, lowest_one=lowest,
                                highest_zero=highest, bits=len(own)))
    return lag, openings


def worst_opening(openings):
    """Index and Opening of the smallest height; the first wins a tie."""
    openings = list(openings)
    if not openings:
        raise ValueError("no eye openings")
    index = min(range(len(openings)), key=lambda number: openings[number].height)
    return index, openings[index]
