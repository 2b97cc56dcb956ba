"""Ring phase noise and jitter generation tests."""

import math

import numpy as np
import pytest

from hilock import phasenoise

from conftest import CASES

UI = 800e-12
PERIOD = 1.6e-9
RATE = 1 / PERIOD


def walk(count, step_rms, seed=3, period=PERIOD):
    """Edges of a clock whose every period has an independent Gaussian part of step_rms."""
    generator = np.random.default_rng(seed)
    periods = period + step_rms * generator.standard_normal(count)
    return np.concatenate([[0.0], np.cumsum(periods)])


def write_edges(path, edges):
    path.write_text("edge_s\n" + "\n".join(f"{t:.15e}" for t in edges) + "\n")


# Accumulated jitter

def test_random_walk_of_known_diffusion():
    print("a walk of 300 fs a period over 1.6 ns: 5.6e-17 s, within 10 %")
    fit = phasenoise.diffusion(walk(20000, 300e-15), 100)
    assert fit.constant == pytest.approx((300e-15) ** 2 / PERIOD, rel=0.1)
    assert fit.period_jitter == pytest.approx(300e-15, rel=0.05)
    assert fit.period == pytest.approx(PERIOD, rel=1e-6)
    assert fit.r2 > 0.95


def test_twice_the_step_is_four_times_the_constant():
    print("doubling the step must quadruple the constant, and halving the period must double it")
    base = phasenoise.diffusion(walk(20000, 300e-15), 100).constant
    assert phasenoise.diffusion(walk(20000, 600e-15), 100).constant / base == pytest.approx(4, rel=0.1)
    half = phasenoise.diffusion(walk(20000, 300e-15, period=PERIOD / 2), 100).constant
    assert half / base == pytest.approx(2, rel=0.1)


def test_white_edge_jitter_is_no_walk():
    print("edges with white jitter and no accumulation: a poor fit through the origin")
    generator = np.random.default_rng(5)
    edges = np.arange(20000) * PERIOD + 1e-12 * generator.standard_normal(20000)
    assert phasenoise.diffusion(edges, 100).r2 < phasenoise.FIT_R2_MIN


def test_too_few_edges_and_falling_edges():
    print("500 edges for 100 periods, and edges out of order, must fail")
    with pytest.raises(ValueError):
        phasenoise.diffusion(walk(499, 300e-15), 100)
    edges = walk(2000, 300e-15)
    edges[10], edges[11] = edges[11], edges[10]
    with pytest.raises(ValueError):
        phasenoise.diffusion(edges, 100)


# Noise sources

def test_held_sigma_matches_the_density():
    print("values held 20 ps with 8e-24 A^2/Hz: 0.447 uA, and the held sequence's low-frequency density is 8e-24")
    density, hold = 8e-24, 20e-12
    sigma = phasenoise.held_sigma(density, hold)
    assert sigma == pytest.approx(math.sqrt(density / (2 * hold)), rel=1e-12)
    assert sigma == pytest.approx(4.472e-7, rel=1e-3)
    generator = np.random.default_rng(7)
    oversample = 8
    held = np.repeat(sigma * generator.standard_normal(2 ** 16), oversample)
    rate = oversample / hold
    spectrum = np.abs(np.fft.rfft(held)) ** 2 * 2 / (rate * len(held))
    frequency = np.fft.rfftfreq(len(held), 1 / rate)
    low = (frequency > 0) & (frequency < 0.05 / hold)
    assert np.mean(spectrum[low]) == pytest.approx(density, rel=0.1)


def test_held_sigma_refuses_nonsense():
    for density, hold in ((0, 20e-12), (8e-24, 0), (float("nan"), 20e-12)):
        with pytest.raises(ValueError):
            phasenoise.held_sigma(density, hold)


def test_current_from_voltage_and_impedance():
    print("2 nV/sqrt(Hz) on 1 kohm is 2 pA/sqrt(Hz); the impedance is read on its own, drifting points")
    frequency = np.logspace(6, 10, 41)
    voltage = np.full(41, 2e-9)
    impedance_frequency = frequency * (1 + 2e-4 * np.arange(41) / 40)
    impedance = np.full(41, 1e3)
    current = phasenoise.current_density(frequency, voltage, impedance_frequency, impedance)
    assert current == pytest.approx(np.full(41, 2e-12), rel=1e-6)
    assert phasenoise.value_at(frequency, current, 625e6) == pytest.approx(2e-12, rel=1e-6)
    with pytest.raises(ValueError):
        phasenoise.current_density(frequency, voltage, impedance_frequency[5:], impedance[5:])
    with pytest.raises(ValueError):
        phasenoise.value_at(frequency, current, 1e11)


# Band integration

def tone(frequency, amplitude, length=2 ** 19):
    index = np.arange(length)
    return amplitude * np.sin(2 * np.pi * frequency * index / RATE + 0.4)


def test_tone_inside_the_band():
    print("a 1 MHz tone of 10 ps peak in 10 kHz to 20 MHz: 7.07 ps rms")
    assert phasenoise.band_rms(tone(1e6, 10e-12), RATE, 10e3, 20e6) == pytest.approx(10e-12 / math.sqrt(2), rel=0.02)


@pytest.mark.parametrize("frequency", [4e3, 60e6])
def test_tones_outside_the_band(frequency):
    print(f"a tone of 10 ps peak at {frequency / 1e6:g} MHz lies outside 10 kHz to 20 MHz")
    assert phasenoise.band_rms(tone(frequency, 10e-12), RATE, 10e3, 20e6) < 0.05e-12


