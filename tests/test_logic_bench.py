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
