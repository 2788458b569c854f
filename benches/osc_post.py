#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# osc_post.py  Frequency and duty from the osc records
# ----------------------------------------------------------------------------
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import clock_measure  # noqa: E402

# The first half period after the .ic release carries the bias kick, so every
# record is read from 0.3 us on.
START = 0.3e-6


def release_voltages(log_path):
    """Each capacitor's voltage in mV 1 ns after its reset opens, from the deck's log."""
    try:
        with open(log_path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise clock_measure.MeasureError(f"{log_path}: no such file") from None
    values = []
    for name in ("release_c1_mv", "release_c2_mv"):
        found = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise clock_measure.MeasureError(f"{log_path}: expected one {name} line, found {len(found)}")
        values.append(float(found[0]))
    return values


def ranged(log_path):
    """Whether the deck ran codes 0 and 63, from its codes_0_63 line."""
    with open(log_path, encoding="utf-8", errors="replace") as handle:
        found = re.findall(r"^codes_0_63 = ([01])\s*$", handle.read(), re.MULTILINE)
    if len(found) != 1:
        raise clock_measure.MeasureError(f"{log_path}: expected one codes_0_63 line, found {len(found)}")
    return found[0] == "1"


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        release = release_voltages(os.path.join(folder, "run.log"))
        mid = clock_measure.measure_file(os.path.join(folder, "osc_code32.txt"), start=START, min_cycles=6)
        step = clock_measure.period_step_file(os.path.join(folder, "osc_code32.txt"), start=START, min_cycles=6)
        low = high = None
        if ranged(os.path.join(folder, "run.log")):
            low = clock_measure.measure_file(os.path.join(folder, "osc_code0.txt"), start=START, min_cycles=2)
            high = clock_measure.measure_file(os.path.join(folder, "osc_code63.txt"), start=START, min_cycles=2)
    except clock_measure.MeasureError as error:
        print(f"osc_post: {error}", file=sys.stderr)
        return 1

    print(f"f_mhz = {mid.f_mhz:.6f}")
    print(f"duty_pct = {mid.duty_pct:.4f}")
    if low is not None:
        print(f"f_code0_mhz = {low.f_mhz:.6f}")
        print(f"f_code63_mhz = {high.f_mhz:.6f}")
    print(f"cycles_code32 = {mid.cycles}")
    print(f"period_step_pct = {100.0 * step:.4f}")
    print(f"release_c1_mv = {release[0]:.3f}")
    print(f"release_c2_mv = {release[1]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
