"""Drift of the sampling point over the compared bits."""

from dataclasses import dataclass

import numpy as np

from .eye import crossing_angles, crossing_phase, waveform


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


@dataclass(frozen=True)
class Track:
    times: np.ndarray
    phases: np.ndarray


@dataclass(frozen=True)
class StepMove:
    before: float
    largest_ui: float
    at: float
    last_ui: float


def phase_track(data_time, data_value, clock_time, clock_value, ui, start, stop, block_bits=32, hop_bits=8):
    """Crossing phase (crossings after sampling, in UI) of blocks of block_bits UI, one every hop_bits UI.

    times holds each block's centre. The phases are unwrapped from block to block, so a slip
    of a whole UI shows as a change of one. A block with fewer than four data crossings is left out.
    """
    if not ui > 0:
        raise ValueError(f"ui must be positive, got {ui}")
    if not (block_bits > 0 and hop_bits > 0):
        raise ValueError("block_bits and hop_bits must be positive")
    if not stop - start >= block_bits * ui:
        raise ValueError(f"span of {(stop - start) / ui:.1f} UI is shorter than one block of {block_bits} bits")

    # Place every data crossing against the sampling instant before it
    edges, angle = crossing_angles(data_time, data_value, clock_time, clock_value, ui)

    # Average each block on the circle
    times, angles = [], []
    low = start
    while low + block_bits * ui <= stop * (1 + 1e-12):
        keep = (edges >= low) & (edges < low + block_bits * ui)
        if np.count_nonzero(keep) >= 4:
            times.append(low + block_bits * ui / 2)
            angles.append(np.angle(np.mean(np.exp(1j * angle[keep]))))
        low += hop_bits * ui
    if len(times) < 2:
        raise ValueError(f"{len(times)} blocks with data crossings between {start:.3e} and {stop:.3e} s, need at least 2")

    # Unwrap, starting in [0, 1) UI
    phases = np.unwrap(np.array(angles)) / (2 * np.pi)
    phases -= np.floor(phases[0])
    return Track(times=np.array(times), phases=phases)


def step_move(data_time, data_value, clock_time, clock_value, ui, step, stop, before_bits=64, block_bits=32,
              hop_bits=8):
    """Largest move of the sampling point after a step at time step, against its place over before_bits UI before it.

    A positive move means the sampling instants moved later against the data, as in sampling_drift.
    Returns the phase before the step (crossings after sampling, in UI), the largest move in UI
    with its sign, the block centre where it was seen, and the move of the last block.
    """
    data_time, data_value = waveform(data_time, data_value, "data")
    clock_time, clock_value = waveform(clock_time, clock_value, "clock")
    if not step - before_bits * ui >= data_time[0]:
        raise ValueError(f"less than {before_bits} bits of data before the step")

    # Place before the step, then blocks from the step on
    keep_data = (data_time >= step - before_bits * ui) & (data_time <= step)
    keep_clock = (clock_time >= step - before_bits * ui) & (clock_time <= step)
    before = crossing_phase(data_time[keep_data], data_value[keep_data], clock_time[keep_clock],
                            clock_value[keep_clock], ui) / ui
    track = phase_track(data_time, data_value, clock_time, clock_value, ui, step, stop, block_bits, hop_bits)

    # Carry the first block's wrapped offset through the unwrapped track
    first = (track.phases[0] - before + 0.5) % 1.0 - 0.5
    move = -(first + track.phases - track.phases[0])
    worst = int(np.argmax(np.abs(move)))
    return StepMove(before=before, largest_ui=float(move[worst]), at=float(track.times[worst]),
                    last_ui=float(move[-1]))
