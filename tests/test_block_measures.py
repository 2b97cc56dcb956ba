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


def stepped_line(period, switches, load_taps, tap_base, tap_load, tail, count, rise_extra=0.0):
    """Entry, taps and exit of a line whose loads switch in at the given instants; each edge is delayed at a
    tap by the loads already in there when it passes."""
    entry, taps, exit = [], [[] for _ in tap_base], []
    for k in range(count):
        for begin, extra in ((0.3e-9 + k * period, rise_extra), (0.3e-9 + (k + 0.5) * period, 0.0)):
            entry.append(begin)
            at = begin
            for tap, base in enumerate(tap_base):
                at += base + extra / len(tap_base)
                at += sum(tap_load[tap] for load, switch in enumerate(switches)
                          if load_taps[load] == tap and switch < at)
                taps[tap].append(at)
            exit.append(at + tail)
    end = exit[-1] + period
    return wave_through(entry, end=end), [wave_through(times, end=end) for times in taps], wave_through(exit, end=end)


def test_delays_by_code_known():
    print("two taps, 20 and 31 ps a load, 1.7 ns through the line before the loads: longer than a period")
    period = 1.6e-9
    switches = [10e-9, 12.4e-9, 14.8e-9, 17.2e-9]
    load_taps = [0, 1, 0, 1]
    (t_entry, v_entry), taps, (t_exit, v_exit) = stepped_line(period, switches, load_taps, [600e-12, 700e-12],
                                                              [20e-12, 31e-12], 0.4e-9, 14, rise_extra=30e-12)
    grid = np.arange(0, t_exit[-1], 1e-12)
    result = measure.delays_by_code(grid, resample(t_entry, v_entry, grid), [resample(*tap, grid) for tap in taps],
                                    resample(t_exit, v_exit, grid), list(zip(switches, load_taps)), 1e-9, 100e-12)
    base = 600e-12 + 700e-12 + 0.4e-9 + 15e-12
    expected = [base, base + 20e-12, base + 51e-12, base + 71e-12, base + 102e-12]
    assert result == pytest.approx(expected, abs=0.5e-12)


def test_delays_by_code_without_a_clean_edge_fails():
    print("a code that lasts shorter than a period has no clean rising and falling edge")
    period = 1.6e-9
    switches = [10e-9, 10.5e-9]
    load_taps = [0, 1]
    (t_entry, v_entry), taps, (t_exit, v_exit) = stepped_line(period, switches, load_taps, [150e-12, 170e-12],
                                                              [20e-12, 31e-12], 0.3e-9, 12)
    grid = np.arange(0, t_exit[-1], 1e-12)
    with pytest.raises(ValueError, match="code 1"):
        measure.delays_by_code(grid, resample(t_entry, v_entry, grid), [resample(*tap, grid) for tap in taps],
                               resample(t_exit, v_exit, grid), list(zip(switches, load_taps)), 1e-9, 100e-12)


def test_delays_by_code_garbled_fails():
    grid = np.arange(0, 10e-9, 1e-12)
    wave = np.sin(2 * np.pi * 625e6 * grid)
    with pytest.raises(ValueError):
        measure.delays_by_code(grid, wave, [wave], wave, [(5e-9, 1)], 0.0, 100e-12)
    with pytest.raises(ValueError):
        measure.delays_by_code(grid, wave, [wave], wave, [(5e-9, 0), (4e-9, 0)], 0.0, 100e-12)
    with pytest.raises(ValueError):
        measure.delays_by_code(grid, wave, [], wave, [], 0.0, 100e-12)
    with pytest.raises(ValueError):
        measure.delays_by_code(grid, wave[:-5], [wave], wave, [], 0.0, 100e-12)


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


# Ring after a supply step

def ring_with_kick(f0, f1, step_at, ramp, stop):
    """A ring at f0 whose frequency ramps to f1 over the supply ramp."""
    time = np.arange(0, stop, 2e-12)
    rate = np.interp(time, [0, step_at, step_at + ramp, stop], [f0, f0, f1, f1])
    count = np.concatenate(([0.0], np.cumsum((rate[1:] + rate[:-1]) / 2 * np.diff(time))))
    return time, np.sin(2 * np.pi * count + 0.3)


