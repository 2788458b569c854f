#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# jitter_post.py  Period jitter from the noise spectra of jitter.sp
# ----------------------------------------------------------------------------
import math
import os
import re
import sys

BOLTZMANN = 1.380649e-23

# Noise below 4 kHz changes the frequency over more than 1000 periods and is
# counted as drift, not as period jitter.
F_LOW = 4.0e3
F_OSC = 4.0e6


def spectrum(path, columns=1):
    rows = []
    with open(path, encoding="utf-8") as handle:
        for line in handle:
            fields = line.split()
            if not fields or not re.match(r"^[-+0-9.eE]+$", fields[0]):
                continue
            if len(fields) < columns + 1:
                raise ValueError(f"{path}: short line: {line.strip()}")
            rows.append([float(value) for value in fields[:columns + 1]])
    if len(rows) < 2:
        raise ValueError(f"{path}: no spectrum")
    return rows


def integrate(rows, weight):
    """Trapezoidal integral of density squared times weight(f), from F_LOW up."""
    total = 0.0
    for (f0, n0, *_), (f1, n1, *_) in zip(rows, rows[1:]):
        if f1 <= F_LOW:
            continue
        f0 = max(f0, F_LOW)
        total += 0.5 * (n0 * n0 * weight(f0) + n1 * n1 * weight(f1)) * (f1 - f0)
    return total


def figure(log, name):
    found = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"run.log: expected one {name} line, found {len(found)}")
    return float(found[0])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        with open(os.path.join(folder, "run.log"), encoding="utf-8", errors="replace") as handle:
            log = handle.read()
        current = figure(log, "isum_ua") * 1e-6
        threshold = figure(log, "vth_v")
        r_check = figure(log, "r_check_kohm") * 1e3
        resistor = spectrum(os.path.join(folder, "jitter_res.txt"))
        summed = spectrum(os.path.join(folder, "jitter_isum.txt"))
        reference = spectrum(os.path.join(folder, "jitter_vth.txt"))
        comparator = spectrum(os.path.join(folder, "jitter_comp.txt"), columns=2)
    except (OSError, ValueError) as error:
        print(f"jitter_post: {error}", file=sys.stderr)
        return 1

    # Resistor noise against 4kTR at the run's temperature
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "25")) + 273.15
    r_ratio = resistor[0][1] ** 2 / (4 * BOLTZMANN * kelvin * r_check)

    period = 1.0 / F_OSC
    capacitance = current * period / (2 * threshold)

    # Current noise integrated on the capacitors over one period
    def boxcar(f):
        x = math.pi * f * period
        return period * period * (math.sin(x) / x) ** 2
    jitter_current = math.sqrt(integrate(summed, boxcar)) / current

    # VTH read at two crossings half a period apart
    def two_crossings(f):
        return 4 * math.cos(math.pi * f * period / 2) ** 2
    jitter_threshold = capacitance / current * math.sqrt(integrate(reference, two_crossings))

    # Each comparator decides one crossing. Its input-referred noise is the
    # noise of node B over the low-frequency gain to B, squared.
    gain = comparator[0][1] / comparator[0][2]
    comparator_out = [(f, n / gain) for f, n, _ in comparator]
    input_noise = math.sqrt(integrate(comparator_out, lambda f: 1.0))
    jitter_comparator = math.sqrt(2) * capacitance / current * input_noise

    total = math.sqrt(jitter_current ** 2 + jitter_threshold ** 2 + jitter_comparator ** 2)

    print(f"r_noise_ratio = {r_ratio:.4f}")
    print(f"comparator_noise_uv = {input_noise * 1e6:.2f}")
    print(f"jitter_current_ps = {jitter_current * 1e12:.3f}")
    print(f"jitter_threshold_ps = {jitter_threshold * 1e12:.3f}")
    print(f"jitter_comparator_ps = {jitter_comparator * 1e12:.3f}")
    print(f"jitter_ps = {total * 1e12:.3f}")
    print(f"jitter_ppm = {total / period * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