def test_band_edges_not_swapped():
    print("a 2 MHz tone counts in 1 to 3 MHz and not in 3 to 30 MHz; a reversed band fails")
    signal = tone(2e6, 10e-12)
    assert phasenoise.band_rms(signal, RATE, 1e6, 3e6) == pytest.approx(7.07e-12, rel=0.02)
    assert phasenoise.band_rms(signal, RATE, 3e6, 30e6) < 0.05e-12
    with pytest.raises(ValueError):
        phasenoise.band_rms(signal, RATE, 20e6, 10e3)


def test_white_noise_integrates_its_share():
    print("white time error of 1 ps rms at 625 MHz: 10 kHz to 20 MHz holds sqrt(2 x 20 MHz / 625 MHz) of it")
    generator = np.random.default_rng(11)
    error = 1e-12 * generator.standard_normal(2 ** 19)
    expected = 1e-12 * math.sqrt((20e6 - 10e3) / (RATE / 2))
    assert phasenoise.band_rms(error, RATE, 10e3, 20e6) == pytest.approx(expected, rel=0.05)


def test_record_too_short_for_the_band():
    print("64 us of record cannot resolve 10 kHz")
    with pytest.raises(ValueError):
        phasenoise.band_rms(tone(1e6, 1e-12, length=40000), RATE, 10e3, 20e6)


# Jitter generation from the model's clock edges

def test_jitter_generation_of_a_clock_file(tmp_path):
    print("a 2-UI clock with a 1 MHz wander of 8 ps peak: 7.07 mUI rms")
    index = np.arange(2 ** 19)
    edges = 1e-5 + index * 2 * UI + 8e-12 * np.sin(2 * np.pi * 1e6 * index * 2 * UI)
    path = tmp_path / "generation.csv"
    write_edges(path, edges)
    assert phasenoise.jitter_generation(path, UI) * 1e3 == pytest.approx(7.07, rel=0.02)


def test_jitter_generation_of_a_walk(tmp_path):
    print("an open-loop walk has most of its jitter below 10 kHz, so the band holds far less than the total")
    edges = 1e-5 + walk(2 ** 19, 50e-15)
    path = tmp_path / "generation.csv"
    write_edges(path, edges)
    inside = phasenoise.jitter_generation(path, UI) * UI
    total = np.std(phasenoise.time_error(edges, np.mean(np.diff(edges))))
    assert inside < 0.5 * total


def test_clock_file_that_must_fail(tmp_path):
    print("a missing file, a missing header, a garbled time, a 1-UI clock and a missing edge must fail")
    with pytest.raises(ValueError):
        phasenoise.jitter_generation(tmp_path / "none.csv", UI)
    edges = 1e-5 + np.arange(2 ** 18) * 2 * UI
    path = tmp_path / "generation.csv"
    path.write_text("\n".join(f"{t:.15e}" for t in edges) + "\n")
    with pytest.raises(ValueError):
        phasenoise.jitter_generation(path, UI)
    path.write_text("edge_s\n1.0e-5\n1.0016e-5x\n")
    with pytest.raises(ValueError):
        phasenoise.jitter_generation(path, UI)
    write_edges(path, 1e-5 + np.arange(2 ** 18) * UI)
    with pytest.raises(ValueError):
        phasenoise.jitter_generation(path, UI)
    write_edges(path, np.delete(edges, 5000))
    with pytest.raises(ValueError):
        phasenoise.jitter_generation(path, UI)


# Noise file

def test_noise_file_of_two_corners():
    records = phasenoise.read_records(CASES / "ring_noise" / "valid.txt")
    assert sorted(records) == ["ss_95C_1v71", "tt_27C_1v80"]
    assert phasenoise.vco_noise("ss_95C_1v71", CASES / "ring_noise" / "valid.txt") == 4.0e-16
    assert records["tt_27C_1v80"].band == 3


@pytest.mark.parametrize("name", ["garbled.txt", "poor_fit.txt", "none.txt"])
def test_noise_file_that_must_fail(name):
    print(f"{name} must fail")
    with pytest.raises(ValueError):
        phasenoise.read_records(CASES / "ring_noise" / name)


def test_noise_file_without_the_corner():
    print("a corner the file does not hold must fail, for blocks.py to stop")
    with pytest.raises(ValueError, match="ff_n40C_1v89"):
        phasenoise.vco_noise("ff_n40C_1v89", CASES / "ring_noise" / "valid.txt")


def test_collect_writes_a_readable_file(tmp_path):
    print("two corners' records collected into one file read back the same")
    first, second = tmp_path / "a.txt", tmp_path / "b.txt"
    records = phasenoise.read_records(CASES / "ring_noise" / "valid.txt")
    phasenoise.write_record(first, records["tt_27C_1v80"])
    phasenoise.write_record(second, records["ss_95C_1v71"])
    output = tmp_path / "vco_noise.txt"
    phasenoise.collect([first, second], output, "a test")
    assert output.read_text().startswith("# Generated by a test.")
    assert phasenoise.read_records(output) == records
    with pytest.raises(ValueError):
        phasenoise.collect([first, first], output, "a test")


def test_held_values_count_and_size():
    print("a source held 40 ps with 1 uA rms over 4 ns: 100 values; one that stopped drawing after two: 2 values")
    generator = np.random.default_rng(13)
    drawn = 1e-6 * generator.standard_normal(100)
    time = np.arange(0, 4e-9, 5e-12)
    value = drawn[np.minimum((time / 40e-12).astype(int), 99)]
    count, rms = phasenoise.held_values(time, value, 40e-12)
    assert count == 100
    assert rms == pytest.approx(np.sqrt(np.mean(drawn ** 2)), rel=1e-9)
    stuck = np.where(time < 80e-12, value, value[8])
    assert phasenoise.held_values(time, stuck, 40e-12)[0] == 2
