# ----------------------------------------------------------------------------
# test_core_post.py  Tests of the core bench's delay measurement
# ----------------------------------------------------------------------------

import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "core_post.py"

spec = importlib.util.spec_from_file_location("core_post", SCRIPT)
core_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core_post)


# ----------------------------------------------------------------------------
# Delays
# ----------------------------------------------------------------------------

def test_delay_to_the_next_edge_of_its_sense():
    crossings = [100e-9, 350e-9]
    edges = [(98e-9, True), (104e-9, False), (106e-9, True), (357e-9, True)]
    assert core_post.delays(crossings, edges, True) == pytest.approx([6e-9, 7e-9])
    assert core_post.delays(crossings, edges, False) == pytest.approx([4e-9])


@pytest.mark.parametrize("order", [1, -1])
def test_largest_delay_in_both_orders(order):
    crossings = [100e-9, 300e-9, 500e-9][::order]
    edges = sorted([(105e-9, True), (309e-9, True), (506e-9, True)])
    found = core_post.delays(sorted(crossings), edges, True)
    assert max(found) == pytest.approx(9e-9)
    assert min(found) == pytest.approx(5e-9)


def test_ramp_crossings_follow_the_threshold():
    times = [index * 1e-9 for index in range(11)]
    ramp = [0.1 * index for index in range(11)]
    threshold = [0.8] * 4 + [0.45] * 7
    # The ramp would meet 0.8 V at 8 ns, but the threshold has dropped to 0.45 V
    assert core_post.ramp_crossings(times, ramp, threshold, 0.0) == pytest.approx([4.5e-9])


def test_ramp_slope_of_a_straight_ramp():
    times = [index * 1e-9 for index in range(101)]
    ramp = [0.01 * index for index in range(101)]
    threshold = [0.8] * 101
    assert core_post.ramp_slopes(times, ramp, threshold, 0.0) == pytest.approx([1e7])


# ----------------------------------------------------------------------------
# Bad records
# ----------------------------------------------------------------------------

def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True, check=False)


def test_missing_record_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_garbled_record_fails(tmp_path):
    (tmp_path / "core_nodes.txt").write_text("0 0 0 0 0 0 0 0 0 0 0 0\n1e-9 0 1e-9 0\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "garbled" in result.stderr


def test_too_few_cycles_fails(tmp_path):
    lines = [" ".join(f"{time:.9e} {value}" for value in (1.8, 0.1, 0.1, 0.8, 1e-5, 0.0))
             for time in (index * 1e-9 for index in range(100))]
    (tmp_path / "core_nodes.txt").write_text("\n".join(lines) + "\n")
    assert run(tmp_path).returncode != 0
