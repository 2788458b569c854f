# ----------------------------------------------------------------------------
# test_slope_post.py  Tests of the slope step and 25 C change figures
# ----------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "slope_post.py"

TEMPS = (25.0, -40.0, 125.0)


def currents(step_hot, step_cold, step_25=0.0, base=9.3e-6):
    """I_SUM by temperature and code, with fixed relative steps per code."""
    change = {125.0: step_hot, -40.0: step_cold, 25.0: step_25}
    return {(temp, code): base * (1.0 + change[temp] * (code - 8)) for temp in TEMPS for code in range(16)}


def write_points(folder, values, vth=0.80, settle=0.0, skip=None):
    lines = ["* temp code isum_mid isum_late vth"]
    for temp in TEMPS:
        for code in range(16):
            if (temp, code) == skip:
                continue
            late = values[(temp, code)]
            lines.append(f"{temp:g} {code} {late * (1.0 + settle):.9e} {late:.9e} {vth:.6f}")
    (folder / "slope_points.txt").write_text("\n".join(lines) + "\n")


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True, check=False)


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_steps_of_a_linear_summer(tmp_path):
    write_points(tmp_path, currents(8e-4, -4e-4, 1e-4))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    tilt = [(1.0 + 8e-4 * (code - 8)) / (1.0 - 4e-4 * (code - 8)) for code in range(16)]
    steps = [100.0 * (tilt[code + 1] / tilt[code] - 1.0) for code in range(15)]
    assert values["slope_step_min_pct"] == pytest.approx(min(steps), rel=1e-3)
    assert values["slope_step_max_pct"] == pytest.approx(max(steps), rel=1e-3)
    assert values["slope_range_pct"] == pytest.approx(100.0 * (tilt[15] / tilt[0] - 1.0), rel=1e-3)
    assert values["slope_isum25_pct"] == pytest.approx(0.08, rel=1e-3)
    assert values["isum25_code8_ua"] == pytest.approx(9.3, rel=1e-4)


def test_a_falling_step_reads_negative(tmp_path):
    write_points(tmp_path, currents(-8e-4, 4e-4))
    values = figures(run(tmp_path).stdout)
    assert values["slope_step_max_pct"] < 0.0


# ----------------------------------------------------------------------------
# Runs that must fail
# ----------------------------------------------------------------------------

def test_missing_point_fails(tmp_path):
    write_points(tmp_path, currents(8e-4, -4e-4), skip=(125.0, 15))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "no reading at 125 C, code 15" in result.stderr


def test_unsettled_hold_fails(tmp_path):
    write_points(tmp_path, currents(8e-4, -4e-4), settle=1e-3)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "still moved" in result.stderr


def test_zero_current_state_fails(tmp_path):
    write_points(tmp_path, currents(8e-4, -4e-4), vth=0.001)
    assert run(tmp_path).returncode != 0


def test_missing_file_fails(tmp_path):
    assert run(tmp_path).returncode != 0


def test_short_line_fails(tmp_path):
    (tmp_path / "slope_points.txt").write_text("25 0 9.3e-6 9.3e-6\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "expected five fields" in result.stderr
