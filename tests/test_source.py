"""Data source tests."""

import numpy as np
import pytest

from hilock.compare import read_bits
from hilock.eye import crossings
from hilock.prbs import prbs7
from hilock.source import far_end_deck, leg_points, source_deck, write_bits
from hilock.spicedata import read_wrdata

UI = 800e-12
EDGE = 150e-12


def as_arrays(points):
    time, value = zip(*points)
    return np.array(time), np.array(value)


def test_levels_edges_and_boundaries():
    bits = [1, 0, 0, 1, 1, 0, 1]
    positive, negative = leg_points(bits, common_mode=1.3, amplitude=0.8, start=1e-9)
    time, vp = as_arrays(positive)
    _, vn = as_arrays(negative)
    difference = vp - vn

    # Check the swing around the common mode
    assert np.allclose(sorted(set(np.round(vp, 9))), [1.1, 1.5])
    assert np.allclose((vp + vn) / 2, 1.3)
    assert difference.max() - difference.min() == pytest.approx(0.8)

    # Check that each transition is centred on its boundary and lasts one edge
    expected = [1e-9 + index * UI for index in (1, 3, 5, 6)]
    assert np.allclose(crossings(time, difference), expected, atol=1e-15, rtol=0)
    ramps = np.diff(time)[np.abs(np.diff(difference)) > 0]
    assert np.allclose(ramps, EDGE)

    # Check the polarity of the first bits
    assert difference[0] == pytest.approx(0.4)
    assert np.interp(1e-9 + 1.5 * UI, time, difference) == pytest.approx(-0.4)


def test_idle_start():
    bits = [0, 1, 1, 0]
    positive, negative = leg_points(bits, common_mode=1.3, amplitude=0.8, start=2e-9, idle=True)
    time, vp = as_arrays(positive)
    _, vn = as_arrays(negative)
    difference = vp - vn

    # Check the balanced start and the first bit's edge at start
    assert difference[0] == 0.0
    assert np.interp(2e-9 - EDGE / 2, time, difference) == pytest.approx(0.0)
    assert np.interp(2e-9 + 0.5 * UI, time, difference) == pytest.approx(-0.4)
    assert crossings(time, difference, direction="falling")[0] == pytest.approx(2e-9 - EDGE / 2)
    assert np.allclose(crossings(time, difference)[1:], [2e-9 + UI, 2e-9 + 3 * UI], atol=1e-15, rtol=0)

    # Reject a start too early for the first edge
    with pytest.raises(ValueError):
        leg_points(bits, common_mode=1.3, start=EDGE / 4, idle=True)


def test_deck_in_ngspice(ngspice):
    bits = prbs7(127, 0x5A)
    deck = "\n".join([
        "* source check",
        source_deck(bits, common_mode=1.2, positive_node="srcp", negative_node="srcn"),
        "Rloadp srcp 0 1k",
        "Rloadn srcn 0 1k",
        ".control",
        "set num_threads=1",
        f"tran 5p {1e-9 + 128 * UI:.6g}",
        "wrdata source.txt v(srcp) v(srcn)",
        "quit",
        ".endc",
        ".end",
        "",
    ])
    folder = ngspice(deck, "source")
    data = read_wrdata(folder / "source.txt", ["p", "n"])
    time, vp = data["p"]
    vn = data["n"][1]
    edges = crossings(time, vp - vn)

    # Decide every bit from the boundaries and compare
    expected = [1e-9 + index * UI for index in range(1, 127) if bits[index] != bits[index - 1]]
    print(f"{len(edges)} transitions in ngspice, {len(expected)} expected")
    assert np.allclose(edges, expected, atol=0.1e-12, rtol=0)
    centres = 1e-9 + (np.arange(127) + 0.5) * UI
    decided = (np.interp(centres, time, vp - vn) > 0).astype(int).tolist()
    assert decided == bits
    assert np.allclose(np.interp(centres, time, (vp + vn) / 2), 1.2)


def test_bits_file_round_trip(tmp_path):
    bits = prbs7(300, 0x33)
    path = tmp_path / "sent.txt"
    write_bits(path, bits)
    assert read_bits(path) == bits


@pytest.mark.parametrize("bits", [[], [0, 1, 2], [0, 1, None], [True, False]])
def test_bad_bits_fail(bits):
    with pytest.raises(ValueError):
        leg_points(bits, common_mode=1.3)


@pytest.mark.parametrize("options", [{"amplitude": 0}, {"edge": 0}, {"edge": UI}, {"start": -1e-9}])
def test_bad_options_fail(options):
    with pytest.raises(ValueError):
        leg_points([0, 1, 0], common_mode=1.3, **options)


def test_command_line(tmp_path):
    from hilock.source import main

    deck = tmp_path / "data.spice"
    sent = tmp_path / "sent.txt"
    assert main(["--count", "40", "--seed", "0x5a", "--common-mode", "1.3",
                 "-o", str(deck), "--bits", str(sent)]) == 0
    assert read_bits(sent) == prbs7(40, 0x5A)
    text = deck.read_text()
    assert "Vdatap srcp 0 PWL(" in text and "Vdatan srcn 0 PWL(" in text


def test_far_end_deck_feeds_the_channel_from_50_ohm_a_leg():
    text = far_end_deck([0, 1, 1, 0], 2e-9)
    lines = text.splitlines()
    assert "rsrcp farp tx_p 50" in lines and "rsrcn farn tx_n 50" in lines
    assert "xchannel chp chn padp padn channel" in lines
    assert text.count("10n") == 2
