"""Run-length droop tests."""

import numpy as np
import pytest

from hilock import droop
from hilock.droop import Run

UI = 800e-12


def decaying_run(bit, tau, level=0.2, length=31):
    """Latch input holding one bit for a run, decaying toward 0 V with time constant tau after a 2-bit rise"""
    time = np.linspace(0, (length + 4) * UI, 20 * (length + 4) + 1)
    sign = 1.0 if bit else -1.0
    rise = np.clip(time / (2 * UI), 0, 1)
    value = sign * level * rise * np.exp(-np.maximum(time - 2 * UI, 0) / tau)
    instants = 2.5 * UI + UI * np.arange(length)
    return time, value, instants


@pytest.mark.parametrize("bit", [1, 0])
def test_known_decay(bit):
    tau = 1.6e-6
    time, value, instants = decaying_run(bit, tau)
    found = droop.run_droop(time, value, instants, Run(bit, 40, 31))
    expected = 1 - np.exp(-30 * UI / tau)
    print(f"run of {bit}s: droop {found.fraction * 100:.4f} %, expected {expected * 100:.4f} %")
    assert found.fraction == pytest.approx(expected, rel=1e-3)
    assert found.peak == pytest.approx(0.2 * np.exp(-0.5 * UI / tau), rel=1e-6)


def test_droop_doubles_with_half_the_time_constant():
    slow = droop.run_droop(*decaying_run(1, 2e-6), Run(1, 0, 31)).fraction
    fast = droop.run_droop(*decaying_run(1, 1e-6), Run(1, 0, 31)).fraction
    print(f"droop {slow * 100:.3f} % at 2 us, {fast * 100:.3f} % at 1 us")
    assert fast / slow == pytest.approx(2, rel=0.02)


def test_rising_level_is_no_droop():
    time, value, instants = decaying_run(1, -50e-6)
    assert droop.run_droop(time, value, instants, Run(1, 0, 31)).fraction == 0


def test_wrong_polarity_fails():
    time, value, instants = decaying_run(1, 1e-6)
    with pytest.raises(ValueError, match="wrong side"):
        droop.run_droop(time, value, instants, Run(0, 0, 31))


def test_instants_must_match_the_run():
    time, value, instants = decaying_run(1, 1e-6)
    with pytest.raises(ValueError, match="30 sampling instants"):
        droop.run_droop(time, value, instants[:30], Run(1, 0, 31))
    with pytest.raises(ValueError, match="outside"):
        droop.run_droop(time, value, instants + 10 * UI, Run(1, 0, 31))


