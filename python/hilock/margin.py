"""Clock phase margin from a swept clock."""

import csv
import itertools
import math
from dataclasses import dataclass

import numpy as np

from . import compare, prbs
from .eye import crossing_angles, crossings, waveform


class MarginError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    phase: float
    errors: int
    bits: int
    lag: int


@dataclass(frozen=True)
class Band:
    centre: float
    before: float
    after: float
    crossings: int


@dataclass(frozen=True)
class Window:
    early: float
    late: float
    early_bad: float
    late_bad: float

    @property
    def width(self):
        return self.late - self.early

    @property
    def centre(self):
        return (self.early + self.late) / 2

    @property
    def resolution(self):
        return max(self.early - self.early_bad, self.late_bad - self.late)


def check_window(window):
    if not window.early_bad < window.early <= window.late < window.late_bad:
        raise MarginError(f"edges out of order: bad {window.early_bad:.4g}, good {window.early:.4g} to "
                          f"{window.late:.4g}, bad {window.late_bad:.4g}")
    return window


def sampling_offset(time, value, threshold, first_edge, period, start, stop):
    """Point of the clock period farthest from the output's own crossings.

    Crossings between start and stop are folded on the period from first_edge. An
    output that never crosses there is sampled half a period after the edge.
    """
    time, value = waveform(time, value, "output")
    if not period > 0:
        raise MarginError(f"period must be positive, got {period}")
    found = crossings(time, value, threshold)
    found = found[(found >= start) & (found <= stop)]
    if len(found) == 0:
        return period / 2
    folded = np.sort(np.mod(found - first_edge, period))
    gaps = np.diff(np.concatenate((folded, [folded[0] + period])))
    widest = int(np.argmax(gaps))
    return float(np.mod(folded[widest] + gaps[widest] / 2, period))


def received_bits(time, outputs, threshold, first_edge, period, first_cycle, cycles):
    """Bits of the half-rate outputs, merged in the order of their sampling instants.

    Each output is read once a clock cycle at its own offset (sampling_offset), over the
    cycles first_cycle to first_cycle + cycles - 1 counted from first_edge. Bits of one
    cycle follow the order of the offsets, which is the order of decision when every
    output has the same pipeline.
    """
    if not outputs:
        raise MarginError("no outputs given")
    if cycles < 1 or first_cycle < 0:
        raise MarginError(f"cycles {cycles} from cycle {first_cycle} is no range")
    start = first_edge + first_cycle * period
    stop = start + cycles * period
    sampled = []
    for index, value in enumerate(outputs):
        output_time, value = waveform(time, value, f"output {index}")
        offset = sampling_offset(output_time, value, threshold, first_edge, period, start, stop)
        instants = start + offset + period * np.arange(cycles)
        if instants[0] < output_time[0] or instants[-1] > output_time[-1]:
            raise MarginError(f"output {index} ends at {output_time[-1]:.4g} s, before its last sampling instant "
                              f"{instants[-1]:.4g} s")
        levels = np.interp(instants, output_time, value) > threshold
        sampled.append((offset, levels.astype(int)))
    sampled.sort(key=lambda pair: pair[0])
    merged = np.column_stack([levels for _, levels in sampled]).reshape(-1)
    return [int(bit) for bit in merged], [offset for offset, _ in sampled]


def compare_phase(received, sent, phase):
    """Errors of one clock phase at the best bit lag.

    sent must be PRBS7 from its first bit and reach one pattern period past the received
    bits, so that every lag of the pattern is searched.
    """
    if len(sent) < len(received) + prbs.PERIOD - 1:
        raise MarginError(f"{len(sent)} sent bits cannot hold every lag of {len(received)} received bits")
    result = compare.compare_bits(received, sent)
    return Point(phase=phase, errors=result.errors, bits=result.bits, lag=result.lag)


