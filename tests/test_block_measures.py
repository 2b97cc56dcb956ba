"""Tests of the block measurements for the model."""

import math

import numpy as np
import pytest

from hilock import blocks, measure, spicerun

from waves import wave_through

UI = 800e-12


# Tables and the band choice

def test_crossing_and_value_known():
    print("frequency table linear in vctrl: 500 MHz + 160 MHz/V")
    vctrl = np.linspace(0, 1.8, 10)
    freq = 500e6 + 160e6 * vctrl
    assert measure.crossing_at(vctrl, freq, 625e6, "t") == pytest.approx(0.78125, abs=1e-9)
    assert measure.value_at(vctrl, freq, 0.9, "t") == pytest.approx(644e6)


def test_crossing_not_bracketed_fails():
    with pytest.raises(ValueError, match="bracketed"):
        measure.crossing_at([0, 1, 2], [700e6, 800e6, 900e6], 625e6, "t")


def test_value_outside_fails():
    with pytest.raises(ValueError, match="outside"):
        measure.value_at([0, 1], [1, 2], 1.5, "t")


@pytest.mark.parametrize("bad", [[0, 1, float("nan")], [0, 1, 1]])
def test_table_garbled_fails(bad):
    with pytest.raises(ValueError):
        measure.value_at(bad, [1, 2, 3], 0.5, "t")


@pytest.mark.parametrize("freqs, band", [
    ([565e6, 639e6, 724e6, 789e6], 1),     # first above is nearer
    ([610e6, 660e6, 724e6, 789e6], 0),     # the one below is nearer
    ([590e6, 630e6, 700e6, 760e6], 1),
    ([700e6, 800e6, 900e6, 990e6], 0),     # band 0 already above
    ([500e6, 540e6, 580e6, 610e6], 3),     # none above: the top band
])
def test_choose_band(freqs, band):
    print(f"band frequencies at vmid {freqs}: band {band} expected")
    assert measure.choose_band(freqs, 625e6) == band


def test_choose_band_garbled_fails():
    with pytest.raises(ValueError):
        measure.choose_band([565e6, float("nan"), 700e6, 800e6], 625e6)
    with pytest.raises(ValueError):
        measure.choose_band([625e6], 625e6)


def test_lock_point_and_slope():
    vctrl = np.array([0.0, 0.4, 0.8, 1.2, 1.8])
    freq = 500e6 + 160e6 * vctrl
    v, slope = measure.lock_point(vctrl, freq, 625e6)
    assert v == pytest.approx(0.78125)
    assert slope == pytest.approx(160e6)


def test_lock_point_falling_table_fails():
    with pytest.raises(ValueError, match="does not rise"):
        measure.lock_point([0, 1, 2], [700e6, 650e6, 600e6], 625e6)


def test_secant_slope_sign_and_failure():
    assert measure.secant_slope(1.8, 625e6, 1.85, 625.5e6) == pytest.approx(10e6)
    assert measure.secant_slope(1.85, 625.5e6, 1.8, 625e6) == pytest.approx(10e6)
    assert measure.secant_slope(0, 2, 1, 1) == pytest.approx(-1)
    with pytest.raises(ValueError):
        measure.secant_slope(1, 2, 1, 3)


# Edge delays

def clock(period, offset, count, rise_extra=0.0):
    """Clock crossing zero rising at offset + k period (plus rise_extra), falling half a period later."""
    times = []
    for k in range(count):
        times += [offset + k * period + rise_extra, offset + (k + 0.5) * period]
    return wave_through(times, end=offset + (count + 1) * period)


def resample(time, value, grid):
    return np.interp(grid, time, value)


def test_edge_delay_both_directions():
    print("late clock: rising edges 100 ps, falling edges 140 ps after the early clock's")
    period = 1.6e-9
    grid = np.arange(0, 30 * period, 1e-12)
    early = resample(*clock(period, 0.2e-9, 25), grid)
    late = resample(*clock(period, 0.2e-9 + 140e-12, 25, rise_extra=-40e-12), grid)
    assert measure.edge_delay(grid, early, late) == pytest.approx(120e-12, abs=0.5e-12)


def test_edge_delay_swapped_order():
    period = 1.6e-9
    grid = np.arange(0, 30 * period, 1e-12)
    early = resample(*clock(period, 0.2e-9, 25), grid)
    late = resample(*clock(period, 0.3e-9, 25), grid)
    assert measure.edge_delay(grid, early, late) == pytest.approx(100e-12, abs=0.5e-12)
    assert measure.edge_delay(grid, late, early) == pytest.approx(period - 100e-12, abs=0.5e-12)


