# ----------------------------------------------------------------------------
# test_model.py  Oscillator model checks in Icarus and Verilator
# ----------------------------------------------------------------------------

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
TOP = "denro_osc_check_tb"
SOURCES = [str(ROOT / "tb" / f"{TOP}.sv"), str(ROOT / "model" / "denro_osc.sv")]
CASES = ("enable_low", "start_delay", "frequency", "slope", "slope_tilt", "enable_fall", "re_enable", "unknown_code")


# ----------------------------------------------------------------------------
# Builds
# ----------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on the PATH, so the model cannot be checked in it")
    return path


def run(command, folder, what):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, f"{what} exited with {result.returncode}:\n{output[-3000:]}"
    return result.stdout


def build_icarus(folder):
    run([tool("iverilog"), "-g2012", "-s", TOP, "-o", "check.vvp"] + SOURCES, folder, "iverilog")
    return [tool("vvp"), "-n", "check.vvp"]


def build_verilator(folder):
    run([tool("verilator"), "--binary", "--timing", "-j", "1", "--Mdir", "obj", "--top-module", TOP,
         "-o", "check"] + SOURCES, folder, "verilator")
    return [str(folder / "obj" / "check")]


# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

# Verilator holds no unknown values, so its run reports the unknown-code case
# as two-state and Icarus alone checks it.
@pytest.mark.parametrize("build, unknown_code", [(build_icarus, "pass"), (build_verilator, "two-state")],
                         ids=["icarus", "verilator"])
def test_model_clock(build, unknown_code, tmp_path):
    log = run(build(tmp_path), tmp_path, "simulation")

    misses = [line for line in log.splitlines() if line.startswith("miss: ")]
    assert not misses, "\n".join(misses)

    verdicts = dict(re.findall(r"^case (\S+) +(\S+)$", log, re.MULTILINE))
    expected = {name: "pass" for name in CASES}
    expected["unknown_code"] = unknown_code
    assert verdicts == expected, log
    assert re.findall(r"^failures = (\d+)$", log, re.MULTILINE) == ["0"], log
