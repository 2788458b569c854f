#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim_post.py  Trimmed frequency after the search
# ----------------------------------------------------------------------------
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import clock_measure  # noqa: E402

SETTLE = 1e-6


def search_time(log_path):
    """End of the search in s, from the deck's own line in its log."""
    try:
        with open(log_path, encoding="utf-8", errors="replace") as handle:
            found = re.findall(r"^search_us = ([-+0-9.eE]+)\s*$", handle.read(), re.MULTILINE)
    except FileNotFoundError:
        raise clock_measure.MeasureError(f"{log_path}: no such file") from None
    if len(found) != 1:
        raise clock_measure.MeasureError(f"{log_path}: expected one search_us line, found {len(found)}")
    return float(found[0]) * 1e-6


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        done = search_time(os.path.join(folder, "run.log"))
        trimmed = clock_measure.measure_file(os.path.join(folder, "trim_clk.txt"),
                                             start=done + SETTLE, min_cycles=8)
    except clock_measure.MeasureError as error:
        print(f"trim_post: {error}", file=sys.stderr)
        return 1

    print(f"f_trimmed_mhz = {trimmed.f_mhz:.6f}")
    print(f"duty_trimmed_pct = {trimmed.duty_pct:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
