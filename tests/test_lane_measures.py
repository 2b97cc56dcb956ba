"""Tests of the lane bench's own measurements."""

import numpy as np
import pytest

from hilock.eye import crossing_phase, edge_offset
from hilock.power import energy_per_bit
from hilock.prbs import prbs7
from hilock.words import decode_bytes

from waves import wave_through

UI = 800e-12


def prbs_wave(bits, offset):
    edges = [index * UI + offset for index in range(1, len(bits)) if bits[index] != bits[index - 1]]
    return wave_through(edges, first_level=1.0 if bits[0] else -1.0, end=(len(bits) + 2) * UI)


def clock_wave(count, offset):
    return wave_through([index * UI + offset for index in range(1, count)], end=(count + 2) * UI)


# Data crossing phase

@pytest.mark.parametrize("phase", [0.1, 0.5, 0.85])
def test_crossing_phase_known(phase):
    print(f"data crossings {phase} UI after the sampling instants")
    bits = prbs7(100, 0x5A)
    phase_found = crossing_phase(*prbs_wave(bits, phase * UI), *clock_wave(101, 0.0), UI)
    assert phase_found == pytest.approx(phase * UI, abs=1e-13)


def test_crossing_phase_near_wrap():
    print("crossings scattered across the wrap at 0 and one UI average to 0, not to half a UI")
    bits = prbs7(100, 0x5A)
    edges = [index * UI + (0.05 if index % 2 else -0.05) * UI
             for index in range(1, len(bits)) if bits[index] != bits[index - 1]]
    time, value = wave_through(edges, first_level=1.0 if bits[0] else -1.0, end=102 * UI)
    phase = crossing_phase(time, value, *clock_wave(101, 0.0), UI)
    assert min(phase, UI - phase) < 0.01 * UI


def test_crossing_phase_sign():
    print("delaying the clock moves the crossings earlier against it")
    bits = prbs7(100, 0x5A)
    data = prbs_wave(bits, 0.5 * UI)
    later_clock = crossing_phase(*data, *clock_wave(101, 0.2 * UI), UI)
    assert later_clock == pytest.approx(0.3 * UI, abs=1e-13)


def test_crossing_phase_needs_crossings():
    print("a flat data line has no phase")
    with pytest.raises(ValueError):
        crossing_phase(np.array([0.0, 100 * UI]), np.array([1.0, 1.0]), *clock_wave(101, 0.0), UI)


# Clock against clock

@pytest.mark.parametrize("delay", [0.2, 1.3])
def test_edge_offset_known(delay):
    print(f"late clock {delay} of a UI after the early one, on a shared time base")
    period = 2 * UI
    time = np.linspace(0, 40 * period, 40001)
    early = np.sin(2 * np.pi * time / period)
    late = np.sin(2 * np.pi * (time - delay * UI) / period)
    assert edge_offset(time, late, early) == pytest.approx(delay * UI, abs=2e-13)
    assert edge_offset(time, early, late) == pytest.approx(period - delay * UI, abs=2e-13)


def test_edge_offset_garbled():
    print("a NaN in either clock fails")
    time = np.linspace(0, 10e-9, 1001)
    clock = np.sin(2 * np.pi * time / 1.6e-9)
    broken = clock.copy()
    broken[500] = np.nan
    with pytest.raises(ValueError):
        edge_offset(time, broken, clock)
    with pytest.raises(ValueError):
        edge_offset(time, clock, broken)


# Bytes to bits

def byte_waves(bits, period, level=1.8):
    """Byte outputs that change on byte_clk's rising edge and hold for one byte clock period."""
    time = np.arange(0, (len(bits) // 8 + 1) * period, period / 64)
    clock = np.where((time % period) < period / 2, level, 0.0)
    index = np.minimum((time // period).astype(int), len(bits) // 8 - 1)
    waves = [np.array([bits[8 * i + position] for i in index]) * level for position in range(8)]
    return time, waves, clock


def test_decode_bytes_order():
    print("byte0 is the earliest bit, so a PRBS7 comes back in order")
    bits = prbs7(64, 0x5A)
    time, waves, clock = byte_waves(bits, 6.4e-9)
    decoded = decode_bytes(time, waves, clock, 0.9)
    assert decoded[:56] == bits[:56]


def test_decode_bytes_reversed_is_wrong():
    print("bytes wired in reverse do not decode to the sent order")
    bits = prbs7(64, 0x5A)
    time, waves, clock = byte_waves(bits, 6.4e-9)
    decoded = decode_bytes(time, waves[::-1], clock, 0.9)
    assert decoded[:56] != bits[:56]


def test_decode_bytes_start():
    print("samples before start are dropped, exactly one byte here")
    bits = prbs7(64, 0x5A)
    time, waves, clock = byte_waves(bits, 6.4e-9)
    all_bits = decode_bytes(time, waves, clock, 0.9)
    later = decode_bytes(time, waves, clock, 0.9, start=4e-9)
    assert later == all_bits[8:]


def test_decode_bytes_bad_input():
    print("seven byte waveforms, or a clock that never falls, fail")
    bits = prbs7(64, 0x5A)
    time, waves, clock = byte_waves(bits, 6.4e-9)
    with pytest.raises(ValueError):
        decode_bytes(time, waves[:7], clock, 0.9)
    with pytest.raises(ValueError):
        decode_bytes(time, waves, np.zeros_like(clock), 0.9)


# Energy per bit

def test_energy_known():
    print("10 mA from 1.8 V is 18 mW, 14.4 pJ a bit at 1.25 GBd")
    time = np.linspace(0, 100e-9, 1001)
    current = np.full_like(time, -10e-3)
    power, energy = energy_per_bit(time, current, 1.8, UI, 10e-9, 90e-9)
    assert power == pytest.approx(18e-3, rel=1e-9)
    assert energy == pytest.approx(14.4e-12, rel=1e-9)


def test_energy_window():
    print("only the window counts: 10 mA before 50 ns, 20 mA after")
    time = np.linspace(0, 100e-9, 10001)
    current = np.where(time < 50e-9, -10e-3, -20e-3)
    early, _ = energy_per_bit(time, current, 1.8, UI, 10e-9, 40e-9)
    late, _ = energy_per_bit(time, current, 1.8, UI, 60e-9, 90e-9)
    assert early == pytest.approx(18e-3, rel=1e-6)
    assert late == pytest.approx(36e-3, rel=1e-6)


def test_energy_bad_input():
    print("a window outside the record, or a current of the wrong sign, fails")
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(ValueError):
        energy_per_bit(time, np.full_like(time, -1e-3), 1.8, UI, 50e-9, 150e-9)
    with pytest.raises(ValueError):
        energy_per_bit(time, np.full_like(time, 1e-3), 1.8, UI, 10e-9, 90e-9)
