# ----------------------------------------------------------------------------
# test_clock_measure.py  Tests of the clock frequency and duty measurement
# ----------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "clock_measure.py"

sys.path.insert(0, str(ROOT / "scripts"))
import clock_measure  # noqa: E402


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, check=False)


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def test_records_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(CASES / "make_cases.py"), str(tmp_path)], check=True)
    made = sorted(path.name for path in tmp_path.iterdir())
    assert made == sorted(path.name for path in CASES.glob("*.txt"))
    for name in made:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name


# ----------------------------------------------------------------------------
# Known clocks
# ----------------------------------------------------------------------------

def test_4mhz_50pct():
    clock = clock_measure.measure_file(CASES / "clk_4m0_d50.txt")
    assert clock.f_mhz == pytest.approx(4.0, rel=1e-4)
    assert clock.duty_pct == pytest.approx(50.0, abs=0.05)
    assert clock.cycles == 11


def test_3m7_40pct_unequal_edges():
    clock = clock_measure.measure_file(CASES / "clk_3m7_d40.txt")
    assert clock.f_mhz == pytest.approx(3.7, rel=1e-4)
    # From the falling edge this would read 60 %
    assert clock.duty_pct == pytest.approx(40.0, abs=0.05)


def test_second_signal_is_the_complement():
    first = clock_measure.measure_file(CASES / "two_signals.txt", column=0)
    second = clock_measure.measure_file(CASES / "two_signals.txt", column=1)
    assert first.f_mhz == pytest.approx(4.0, rel=1e-4)
    assert second.f_mhz == pytest.approx(4.0, rel=1e-4)
    assert first.duty_pct == pytest.approx(25.0, abs=0.05)
    assert second.duty_pct == pytest.approx(75.0, abs=0.05)


def test_start_time_keeps_whole_cycles_only():
    clock = clock_measure.measure_file(CASES / "clk_4m0_d50.txt", start=1.0e-6)
    assert clock.first_edge >= 1.0e-6
    assert clock.first_edge == pytest.approx(1.037e-6, abs=1e-12)
    assert clock.f_mhz == pytest.approx(4.0, rel=1e-4)
    assert clock.cycles == 7


def test_given_threshold_moves_duty():
    # 2 ns linear edges: at 0.45 V the high time grows by 1 ns of 250 ns
    clock = clock_measure.measure_file(CASES / "clk_4m0_d50.txt", threshold=0.45)
    assert clock.threshold == 0.45
    assert clock.duty_pct == pytest.approx(50.4, abs=0.01)


def test_command_line_prints_figures():
    result = run_script(CASES / "clk_3m7_d40.txt")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["f_mhz"] == pytest.approx(3.7, rel=1e-4)
    assert values["duty_pct"] == pytest.approx(40.0, abs=0.05)


# ----------------------------------------------------------------------------
# Worst case over records
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values, index, deviation", [
    ([3.95, 4.08], 1, +0.02),
    ([4.08, 3.95], 0, +0.02),
    ([3.90, 4.02], 0, -0.025),
    ([4.02, 3.90], 1, -0.025),
])
def test_worst_deviation_in_both_orders(values, index, deviation):
    found_index, found = clock_measure.worst_deviation(values, 4.0)
    assert found_index == index
    assert found == pytest.approx(deviation, abs=1e-12)


def test_worst_deviation_needs_values():
    with pytest.raises(clock_measure.MeasureError):
        clock_measure.worst_deviation([], 4.0)


def test_command_line_worst_in_both_orders():
    files = [CASES / "clk_4m0_d50.txt", CASES / "clk_3m7_d40.txt"]
    for order in (files, files[::-1]):
        result = run_script(*order, "--reference-mhz", 4.0)
        assert result.returncode == 0, result.stderr
        values = figures(result.stdout)
        assert values["f_mhz"] == pytest.approx(3.7, rel=1e-4)
        assert values["worst_pct"] == pytest.approx(-7.5, abs=0.01)
        assert values["duty_pct"] == pytest.approx(40.0, abs=0.05)


# ----------------------------------------------------------------------------
# Records that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("truncated.txt", "truncated record"),
    ("no_crossing.txt", "no crossing"),
    ("garbled.txt", "garbled line"),
    ("backwards.txt", "time runs backwards"),
    ("absent.txt", "no such file"),
])
def test_bad_record_fails(name, message):
    with pytest.raises(clock_measure.MeasureError, match=message):
        clock_measure.measure_file(CASES / name)

    result = run_script(CASES / name)
    assert result.returncode != 0
    assert message in result.stderr
    assert "f_mhz" not in result.stdout


