"""Tests of the sampling drift and the latency measurements."""

import numpy as np
import pytest

from hilock.drift import sampling_drift
from hilock.latency import causal_lag, latency_ui, pad_delay, pad_to_capture
from hilock.prbs import prbs7

from waves import wave_through

UI = 800e-12


def prbs_wave(bits, offset, slope=0.0):
    """PRBS7 crossings at offset, moving by slope UI a bit."""
    edges = [index * UI + offset + slope * index * UI
             for index in range(1, len(bits)) if bits[index] != bits[index - 1]]
    return wave_through(edges, first_level=1.0 if bits[0] else -1.0, end=(len(bits) + 2) * UI + offset)


def clock_wave(count):
    return wave_through([index * UI for index in range(1, count)], end=(count + 2) * UI)


# Sampling drift

def test_drift_still():
    print("crossings fixed at 0.4 UI after sampling: no drift")
    bits = prbs7(300, 0x5A)
    drift = sampling_drift(*prbs_wave(bits, 0.4 * UI), *clock_wave(301), UI, (10 * UI, 290 * UI))
    assert drift.first == pytest.approx(0.4, abs=1e-9)
    assert drift.drift_ui == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("slope", [2e-4, -2e-4])
def test_drift_sign(slope):
    print(f"data crossings moving by {slope} UI a bit: the sampling point moves the other way")
    bits = prbs7(300, 0x5A)
    drift = sampling_drift(*prbs_wave(bits, 0.5 * UI, slope), *clock_wave(301), UI, (10 * UI, 290 * UI))
    # Blocks centred 32 and 248 bits into the window, so 216 bits apart
    expected = -slope * 216
    assert drift.drift_ui == pytest.approx(expected, rel=0.15)
    assert np.sign(drift.drift_ui) == -np.sign(slope)


def test_drift_across_wrap():
    print("crossings moving from 0.99 to 0.01 UI count as a small drift, not a whole UI")
    bits = prbs7(300, 0x5A)
    drift = sampling_drift(*prbs_wave(bits, 0.99 * UI, 1e-4), *clock_wave(301), UI, (10 * UI, 290 * UI))
    assert abs(drift.drift_ui) < 0.05


def test_drift_short_window():
    print("a window shorter than two blocks fails")
    bits = prbs7(300, 0x5A)
    with pytest.raises(ValueError):
        sampling_drift(*prbs_wave(bits, 0.4 * UI), *clock_wave(301), UI, (10 * UI, 100 * UI))


def test_drift_garbled():
    print("a NaN in the data fails")
    bits = prbs7(300, 0x5A)
    time, value = prbs_wave(bits, 0.4 * UI)
    value[5] = np.nan
    with pytest.raises(ValueError):
        sampling_drift(time, value, *clock_wave(301), UI, (10 * UI, 290 * UI))


# Pad delay

@pytest.mark.parametrize("delay", [0.3, 1.04, 2.5])
def test_pad_delay_known(delay):
    print(f"bits reach the pads {delay} UI after launch")
    bits = prbs7(200, 0x5A)
    launch = 2e-9
    time, value = prbs_wave(bits, launch + delay * UI)
    found = pad_delay(time, value, bits, launch, UI, 20, 150)
    assert found == pytest.approx(delay * UI, abs=0.02 * UI)


def test_pad_delay_inverted_fails():
    print("pads that carry the inverted stream match at no delay")
    bits = prbs7(200, 0x5A)
    time, value = prbs_wave(bits, 2e-9 + 0.5 * UI)
    with pytest.raises(ValueError):
        pad_delay(time, -value, bits, 2e-9, UI, 20, 150)


def test_pad_delay_bad_range():
    print("bits outside the sent stream fail")
    bits = prbs7(100, 0x5A)
    time, value = prbs_wave(bits, 0.0)
    with pytest.raises(ValueError):
        pad_delay(time, value, bits, 0.0, UI, 90, 20)


# Pad to capture and latency

def test_pad_to_capture_worst_byte():
    print("the longest wait wins, whichever byte has it")
    delay = 1.0 * UI
    captures = np.array([12 * UI, 20 * UI, 29 * UI])
    # Earliest bits at 1, 9 and 17 UI, so waits of 11, 11 and 12 UI
    assert pad_to_capture(captures, 0, 0.0, delay, UI) == pytest.approx(12 * UI)
    captures = np.array([13 * UI, 20 * UI, 28 * UI])
    assert pad_to_capture(captures, 0, 0.0, delay, UI) == pytest.approx(12 * UI)


def test_pad_to_capture_lag():
    print("a lag of 8 bits moves every earliest bit one byte later")
    captures = np.array([20 * UI, 28 * UI])
    assert pad_to_capture(captures, 8, 0.0, 0.0, UI) == pytest.approx(12 * UI)


def test_pad_to_capture_impossible():
    print("a capture before its bit arrives fails")
    with pytest.raises(ValueError):
        pad_to_capture(np.array([0.5 * UI]), 0, 0.0, 1.0 * UI, UI)


def test_latency_sum():
    print("16 UI to capture and 3 byte clocks of 8 UI is 40 UI")
    assert latency_ui(16 * UI, 3, 8 * UI, UI) == pytest.approx(40.0)
    assert latency_ui(16 * UI, 0, 8 * UI, UI) == pytest.approx(16.0)
    assert latency_ui(16 * UI, 1.5, 8 * UI, UI) == pytest.approx(28.0)


def test_latency_bad_input():
    print("a negative cycle count or a zero period fails")
    with pytest.raises(ValueError):
        latency_ui(16 * UI, -1, 8 * UI, UI)
    with pytest.raises(ValueError):
        latency_ui(16 * UI, 3, 0.0, UI)
    with pytest.raises(ValueError):
        latency_ui(16 * UI, 1.3, 8 * UI, UI)


def test_causal_lag_picks_latest():
    print("a PRBS7 match at lag 5 means 5, 132 or 259: the latest causal one is taken")
    captures = 2e-9 + (np.arange(4) * 8 + 280) * UI
    assert causal_lag(5, 127, captures, 2e-9, 1.0 * UI, UI, 400) == 259
    assert causal_lag(259, 127, captures, 2e-9, 1.0 * UI, UI, 400) == 259


def test_causal_lag_none():
    print("captures before any bit arrives fail")
    with pytest.raises(ValueError):
        causal_lag(5, 127, np.array([0.1e-9]), 2e-9, UI, UI, 400)
