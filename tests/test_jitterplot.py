"""Jitter plot tests."""

import pytest

from hilock import jitterplot

JTF = "freq_mhz,gain_db\n0.1,0.19\n1,-0.19\n3,-3.34\n30,-24.3\n"
JTOL = "freq_mhz,jtol_uipp\n0.3,3.53\n1,1.59\n10,0.554\n20,0.573\n"


def run_folder(root, corner, jtf=JTF, jtol=JTOL):
    folder = root / "spec" / "model" / corner
    folder.mkdir(parents=True)
    (folder / "jtf_curve.csv").write_text(jtf)
    (folder / "jtol_curve.csv").write_text(jtol)
    return folder


def test_curve_points(tmp_path):
    print("the points come back in MHz and dB, in order")
    folder = run_folder(tmp_path, "tt_27C_1v80")
    points = jitterplot.read_curve(folder / "jtf_curve.csv", "freq_mhz,gain_db")
    assert points == [(0.1, 0.19), (1.0, -0.19), (3.0, -3.34), (30.0, -24.3)]


def test_plots_of_two_corners(tmp_path, capsys):
    print("two corners' curves give jtf.png and jtol.png, and every point is printed")
    folders = [run_folder(tmp_path / "a", "tt_27C_1v80"), run_folder(tmp_path / "b", "ss_95C_1v71")]
    assert jitterplot.main([*map(str, folders), "--output", str(tmp_path)]) == 0
    assert (tmp_path / "jtf.png").stat().st_size > 1000
    assert (tmp_path / "jtol.png").stat().st_size > 1000
    out = capsys.readouterr().out
    assert "jtol ss_95C_1v71: 0.3 MHz 3.530" in out
    assert "jtf tt_27C_1v80: 0.1 MHz 0.190, 1 MHz -0.190, 3 MHz -3.340, 30 MHz -24.300" in out


@pytest.mark.parametrize("jtf", ["freq,gain\n0.1,0.2\n1,0\n3,-3\n", "freq_mhz,gain_db\n0.1,0.2\n1,x\n3,-3\n",
                                 "freq_mhz,gain_db\n1,0.2\n0.1,0\n3,-3\n", "freq_mhz,gain_db\n0.1,0.2\n1,0\n"])
def test_garbled_curve(tmp_path, jtf):
    print(f"a curve {jtf!r} must fail")
    folder = run_folder(tmp_path, "tt_27C_1v80", jtf=jtf)
    assert jitterplot.main([str(folder), "--output", str(tmp_path)]) == 1


def test_missing_curve_and_folder(tmp_path):
    print("a run without its tolerance curve, a folder that is not a model run, and a corner twice must fail")
    folder = run_folder(tmp_path / "a", "tt_27C_1v80")
    (folder / "jtol_curve.csv").unlink()
    assert jitterplot.main([str(folder), "--output", str(tmp_path)]) == 1
    assert jitterplot.main([str(tmp_path), "--output", str(tmp_path)]) == 1
    other = run_folder(tmp_path / "b", "ss_95C_1v71")
    assert jitterplot.main([str(other), str(other), "--output", str(tmp_path)]) == 1
