"""Droop of long runs of equal bits."""

from dataclasses import dataclass

import numpy as np

from .eye import crossings, waveform


@dataclass(frozen=True)
class Run:
    bit: int
    start: int
    length: int


@dataclass(frozen=True)
class Droop:
    run: Run
    peak: float
    last: float

    @property
    def fraction(self):
        return (self.peak - self.last) / self.peak


def insert_runs(bits, runs):
    """The bits with each run inserted before the bit at its start index, and the runs' final places.

    Every run must sit between two bits of the other value, so that it is exactly as long as asked.
    Indices refer to the stream before any insertion.
    """
    bits = [int(bit) for bit in bits]
    if not all(bit in (0, 1) for bit in bits):
        raise ValueError("bits must be 0 or 1")
    placed, shift, result, taken = [], 0, [], 0
    for run in sorted(runs, key=lambda run: run.start):
        if run.bit not in (0, 1) or run.length < 1:
            raise ValueError(f"a run of {run.length} bits of {run.bit} is no run")
        if not 0 < run.start < len(bits):
            raise ValueError(f"run at {run.start} lies outside the {len(bits)} bits")
        if bits[run.start - 1] == run.bit or bits[run.start] == run.bit:
            raise ValueError(f"the run of {run.bit} at {run.start} would join a neighbouring {run.bit}")
        result += bits[taken:run.start]
        taken = run.start
        placed.append(Run(run.bit, run.start + shift, run.length))
        result += [run.bit] * run.length
        shift += run.length
    return result + bits[taken:], placed


def find_runs(bits, length):
    """Every run of exactly length equal bits."""
    bits = list(bits)
    found, start = [], 0
    for index in range(1, len(bits) + 1):
        if index == len(bits) or bits[index] != bits[start]:
            if index - start == length:
                found.append(Run(bits[start], start, length))
            start = index
    return found


def run_droop(time, value, instants, run):
    """Droop of one run from its levels at the given sampling instants, one instant a bit.

    The level is signed by the run's bit (positive for ones), so every level must lie on the
    side of its bit. The droop is the fall from the highest level of the run to its last.
    """
    time, value = waveform(time, value, "latch input")
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or len(instants) != run.length:
        raise ValueError(f"{len(instants)} sampling instants for a run of {run.length} bits")
    if np.any(np.diff(instants) <= 0):
        raise ValueError("sampling instants do not rise")
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise ValueError("sampling instants lie outside the waveform")
    sign = 1.0 if run.bit else -1.0
    levels = sign * np.interp(instants, time, value)
    wrong = np.nonzero(levels <= 0)[0]
    if len(wrong):
        raise ValueError(f"bit {wrong[0]} of the run of {run.bit}s at {run.start} sits on the wrong side of zero")
    return Droop(run, float(levels.max()), float(levels[-1]))


def eye_centre(time, value, ui, start, stop, least=8):
    """Time of the eye's centre after start, in [0, ui), from value's own zero crossings between start and stop.

    Every crossing, rising or falling, is folded on the UI from start, and the centre is the middle
    of the widest gap between neighbouring folded crossings.
    """
    time, value = waveform(time, value, "latch input")
    if not ui > 0:
        raise ValueError(f"ui must be positive, got {ui}")
    if not start < stop:
        raise ValueError(f"empty span {start:.4g} to {stop:.4g} s")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"span {start:.4g} to {stop:.4g} s lies outside the waveform")
    found = crossings(time, value, 0.0)
    found = found[(found >= start) & (found < stop)]
    if len(found) < least:
        raise ValueError(f"{len(found)} zero crossings between {start:.4g} and {stop:.4g} s, need at least {least}")

    # Find the widest gap between folded crossings, the last one wrapping to the first
    folded = np.sort(np.mod(found - start, ui))
    gaps = np.diff(np.concatenate((folded, [folded[0] + ui])))
    widest = int(np.argmax(gaps))
    if gaps[widest] < ui / 4:
        raise ValueError(f"the crossings leave at most {gaps[widest] / ui:.3f} UI open, so there is no eye")
    return float(np.mod(folded[widest] + gaps[widest] / 2, ui))


def centre_instants(time, value, ui, start, stop):
    """One instant a UI at the eye's centre (eye_centre) from start until stop."""
    centre = eye_centre(time, value, ui, start, stop)
    count = int(np.floor((stop - start - centre) / ui)) + 1
    return start + centre + ui * np.arange(count)


def worst_droop(droops):
    """The largest droop; the first wins a tie."""
    droops = list(droops)
    if not droops:
        raise ValueError("no runs measured")
    return max(droops, key=lambda droop: droop.fraction)


def single_pole_droop(corner, duration):
    """Droop of a first-order high-pass with the given corner (Hz) over a run lasting duration (s)."""
    if not corner > 0 or not duration > 0:
        raise ValueError("corner and duration must be positive")
    return 1 - np.exp(-2 * np.pi * corner * duration)
