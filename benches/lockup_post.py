#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lockup_post.py  Cycles after a start from the locked state
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import clock_measure  # noqa: E402

START = 0.5e-6


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        clock = clock_measure.measure_file(os.path.join(folder, "lockup_clk.txt"), start=START, min_cycles=1)
    except clock_measure.MeasureError as error:
        print(f"lockup_post: {error}", file=sys.stderr)
        return 1

    print(f"cycles = {clock.cycles}")
    print(f"f_mhz = {clock.f_mhz:.6f}")
    print(f"duty_pct = {clock.duty_pct:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
