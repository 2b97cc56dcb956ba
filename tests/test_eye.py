"""Sampling margin tests."""

import numpy as np
import pytest

from hilock.eye import crossings, sampling_margin
from hilock.prbs import prbs7

from waves import wave_through

UI = 800e-12
BITS = prbs7(60, 0x5A)


def data_crossings(shifts=None):
    shifts = shifts or {}
    boundaries = [index for index in range(1, len(BITS)) if BITS[index] != BITS[index - 1]]
    return [index * UI + shifts.get(index, 0.0) for index in boundaries]


def clock_at(phase):
    return wave_through([index * UI + phase for index in range(len(BITS) + 1)])


def test_known_early_and_late():
    print("sampling 0.3 UI after each data edge")
    result = sampling_margin(*wave_through(data_crossings()), *clock_at(0.3 * UI), UI)
    assert result.early == pytest.approx(0.3 * UI, abs=1e-16)
    assert result.late == pytest.approx(0.7 * UI, abs=1e-16)
    assert result.margin_ui == pytest.approx(0.3)


def test_late_smaller_than_early():
    result = sampling_margin(*wave_through(data_crossings()), *clock_at(0.7 * UI), UI)
    assert result.early == pytest.approx(0.7 * UI, abs=1e-16)
    assert result.late == pytest.approx(0.3 * UI, abs=1e-16)
    assert result.margin_ui == pytest.approx(0.3)


def test_clock_delay_moves_early_up_and_late_down():
    data = wave_through(data_crossings())
    centred = sampling_margin(*data, *clock_at(0.5 * UI), UI)
    delayed = sampling_margin(*data, *clock_at(0.5 * UI + 50e-12), UI)
    assert delayed.early - centred.early == pytest.approx(50e-12, abs=1e-16)
    assert delayed.late - centred.late == pytest.approx(-50e-12, abs=1e-16)


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_worst_edges_found_in_either_order(order):
    edges = [index for index in range(1, len(BITS)) if BITS[index] != BITS[index - 1]]
    early_pair = (edges[2], edges[-3]) if order == "worst first" else (edges[-3], edges[2])
    late_pair = (edges[4], edges[-5]) if order == "worst first" else (edges[-5], edges[4])
    shifts = {early_pair[0]: 60e-12, early_pair[1]: 30e-12, late_pair[0]: -45e-12, late_pair[1]: -20e-12}
    result = sampling_margin(*wave_through(data_crossings(shifts)), *clock_at(0.5 * UI), UI)
    assert result.early == pytest.approx(0.5 * UI - 60e-12, abs=1e-16)
    assert result.late == pytest.approx(0.5 * UI - 45e-12, abs=1e-16)
    assert result.margin_ui == pytest.approx((0.5 * UI - 60e-12) / UI)


def test_window_limits_the_instants():
    edges = [index for index in range(1, len(BITS)) if BITS[index] != BITS[index - 1]]
    late_edge = edges[-2]
    data = wave_through(data_crossings({late_edge: 100e-12}))
    whole = sampling_margin(*data, *clock_at(0.5 * UI), UI)
    first_half = sampling_margin(*data, *clock_at(0.5 * UI), UI, window=(edges[0] * UI, 30 * UI))
    assert whole.early == pytest.approx(0.5 * UI - 100e-12, abs=1e-16)
    assert first_half.early == pytest.approx(0.5 * UI, abs=1e-16)
    assert first_half.instants == 30 - edges[0]


def test_wrong_ui_fails():
    data = wave_through(data_crossings())
    half_rate = wave_through([index * 2 * UI + 0.5 * UI for index in range(len(BITS) // 2 + 1)])
    with pytest.raises(ValueError):
        sampling_margin(*data, *half_rate, UI)
    with pytest.raises(ValueError):
        sampling_margin(*data, *clock_at(0.5 * UI), 2 * UI)


def test_window_without_data_crossing_fails():
    edges = [index for index in range(1, len(BITS)) if BITS[index] != BITS[index - 1]]
    gaps = np.diff(edges)
    widest = int(np.argmax(gaps))
    assert gaps[widest] >= 4
    window = ((edges[widest] + 0.2) * UI, (edges[widest + 1] - 0.2) * UI)
    with pytest.raises(ValueError):
        sampling_margin(*wave_through(data_crossings()), *clock_at(0.5 * UI), UI, window=window)


def test_instant_without_bracketing_edge_fails():
    edges = [index for index in range(1, len(BITS)) if BITS[index] != BITS[index - 1]]
    window = (0.0, (edges[0] + 0.5) * UI)
    with pytest.raises(ValueError):
        sampling_margin(*wave_through(data_crossings()), *clock_at(0.5 * UI), UI, window=window)


def test_run_at_window_end_is_trimmed():
    print("window ending 6 UI into the final run of the record")
    edges = [index for index in range(1, len(BITS)) if BITS[index] != BITS[index - 1]]
    data = wave_through(data_crossings({edges[-1]: -100e-12}), end=(edges[-1] + 10) * UI)
    window = (edges[0] * UI, (edges[-1] + 6) * UI)
    result = sampling_margin(*data, *clock_at(0.3 * UI), UI, window=window)
    assert result.early == pytest.approx(0.3 * UI, abs=1e-16)
    assert result.late == pytest.approx(0.7 * UI - 100e-12, abs=1e-16)
    assert result.instants == edges[-1] - edges[0]


def test_run_at_window_start_is_trimmed():
    print("window starting 13 UI before the first crossing of the record")
    edges = [index for index in range(1, len(BITS)) if BITS[index] != BITS[index - 1]]
    first = edges[5]
    data = wave_through(data_crossings({first: 60e-12})[5:])
    result = sampling_margin(*data, *clock_at(0.3 * UI), UI, window=(0.0, 40 * UI))
    assert result.early == pytest.approx(0.3 * UI - 60e-12, abs=1e-16)
    assert result.late == pytest.approx(0.7 * UI, abs=1e-16)
    assert result.instants == 40 - first


def test_garbled_waveforms_fail():
    time, value = wave_through(data_crossings())
    clock = clock_at(0.5 * UI)
    broken = value.copy()
    broken[5] = np.nan
    with pytest.raises(ValueError):
        sampling_margin(time, broken, *clock, UI)
    with pytest.raises(ValueError):
        sampling_margin(time[:-1], value, *clock, UI)
    with pytest.raises(ValueError):
        sampling_margin(time[::-1], value, *clock, UI)
    with pytest.raises(ValueError):
        sampling_margin([], [], *clock, UI)
    with pytest.raises(ValueError):
        sampling_margin(time, np.ones_like(value), *clock, UI)
    with pytest.raises(ValueError):
        sampling_margin(time, value, *clock, 0.0)


def test_crossing_directions():
    time, value = wave_through([1e-9, 2e-9, 3e-9], first_level=-1.0)
    assert np.allclose(crossings(time, value, direction="rising"), [1e-9, 3e-9])
    assert np.allclose(crossings(time, value, direction="falling"), [2e-9])
    assert np.allclose(crossings(time, value + 0.5, level=0.5), [1e-9, 2e-9, 3e-9])
    with pytest.raises(ValueError):
        crossings(time, value, direction="up")
