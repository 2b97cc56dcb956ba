"""Drift of the sampling point over the compared bits."""

from dataclasses import dataclass

import numpy as np

from .eye import crossing_phase, waveform


@dataclass(frozen=True)
class Drift:
    first: float
    last: float
    drift_ui: float


def sampling_drift(data_time, data_value, clock_time, clock_value, ui, window, block_bits=64):
    """Move of the sampling instants against the data crossings, from the window's first block to its last.

    Each block's position is the circular mean of the crossing phase over block_bits
    UI. A positive drift means the sampling instants moved later against the data.
    Returns the two phases (crossings after sampling, in UI) and the drift in UI.
    """
    data_time, data_value = waveform(data_time, data_value, "data")
    clock_time, clock_value = waveform(clock_time, clock_value, "clock")
    if not ui > 0:
        raise ValueError(f"ui must be positive, got {ui}")
    start, stop = window
    if not stop - start >= 2 * block_bits * ui:
        raise ValueError(f"window of {(stop - start) / ui:.1f} UI holds fewer than two blocks of {block_bits} bits")

    # Phase of the first and the last block
    phases = []
    for low, high in ((start, start + block_bits * ui), (stop - block_bits * ui, stop)):
        data_keep = (data_time >= low) & (data_time <= high)
        clock_keep = (clock_time >= low) & (clock_time <= high)
        phases.append(crossing_phase(data_time[data_keep], data_value[data_keep],
                                     clock_time[clock_keep], clock_value[clock_keep], ui) / ui)

    # Sampling later against the data means the crossings come sooner after it
    move = -(phases[1] - phases[0])
    move = (move + 0.5) % 1.0 - 0.5
    return Drift(first=phases[0], last=phases[1], drift_ui=move)