@pytest.mark.parametrize("f1", [620e6, 630e6])
def test_step_frequency_both_directions(f1):
    print(f"ring at 625 MHz stepped to {f1 / 1e6:.0f} MHz over 2 ns at 60 ns")
    time, value = ring_with_kick(625e6, f1, 60e-9, 2e-9, 100e-9)
    before, after = blocks.step_frequency(time, value, 60e-9, 62e-9, 25.6e-9, 8)
    assert before == pytest.approx(625e6, rel=2e-5)
    assert after == pytest.approx(f1, rel=2e-5)
    assert (after - before) / -0.05 == pytest.approx((f1 - 625e6) / -0.05, rel=1e-3)


def test_step_frequency_first_periods_only():
    print("ring kicked to 630 MHz for 10 ns, then back at 626 MHz: the first 4 periods read the kick")
    time = np.arange(0, 120e-9, 2e-12)
    rate = np.interp(time, [0, 60e-9, 62e-9, 72e-9, 74e-9, 120e-9], [625e6, 625e6, 630e6, 630e6, 626e6, 626e6])
    count = np.concatenate(([0.0], np.cumsum((rate[1:] + rate[:-1]) / 2 * np.diff(time))))
    value = np.sin(2 * np.pi * count + 0.3)
    _, early = blocks.step_frequency(time, value, 60e-9, 62e-9, 25.6e-9, 4)
    _, late = blocks.step_frequency(time, value, 60e-9, 80e-9, 25.6e-9, 8)
    assert early == pytest.approx(630e6, rel=2e-4)
    assert late == pytest.approx(626e6, rel=2e-5)


def test_step_frequency_short_record_fails():
    time, value = ring_with_kick(625e6, 620e6, 60e-9, 2e-9, 70e-9)
    with pytest.raises(ValueError, match="8 wanted"):
        blocks.step_frequency(time, value, 60e-9, 62e-9, 25.6e-9, 8)
    with pytest.raises(ValueError, match="before the step"):
        blocks.step_frequency(time, value, 1e-9, 3e-9, 1e-9, 2)


def test_step_frequency_garbled_fails():
    time, value = ring_with_kick(625e6, 620e6, 60e-9, 2e-9, 100e-9)
    with pytest.raises(ValueError):
        blocks.step_frequency(time, value[:-5], 60e-9, 62e-9, 25.6e-9, 8)
    with pytest.raises(ValueError):
        blocks.step_frequency(time, value, 62e-9, 60e-9, 25.6e-9, 8)


@pytest.mark.parametrize("move, step, slope", [(-0.5e6, -0.05, 10e6), (0.5e6, 0.05, 10e6), (0.6e6, -0.05, -12e6),
                                              (-2.5e-12, -0.05, 50e-12)])
def test_per_volt_keeps_the_sign(move, step, slope):
    print(f"a move of {move:g} on a step of {step * 1e3:+.0f} mV")
    assert blocks.per_volt(move, step) == pytest.approx(slope)


@pytest.mark.parametrize("move, step", [(1e6, 0.0), (float("nan"), 0.05), (1e6, float("inf"))])
def test_per_volt_garbled_fails(move, step):
    with pytest.raises(ValueError, match="no slope"):
        blocks.per_volt(move, step)


# Clock paths after a supply step

def clock_waves(dec, pd, data_delay, stop=60e-9):
    """Ring at 625 MHz, the latch clock dec after it, the detector clock pd after it, and data
    toggling every UI with its converter data_delay behind."""
    ring_edges = np.arange(1e-9, stop - 2e-9, UI)
    data_edges = np.arange(1.3e-9, stop - 2e-9, UI)
    time = np.arange(0, stop, 1e-12)

    def through(edges, shift, first=-1.0):
        wave_time, wave = wave_through(edges + shift, first, stop)
        return np.interp(time, wave_time, wave)

    return time, {"ring": through(ring_edges, 0), "latch": through(ring_edges, dec),
                  "pdclock": through(ring_edges, pd), "data": through(data_edges, 0),
                  "dconv": through(data_edges, data_delay)}


def test_clock_path_delays_known():
    time, waves = clock_waves(790e-12, 1.1e-9, 250e-12)
    delays = blocks.clock_path_delays(time, waves, 10e-9, 50e-9)
    print(f"delays {delays}")
    assert delays["dly_dec"] == pytest.approx(790e-12, abs=1e-12)
    assert delays["dly_pd"] == pytest.approx(1.1e-9, abs=1e-12)
    assert delays["data_pd"] == pytest.approx(250e-12, abs=1e-12)


