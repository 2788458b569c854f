#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# slope_post.py  Slope step and 25 C current change of the summer
# ----------------------------------------------------------------------------
import os
import sys

TEMPS = (-40.0, 25.0, 125.0)
CODES = range(16)
NOMINAL = 8

# I_SUM is read 1.0 us and 1.9 us after each code change. A hold whose two
# readings differ by more than SETTLE_LIMIT has not settled and voids the
# run, and a VTH below VTH_MIN means that the bias never started.
SETTLE_LIMIT = 5e-4
VTH_MIN = 0.5


def read_points(path):
    points = {}
    with open(path, encoding="utf-8") as handle:
        for number, line in enumerate(handle, start=1):
            if line.startswith("*") or not line.strip():
                continue
            fields = line.split()
            if len(fields) != 5:
                raise ValueError(f"{path}:{number}: expected five fields, found {len(fields)}")
            temp, code, mid, late, vth = (float(field) for field in fields)
            points[(temp, int(code))] = (mid, late, vth)
    return points


def figures(points):
    missing = [(temp, code) for temp in TEMPS for code in CODES if (temp, code) not in points]
    if missing:
        raise ValueError(f"no reading at {missing[0][0]:g} C, code {missing[0][1]}")
    vth_min = min(vth for _, _, vth in points.values())
    if vth_min < VTH_MIN:
        raise ValueError(f"VTH fell to {vth_min:.3f} V, the bias did not start")
    settle = max(abs(mid / late - 1.0) for mid, late, _ in points.values())
    if settle > SETTLE_LIMIT:
        raise ValueError(f"I_SUM still moved by {100 * settle:.4f}% within a hold")

    def current(temp, code):
        return points[(temp, code)][1]

    tilt = [current(125.0, code) / current(-40.0, code) for code in CODES]
    steps = [100.0 * (tilt[code + 1] / tilt[code] - 1.0) for code in range(15)]
    change25 = [100.0 * abs(current(25.0, code) / current(25.0, NOMINAL) - 1.0) for code in CODES]
    return [("slope_step_min_pct", min(steps)),
            ("slope_step_max_pct", max(steps)),
            ("slope_step_mean_pct", 100.0 * ((tilt[15] / tilt[0]) ** (1.0 / 15.0) - 1.0)),
            ("slope_range_pct", 100.0 * (tilt[15] / tilt[0] - 1.0)),
            ("slope_isum25_pct", max(change25)),
            ("isum25_code8_ua", 1e6 * current(25.0, NOMINAL)),
            ("settle_ppm", 1e6 * settle),
            ("vth_min_v", vth_min)]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        values = figures(read_points(os.path.join(folder, "slope_points.txt")))
    except (OSError, ValueError) as error:
        print(f"slope_post: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