def test_edge_delay_levels():
    period = 1.6e-9
    grid = np.arange(0, 30 * period, 1e-12)
    early = resample(*clock(period, 0.2e-9, 25), grid)
    late = 0.9 + 0.9 * resample(*clock(period, 0.45e-9, 25), grid)
    assert measure.edge_delay(grid, early, late, 0.0, 0.9) == pytest.approx(250e-12, abs=0.5e-12)


def test_edge_delay_without_edges_fails():
    grid = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(ValueError):
        measure.edge_delay(grid, np.sin(2e9 * grid), np.ones_like(grid))


def test_delays_by_step():
    print("delay 300 ps for the first 10 ns, then 500 ps")
    period = 1.6e-9
    grid = np.arange(0, 22e-9, 1e-12)
    early = resample(*clock(period, 0.2e-9, 14), grid)
    late_a = resample(*clock(period, 0.5e-9, 14), grid)
    late_b = resample(*clock(period, 0.7e-9, 14), grid)
    late = np.where(grid < 10.2e-9, late_a, late_b)
    result = measure.delays_by_step(grid, early, late, [0.0, 9.6e-9, 19.2e-9], 0.5e-9)
    assert result[0] == pytest.approx(300e-12, abs=1e-12)
    assert result[1] == pytest.approx(500e-12, abs=1e-12)


# Detector lock point

def data_and_clock(clock_after_centre, bits=200):
    rng = np.random.default_rng(3)
    pattern = rng.integers(0, 2, bits)
    edges = [k * UI for k in range(1, bits) if pattern[k] != pattern[k - 1]]
    data = wave_through(edges, end=(bits + 2) * UI)
    clock_times = [k * UI + UI / 2 + clock_after_centre for k in range(1, bits)]
    ck = wave_through(clock_times, end=(bits + 2) * UI)
    return data, ck


@pytest.mark.parametrize("after", [-0.3 * UI, -0.1 * UI, 0.0, 0.1 * UI, 0.3 * UI])
def test_clock_after_centre(after):
    print(f"clock edges {after * 1e12:.0f} ps after the bit centres")
    (dt, dv), (ct, cv) = data_and_clock(after)
    assert measure.clock_after_centre(dt, dv, ct, cv, UI) == pytest.approx(after, abs=0.5e-12)


def test_linear_zero_known():
    x = [-120e-12, 0.0, 120e-12]
    y = [2 * (value - 12e-12) * 6.6e3 for value in x]
    line = measure.linear_zero(x, y)
    assert line.zero == pytest.approx(12e-12, abs=1e-15)
    assert line.slope == pytest.approx(13.2e3)
    falling = measure.linear_zero(x, [-value for value in y])
    assert falling.slope == pytest.approx(-13.2e3)
    assert falling.zero == pytest.approx(12e-12, abs=1e-15)


def test_linear_zero_failures():
    with pytest.raises(ValueError):
        measure.linear_zero([1e-12, 1e-12], [1e-6, 2e-6])
    with pytest.raises(ValueError, match="far outside"):
        measure.linear_zero([0, 1e-12], [1.0, 1.0 + 1e-9])


def test_window_mean():
    time = np.linspace(0, 10e-9, 1001)
    assert measure.window_mean(time, time * 1e9, 2e-9, 6e-9) == pytest.approx(4.0)
    with pytest.raises(ValueError):
        measure.window_mean(time, time, 5e-9, 11e-9)


# Filter and preset

def test_time_constant():
    time = np.linspace(0, 60e-6, 3001)
    value = 0.9 * (1 - np.exp(-time / 7.7e-6))
    assert measure.time_constant(time, value, 0.9, 0.0) == pytest.approx(7.7e-6, rel=1e-3)
    delayed = np.where(time < 1e-6, 0.0, 0.9 * (1 - np.exp(-(time - 1e-6) / 0.08e-6)))
    assert measure.time_constant(time, delayed, 0.9, 1e-6) == pytest.approx(0.08e-6, rel=0.02)
    with pytest.raises(ValueError):
        measure.time_constant(time, 0.9 - value, 0.9, 0.0)
    with pytest.raises(ValueError):
        measure.time_constant(time, value, 0.9, 0.0, first=0.1, last=0.5)


def test_rc_from_admittance():
    r, c1, c2 = 8.2e3, 200e-12, 0.5e-12

    def y(omega):
        return 1 / (r + 1 / (1j * omega * c1)) + 1j * omega * c2

    low, high = 2 * math.pi * 1e3, 2 * math.pi * 100e6
    found = measure.rc_from_admittance(low, y(low), high, y(high))
    assert found == pytest.approx((r, c1, c2), rel=2e-3)
    with pytest.raises(ValueError):
        measure.rc_from_admittance(low, -y(low), high, -y(high))


