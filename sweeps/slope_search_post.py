#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# slope_search_post.py  Drift after both searches on the whole circuit
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import clock_measure  # noqa: E402

# The stored codes reach the pins only once the logic runs, just after the
# operating point, so each record is read from 1 us.
START = 1e-6


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        clocks = {temp: clock_measure.measure_file(os.path.join(folder, f"slope_{temp}.txt"),
                                                   start=START, min_cycles=6)
                  for temp in ("25", "-40", "125")}
    except clock_measure.MeasureError as error:
        print(f"slope_search_post: {error}", file=sys.stderr)
        return 1

    reference = clocks["25"].frequency
    cold = 100.0 * (clocks["-40"].frequency / reference - 1.0)
    hot = 100.0 * (clocks["125"].frequency / reference - 1.0)
    print(f"f_25c_mhz = {clocks['25'].f_mhz:.6f}")
    print(f"dev_cold_pct = {cold:.4f}")
    print(f"dev_hot_pct = {hot:.4f}")
    print(f"drift_pct = {max(abs(cold), abs(hot)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