def bisect_edges(measure, window, resolution, max_rounds):
    """Bisect both edges of an error-free window until each bracket is at most resolution wide.

    measure(phases) returns a Point for each phase. Both edges move in the same round while
    both are open. Returns the final window and every point measured.
    """
    check_window(window)
    if not resolution > 0:
        raise MarginError(f"resolution must be positive, got {resolution}")
    early_bad, early, late, late_bad = window.early_bad, window.early, window.late, window.late_bad
    limit = resolution * (1 + 1e-9)
    measured = []
    for round in range(max_rounds + 1):
        open_early = early - early_bad > limit
        open_late = late_bad - late > limit
        if not (open_early or open_late):
            return check_window(Window(early=early, late=late, early_bad=early_bad, late_bad=late_bad)), measured
        if round == max_rounds:
            break

        # Measure the middle of every open bracket
        phases = []
        if open_early:
            phases.append(("early", (early + early_bad) / 2))
        if open_late:
            phases.append(("late", (late + late_bad) / 2))
        results = list(measure([phase for _, phase in phases]))
        if len(results) != len(phases):
            raise MarginError(f"{len(results)} results for {len(phases)} phases")
        for (edge, phase), point in zip(phases, results):
            measured.append(point)
            count = point.errors
            if edge == "early":
                early, early_bad = (phase, early_bad) if count == 0 else (early, phase)
            else:
                late, late_bad = (phase, late_bad) if count == 0 else (late, phase)
    raise MarginError(f"the edges are still more than {resolution:.3g} s apart after {max_rounds} rounds")


def window_from_points(points, period):
    """The error-free run of measured phases that spans the most phase, with its errored neighbours.

    A phase one period away gives the same clock-to-data timing on the other half-rate output, so
    every point also stands one period earlier and later. Of runs that span equally, the one
    holding the most points as measured wins.
    """
    if not points:
        raise MarginError("no points")
    extended = sorted(((point.phase + shift * period, point.errors, shift == 0) for point in points
                       for shift in (-1, 0, 1)), key=lambda entry: (entry[0], entry[1] == 0))
    best, start = None, None
    for index, entry in enumerate(extended + [None]):
        if entry is not None and entry[1] == 0:
            if start is None:
                start = index
            continue
        if start is not None and start > 0 and entry is not None:
            run = extended[start:index]
            key = (round((run[-1][0] - run[0][0]) / 1e-15), sum(1 for phase, _, own in run if own))
            if best is None or key > best[0]:
                best = (key, start, index - 1)
        start = None
    if best is None:
        raise MarginError("no error-free run with an errored phase on each side")
    _, first, last = best
    return check_window(Window(early=extended[first][0], late=extended[last][0],
                               early_bad=extended[first - 1][0], late_bad=extended[last + 1][0]))


def same_window(one, other, period, tolerance=1e-15):
    """Whether two windows have the same edges, one whole number of periods apart at most."""
    shift = round((other.early - one.early) / period) * period
    pairs = ((one.early, other.early), (one.late, other.late), (one.early_bad, other.early_bad),
             (one.late_bad, other.late_bad))
    return all(abs(first + shift - second) <= tolerance for first, second in pairs)


def rounds_needed(step, resolution):
    """Bisection rounds that shrink a bracket of one scan step to the resolution."""
    if not (step > 0 and resolution > 0):
        raise MarginError("step and resolution must be positive")
    return max(0, math.ceil(math.log2(step / resolution) - 1e-9))


def predicted_band(time, latch, clock, phase, period, start, stop):
    """Clock phases at which the latches sample the data's crossings, from one run at phase.

    The latch input's crossings between start and stop are timed from the sampling instant
    before each (every zero crossing of the latch clock) and averaged on the circle. A
    phase later by that mean puts the instants on the crossings. before and after are how
    far the earliest and latest crossings sit from the mean.
    """
    try:
        time, latch = waveform(time, latch, "latch input")
        _, clock = waveform(time, clock, "latch clock")
    except ValueError as error:
        raise MarginError(error) from None
    if not period > 0 or not start < stop:
        raise MarginError(f"period {period:.4g} s from {start:.4g} to {stop:.4g} s is no span")
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MarginError(f"no samples between {start:.4g} and {stop:.4g} s")

    # Reject a clock that does not sample once a period
    instants = crossings(time[keep], clock[keep])
    if len(instants) < 4:
        raise MarginError(f"{len(instants)} sampling instants, need at least 4")
    spacing = float(np.median(np.diff(instants)))
    if abs(spacing / period - 1) > 0.2:
        raise MarginError(f"sampling instants are {spacing:.4g} s apart, not {period:.4g} s")

    # Fold the crossings on the sampling instants
    edges, angle = crossing_angles(time[keep], latch[keep], time[keep], clock[keep], period)
    if len(edges) < 8:
        raise MarginError(f"{len(edges)} crossings of the latch input, need at least 8")
    mean = float(np.angle(np.mean(np.exp(1j * angle))))
    spread = np.angle(np.exp(1j * (angle - mean))) / (2 * np.pi) * period
    centre = float(np.mod(phase + mean / (2 * np.pi) * period, period))
    return Band(centre=centre, before=float(-spread.min()), after=float(spread.max()), crossings=len(edges))