# Amplifier, channel

@pytest.mark.parametrize("pole", [0.66e9, 1.32e9])
def test_corner_frequency(pole):
    freq = np.logspace(6, 10, 401)
    gain = 27 / (1 + 1j * freq / pole)
    assert measure.corner_frequency(freq, gain) == pytest.approx(pole, rel=0.01)


def test_corner_frequency_flat_fails():
    with pytest.raises(ValueError):
        measure.corner_frequency(np.logspace(6, 9, 10), np.ones(10))


def test_pulse_samples_and_peak():
    time = np.linspace(0, 10e-9, 10001)
    value = np.where((time > 2e-9) & (time < 2.8e-9), 0.4, 0.0)
    samples = measure.pulse_samples(time, value, 1e-9, 25e-12, 200)
    assert samples[40] == pytest.approx(0.0)
    assert samples[48] == pytest.approx(0.4)
    assert measure.peak(np.array([-0.39, 0.2, 0.39])) == pytest.approx(0.39)
    with pytest.raises(ValueError):
        measure.pulse_samples(time, value, 1e-9, 25e-12, 1000)


# Ring control delay

def ring_with_step(delay, f0=625e6, f1=630e6, step_at=30e-9, stop=70e-9):
    time = np.arange(0, stop, 2e-12)
    change = step_at + delay
    count = np.where(time < change, f0 * time, f0 * change + f1 * (time - change))
    return time, np.sin(2 * np.pi * count + 0.3)


@pytest.mark.parametrize("delay", [1.5e-9, 3.0e-9])
def test_phase_delay(delay):
    print(f"ring frequency steps {delay * 1e9} ns after the control step")
    time, value = ring_with_step(delay)
    found, f0, f1 = measure.phase_delay(time, value, 30e-9, 8e-9, 30e-9)
    assert found == pytest.approx(delay, abs=0.02e-9)
    assert f0 == pytest.approx(625e6, rel=1e-4)
    assert f1 == pytest.approx(630e6, rel=1e-4)


def test_phase_delay_downward_step():
    time, value = ring_with_step(2e-9, f0=630e6, f1=625e6)
    assert measure.phase_delay(time, value, 30e-9, 8e-9, 30e-9)[0] == pytest.approx(2e-9, abs=0.02e-9)


def test_phase_delay_without_step_fails():
    time, value = ring_with_step(2e-9, f1=625e6)
    with pytest.raises(ValueError, match="does not move"):
        measure.phase_delay(time, value, 30e-9, 8e-9, 30e-9)


# Loaded ring after the bias settles, and the merged table

def test_settled_frequency_skips_the_start():
    print("ring at 620 MHz for 50 ns, then at 625 MHz")
    time, value = ring_with_step(0.0, f0=620e6, f1=625e6, step_at=50e-9, stop=110e-9)
    frequency, periods = blocks.settled_frequency(time, value, 50e-9, 32, "ring")
    assert frequency == pytest.approx(625e6, rel=2e-5)
    assert periods >= 32
    whole, _ = blocks.settled_frequency(time, value, 0.0, 32, "ring")
    assert whole < 624e6


def test_settled_frequency_too_few_periods_fails():
    time, value = ring_with_step(0.0, f0=620e6, f1=625e6, step_at=50e-9, stop=110e-9)
    with pytest.raises(spicerun.SimulationError, match="32 wanted"):
        blocks.settled_frequency(time, value, 100e-9, 32, "ring")


def test_settled_frequency_garbled_fails():
    time, value = ring_with_step(0.0, step_at=50e-9, stop=110e-9)
    with pytest.raises(ValueError):
        blocks.settled_frequency(time, value[:-10], 50e-9, 32, "ring")


def test_merged_table_drops_coarse_points_in_the_fine_span():
    print("coarse points at 0.755 and 0.8 V lie in the fine span 0.7613 to 0.8113 V, with its 10 mV edges")
    grid = [0.6, 0.755, 0.8, 0.83, 1.0]
    coarse = [590e6, 619e6, 627e6, 632e6, 660e6]
    vctrl, freq = blocks.merged_table(grid, coarse, [0.7613, 0.8113], [621e6, 630e6])
    assert vctrl == [0.6, 0.7613, 0.8113, 0.83, 1.0]
    assert freq == [590e6, 621e6, 630e6, 632e6, 660e6]


def test_merged_table_fine_point_wins():
    vctrl, freq = blocks.merged_table([0.6, 0.8, 1.0], [590e6, 627e6, 660e6], [0.8, 0.6], [628e6, 591e6])
    assert vctrl == [0.6, 0.8, 1.0]
    assert freq == [591e6, 628e6, 660e6]
