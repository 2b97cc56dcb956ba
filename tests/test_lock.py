import numpy as np
import pytest

from hilock import lock


def clock(freq_of_time, stop, step=5e-12):
    time = np.arange(0.0, stop, step)
    phase = np.cumsum(freq_of_time(time)) * step
    return time, np.sin(2 * np.pi * phase)


def test_windowed_frequency_of_a_steady_clock():
    time, value = clock(lambda t: np.full_like(t, 156.25e6), 400e-9)
    centres, freq = lock.windowed_frequency(time, value, 0.0, 8)
    assert len(freq) >= 6
    assert np.allclose(freq, 156.25e6, rtol=1e-4)
    assert np.all(np.diff(centres) > 0)


def test_windowed_frequency_needs_two_windows():
    time, value = clock(lambda t: np.full_like(t, 156.25e6), 100e-9)
    with pytest.raises(ValueError):
        lock.windowed_frequency(time, value, 0.0, 16)


def test_windowed_frequency_rejects_bad_periods():
    time, value = clock(lambda t: np.full_like(t, 156.25e6), 100e-9)
    with pytest.raises(ValueError):
        lock.windowed_frequency(time, value, 0.0, 0)
    with pytest.raises(ValueError):
        lock.windowed_frequency(time, value, 0.0, True)


def test_lock_time_of_an_exponential_settling():
    # 2 % settling with a 1 us time constant crosses 0.1 % at ln(20) us
    time = np.linspace(0.0, 10e-6, 2001)
    freq = 625e6 * (1 + 0.02 * np.exp(-time / 1e-6))
    found = lock.lock_time(time, freq, 625e6, 1e-3, 0.0)
    assert found == pytest.approx(np.log(20) * 1e-6, abs=2 * (time[1] - time[0]))


def test_lock_time_from_below_and_above_and_from_a_later_start():
    time = np.linspace(0.0, 10e-6, 2001)
    above = 625e6 * (1 + 0.02 * np.exp(-time / 1e-6))
    below = 625e6 * (1 - 0.02 * np.exp(-time / 2e-6))
    assert lock.lock_time(time, above, 625e6, 1e-3, 0.0) < lock.lock_time(time, below, 625e6, 1e-3, 0.0)
    assert lock.lock_time(time, below, 625e6, 1e-3, 0.0) == pytest.approx(np.log(20) * 2e-6, abs=1e-8)
    assert lock.lock_time(time, below, 625e6, 1e-3, 1e-6) == pytest.approx(np.log(20) * 2e-6 - 1e-6, abs=1e-8)


def test_lock_time_takes_the_last_excursion():
    time = np.arange(10) * 1e-6
    freq = np.array([1.1, 1.0, 1.0, 1.0, 0.9, 1.0, 1.0, 1.0, 1.0, 1.0]) * 625e6
    assert lock.lock_time(time, freq, 625e6, 1e-3, 0.0) == pytest.approx(5e-6)
    freq = np.array([0.9, 1.0, 1.0, 1.0, 1.1, 1.0, 1.0, 1.0, 1.0, 1.0]) * 625e6
    assert lock.lock_time(time, freq, 625e6, 1e-3, 0.0) == pytest.approx(5e-6)


def test_lock_time_already_locked_is_zero():
    time = np.arange(5) * 1e-6
    assert lock.lock_time(time, np.full(5, 625e6), 625e6, 1e-3, 0.0) == 0.0


def test_lock_time_fails_when_not_locked():
    time = np.arange(5) * 1e-6
    freq = np.array([1.0, 1.0, 1.0, 1.0, 1.01]) * 625e6
    with pytest.raises(ValueError):
        lock.lock_time(time, freq, 625e6, 1e-3, 0.0)


def test_lock_time_rejects_garbled_input():
    time = np.arange(5) * 1e-6
    good = np.full(5, 625e6)
    with pytest.raises(ValueError):
        lock.lock_time(time[::-1], good, 625e6, 1e-3, 0.0)
    with pytest.raises(ValueError):
        lock.lock_time(time, np.array([625e6, np.nan, 625e6, 625e6, 625e6]), 625e6, 1e-3, 0.0)
    with pytest.raises(ValueError):
        lock.lock_time(time, good[:4], 625e6, 1e-3, 0.0)
    with pytest.raises(ValueError):
        lock.lock_time(time, good, 625e6, 1e-3, 10e-6)
    with pytest.raises(ValueError):
        lock.lock_time(time, good, 0.0, 1e-3, 0.0)
