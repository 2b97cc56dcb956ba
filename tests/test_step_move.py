"""Tests of the sampling point's track and its move after a supply step."""

import numpy as np
import pytest

from hilock.drift import phase_track, step_move
from hilock.prbs import prbs7

from waves import wave_through

UI = 800e-12
BITS = 600
STEP_BIT = 200


def data_wave(bits, offset):
    """PRBS7 whose crossing at bit index lies offset(index) UI after the clock's instant."""
    edges = [(index + offset(index)) * UI for index in range(1, len(bits)) if bits[index] != bits[index - 1]]
    return wave_through(edges, first_level=1.0 if bits[0] else -1.0, end=(len(bits) + 2) * UI)


def clock_wave(count):
    return wave_through([index * UI for index in range(1, count)], end=(count + 2) * UI)


def bump(peak, start=STEP_BIT, edge=40, top=60):
    """Crossings at 0.5 UI, moved by peak UI over a trapezoid that begins at start."""
    def offset(index):
        into = index - start
        if into < 0 or into > 2 * edge + top:
            return 0.5
        return 0.5 + peak * min(1.0, into / edge, (2 * edge + top - into) / edge)
    return offset


def measure(offset, step_bit=STEP_BIT, before_bits=64):
    bits = prbs7(BITS, 0x5A)
    return step_move(*data_wave(bits, offset), *clock_wave(BITS + 1), UI, step_bit * UI, (BITS - 10) * UI,
                     before_bits=before_bits)


# Track

def test_track_still():
    print("crossings fixed at 0.3 UI after sampling: a flat track at 0.3")
    bits = prbs7(BITS, 0x5A)
    track = phase_track(*data_wave(bits, lambda index: 0.3), *clock_wave(BITS + 1), UI, 10 * UI, 500 * UI)
    assert len(track.times) > 50
    assert np.allclose(track.phases, 0.3, atol=1e-6)
    assert np.all(np.diff(track.times) == pytest.approx(8 * UI))


def test_track_unwraps_a_slip():
    print("crossings moving by 1.5 UI over the run: the track follows without wrapping")
    bits = prbs7(BITS, 0x5A)
    track = phase_track(*data_wave(bits, lambda index: 0.2 + 1.5 * index / BITS), *clock_wave(BITS + 1), UI,
                        10 * UI, 580 * UI)
    assert track.phases[-1] - track.phases[0] == pytest.approx(1.5 * (track.times[-1] - track.times[0]) / (BITS * UI),
                                                               abs=0.03)
    assert np.all(np.diff(track.phases) > 0)


def test_track_short_span():
    print("a span shorter than one block fails")
    bits = prbs7(BITS, 0x5A)
    with pytest.raises(ValueError):
        phase_track(*data_wave(bits, lambda index: 0.3), *clock_wave(BITS + 1), UI, 10 * UI, 30 * UI)


def test_track_without_data():
    print("a flat data line has no crossings and fails")
    time, value = clock_wave(BITS + 1)
    with pytest.raises(ValueError):
        phase_track(time, np.ones_like(value), time, value, UI, 10 * UI, 500 * UI)


# Move after the step

@pytest.mark.parametrize("peak", [0.15, -0.15])
def test_step_sign(peak):
    print(f"crossings bump by {peak:+} UI after the step: the sampling point moves by {-peak:+} UI")
    found = measure(bump(peak))
    assert found.before == pytest.approx(0.5, abs=1e-6)
    assert found.largest_ui == pytest.approx(-peak, abs=0.02)
    assert STEP_BIT + 40 <= found.at / UI <= STEP_BIT + 100
    assert found.last_ui == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(-0.08, 0.2), (0.2, -0.08)])
def test_step_picks_the_larger(first, second):
    print(f"bumps of {first:+} then {second:+} UI: the larger one is reported, in either order")
    one, two = bump(first, start=STEP_BIT), bump(second, start=STEP_BIT + 150)
    found = measure(lambda index: one(index) + two(index) - 0.5)
    assert found.largest_ui == pytest.approx(-0.2, abs=0.02)


def test_step_slip():
    print("crossings slip by 1.2 UI after the step and stay: the move counts the whole UI")
    found = measure(lambda index: 0.5 + 1.2 * min(max(index - STEP_BIT, 0), 200) / 200)
    assert found.largest_ui == pytest.approx(-1.2, abs=0.03)
    assert found.last_ui == pytest.approx(-1.2, abs=0.03)


def test_step_too_early():
    print("a step with fewer than 64 bits before it fails")
    with pytest.raises(ValueError):
        measure(bump(0.1), step_bit=40)


def test_step_garbled():
    print("a NaN in the clock fails")
    bits = prbs7(BITS, 0x5A)
    time, value = clock_wave(BITS + 1)
    value[300] = np.nan
    with pytest.raises(ValueError):
        step_move(*data_wave(bits, bump(0.1)), time, value, UI, STEP_BIT * UI, (BITS - 10) * UI)
