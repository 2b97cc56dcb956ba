"""Parameter reader of the lane model."""

import subprocess

import pytest

from conftest import CASES, ROOT

MODEL = ROOT / "build" / "model" / "hilock_model"
VALID = (CASES / "model_params_valid.txt").read_text()


def run_model(path):
    assert MODEL.exists(), "build/model/hilock_model is missing (run make model), so this check cannot run"
    print(f"reading {path.name}")
    return subprocess.run([str(MODEL), f"+params={path}", "+check_params"], capture_output=True, text=True,
                          timeout=60)


def refused(path, reason):
    result = run_model(path)
    assert result.returncode != 0, f"{path.name} was accepted"
    assert "params_ok" not in result.stdout
    assert reason in result.stdout + result.stderr, result.stdout


def edited(tmp_path, old, new):
    assert old in VALID
    path = tmp_path / "edited.txt"
    path.write_text(VALID.replace(old, new, 1))
    return path


def test_valid_file_is_read():
    result = run_model(CASES / "model_params_valid.txt")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "params_ok = 1" in result.stdout
    assert "corner tt_27C_1v80" in result.stdout


def test_garbled_case_is_refused():
    refused(CASES / "model_params_garbled.txt", "lpf_c1 value 1 is not a number: 200p")


def test_missing_file_is_refused(tmp_path):
    refused(tmp_path / "absent.txt", "cannot be opened")


def test_empty_file_is_refused(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    refused(path, "is empty")


def test_missing_key_is_refused(tmp_path):
    refused(edited(tmp_path, "preset_r 29e3\n", ""), "key preset_r is missing")


def test_unknown_key_is_refused(tmp_path):
    refused(edited(tmp_path, "preset_r 29e3\n", "preset_r 29e3\npreset_c 1e-12\n"), "unknown key preset_c")


def test_repeated_key_is_refused(tmp_path):
    refused(edited(tmp_path, "preset_r 29e3\n", "preset_r 29e3\npreset_r 30e3\n"), "key preset_r repeats")


def test_wrong_count_is_refused(tmp_path):
    refused(edited(tmp_path, "lpf_r 8.2e3", "lpf_r 8.2e3 8.3e3"), "lpf_r takes 1 values, got 2")
    refused(edited(tmp_path, "dly_dec 437.0e-12 ", "dly_dec "), "dly_dec takes 64 values, got 63")


def test_table_length_must_match(tmp_path):
    refused(edited(tmp_path, "vco_freq_b2 ", "vco_freq_b2 6.0e8 "), "vco_freq_b2 has 11 values for 10 control points")


@pytest.mark.parametrize("word", ["nan", "inf", "1e", "--1", "0x10", "1.2.3", "5e-3V"])
def test_non_numbers_are_refused(tmp_path, word):
    refused(edited(tmp_path, "latch_offset 5e-3", f"latch_offset {word}"), "is not a number")


def test_falling_frequency_table_is_refused(tmp_path):
    line = next(text for text in VALID.splitlines() if text.startswith("vco_freq_b1 "))
    values = line.split()[1:]
    values[3], values[4] = values[4], values[3]
    refused(edited(tmp_path, line, "vco_freq_b1 " + " ".join(values)), "vco_freq_b1 does not rise at point 4")


def test_falling_delay_table_is_refused(tmp_path):
    refused(edited(tmp_path, "459.5e-12 482.0e-12", "482.0e-12 459.5e-12"), "dly_dec falls from code 1 to 2")


def test_control_points_must_span_the_supply(tmp_path):
    refused(edited(tmp_path, "vco_vctrl 0 ", "vco_vctrl 0.1 "), "not 0 V to vdd")


def test_negative_pump_current_is_refused(tmp_path):
    refused(edited(tmp_path, "cp_data_dn 5e-6", "cp_data_dn -5e-6"), "cp_data_dn must be positive")


def test_first_line_must_name_the_generator(tmp_path):
    path = tmp_path / "no_header.txt"
    path.write_text(VALID.split("\n", 1)[1])
    refused(path, "line 1 is not a comment")


def test_no_parameter_file_given():
    assert MODEL.exists(), "build/model/hilock_model is missing (run make model), so this check cannot run"
    result = subprocess.run([str(MODEL), "+check_params"], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "no +params=FILE given" in result.stdout + result.stderr


def test_unknown_case_is_refused():
    assert MODEL.exists(), "build/model/hilock_model is missing (run make model), so this check cannot run"
    result = subprocess.run([str(MODEL), f"+params={CASES / 'model_params_valid.txt'}", "+case=nocase"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "unknown case nocase" in result.stdout + result.stderr


def band_line(band):
    return next(text for text in VALID.splitlines() if text.startswith(f"vco_freq_b{band} "))


def test_four_band_file_is_refused(tmp_path):
    path = tmp_path / "four_bands.txt"
    path.write_text("".join(line for line in VALID.splitlines(True)
                            if not line.startswith(("vco_freq_b4", "vco_freq_b5", "vco_freq_b6", "vco_freq_b7"))))
    refused(path, "the file holds 4 ring tables, 8 are needed")


def test_missing_band_is_refused(tmp_path):
    refused(edited(tmp_path, band_line(6) + "\n", ""), "the file holds 7 ring tables")


def test_garbled_band_is_refused(tmp_path):
    words = band_line(5).split()
    words[4] = "x"
    refused(edited(tmp_path, band_line(5), " ".join(words)), "vco_freq_b5 value 4 is not a number: x")


def test_untimed_mark_only_in_ring_tables(tmp_path):
    refused(edited(tmp_path, "latch_offset 5e-3", "latch_offset -"), "latch_offset value 1 is not a number: -")


def test_band_with_one_timed_point_is_refused(tmp_path):
    words = band_line(7).split()
    words[4:7] = ["-", "-", "-"]
    refused(edited(tmp_path, band_line(7), " ".join(words)), "vco_freq_b7 has 1 timed points")


def test_ring_driven_outside_its_timed_span_stops(tmp_path):
    print("band 0 timed only from 0.6 to 1.2 V, while the preset starts it from an empty C1 at 0 V")
    words = band_line(0).split()
    words[1:4] = ["-", "-", "-"]
    path = edited(tmp_path, band_line(0), " ".join(words))
    result = subprocess.run([str(MODEL), f"+params={path}", "+skip_jitter"], capture_output=True, text=True,
                            timeout=120)
    assert result.returncode != 0
    assert "in band 0, which the block measurements timed only from 0.600 to 1.800 V" in result.stdout + result.stderr


def test_unknown_track_end_is_refused():
    assert MODEL.exists(), "build/model/hilock_model is missing (run make model), so this check cannot run"
    result = subprocess.run([str(MODEL), f"+params={CASES / 'model_params_valid.txt'}", "+track=warm"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "+track takes cold or hot, not warm" in result.stdout + result.stderr


def test_ring_floor_is_read(tmp_path):
    print("band 0 flat from 0 to 0.2 V, the second point 0.04 % below the first; 0.2 % below is refused")
    words = band_line(0).split()
    words[2] = f"{float(words[1]) * 0.9996:.5e}"
    result = run_model(edited(tmp_path, band_line(0), " ".join(words)))
    assert result.returncode == 0, result.stdout
    words[2] = f"{float(words[1]) * 0.998:.5e}"
    refused(edited(tmp_path, band_line(0), " ".join(words)), "vco_freq_b0 does not rise at point 1")
