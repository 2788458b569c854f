# ----------------------------------------------------------------------------
# test_curvature_post.py  Tests of the hinge knee and VTH correction
# ----------------------------------------------------------------------------

import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "curvature_post.py"

spec = importlib.util.spec_from_file_location("curvature_post", SCRIPT)
curvature_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(curvature_post)

TEMPS = [-40.0 + 5.0 * index for index in range(34)]


def hinge(knee, slope, rising):
    """An ideal hinge current in nA on the sweep grid."""
    return [max(0.0, slope * (temp - knee) if rising else slope * (knee - temp)) for temp in TEMPS]


def write_records(folder, hot, cold, vth_on, vth_off_ends):
    """Points in the order the bench writes them, up from 25 C and then down."""
    order = [index for index, temp in enumerate(TEMPS) if temp >= 25.0]
    order += [index for index, temp in reversed(list(enumerate(TEMPS))) if temp < 25.0]
    lines = ["* temp ihot_na icold_na vth"]
    lines += [f"{TEMPS[index]:g} {hot[index]:.6e} {cold[index]:.6e} {vth_on[index]:.6e}" for index in order]
    (folder / "curvature_on.txt").write_text("\n".join(lines) + "\n")
    (folder / "curvature_off.txt").write_text(
        f"* temp vth\n125 {vth_off_ends[1]:.6e}\n-40 {vth_off_ends[0]:.6e}\n")


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True, check=False)


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("knee, slope", [(62.5, 0.33), (41.0, 0.9)])
def test_hot_knee_of_an_ideal_hinge(knee, slope):
    assert curvature_post.knee(TEMPS, hinge(knee, slope, True), rising=True) == pytest.approx(knee)


@pytest.mark.parametrize("knee, slope", [(10.8, 0.39), (-12.0, 0.2)])
def test_cold_knee_of_an_ideal_hinge(knee, slope):
    assert curvature_post.knee(TEMPS, hinge(knee, slope, False), rising=False) == pytest.approx(knee)


def test_knees_are_not_swapped():
    hot = hinge(65.0, 0.33, True)
    cold = hinge(15.0, 0.35, False)
    assert curvature_post.knee(TEMPS, hot, rising=True) == pytest.approx(65.0)
    assert curvature_post.knee(TEMPS, cold, rising=False) == pytest.approx(15.0)
    with pytest.raises(curvature_post.PostError):
        curvature_post.knee(TEMPS, cold, rising=True)


def test_figures_of_a_whole_record(tmp_path):
    hot = hinge(62.0, 0.33, True)
    cold = hinge(11.0, 0.39, False)
    vth_on = [0.8 * (1.0 - 0.009 * (index in (0, 33))) for index in range(34)]
    write_records(tmp_path, hot, cold, vth_on, (0.8, 0.8))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["knee_hot_c"] == pytest.approx(62.0, abs=0.01)
    assert found["knee_cold_c"] == pytest.approx(11.0, abs=0.01)
    assert found["vth_corr_cold_pct"] == pytest.approx(-0.9, abs=1e-3)
    assert found["vth_corr_hot_pct"] == pytest.approx(-0.9, abs=1e-3)
    assert found["i_hot_na"] == pytest.approx(0.33 * 63.0, abs=1e-3)
    assert found["i_cold_na"] == pytest.approx(0.39 * 51.0, abs=1e-3)
    assert found["leak_na"] == pytest.approx(0.0)


def test_correction_at_each_end_in_both_orders(tmp_path):
    vth_on = [0.8] * 34
    vth_on[0], vth_on[-1] = 0.796, 0.792
    write_records(tmp_path, hinge(62.0, 0.33, True), hinge(11.0, 0.39, False), vth_on, (0.8, 0.8))
    found = figures(run(tmp_path).stdout)
    assert found["vth_corr_cold_pct"] == pytest.approx(-0.5, abs=1e-3)
    assert found["vth_corr_hot_pct"] == pytest.approx(-1.0, abs=1e-3)


# ----------------------------------------------------------------------------
# Bad records
# ----------------------------------------------------------------------------

def test_missing_record_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_garbled_record_fails(tmp_path):
    write_records(tmp_path, hinge(62.0, 0.33, True), hinge(11.0, 0.39, False), [0.8] * 34, (0.8, 0.8))
    lines = (tmp_path / "curvature_on.txt").read_text().splitlines()
    lines[7] = " ".join(lines[7].split()[:2])
    (tmp_path / "curvature_on.txt").write_text("\n".join(lines) + "\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "columns" in result.stderr


def test_short_sweep_fails(tmp_path):
    write_records(tmp_path, hinge(62.0, 0.33, True), hinge(11.0, 0.39, False), [0.8] * 34, (0.8, 0.8))
    lines = (tmp_path / "curvature_on.txt").read_text().splitlines()
    (tmp_path / "curvature_on.txt").write_text("\n".join(lines[:20]) + "\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "expected 34" in result.stderr


def test_repeated_point_fails(tmp_path):
    write_records(tmp_path, hinge(62.0, 0.33, True), hinge(11.0, 0.39, False), [0.8] * 34, (0.8, 0.8))
    lines = (tmp_path / "curvature_on.txt").read_text().splitlines()
    (tmp_path / "curvature_on.txt").write_text("\n".join(lines + [lines[3]]) + "\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "second point" in result.stderr


def test_dead_hinge_fails(tmp_path):
    write_records(tmp_path, [0.0] * 34, hinge(11.0, 0.39, False), [0.8] * 34, (0.8, 0.8))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "knee" in result.stderr


def test_bandgap_not_running_fails(tmp_path):
    write_records(tmp_path, hinge(62.0, 0.33, True), hinge(11.0, 0.39, False), [0.8] * 33 + [0.2], (0.8, 0.8))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "VTH" in result.stderr
