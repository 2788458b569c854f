#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# curvature_post.py  Knees and VTH correction of the hinge currents
# ----------------------------------------------------------------------------
import math
import os
import sys

TEMP_MIN = -40.0
TEMP_MAX = 125.0
TEMPS = [TEMP_MIN + 5.0 * index for index in range(34)]

# A knee is the zero of the line through the first two sweep points at
# which the hinge current exceeds this.
KNEE_FLOOR_NA = 1.0


class PostError(Exception):
    """A record that gives no trustworthy figure."""


def read_points(path, columns, temps):
    """Rows of `columns` numbers, temperature first, one for each of `temps`, in order of temperature."""
    rows = {}
    try:
        with open(path, encoding="utf-8") as handle:
            for number, line in enumerate(handle, start=1):
                if not line.strip() or line.lstrip().startswith("*"):
                    continue
                try:
                    values = [float(field) for field in line.split()]
                except ValueError:
                    raise PostError(f"{path}:{number}: not a number line") from None
                if len(values) != columns:
                    raise PostError(f"{path}:{number}: {len(values)} columns, expected {columns}")
                if values[0] in rows:
                    raise PostError(f"{path}:{number}: a second point at {values[0]:g} C")
                rows[values[0]] = values[1:]
    except OSError as error:
        raise PostError(f"cannot read {path}: {error.strerror}") from None
    if sorted(rows) != sorted(temps):
        raise PostError(f"{path}: {len(rows)} points at {sorted(rows)}, expected {len(temps)} from "
                        f"{min(temps):g} C to {max(temps):g} C")
    return [rows[temp] for temp in sorted(temps)]


def knee(temps, current, rising):
    """Zero of the line through the first two points above the floor, from the knee's side."""
    order = list(range(len(temps))) if rising else list(reversed(range(len(temps))))
    above = [index for index in order if current[index] > KNEE_FLOOR_NA]
    if len(above) < 2 or above[1] != above[0] + (1 if rising else -1):
        raise PostError("the hinge current does not rise steadily past its knee")
    first, second = above[0], above[1]
    slope = (current[second] - current[first]) / (temps[second] - temps[first])
    if slope == 0.0 or (slope > 0.0) != rising:
        raise PostError("the hinge current falls away from its knee")
    return temps[first] - current[first] / slope


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        on = read_points(os.path.join(folder, "curvature_on.txt"), 4, TEMPS)
        off = read_points(os.path.join(folder, "curvature_off.txt"), 2, [TEMP_MIN, TEMP_MAX])
        hot, cold, vth_on = ([row[k] for row in on] for k in range(3))
        vth_off = [row[0] for row in off]
        if not all(0.5 < value < 1.1 for value in vth_on + vth_off):
            raise PostError("VTH outside 0.5 V to 1.1 V, so the bandgap is not running")
        knee_hot = knee(TEMPS, hot, rising=True)
        knee_cold = knee(TEMPS, cold, rising=False)
    except PostError as error:
        print(f"curvature_post: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(folder, "curvature_on.txt"), encoding="utf-8") as handle:
        transient_points = sum(1 for line in handle if line.startswith("* transient point"))
    correction = [100.0 * (vth_on[0] / vth_off[0] - 1.0), 100.0 * (vth_on[-1] / vth_off[-1] - 1.0)]
    if any(math.isnan(value) for value in correction):
        print("curvature_post: the VTH correction is not a number", file=sys.stderr)
        return 1
    print(f"i_hot_na = {hot[-1]:.4f}")
    print(f"i_cold_na = {cold[0]:.4f}")
    print(f"leak_na = {max(hot[0], cold[-1]):.5f}")
    print(f"off_mid_na = {hot[TEMPS.index(40.0)] + cold[TEMPS.index(40.0)]:.5f}")
    print(f"transient_points = {transient_points}")
    print(f"knee_hot_c = {knee_hot:.2f}")
    print(f"knee_cold_c = {knee_cold:.2f}")
    print(f"vth_corr_cold_pct = {correction[0]:.4f}")
    print(f"vth_corr_hot_pct = {correction[1]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
