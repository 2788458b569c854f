#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# startup_post.py  Frequency error 20 us after enable and ramp
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import clock_measure  # noqa: E402

ENABLE_TIME = 0.5e-6
RAMP_TIME = 0.0
SETTLE = 20e-6


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        reference = clock_measure.measure_file(os.path.join(folder, "startup_reference.txt"),
                                               start=0.3e-6, min_cycles=6)
        enable = clock_measure.cycle_frequencies_file(os.path.join(folder, "startup_enable.txt"),
                                                      start=ENABLE_TIME + SETTLE, min_cycles=8)
        ramp = clock_measure.cycle_frequencies_file(os.path.join(folder, "startup_ramp.txt"),
                                                    start=RAMP_TIME + SETTLE, min_cycles=8)
        _, enable_worst = clock_measure.worst_deviation(enable, reference.frequency)
        _, ramp_worst = clock_measure.worst_deviation(ramp, reference.frequency)
    except clock_measure.MeasureError as error:
        print(f"startup_post: {error}", file=sys.stderr)
        return 1

    print(f"f_settled_mhz = {reference.f_mhz:.6f}")
    print(f"enable_error_pct = {100.0 * abs(enable_worst):.4f}")
    print(f"ramp_error_pct = {100.0 * abs(ramp_worst):.4f}")
    print(f"enable_cycles = {len(enable)}")
    print(f"ramp_cycles = {len(ramp)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
