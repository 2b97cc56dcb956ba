"""Signal detect measurement tests."""

import numpy as np
import pytest

from conftest import CASES
from hilock import sigdet, spicedata

VDD = 1.8
STEP = 1e-6


def output_wave(levels, vdd=VDD, edge=20e-9):
    """sig_det holding each level for one step, with ramps of `edge` at the step boundaries"""
    times, values = [0.0], [levels[0] * vdd]
    for index in range(1, len(levels)):
        boundary = index * STEP
        times += [boundary, boundary + edge]
        values += [levels[index - 1] * vdd, levels[index] * vdd]
    times.append(len(levels) * STEP)
    values.append(levels[-1] * vdd)
    return np.array(times), np.array(values)


def step_ends(count):
    return (np.arange(1, count + 1) - 0.1) * STEP


# Known answers
def test_falling_sweep_gives_the_first_low_step():
    swings = [40, 16, 14, 12, 10, 8, 6]
    levels = [1, 1, 1, 1, 0, 0, 0]
    print("falling sweep, low from 10 mVppd")
    assert sigdet.assert_swing(swings, levels) == 10


def test_rising_sweep_gives_the_first_high_step():
    swings = [6, 8, 10, 12, 14, 16]
    levels = [0, 0, 0, 0, 1, 1]
    print("rising sweep, high from 14 mVppd")
    assert sigdet.release_swing(swings, levels) == 14


def test_thresholds_and_hysteresis():
    falling = [40, 16, 14, 12, 10, 8, 6]
    rising = [6, 8, 10, 12, 14, 16, 18]
    loss, present, hysteresis = sigdet.thresholds(falling, [1, 1, 1, 1, 0, 0, 0], rising, [0, 0, 0, 0, 0, 1, 1], 2)
    print(f"assert {loss}, release {present}, hysteresis at least {hysteresis}")
    assert (loss, present, hysteresis) == (10, 16, 2)


def test_hysteresis_bound_shrinks_with_a_coarser_step():
    falling = [20, 16, 12, 8, 4]
    rising = [4, 8, 12, 16, 20]
    result = sigdet.thresholds(falling, [1, 1, 1, 0, 0], rising, [0, 0, 0, 0, 1], 4)
    assert result == (8, 20, 4)
    with pytest.raises(ValueError, match="not positive"):
        sigdet.thresholds(falling, [1, 1, 1, 0, 0], rising, [0, 0, 0, 0, 1], 0)


def test_threshold_scales_with_the_swings():
    levels = [1, 1, 1, 0, 0]
    swings = np.array([20.0, 10.0, 8.0, 6.0, 4.0])
    assert sigdet.assert_swing(2 * swings, levels) == 2 * sigdet.assert_swing(swings, levels) == 12


# A toggling output gives the step farthest along the sweep, wherever the toggles lie
@pytest.mark.parametrize("levels, expected", [([1, 0, 1, 1, 0, 0], 4), ([1, 1, 0, 1, 0, 0], 4),
                                              ([1, 0, 0, 0, 1, 0], 1)])
def test_toggles_give_the_last_change_of_a_falling_sweep(levels, expected):
    swings = [12, 10, 8, 6, 4, 1]
    assert sigdet.assert_swing(swings, levels) == expected


@pytest.mark.parametrize("levels, expected", [([0, 1, 0, 0, 1, 1], 10), ([0, 0, 1, 0, 1, 1], 10),
                                              ([0, 0, 0, 0, 0, 1], 12)])
def test_toggles_give_the_last_change_of_a_rising_sweep(levels, expected):
    swings = [2, 4, 6, 8, 10, 12]
    assert sigdet.release_swing(swings, levels) == expected


# Direction and polarity
def test_rising_sweep_is_refused_as_falling():
    with pytest.raises(ValueError, match="step its swing down"):
        sigdet.assert_swing([2, 4, 6, 8], [1, 1, 0, 0])


