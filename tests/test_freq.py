"""Frequency measurement tests."""

import numpy as np
import pytest

from hilock.freq import frequency

F_RING = 625e6


def sine(cycles, offset=0.0, step=10e-12, phase=0.3):
    time = np.arange(0, cycles / F_RING, step)
    return time, offset + 0.4 * np.sin(2 * np.pi * F_RING * time + phase)


def test_known_period():
    print("measuring a 625 MHz sine over 40 periods")
    time, value = sine(40)
    assert frequency(time, value, 0.0) == pytest.approx(F_RING, rel=1e-5)


def test_offset_threshold():
    time, value = sine(40, offset=0.9)
    assert frequency(time, value, 0.9) == pytest.approx(F_RING, rel=1e-5)


def test_narrow_pulses_count_once_a_period():
    time = np.arange(0, 50 / F_RING, 5e-12)
    value = np.where((time * F_RING) % 1.0 < 0.2, 1.8, 0.0)
    assert frequency(time, value, 0.9) == pytest.approx(F_RING, rel=1e-3)


def test_too_few_periods_fail():
    time, value = sine(20)
    with pytest.raises(ValueError):
        frequency(time, value, 0.0)
    assert frequency(time, value, 0.0, periods=16) == pytest.approx(F_RING, rel=1e-5)


def test_exact_period_count():
    time, value = sine(34, phase=-0.5)
    assert frequency(time, value, 0.0, periods=33) == pytest.approx(F_RING, rel=1e-5)
    with pytest.raises(ValueError):
        frequency(time, value, 0.0, periods=35)


def test_bad_input_fails():
    time, value = sine(40)
    broken = value.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        frequency(time, broken, 0.0)
    with pytest.raises(ValueError):
        frequency(time[:-1], value, 0.0)
    with pytest.raises(ValueError):
        frequency(time, value, 0.0, periods=0)
    with pytest.raises(ValueError):
        frequency(time, np.zeros_like(value), 0.5)


def test_control_for_a_slow_ring():
    print("a ring 0.4 MHz slow at 100 MHz/V: vctrl up by 4 mV; a fast one: down by 4 mV")
    from hilock.freq import control_for
    assert control_for(0.9, 624.6e6, 625e6, 100e6, 0.025) == pytest.approx(0.904, abs=1e-9)
    assert control_for(0.9, 625.4e6, 625e6, 100e6, 0.025) == pytest.approx(0.896, abs=1e-9)
    print("twice the slope moves half as far")
    assert control_for(0.9, 624.6e6, 625e6, 200e6, 0.025) == pytest.approx(0.902, abs=1e-9)


def test_control_for_beyond_its_span_fails():
    print("a 30 mV move on a slope measured over 25 mV fails")
    from hilock.freq import control_for
    with pytest.raises(ValueError, match="beyond"):
        control_for(0.9, 622e6, 625e6, 100e6, 0.025)


@pytest.mark.parametrize("args", [(0.9, float("nan"), 625e6, 100e6, 0.025), (0.9, 624e6, 625e6, -100e6, 0.025),
                                  (0.9, 624e6, 625e6, 0.0, 0.025), (None, 624e6, 625e6, 100e6, 0.025),
                                  (0.9, 624e6, 625e6, 100e6, True)])
def test_control_for_garbled_input_fails(args):
    print(f"control_for{args} must fail")
    from hilock.freq import control_for
    with pytest.raises(ValueError):
        control_for(*args)
