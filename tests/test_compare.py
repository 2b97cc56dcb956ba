"""Bit comparison tests."""

import random

import pytest

from conftest import CASES
from hilock.compare import compare_bits, read_bits
from hilock.prbs import prbs7

SENT = prbs7(600, 0x5A)


def flipped(bits, positions):
    bits = list(bits)
    for position in positions:
        bits[position] ^= 1
    return bits


def test_shifted_stream_aligns():
    print("aligning a received window at lag 37")
    result = compare_bits(SENT[37:337], SENT)
    assert (result.errors, result.bits, result.lag) == (0, 300, 37)


def test_smallest_lag_of_a_periodic_stream():
    result = compare_bits(SENT[300:500], SENT)
    assert result.errors == 0
    assert result.lag == 300 % 127


def test_injected_errors_counted():
    received = flipped(SENT[90:390], [0, 5, 150, 299])
    result = compare_bits(received, SENT)
    assert (result.errors, result.bits, result.lag) == (4, 300, 90)


def test_inverted_stream_is_errors():
    received = [1 - bit for bit in SENT[10:264]]
    result = compare_bits(received, SENT)
    print(f"inverted stream: {result.errors} errors in {result.bits}")
    assert result.errors > result.bits // 3


@pytest.mark.parametrize("first_errors, second_errors", [(1, 3), (3, 1)])
def test_better_lag_wins_in_either_order(first_errors, second_errors):
    generator = random.Random(7)
    pattern = [generator.randint(0, 1) for _ in range(64)]
    filler = [generator.randint(0, 1) for _ in range(200)]
    first = flipped(pattern, range(0, 2 * first_errors, 2))
    second = flipped(pattern, range(1, 2 * second_errors, 2))
    sent = filler[:50] + first + filler[50:120] + second + filler[120:]
    result = compare_bits(pattern, sent)
    assert result.errors == min(first_errors, second_errors)
    assert result.lag == (50 if first_errors < second_errors else 50 + 64 + 70)


def test_string_input():
    text = "".join(map(str, SENT))
    assert compare_bits(text[5:105], text) == compare_bits(SENT[5:105], SENT)


def test_long_streams():
    sent = prbs7(40000, 0x11)
    received = flipped(sent[12345:32345], [7, 19999])
    result = compare_bits(received, sent)
    assert (result.errors, result.lag) == (2, 12345 % 127)


@pytest.mark.parametrize("received", [[], SENT[:15], [0, 1, 2] + SENT[:20], "0101x" + "0" * 20,
                                      [None] * 20, [True] * 20, [0.5] * 20])
def test_bad_received_fails(received):
    with pytest.raises(ValueError):
        compare_bits(received, SENT)


def test_bad_sent_fails():
    with pytest.raises(ValueError):
        compare_bits(SENT[:20], SENT[:19])
    with pytest.raises(ValueError):
        compare_bits(SENT[:20], SENT[:100] + [2])


def test_bit_files_fail(tmp_path):
    with pytest.raises(ValueError):
        read_bits(CASES / "bits_garbled.txt")
    with pytest.raises(FileNotFoundError):
        read_bits(tmp_path / "absent.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(ValueError):
        read_bits(empty)


def test_one_bit_a_line(tmp_path):
    path = tmp_path / "lines.txt"
    path.write_text("\n".join(map(str, SENT[:40])) + "\n")
    assert read_bits(path) == SENT[:40]