def test_falling_sweep_is_refused_as_rising():
    with pytest.raises(ValueError, match="step its swing up"):
        sigdet.release_swing([8, 6, 4, 2], [0, 0, 1, 1])


def test_inverted_output_fails():
    with pytest.raises(ValueError, match="starts with the output at 0"):
        sigdet.assert_swing([12, 10, 8, 6], [0, 0, 1, 1])
    with pytest.raises(ValueError, match="starts with the output at 1"):
        sigdet.release_swing([6, 8, 10, 12], [1, 1, 0, 0])


def test_output_that_never_changes_fails():
    with pytest.raises(ValueError, match="never settles at 0"):
        sigdet.assert_swing([12, 10, 8, 6], [1, 1, 1, 1])
    with pytest.raises(ValueError, match="never settles at 1"):
        sigdet.release_swing([6, 8, 10, 12], [0, 1, 0, 0])


# Missing or garbled input
@pytest.mark.parametrize("swings, levels", [([], []), ([10], [1]), ([10, 8, 6], [1, 0]),
                                            ([10, float("nan"), 6], [1, 0, 0]), ([10, 8, 6], [1, 0.5, 0]),
                                            ([10, 8, 6], [1, 2, 0])])
def test_garbled_sweep_fails(swings, levels):
    with pytest.raises(ValueError):
        sigdet.assert_swing(swings, levels)


# Logic levels from a waveform
def test_levels_read_at_step_ends():
    levels = [1, 1, 0, 0, 1, 0]
    time, wave = output_wave(levels)
    print("reading six steps")
    assert list(sigdet.logic_levels(time, wave, step_ends(6), VDD)) == levels


def test_level_between_thresholds_fails():
    time, wave = output_wave([1, 1, 0])
    with pytest.raises(ValueError, match="no logic level"):
        sigdet.logic_levels(time, 0.5 * wave + 0.2, step_ends(3), VDD)


def test_half_supply_swing_is_not_a_high_level():
    time, wave = output_wave([1, 0, 1])
    with pytest.raises(ValueError, match="no logic level"):
        sigdet.logic_levels(time, wave / 2, step_ends(3), VDD)


def test_edge_in_progress_is_read_as_its_end():
    time = np.array([0.0, 1.0, 1.2, 3.0]) * 1e-9
    rising = np.array([0.0, 0.0, VDD, VDD])
    falling = VDD - rising
    print("reading both edges half way")
    assert list(sigdet.logic_levels(time, rising, [1.1e-9], VDD, settle=0.3e-9)) == [1]
    assert list(sigdet.logic_levels(time, falling, [1.1e-9], VDD, settle=0.3e-9)) == [0]
    with pytest.raises(ValueError, match="no logic level"):
        sigdet.logic_levels(time, rising, [1.1e-9], VDD)


# sig_det of mismatch sample 2 at tt every 0.8 ns from 380 ns, an edge of about 3 ns
SLOW_TIME = np.arange(13) * 0.8e-9 + 380e-9
SLOW_EDGE = np.array([0.011, 0.023, 0.048, 0.099, 0.213, 0.461, 0.923, 1.415, 1.711, 1.785, 1.797, 1.799, 1.799])
SLOW_TIME = np.concatenate([[0.0], SLOW_TIME, [400e-9]])
SLOW_EDGE = np.concatenate([[0.0], SLOW_EDGE, [VDD]])


def test_slow_edge_is_followed_to_its_end():
    print("reading a 3 ns edge at 384.4 ns, where it stands at about 0.69 V")
    assert list(sigdet.logic_levels(SLOW_TIME, SLOW_EDGE, [384.4e-9], VDD, settle=sigdet.OUTPUT_SETTLE)) == [1]
    assert list(sigdet.logic_levels(SLOW_TIME, VDD - SLOW_EDGE, [384.4e-9], VDD,
                                    settle=sigdet.OUTPUT_SETTLE)) == [0]