def test_start_after_last_edges_is_truncated():
    with pytest.raises(clock_measure.MeasureError, match="truncated record"):
        clock_measure.measure_file(CASES / "clk_4m0_d50.txt", start=2.5e-6)


def test_text_in_value_column_fails(tmp_path):
    record = tmp_path / "text.txt"
    lines = (CASES / "clk_4m0_d50.txt").read_text().splitlines()
    lines[40] = lines[40].split()[0] + " 0.9x"
    record.write_text("\n".join(lines) + "\n")
    with pytest.raises(clock_measure.MeasureError, match="garbled line"):
        clock_measure.measure_file(record)


# ----------------------------------------------------------------------------
# Cycle by cycle
# ----------------------------------------------------------------------------

def test_cycle_frequencies_follow_a_step():
    frequencies = clock_measure.cycle_frequencies_file(CASES / "clk_step.txt")
    assert len(frequencies) == 13
    assert frequencies[:5] == pytest.approx([3.0e6] * 5, rel=1e-4)
    assert frequencies[5:] == pytest.approx([4.0e6] * 8, rel=1e-4)


def test_cycle_frequencies_from_start_time():
    frequencies = clock_measure.cycle_frequencies_file(CASES / "clk_step.txt", start=1.9e-6)
    assert len(frequencies) == 8
    assert frequencies == pytest.approx([4.0e6] * 8, rel=1e-4)


def test_cycle_frequencies_worst_is_the_slow_cycle():
    frequencies = clock_measure.cycle_frequencies_file(CASES / "clk_step.txt")
    index, deviation = clock_measure.worst_deviation(frequencies, 4.0e6)
    assert index < 5
    assert deviation == pytest.approx(-0.25, rel=1e-3)
    index, deviation = clock_measure.worst_deviation(list(reversed(frequencies)), 4.0e6)
    assert index >= len(frequencies) - 5
    assert deviation == pytest.approx(-0.25, rel=1e-3)


@pytest.mark.parametrize("name", ["truncated.txt", "no_crossing.txt", "garbled.txt", "backwards.txt"])
def test_cycle_frequencies_bad_record_fails(name):
    with pytest.raises(clock_measure.MeasureError):
        clock_measure.cycle_frequencies_file(CASES / name, min_cycles=3)


def test_cycle_frequencies_too_few_after_start_fails():
    with pytest.raises(clock_measure.MeasureError, match="truncated"):
        clock_measure.cycle_frequencies_file(CASES / "clk_step.txt", start=3.5e-6, min_cycles=3)


# ----------------------------------------------------------------------------
# Cycle-to-cycle change of the period
# ----------------------------------------------------------------------------

WANDER_MEAN = sum([250, 250, 252, 250, 247, 250, 250, 250]) / 8


def test_period_step_of_a_wandering_clock():
    step = clock_measure.period_step_file(CASES / "clk_wander.txt")
    assert step == pytest.approx(3.0 / WANDER_MEAN, rel=1e-4)


def test_period_step_of_a_steady_clock_is_zero():
    assert clock_measure.period_step_file(CASES / "clk_4m0_d50.txt") == pytest.approx(0.0, abs=1e-6)


def test_period_step_across_a_frequency_step():
    # 333.3 ns to 250 ns, over a mean of five slow and eight fast cycles
    mean = (5 / 3.0e6 + 8 / 4.0e6) / 13
    step = clock_measure.period_step_file(CASES / "clk_step.txt")
    assert step == pytest.approx((1 / 3.0e6 - 1 / 4.0e6) / mean, rel=1e-4)


@pytest.mark.parametrize("periods, expected", [
    ([250.0, 252.0, 250.0, 247.0, 250.0], 3.0),
    ([250.0, 247.0, 250.0, 252.0, 250.0], 3.0),
    ([100.0, 100.0, 130.0], 30.0),
    ([130.0, 100.0, 100.0], 30.0),
])
def test_largest_period_step_in_both_orders(periods, expected):
    mean = sum(periods) / len(periods)
    assert clock_measure.largest_period_step(periods) == pytest.approx(expected / mean)


def test_largest_period_step_needs_two_periods():
    with pytest.raises(clock_measure.MeasureError, match="at least 2"):
        clock_measure.largest_period_step([250.0])


@pytest.mark.parametrize("name", ["truncated.txt", "no_crossing.txt", "garbled.txt", "backwards.txt"])
def test_period_step_bad_record_fails(name):
    with pytest.raises(clock_measure.MeasureError):
        clock_measure.period_step_file(CASES / name, min_cycles=3)
