"""Training trace plot tests."""

import struct

import pytest

from hilock.traceplot import errors_by_code, main, phases, read_trace, unsynced_codes, write_trace_plot

from conftest import CASES

KNOWN = CASES / "trace_training.csv"


def test_known_trace_gives_a_png(tmp_path):
    path = tmp_path / "trace.png"
    print(f"plotting {KNOWN.name}")
    assert main([str(KNOWN), "-o", str(path)]) == 0
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", header[16:24]) == (640, 560)


def test_errors_at_each_code():
    counts = errors_by_code(read_trace(KNOWN))
    assert counts == {0: 5, 1: 2, 2: 0, 3: 0, 4: 0, 5: 0, 6: 1, 7: 7}


def test_phases_in_order():
    spans = phases(read_trace(KNOWN))
    assert [name for name, _, _ in spans] == ["band search", "reference lock", "code search"]
    assert spans[0][1:] == pytest.approx((0.0, 1.75))
    assert spans[1][1:] == pytest.approx((2.0, 3.25))
    assert spans[2][1:] == pytest.approx((3.5, 8.75))


def test_a_count_that_falls_is_a_restart(tmp_path):
    lines = KNOWN.read_text().splitlines()
    header = next(line for line in lines if line.startswith("time_us"))
    path = tmp_path / "restart.csv"
    path.write_text("\n".join([header, "0,0.9,625,1,4,0,0,1,6,8", "1,0.9,625,1,4,0,0,1,0,8",
                               "2,0.9,625,1,5,0,0,1,3,8"]) + "\n")
    assert errors_by_code(read_trace(path)) == {4: 0, 5: 3}


def test_missing_trace_fails(tmp_path):
    assert main([str(tmp_path / "absent.csv"), "-o", str(tmp_path / "trace.png")]) == 1
    assert not (tmp_path / "trace.png").exists()
    with pytest.raises(OSError):
        read_trace(tmp_path / "absent.csv")


@pytest.mark.parametrize("change", ["drop_column", "short_row", "word", "nan", "backward", "half_code", "empty"])
def test_garbled_trace_fails(tmp_path, change):
    lines = [line for line in KNOWN.read_text().splitlines() if not line.startswith("#")]
    if change == "drop_column":
        lines = [",".join(line.split(",")[:-1]) for line in lines]
    elif change == "short_row":
        lines[5] = ",".join(lines[5].split(",")[:-2])
    elif change == "word":
        lines[5] = lines[5].replace("0.9", "high", 1)
    elif change == "nan":
        lines[5] = lines[5].replace("0.9", "nan", 1)
    elif change == "backward":
        lines[3], lines[4] = lines[4], lines[3]
    elif change == "half_code":
        fields = lines[20].split(",")
        fields[4] = "3.5"
        lines[20] = ",".join(fields)
    else:
        lines = []
    path = tmp_path / "garbled.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        read_trace(path)
    assert main([str(path), "-o", str(tmp_path / "trace.png")]) == 1


def test_a_code_that_never_synchronises_is_errored(tmp_path):
    lines = [line for line in KNOWN.read_text().splitlines() if not line.startswith("#")]
    rows = [lines[0] + ",synced"]
    for line in lines[1:]:
        fields = line.split(",")
        never = fields[7] == "1" and fields[4] in ("2", "5")
        rows.append(line + (",0" if never or fields[7] == "0" else ",1"))
    path = tmp_path / "synced.csv"
    path.write_text("\n".join(rows) + "\n")
    trace = read_trace(path)
    assert unsynced_codes(trace) == [2, 5]
    assert write_trace_plot(tmp_path / "trace.png", trace) == [0, 1, 2, 5, 6, 7]
    assert write_trace_plot(tmp_path / "known.png", read_trace(KNOWN)) == [0, 1, 6, 7]