def bracket_edges(measure, points, early, late, width, limit, period, max_probes):
    """Brackets of both window edges no wider than limit, measured around predicted edges.

    early is the first error-free phase expected after the errored band and late the last one
    before it. The first probes stand width/2 either side of each. While no phase has errors,
    the probes move out from the band's middle 2 width at a time on both sides, and while
    every phase has errors, they move out from the predicted edges width at a time. A bracket
    wider than limit is then narrowed from whichever end lies nearer its predicted edge, by
    width or by as far as that end lies past the edge. points are phases measured before,
    which count too. Returns the window and the points measured here.
    """
    if not (0 < width <= limit and 4 * limit < period):
        raise MarginError(f"brackets of {width:.4g} s to {limit:.4g} s do not fit in a period of {period:.4g} s")
    early = float(np.mod(early, period))
    late = early + float(np.mod(late - early, period))
    middle = (late - period + early) / 2
    measured = []
    farther = {"errors": itertools.chain([(0.0, [middle])], ((offset, [middle + offset, middle - offset + period])
                                                              for offset in itertools.count(2 * width, 2 * width))),
               "clean": ((offset, [early + width / 2 + offset, late - width / 2 - offset])
                         for offset in itertools.count(width, width))}

    def run(phases):
        results = list(measure(phases))
        if len(results) != len(phases):
            raise MarginError(f"{len(results)} results for {len(phases)} phases")
        measured.extend(results)

    def nearest(phase, around):
        return phase + round((around - phase) / period) * period

    def step_in(end, other, expected):
        # Step by width, or by the distance that end already lies past the expected edge
        direction = 1.0 if other > end else -1.0
        step = min(max(width, (end - expected) * direction), abs(other - end) / 2)
        return end + direction * step

    run([early - width / 2, early + width / 2, late - width / 2, late + width / 2])
    slack = 1 + 1e-9
    while len(measured) <= max_probes:
        known = list(points) + measured

        # Look farther out for the kind of phase not seen yet
        if all(point.errors == 0 for point in known) or all(point.errors for point in known):
            offset, phases = next(farther["errors" if known[0].errors == 0 else "clean"])
            if offset >= period / 2:
                break
            run(phases)
            continue
        window = window_from_points(known, period)
        early_width = window.early - window.early_bad
        late_width = window.late_bad - window.late
        if early_width <= limit * slack and late_width <= limit * slack:
            return window, measured

        # Narrow each wide bracket from its end nearer the prediction
        phases = []
        for wide, bad, good, predicted in ((early_width, window.early_bad, window.early, early),
                                           (late_width, window.late_bad, window.late, late)):
            if wide > limit * slack:
                expected = nearest(predicted, (bad + good) / 2)
                end, other = (bad, good) if abs(expected - bad) <= abs(good - expected) else (good, bad)
                phases.append(step_in(end, other, expected))
        run(phases)
    raise MarginError(f"no bracket of {limit:.3g} s around both edges after {len(measured)} phases")


def shifted(window, period):
    """The same window moved by whole periods so that its early edge lies in [0, period)."""
    shift = math.floor(window.early / period) * period
    return Window(early=window.early - shift, late=window.late - shift, early_bad=window.early_bad - shift,
                  late_bad=window.late_bad - shift)


def write_scan(path, points):
    """CSV of every measured phase, in phase order."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["phase_ps", "errors", "bits", "lag"])
        for point in sorted(points, key=lambda point: point.phase):
            writer.writerow([f"{point.phase * 1e12:.2f}", point.errors, point.bits, point.lag])


def read_scan(path):
    """Points of a scan CSV, which must hold every column on every row."""
    points = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["phase_ps", "errors", "bits", "lag"]:
            raise MarginError(f"{path}: header {reader.fieldnames} is not phase_ps, errors, bits, lag")
        for line, row in enumerate(reader, start=2):
            try:
                point = Point(phase=float(row["phase_ps"]) * 1e-12, errors=int(row["errors"]), bits=int(row["bits"]),
                              lag=int(row["lag"]))
            except (TypeError, ValueError):
                raise MarginError(f"{path}:{line}: unreadable row {row}") from None
            if not math.isfinite(point.phase) or point.errors < 0 or point.bits <= 0 or point.errors > point.bits:
                raise MarginError(f"{path}:{line}: impossible row {row}")
            points.append(point)
    if not points:
        raise MarginError(f"{path}: no rows")
    return points
