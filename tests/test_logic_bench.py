"""Logic bench: its parameter sets and the ring tables of its end-band cases."""

import importlib.util
import os
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def run_bench(folder):
    """Run the bench on a folder of sets and return its exit code, output and errors."""
    assert bench.MODEL.is_file(), f"{bench.MODEL} is missing, so the bench cannot be checked (make model)"
    print(f"running the logic bench on the sets in {folder}")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--params", str(folder)],
                            cwd=ROOT, capture_output=True, text=True, timeout=600,
                            env={**os.environ, "SIGNOFF_DIR": str(folder / "out")})
    print(result.stderr)
    return result.returncode, result.stdout, result.stderr


def sets_with(tmp_path, corner, source):
    """Copy the measured sets into tmp_path, with one corner's set replaced by source or left out."""
    for other in bench.CORNERS:
        if other != corner:
            shutil.copy(CASES / f"model_params_{other}.txt", tmp_path / f"model_params_{other}.txt")
    if source is not None:
        shutil.copy(source, tmp_path / f"model_params_{corner}.txt")
    return tmp_path


def test_missing_set_stops_the_bench(tmp_path):
    code, out, errors = run_bench(sets_with(tmp_path, "ss_95C_1v71", None))
    assert code != 0
    assert "ss_95C_1v71: no measured parameter set" in errors
    assert "failures =" not in out


def test_garbled_set_stops_the_bench(tmp_path):
    code, out, errors = run_bench(sets_with(tmp_path, "ss_95C_1v71", CASES / "model_params_garbled.txt"))
    assert code != 0
    assert "ss_95C_1v71: the model refused" in errors
    assert "failures =" not in out


def test_set_of_another_corner_stops_the_bench(tmp_path):
    code, out, errors = run_bench(sets_with(tmp_path, "ff_n40C_1v89", CASES / "model_params_valid.txt"))
    assert code != 0
    assert "ff_n40C_1v89:" in errors and "names corner tt_27C_1v80" in errors
    assert "failures =" not in out


SMALL_SET = """# hand-written set for the end-band cases
corner tt_27C_1v80
vco_vctrl 0 1 2
vco_freq_b0 4e8 5e8 7e8
vco_freq_b7 6e8 8e8 9e8
vco_freq_b5 - 6e8 7e8
vmid 0.5
"""


# Band 0 reaches 625 MHz at 0.25 V (425 MHz before), band 7 at 1.25 V (825 MHz before)
@pytest.mark.parametrize("band, scale", [(0, 625 / 425), (7, 625 / 825)])
def test_end_band_set_moves_every_table(tmp_path, band, scale):
    source = tmp_path / "model_params_tt_27C_1v80.txt"
    source.write_text(SMALL_SET)
    path = bench.end_band_set(source, "tt_27C_1v80", "case", band, tmp_path)
    lines = path.read_text().splitlines()
    print(lines[0])
    assert lines[0].startswith("# Written by benches/logic.py")
    tables = {line.split()[0]: [float(value) for value in line.split()[1:]]
              for line in lines if line.startswith("vco_freq_b") and "-" not in line.split()}
    assert tables["vco_freq_b0"] == pytest.approx([4e8 * scale, 5e8 * scale, 7e8 * scale])
    assert tables["vco_freq_b7"] == pytest.approx([6e8 * scale, 8e8 * scale, 9e8 * scale])
    assert [line for line in lines if line.startswith("vco_freq_b5 - ")], "an untimed point must stay a dash"
    assert "vmid 0.5" in lines and "corner tt_27C_1v80" in lines


def test_end_band_set_with_vmid_between_untimed_points_fails(tmp_path):
    source = tmp_path / "model_params_tt_27C_1v80.txt"
    source.write_text(SMALL_SET.replace("vmid 0.5", "vmid 0.2"))
    with pytest.raises(bench.ParameterError):
        bench.end_band_set(source, "tt_27C_1v80", "case", 5, tmp_path)


def test_end_band_set_without_the_band_fails(tmp_path):
    source = tmp_path / "model_params_tt_27C_1v80.txt"
    source.write_text(SMALL_SET.replace("vco_freq_b7", "vco_freq_b3"))
    with pytest.raises(bench.ParameterError):
        bench.end_band_set(source, "tt_27C_1v80", "case", 7, tmp_path)


# Delays 0, 10, 30, 60, 100 and 150 ps: the middle of codes 0 to 5 lies at 75 ps, 15 ps above code 3 and 25 ps
# below code 4, so the centre in delay is code 3 where the centre in codes is code 2
UNEQUAL = [0.0, 10e-12, 30e-12, 60e-12, 100e-12, 150e-12]


def test_centre_in_delay_of_unequal_steps():
    assert bench.centre_in_delay(UNEQUAL, 0, 5) == 3
    assert bench.centre_in_delay(UNEQUAL, 2, 5) == 4
    assert bench.centre_in_delay(UNEQUAL, 1, 1) == 1


def test_centre_in_delay_takes_the_lower_code_on_a_tie():
    assert bench.centre_in_delay([0.0, 1.0, 2.0, 3.0], 0, 3) == 1
    assert bench.centre_in_delay([0.0, 1.0, 3.0, 4.0], 0, 3) == 1


@pytest.mark.parametrize("first, last", [(3, 2), (-1, 2), (0, 6)])
def test_centre_in_delay_refuses_a_window_outside_the_table(first, last):
    with pytest.raises(ValueError):
        bench.centre_in_delay(UNEQUAL, first, last)


def test_delays_of_a_set_and_of_one_without_the_table(tmp_path):
    delays = bench.delays_of(CASES / "model_params_valid.txt")
    assert len(delays) == 64 and delays[1] == pytest.approx(459.5e-12)
    path = tmp_path / "set.txt"
    path.write_text("corner tt_27C_1v80\nvdd 1.8\n")
    with pytest.raises(bench.ParameterError):
        bench.delays_of(path)


def test_loss_rows_take_the_largest_words_in_either_order():
    assert bench.loss_rows([10, 943, 254], [0, 0]) == (943, 0)
    assert bench.loss_rows([943, 10, 254], [0, 0]) == (943, 0)
    assert bench.loss_rows([254, 10], [1, 0]) == (254, 1)
    assert bench.loss_rows([254, 10], [0, 2]) == (254, 2)


def test_loss_rows_without_a_figure_give_none():
    assert bench.loss_rows([10, None], [0, 0]) is None
    assert bench.loss_rows([10, 20], [None]) is None
    assert bench.loss_rows([], [0]) is None
