"""Windowed frequency and lock time from a clock waveform."""

import numpy as np

from .eye import crossings, waveform


def windowed_frequency(time, value, threshold, periods):
    """Frequency over consecutive windows of whole periods between rising crossings

    Returns the centre time and the mean frequency of each window.
    """
    if isinstance(periods, bool) or not isinstance(periods, int) or periods < 1:
        raise ValueError(f"periods must be a positive int, got {periods!r}")
    time, value = waveform(time, value, "windowed frequency")
    rising = crossings(time, value, threshold, direction="rising")
    count = (len(rising) - 1) // periods
    if count < 2:
        raise ValueError(f"{len(rising) - 1} whole periods found, need at least {2 * periods}")
    edges = rising[: count * periods + 1 : periods]
    return 0.5 * (edges[1:] + edges[:-1]), periods / np.diff(edges)


def lock_time(time, freq, target, tolerance, start):
    """Time from start until the frequency stays within tolerance (relative) of target

    Every window after the returned instant is within tolerance, and so is the last one,
    or the run has not locked and ValueError is raised.
    """
    time = np.asarray(time, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if time.ndim != 1 or time.shape != freq.shape:
        raise ValueError("time and frequency must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(freq))):
        raise ValueError("time or frequency holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    if not target > 0 or not tolerance > 0:
        raise ValueError("target and tolerance must be positive")
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise ValueError("fewer than two windows after the start")
    time, freq = time[after], freq[after]
    outside = np.abs(freq / target - 1) > tolerance
    if outside[-1]:
        raise ValueError(f"not locked: the last window is {freq[-1] / target - 1:+.2e} from the target")
    if not outside.any():
        return time[0] - start
    last = np.flatnonzero(outside)[-1]
    return time[last + 1] - start