def test_garbled_waveform_fails():
    time, value, instants = decaying_run(1, 1e-6)
    value[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        droop.run_droop(time, value, instants, Run(1, 0, 31))
    with pytest.raises(ValueError):
        droop.run_droop(time[:-1], value[1:] * 0 + 1, instants, Run(1, 0, 31))


def test_worst_in_both_orders():
    small = droop.Droop(Run(1, 0, 31), 0.2, 0.198)
    large = droop.Droop(Run(0, 60, 31), 0.2, 0.196)
    assert droop.worst_droop([small, large]) is large
    assert droop.worst_droop([large, small]) is large
    with pytest.raises(ValueError):
        droop.worst_droop([])


def test_inserted_runs_have_their_length():
    bits = [0, 1, 0, 0, 1, 1, 0, 1, 1, 0]
    result, placed = droop.insert_runs(bits, [Run(0, 8, 5), Run(1, 3, 4)])
    assert result == [0, 1, 0, 1, 1, 1, 1, 0, 1, 1, 0, 1, 0, 0, 0, 0, 0, 1, 0]
    assert placed == [Run(1, 3, 4), Run(0, 12, 5)]
    assert droop.find_runs(result, 4) == [Run(1, 3, 4)]
    assert droop.find_runs(result, 5) == [Run(0, 12, 5)]


def test_run_that_would_grow_fails():
    with pytest.raises(ValueError, match="join"):
        droop.insert_runs([0, 1, 1, 0], [Run(1, 2, 31)])
    with pytest.raises(ValueError, match="outside"):
        droop.insert_runs([0, 1, 1, 0], [Run(0, 4, 31)])


def test_single_pole_figures():
    print(f"100 kHz: {droop.single_pole_droop(100e3, 31 * UI) * 100:.3f} % at 1.25 GBd, "
          f"{droop.single_pole_droop(100e3, 31 / 1.0625e9) * 100:.3f} % at 1.0625 GBd")
    assert droop.single_pole_droop(100e3, 31 * UI) == pytest.approx(0.0154, abs=2e-4)
    assert droop.single_pole_droop(100e3, 31 / 1.0625e9) == pytest.approx(0.0182, abs=2e-4)
    with pytest.raises(ValueError):
        droop.single_pole_droop(-1, 1e-9)


def nrz(bits, rising, falling, ui=UI, edge=60e-12, level=0.2):
    """Latch input of a bit stream whose rising and falling crossings sit at the given times into their UI"""
    step = 5e-12
    time = np.arange(0, (len(bits) + 1) * ui, step)
    value = np.full(len(time), -level if bits[0] == 0 else level)
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        cross = index * ui + (rising if bits[index] else falling)
        ramp = np.clip((time - cross) / edge + 0.5, 0, 1)
        sign = 1.0 if bits[index] else -1.0
        value = np.where(time >= cross - edge / 2, sign * level * (2 * ramp - 1), value)
    return time, value


BITS = [0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 1, 0, 0, 1, 0, 0, 1, 0, 1]


def test_eye_centre_half_a_ui_after_the_crossings():
    time, value = nrz(BITS, 100e-12, 100e-12)
    centre = droop.eye_centre(time, value, UI, 0.0, len(BITS) * UI)
    print(f"crossings 100 ps into the UI, eye centre {centre * 1e12:.1f} ps")
    assert centre == pytest.approx(500e-12, abs=2e-12)


def test_eye_centre_moves_with_the_start():
    time, value = nrz(BITS, 100e-12, 100e-12)
    centre = droop.eye_centre(time, value, UI, 250e-12, len(BITS) * UI)
    assert centre == pytest.approx(250e-12, abs=2e-12)


def test_eye_centre_takes_both_edges():
    time, value = nrz(BITS, 100e-12, 160e-12)
    centre = droop.eye_centre(time, value, UI, 0.0, len(BITS) * UI)
    print(f"rising at 100 ps, falling at 160 ps, eye centre {centre * 1e12:.1f} ps")
    assert centre == pytest.approx(530e-12, abs=2e-12)
    time, value = nrz(BITS, 160e-12, 100e-12)
    assert droop.eye_centre(time, value, UI, 0.0, len(BITS) * UI) == pytest.approx(530e-12, abs=2e-12)


def test_eye_centre_across_the_fold():
    time, value = nrz(BITS, 780e-12, 20e-12)
    centre = droop.eye_centre(time, value, UI, 0.0, len(BITS) * UI)
    print(f"crossings at -20 and +20 ps around the fold, eye centre {centre * 1e12:.1f} ps")
    assert centre == pytest.approx(400e-12, abs=2e-12)


def test_centre_instants_read_the_run_not_its_edges():
    head, tail = [0, 1, 0, 1, 1, 0, 0, 1, 0], [0, 1, 1, 0, 1, 0, 0, 1, 0, 1]
    bits = head + [1] * 31 + tail
    time, value = nrz(bits, 100e-12, 100e-12)
    tau = 1.6e-6
    begin = len(head) * UI + 130e-12
    value = value * np.exp(-np.clip(time - begin, 0, 31 * UI) / tau)
    instants = droop.centre_instants(time, value, UI, 0.0, len(bits) * UI)
    print(f"{len(instants)} instants from {instants[0] * 1e12:.1f} ps")
    assert len(instants) == len(bits)
    assert instants[0] == pytest.approx(500e-12, abs=2e-12)
    assert np.allclose(np.diff(instants), UI)
    run = Run(1, len(head), 31)
    found = droop.run_droop(time, value, instants[run.start:run.start + run.length], run)
    print(f"droop at the eye centre {found.fraction * 100:.4f} %")
    assert found.fraction == pytest.approx(1 - np.exp(-30 * UI / tau), rel=1e-3)


def test_eye_centre_rejects_bad_input():
    time, value = nrz(BITS, 100e-12, 100e-12)
    span = (0.0, len(BITS) * UI)
    with pytest.raises(ValueError, match="crossings"):
        droop.eye_centre(time, np.full(len(time), 0.1), UI, *span)
    garbled = value.copy()
    garbled[50] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        droop.eye_centre(time, garbled, UI, *span)
    with pytest.raises(ValueError, match="ui"):
        droop.eye_centre(time, value, -UI, *span)
    with pytest.raises(ValueError, match="empty"):
        droop.eye_centre(time, value, UI, span[1], span[0])
    with pytest.raises(ValueError, match="outside"):
        droop.eye_centre(time, value, UI, 0.0, 2 * len(BITS) * UI)


def test_closed_eye_fails():
    time = np.arange(0, 41 * UI, 5e-12)
    value = np.sin(2 * np.pi * time / (1.37 * UI))
    with pytest.raises(ValueError, match="no eye"):
        droop.eye_centre(time, value, UI, 0.0, 40 * UI)