@pytest.mark.parametrize("dec, pd, data_delay, move", [
    (795e-12, 1.1e-9, 250e-12, 5e-12),
    (790e-12, 1.104e-9, 250e-12, -4e-12),
    (790e-12, 1.1e-9, 247e-12, -3e-12),
    (793e-12, 1.102e-9, 252e-12, 3e-12),
])
def test_sampling_move_signs(dec, pd, data_delay, move):
    print(f"after the step: decision clock {dec * 1e12:.0f} ps, detector clock {pd * 1e12:.0f} ps, "
          f"data {data_delay * 1e12:.0f} ps; the sampling point moves {move * 1e12:+.0f} ps")
    time, waves = clock_waves(790e-12, 1.1e-9, 250e-12)
    before = blocks.clock_path_delays(time, waves, 10e-9, 50e-9)
    time, waves = clock_waves(dec, pd, data_delay)
    after = blocks.clock_path_delays(time, waves, 10e-9, 50e-9)
    assert blocks.sampling_move(before, after) == pytest.approx(move, abs=0.2e-12)
    assert blocks.sampling_move(after, before) == pytest.approx(-move, abs=0.2e-12)


def test_clock_path_delays_missing_fails():
    time, waves = clock_waves(790e-12, 1.1e-9, 250e-12)
    waves["latch"] = np.full_like(time, -1.0)
    with pytest.raises(ValueError, match="no rising crossing"):
        blocks.clock_path_delays(time, waves, 10e-9, 50e-9)


def test_sampling_move_garbled_fails():
    delays = {"dly_dec": 790e-12, "dly_pd": 1.1e-9, "data_pd": 250e-12}
    with pytest.raises(ValueError, match="not a delay"):
        blocks.sampling_move(delays, {**delays, "dly_pd": float("nan")})
    with pytest.raises(KeyError):
        blocks.sampling_move(delays, {"dly_dec": 790e-12, "dly_pd": 1.1e-9})


# Ring over temperature

@pytest.mark.parametrize("corner, other, ratio", [(625e6, 600e6, 0.96), (600e6, 625e6, 625 / 600)])
def test_temperature_ratio_known(corner, other, ratio):
    print(f"ring at {corner / 1e6:.0f} MHz at the corner and {other / 1e6:.0f} MHz at the other temperature")
    assert blocks.temperature_ratio(corner, other) == pytest.approx(ratio)


@pytest.mark.parametrize("corner, other", [(0.0, 600e6), (625e6, float("nan")), (625e6, None), (-625e6, 600e6)])
def test_temperature_ratio_garbled_fails(corner, other):
    with pytest.raises(ValueError, match="not a frequency"):
        blocks.temperature_ratio(corner, other)


def test_ends_bands():
    at_vmid = [520e6, 567e6, 618e6, 674e6, 735e6, 801e6, 873e6, 951e6]
    print(f"bands at vmid {[f / 1e6 for f in at_vmid]} MHz, ratios 0.94 cold and 1.06 hot")
    assert blocks.ends_bands(at_vmid, 0.94, 1.06) == [3, 1]
    assert blocks.ends_bands(at_vmid, 1.0, 1.0) == [2, 2]


@pytest.mark.parametrize("corner, temp", [("tt_27C_1v80", 27.0), ("ss_95C_1v71", 95.0), ("ff_n40C_1v89", -40.0),
                                          ("ss_95C_1v71_rclow", 95.0)])
def test_corner_temperature_from_name(monkeypatch, corner, temp):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert blocks.corner_temperature(corner) == temp


def test_corner_temperature_given_or_from_signoff(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert blocks.corner_temperature("tt_27C_1v80") == -40.0
    assert blocks.corner_temperature("tt_27C_1v80", 95) == 95.0


@pytest.mark.parametrize("corner, temp", [("typical", None), ("tt_27C_1v80", "warm"), ("tt_27C_1v80", "nan")])
def test_corner_temperature_garbled_fails(monkeypatch, corner, temp):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(ValueError):
        blocks.corner_temperature(corner, temp)


# Lock point from the points about it

@pytest.mark.parametrize("freq, lock, bracketed", [
    ([610e6, 620e6, 630e6], 0.75, True),
    ([600e6, 610e6, 620e6], 0.85, False),
    ([630e6, 640e6, 650e6], 0.55, False),
])
def test_estimate_lock(freq, lock, bracketed):
    print(f"ring at {[f / 1e6 for f in freq]} MHz at 0.6, 0.7 and 0.8 V: 625 MHz at {lock} V")
    found, inside = blocks.estimate_lock([0.6, 0.7, 0.8], freq, 625e6)
    assert found == pytest.approx(lock)
    assert inside == bracketed


def test_estimate_lock_garbled_fails():
    with pytest.raises(ValueError):
        blocks.estimate_lock([0.6, 0.6], [610e6, 620e6], 625e6)
