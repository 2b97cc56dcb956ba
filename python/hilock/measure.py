"""Block figures from simulated waveforms and sweeps."""

from dataclasses import dataclass

import numpy as np

from .eye import crossing_phase, crossings, waveform


def table(x, y, what, increasing_x=True):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2:
        raise ValueError(f"{what}: need two 1-D arrays of equal length, at least 2 points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"{what}: NaN or infinity")
    if increasing_x and np.any(np.diff(x) <= 0):
        raise ValueError(f"{what}: the abscissa is not strictly increasing")
    return x, y


def crossing_at(x, y, target, what):
    """First x at which y, rising, reaches target, by linear interpolation."""
    x, y = table(x, y, what)
    above = np.nonzero(y >= target)[0]
    if len(above) == 0 or above[0] == 0:
        raise ValueError(f"{what}: {target:.6g} is not bracketed by {y[0]:.6g} .. {y[-1]:.6g}")
    k = above[0]
    return float(x[k - 1] + (target - y[k - 1]) * (x[k] - x[k - 1]) / (y[k] - y[k - 1]))


def value_at(x, y, at, what):
    """y at x = at, by linear interpolation inside the table."""
    x, y = table(x, y, what)
    if not x[0] <= at <= x[-1]:
        raise ValueError(f"{what}: {at:.6g} lies outside {x[0]:.6g} .. {x[-1]:.6g}")
    return float(np.interp(at, x, y))


def choose_band(freq_at_vmid, target):
    """The sequencer's band: search upward from band 0 for the first band above target at vmid,
    and keep the nearer of that band and the one below. With none above, the top band."""
    freqs = [float(f) for f in freq_at_vmid]
    if len(freqs) < 2 or not all(np.isfinite(freqs)) or min(freqs) <= 0:
        raise ValueError(f"band frequencies {freqs} are not usable")
    for band, f in enumerate(freqs):
        if f > target:
            if band > 0 and abs(freqs[band - 1] - target) < abs(f - target):
                return band - 1
            return band
    return len(freqs) - 1


def lock_point(vctrl, freq, target):
    """Control voltage and local slope at which the band's frequency reaches target."""
    vctrl, freq = table(vctrl, freq, "vco table")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("the ring frequency does not rise with vctrl")
    v = crossing_at(vctrl, freq, target, "vco table")
    k = int(np.searchsorted(vctrl, v))
    k = min(max(k, 1), len(vctrl) - 1)
    slope = (freq[k] - freq[k - 1]) / (vctrl[k] - vctrl[k - 1])
    return v, float(slope)


def secant_slope(x0, y0, x1, y1):
    if not (np.isfinite([x0, y0, x1, y1]).all()) or x0 == x1:
        raise ValueError("a slope needs two finite points at different abscissae")
    return (y1 - y0) / (x1 - x0)


def crossings_rising(time, value, level=0.0):
    return crossings(time, value, level, "rising")


def edge_delay(time, early, late, early_level=0.0, late_level=0.0, start=None, stop=None):
    """Mean delay from each crossing of `early` in [start, stop] to the next crossing of `late` in the
    same direction, averaged over the rising and the falling crossings."""
    time, early = waveform(time, early, "early signal")
    _, late = waveform(time, late, "late signal")
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    delays = []
    for direction in ("rising", "falling"):
        first = crossings(time, early, early_level, direction)
        first = first[(first >= start) & (first <= stop)]
        second = crossings(time, late, late_level, direction)
        following = np.searchsorted(second, first, side="right")
        first = first[following < len(second)]
        if len(first) == 0:
            raise ValueError(f"no {direction} crossing of the early signal followed by one of the late signal")
        delays.append(np.mean(second[following[following < len(second)]] - first))
    return float(np.mean(delays))


def delays_by_code(time, entry, taps, exit, switches, start, guard):
    """Delay from entry to exit for each code of a thermometer line whose code steps up during the run.

    taps are the line's loaded stage outputs in signal order, and switches gives, for each load in code
    order, the instant at which it is switched in and the index of its tap. Each edge is followed from entry
    through every tap to exit, so a delay longer than a clock period is timed whole. An edge counts for code
    k only if loads 0 to k - 1 were in and the others out as it passed their taps, none within guard of its
    switching, because a load switched while an edge is in flight changes that edge by part of a step.
    Returns the mean of the rising and falling delays for codes 0 to len(switches).
    """
    time, entry = waveform(time, entry, "entry")
    _, exit = waveform(time, exit, "exit")
    taps = [waveform(time, tap, f"tap {index}")[1] for index, tap in enumerate(taps)]
    if not taps:
        raise ValueError("a line needs at least one tap")
    switch_times = np.array([float(at) for at, _ in switches])
    switch_taps = [int(tap) for _, tap in switches]
    if any(not 0 <= tap < len(taps) for tap in switch_taps):
        raise ValueError("a load sits on a tap that is not given")
    if np.any(np.diff(switch_times) <= 0):
        raise ValueError("the loads must be switched in order")
    codes = len(switches) + 1
    found = {direction: [[] for _ in range(codes)] for direction in ("rising", "falling")}
    for direction in found:
        tap_edges = [crossings(time, tap, 0.0, direction) for tap in taps]
        exit_edges = crossings(time, exit, 0.0, direction)
        for begin in crossings(time, entry, 0.0, direction):
            if begin < start:
                continue

            # Follow the edge tap by tap
            passed, at = [], begin
            for edges in tap_edges + [exit_edges]:
                following = np.searchsorted(edges, at, side="right")
                if following == len(edges):
                    break
                at = edges[following]
                passed.append(at)
            if len(passed) < len(taps) + 1:
                continue

            # Keep an edge that saw exactly a thermometer code
            seen = np.array([passed[tap] for tap in switch_taps]) - switch_times
            if np.any(np.abs(seen) <= guard):
                continue
            loaded = seen > 0
            code = int(np.sum(loaded))
            if np.all(loaded[:code]):
                found[direction][code].append(passed[-1] - begin)
    delays = []
    for code in range(codes):
        for direction in found:
            if not found[direction][code]:
                raise ValueError(f"no clean {direction} edge at code {code}")
        delays.append(float(np.mean([np.mean(found[direction][code]) for direction in found])))
    return delays


def window_mean(time, value, start, stop):
    """Time average of value over [start, stop], the ends interpolated."""
    time, value = waveform(time, value, "average")
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"window {start:.4g} .. {stop:.4g} is not inside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(points, time, value), points) / (stop - start))


def clock_after_centre(data_time, data, clock_time, clock, ui):
    """Where a clock's edges (both directions) lie after the centres of the data's bits, in [-ui/2, ui/2)."""
    phase = crossing_phase(data_time, data, clock_time, clock, ui)
    return float((ui / 2 - phase + ui / 2) % ui - ui / 2)


@dataclass(frozen=True)
class Line:
    zero: float
    slope: float


def linear_zero(x, y):
    """Least-squares line through the points, its zero and slope."""
    x, y = table(x, y, "line fit", increasing_x=False)
    if len(set(x.tolist())) < 2:
        raise ValueError("line fit: the points share one abscissa")
    slope, intercept = np.polyfit(x, y, 1)
    if slope == 0:
        raise ValueError("line fit: zero slope has no zero")
    zero = -intercept / slope
    if not min(x) - (max(x) - min(x)) <= zero <= max(x) + (max(x) - min(x)):
        raise ValueError(f"line fit: the zero {zero:.4g} lies far outside the points {min(x):.4g} .. {max(x):.4g}")
    return Line(zero=float(zero), slope=float(slope))


def time_constant(time, value, final, start, first=0.5, last=0.1):
    """Time constant of an exponential approach to `final` after start, from the times at which the
    error falls to `first` and to `last` of its value at start."""
    time, value = waveform(time, value, "settling")
    if not time[0] <= start < time[-1] or not 0 < last < first < 1:
        raise ValueError("settling: the start lies outside the record, or the fractions are not ordered")
    keep = time >= start
    error = final - value[keep]
    initial = final - np.interp(start, time, value)
    if initial == 0:
        raise ValueError("settling: the record starts at its final value")
    ratio = error / initial
    instants = []
    for fraction in (first, last):
        below = np.nonzero(ratio <= fraction)[0]
        if len(below) == 0 or below[0] == 0:
            raise ValueError(f"settling: the error never falls to {fraction} of its start")
        k = below[0]
        instants.append(np.interp(fraction, [ratio[k], ratio[k - 1]], [time[keep][k], time[keep][k - 1]]))
    return float((instants[1] - instants[0]) / np.log(first / last))


def rc_from_admittance(omega_low, y_low, omega_high, y_high):
    """R in series with C1, all beside C2, from the admittance at a low and a high frequency."""
    c2 = y_high.imag / omega_high
    z_high = 1 / (y_high - 1j * omega_high * c2)
    z_low = 1 / (y_low - 1j * omega_low * c2)
    r = z_high.real
    c1 = -1 / (omega_low * z_low.imag)
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise ValueError(f"admittance gives R {r:.4g}, C1 {c1:.4g}, C2 {c2:.4g}: not a series RC beside a C")
    return float(r), float(c1), float(c2)


def corner_frequency(freq, gain, drop_db=3.0):
    """Frequency at which the magnitude first falls drop_db below its low-frequency value."""
    freq, gain = table(freq, np.abs(np.asarray(gain)), "frequency response")
    if np.any(gain <= 0):
        raise ValueError("frequency response: zero magnitude")
    magnitude = 20 * np.log10(gain)
    below = np.nonzero(magnitude <= magnitude[0] - drop_db)[0]
    if len(below) == 0:
        raise ValueError("the response never falls by the given amount")
    k = below[0]
    level = magnitude[0] - drop_db
    fraction = (magnitude[k - 1] - level) / (magnitude[k - 1] - magnitude[k])
    return float(10 ** (np.log10(freq[k - 1]) + fraction * (np.log10(freq[k]) - np.log10(freq[k - 1]))))


def phase_delay(time, value, step_time, settle, window):
    """Delay of a ring's frequency step after a control step at step_time.

    The ring's cycle count after the step approaches f1 (t - step_time - delay) plus its count at the
    step. f0 is taken before the step and f1 over `window` after `settle`.
    """
    time, value = waveform(time, value, "ring")
    edges = crossings(time, value, 0.0, "rising")
    before = edges[edges < step_time]
    after = edges[(edges >= step_time + settle) & (edges <= step_time + settle + window)]
    if len(before) < 6 or len(after) < 6:
        raise ValueError("too few ring periods before or after the step")
    f0 = (len(before) - 1) / (before[-1] - before[0])
    count_at_step = (len(before) - 1) + (step_time - before[-1]) * f0
    counts = np.arange(len(edges))[(edges >= step_time + settle) & (edges <= step_time + settle + window)]
    f1, intercept = np.polyfit(after, counts, 1)
    if abs(f1 - f0) < 1e-4 * f0:
        raise ValueError("the control step does not move the ring's frequency")
    # Match the line's intercept to a step of f1 - f0 that starts `delay` after the control step
    delay = (intercept - count_at_step + f1 * step_time) / (f0 - f1)
    return float(delay), float(f0), float(f1)


def pulse_samples(time, value, start, dt, count):
    """Samples of value every dt from start."""
    time, value = waveform(time, value, "pulse")
    instants = start + dt * np.arange(count)
    if instants[-1] > time[-1] or start < time[0]:
        raise ValueError("the pulse record is shorter than the samples asked for")
    return np.interp(instants, time, value)


def peak(value):
    value = np.asarray(value, dtype=float)
    if len(value) == 0 or not np.all(np.isfinite(value)):
        raise ValueError("no finite samples")
    return float((np.max(value) - np.min(value)) / 2)
