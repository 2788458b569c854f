#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# drift_post.py  Worst drift from the trimmed frequency
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import clock_measure  # noqa: E402

# The first two cycles after the .ic release run up to 0.4% slow while VTH
# and the gate lines settle from the core's first kicks. From 0.8 us every
# cycle lies within 0.03% of the settled one, and a 2.1 us record holds at
# least four whole cycles after that at the trimmed frequency.
START = 0.8e-6
CYCLES = 4
TEMPS = ("-40", "-10", "95", "125")
SUPPLIES = ("1.62", "1.8", "1.98")
POINTS = [(temp, supply) for temp in TEMPS for supply in SUPPLIES] + [("25", "1.62"), ("25", "1.98")]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        trimmed = clock_measure.measure_file(os.path.join(folder, "drift_trim.txt"), start=START, min_cycles=CYCLES)
        points = [clock_measure.measure_file(os.path.join(folder, f"drift_{temp}_{supply}.txt"),
                                             start=START, min_cycles=CYCLES)
                  for temp, supply in POINTS]
        worst_index, worst = clock_measure.worst_deviation([point.frequency for point in points],
                                                           trimmed.frequency)
        steps = [clock_measure.period_step_file(os.path.join(folder, name), start=START, min_cycles=CYCLES)
                 for name in ["drift_trim.txt"] + [f"drift_{temp}_{supply}.txt" for temp, supply in POINTS]]
    except clock_measure.MeasureError as error:
        print(f"drift_post: {error}", file=sys.stderr)
        return 1

    print(f"f_trim_mhz = {trimmed.f_mhz:.6f}")
    for (temp, supply), point in zip(POINTS, points):
        name = f"dev_{temp.replace('-', 'm')}c_{supply.replace('.', 'v')}_pct"
        print(f"{name} = {100.0 * (point.frequency / trimmed.frequency - 1.0):.4f}")
    print(f"drift_pct = {100.0 * abs(worst):.4f}")

    # supply spread at each temperature, as a share of the trimmed frequency
    by_point = {key: point.frequency for key, point in zip(POINTS, points)}
    by_point[("25", "1.8")] = trimmed.frequency
    spreads = [abs(by_point[(temp, "1.98")] - by_point[(temp, "1.62")]) / trimmed.frequency
               for temp in TEMPS + ("25",)]
    print(f"supply_spread_pct = {100.0 * max(spreads):.4f}")
    print(f"period_step_pct = {100.0 * max(steps):.4f}")
    temp, supply = POINTS[worst_index]
    print(f"drift_worst_temp = {temp}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
