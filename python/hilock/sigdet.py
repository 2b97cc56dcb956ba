"""Signal detect thresholds."""

import numpy as np

from . import source

# sig_det's edges take up to about 3 ns from 10 to 90 % where the comparator drifts slowly
# through its trip (sigdet bench, mismatch sample 2 at tt), so an edge in progress is followed
# for about twice that
OUTPUT_SETTLE = 6.4e-9


def stepped_legs(bits, swings, bits_per_step, common_mode=0.0, ui=source.UI, edge=source.EDGE, start=1e-9):
    """Return the (time, voltage) corners of both legs for a swing that steps every bits_per_step bits.

    swings are open-circuit differential peak-to-peak values in V, one a step. Both legs sit at
    the common mode until the first bit, and each ramp is centred on its bit boundary.
    """
    bits = source.check_bits(bits)
    swings = [float(swing) for swing in swings]
    if bits_per_step < 1 or len(bits) != len(swings) * bits_per_step:
        raise ValueError(f"{len(bits)} bits do not fill {len(swings)} steps of {bits_per_step} bits")
    if any(not np.isfinite(swing) or swing < 0 for swing in swings):
        raise ValueError("every swing must be finite and not negative")
    if not 0 < edge < ui or start < edge / 2:
        raise ValueError(f"edge {edge} does not fit the UI {ui} and start {start}")

    # Level of each bit, one swing a step
    level = [(swing / 4) * (1 if bit else -1) for bit, swing in zip(bits, np.repeat(swings, bits_per_step))]

    # Place a ramp on every boundary where the level moves
    times, values = [0.0, start - edge / 2, start + edge / 2], [0.0, 0.0, level[0]]
    for index in range(1, len(bits)):
        if level[index] == level[index - 1]:
            continue
        boundary = start + index * ui
        times += [boundary - edge / 2, boundary + edge / 2]
        values += [level[index - 1], level[index]]
    times.append(start + len(bits) * ui)
    values.append(level[-1])
    positive = [(time, common_mode + value) for time, value in zip(times, values)]
    negative = [(time, common_mode - value) for time, value in zip(times, values)]
    return positive, negative


def logic_levels(time, wave, instants, vdd, settle=0.0):
    """Logic level of a CMOS output at each instant: 1 above 70 % of vdd, 0 below 30 %.

    An output that lies between the two at an instant gets the first level it reaches within
    `settle` after it, so an edge in progress is read as its end. One that takes longer fails.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or len(time) < 2:
        raise ValueError("time and wave must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave)) and np.all(np.isfinite(instants))):
        raise ValueError("NaN or infinity in the waveform or the instants")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not increasing")
    if not settle >= 0:
        raise ValueError(f"settling time {settle} is negative")
    if len(instants) == 0 or instants.min() < time[0] or instants.max() + settle > time[-1]:
        raise ValueError("an instant lies outside the waveform")
    if not vdd > 0:
        raise ValueError(f"supply {vdd} is not positive")
    high, low = 0.7 * vdd, 0.3 * vdd
    levels = []
    for instant in instants:
        value = np.interp(instant, time, wave)
        if value > high or value < low:
            levels.append(int(value > high))
            continue

        # Follow an edge in progress to its end
        span = (time > instant) & (time <= instant + settle)
        settled = np.nonzero((wave[span] > high) | (wave[span] < low))[0]
        if not len(settled):
            raise ValueError(f"output at {value:.3f} V is no logic level at {instant:.4e} s "
                             f"and does not settle within {settle:.3g} s")
        levels.append(int(wave[span][settled[0]] > high))
    return np.array(levels)


def change_swing(swings, levels, before, after):
    """Swing from which the output holds the level `after` to the end of a sweep that starts at `before`.

    Returns the swing of the step after the last one at `before`, so an output that toggles
    near its threshold gives the swing farthest along the sweep.
    """
    swings = np.asarray(swings, dtype=float)
    levels = np.asarray(levels)
    if swings.ndim != 1 or len(swings) < 2 or swings.shape != levels.shape:
        raise ValueError("swings and levels must be equal 1-D arrays of two or more steps")
    if not np.all(np.isfinite(swings)):
        raise ValueError("NaN or infinity in the swings")
    if not np.all(np.isin(levels, (0, 1))):
        raise ValueError("levels must be 0 or 1")
    if levels[0] != before:
        raise ValueError(f"the sweep starts with the output at {levels[0]}, not {before}, so the threshold lies "
                         f"ahead of its first step at {swings[0]:g}")
    if levels[-1] != after:
        raise ValueError(f"the output never settles at {after} in the sweep, so the threshold lies past "
                         f"its last step at {swings[-1]:g}")
    last = np.nonzero(levels == before)[0][-1]
    return float(swings[last + 1])


def assert_swing(swings, levels):
    """Swing of a falling sweep below which sig_det stays low (loss asserted)."""
    if np.any(np.diff(np.asarray(swings, dtype=float)) >= 0):
        raise ValueError("a falling sweep must step its swing down")
    return change_swing(swings, levels, 1, 0)


def release_swing(swings, levels):
    """Swing of a rising sweep above which sig_det stays high (signal present again)."""
    if np.any(np.diff(np.asarray(swings, dtype=float)) <= 0):
        raise ValueError("a rising sweep must step its swing up")
    return change_swing(swings, levels, 0, 1)


def thresholds(falling_swings, falling_levels, rising_swings, rising_levels, step):
    """Assert swing, release swing and a lower bound of the hysteresis of one down-and-up sweep.

    Each threshold is known to within one step, so the hysteresis is release minus assert
    less two steps.
    """
    if not step > 0:
        raise ValueError(f"step {step} is not positive")
    loss = assert_swing(falling_swings, falling_levels)
    present = release_swing(rising_swings, rising_levels)
    return loss, present, present - loss - 2 * step
