"""Synthetic waveforms for the measurement tests."""

import numpy as np

UI = 800e-12
RAMP = 10e-12


def wave_through(times, first_level=-1.0, end=None):
    """Piecewise-linear wave that crosses zero exactly at the given times."""
    time = [0.0]
    value = [first_level]
    level = first_level
    for crossing in times:
        time += [crossing - RAMP, crossing + RAMP]
        value += [level, -level]
        level = -level
    time.append(end if end is not None else times[-1] + 10 * UI)
    value.append(level)
    return np.array(time), np.array(value)