def test_slow_edge_fails_with_one_bit_to_settle():
    with pytest.raises(ValueError, match="does not settle within 8e-10"):
        sigdet.logic_levels(SLOW_TIME, SLOW_EDGE, [384.4e-9], VDD, settle=0.8e-9)


def test_output_resting_past_the_settling_window_fails():
    time = np.array([0.0, 1.0, 1.1, 9.0, 9.1, 12.0]) * 1e-9
    wave = np.array([0.0, 0.0, 0.9, 0.9, VDD, VDD])
    with pytest.raises(ValueError, match="does not settle"):
        sigdet.logic_levels(time, wave, [1.2e-9], VDD, settle=sigdet.OUTPUT_SETTLE)


def test_output_resting_between_levels_fails_despite_settling():
    time = np.array([0.0, 1.0, 1.1, 2.5, 2.6, 4.0]) * 1e-9
    wave = np.array([0.0, 0.0, 0.9, 0.9, VDD, VDD])
    with pytest.raises(ValueError, match="does not settle"):
        sigdet.logic_levels(time, wave, [1.2e-9], VDD, settle=0.8e-9)
    with pytest.raises(ValueError, match="negative"):
        sigdet.logic_levels(time, wave, [0.5e-9], VDD, settle=-1e-12)


@pytest.mark.parametrize("case", ["outside", "nan", "backward", "short"])
def test_garbled_waveform_fails(case):
    time, wave = output_wave([1, 0, 1])
    instants = step_ends(3)
    if case == "outside":
        instants = instants + STEP
    elif case == "nan":
        wave[3] = float("nan")
    elif case == "backward":
        time[[2, 3]] = time[[3, 2]]
    else:
        time = time[:1]
        wave = wave[:1]
    with pytest.raises(ValueError):
        sigdet.logic_levels(time, wave, instants, VDD)


def test_recorded_sweep_gives_its_thresholds():
    data = spicedata.read_wrdata(CASES / "sigdet_sweep.txt", ["v(sig_det)"])
    time, wave = data["v(sig_det)"]
    falling = [30, 12, 10, 8, 6]
    rising = [6, 8, 10, 12, 14]
    levels = sigdet.logic_levels(time, wave, step_ends(9), VDD)
    print(f"recorded levels {list(levels)}")
    assert sigdet.thresholds(falling, levels[:5], rising, levels[4:], 2) == (8, 12, 0)


def test_garbled_recording_fails():
    with pytest.raises(ValueError):
        spicedata.read_wrdata(CASES / "sigdet_sweep_garbled.txt", ["v(sig_det)"])


# Stepped source
def test_stepped_legs_hold_each_swing():
    bits = [1, 0, 1, 1, 0, 0]
    positive, negative = sigdet.stepped_legs(bits, [0.8, 0.4, 0.2], 2, common_mode=1.0, ui=1e-9, edge=0.1e-9,
                                             start=1e-9)
    times = np.array([time for time, _ in positive])
    values = np.array([value for _, value in positive])

    # the leg swings a quarter of the open-circuit differential value about the common mode
    def at(time):
        return values[np.argmin(abs(times - time))]
    assert at(1.05e-9) == pytest.approx(1.2)
    assert at(3.05e-9) == pytest.approx(1.1)
    assert at(5.05e-9) == pytest.approx(0.95)
    assert positive[-1] == (pytest.approx(7e-9), pytest.approx(0.95))
    assert all(p[1] + n[1] == pytest.approx(2.0) for p, n in zip(positive, negative))


@pytest.mark.parametrize("bits, swings", [([1, 0, 1], [0.4, 0.2]), ([1, 0, 1, 0], [0.4, -0.2]),
                                          ([1, 0, 2, 0], [0.4, 0.2]), ([1, 0, 1, 0], [0.4, float("nan")])])
def test_stepped_legs_refuse_bad_input(bits, swings):
    with pytest.raises(ValueError):
        sigdet.stepped_legs(bits, swings, 2)
