#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# core_post.py  Period, duty and delay of the core alone
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import clock_measure  # noqa: E402

START = 0.5e-6
MIN_CYCLES = 6

# wrdata columns
CLOCK, RAMP1, RAMP2, THRESHOLD, CURRENT1, CURRENT2 = 0, 1, 2, 3, 4, 5


def ramp_crossings(times, ramp, threshold, start):
    """Times where a ramp rises through VTH, after start."""
    difference = [value - level for value, level in zip(ramp, threshold)]
    return [time for time, rising in clock_measure.crossings(times, difference, 0.0)
            if rising and time >= start]


def ramp_slopes(times, ramp, threshold, start, low_share=0.2, high_share=0.8):
    """Slope of each ramp between two shares of VTH, in V/s."""
    low = [value - low_share * level for value, level in zip(ramp, threshold)]
    high = [value - high_share * level for value, level in zip(ramp, threshold)]
    begins = [time for time, rising in clock_measure.crossings(times, low, 0.0) if rising and time >= start]
    ends = [time for time, rising in clock_measure.crossings(times, high, 0.0) if rising and time >= start]
    level = sum(threshold) / len(threshold)
    slopes = []
    for begin in begins:
        end = next((time for time in ends if time > begin), None)
        if end is None:
            break
        slopes.append((high_share - low_share) * level / (end - begin))
    return slopes


def mean_current(times, current1, current2, begin, end):
    """Mean of the summed charging current from begin to end."""
    charge = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], begin), min(times[index], end)
        if right <= left:
            continue
        total_before = current1[index - 1] + current2[index - 1]
        total_after = current1[index] + current2[index]
        charge += 0.5 * (total_before + total_after) * (right - left)
    return charge / (end - begin)


def delays(ramp_times, edges, rising):
    """Time from each VTH crossing to the next clock edge of the given sense."""
    found = []
    for crossing in ramp_times:
        edge = next((time for time, sense in edges if time > crossing and sense == rising), None)
        if edge is None:
            break
        found.append(edge - crossing)
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "core_nodes.txt")
    try:
        times, clock_values = clock_measure.read_wrdata(path, CLOCK)
        _, ramp1 = clock_measure.read_wrdata(path, RAMP1)
        _, ramp2 = clock_measure.read_wrdata(path, RAMP2)
        _, threshold = clock_measure.read_wrdata(path, THRESHOLD)
        _, current1 = clock_measure.read_wrdata(path, CURRENT1)
        _, current2 = clock_measure.read_wrdata(path, CURRENT2)

        clock = clock_measure.measure(times, clock_values, start=START, min_cycles=MIN_CYCLES)
        step = clock_measure.period_step(times, clock_values, start=START, min_cycles=MIN_CYCLES)
        edges = clock_measure.crossings(times, clock_values, clock.threshold)

        # C1 reaching VTH raises CLK_OUT, C2 reaching it lowers CLK_OUT
        delay1 = delays(ramp_crossings(times, ramp1, threshold, START), edges, True)
        delay2 = delays(ramp_crossings(times, ramp2, threshold, START), edges, False)
        if len(delay1) < MIN_CYCLES or len(delay2) < MIN_CYCLES:
            raise clock_measure.MeasureError(f"{path}: {len(delay1)} and {len(delay2)} ramp delays, "
                                             f"at least {MIN_CYCLES} each needed")
        slopes = ramp_slopes(times, ramp1, threshold, START) + ramp_slopes(times, ramp2, threshold, START)
        if len(slopes) < 2 * MIN_CYCLES:
            raise clock_measure.MeasureError(f"{path}: {len(slopes)} ramp slopes, at least {2 * MIN_CYCLES} needed")
    except clock_measure.MeasureError as error:
        print(f"core_post: {error}", file=sys.stderr)
        return 1

    every_delay = delay1 + delay2
    current = mean_current(times, current1, current2, clock.first_edge, clock.last_edge)
    print(f"period_ns = {1e9 / clock.frequency:.4f}")
    print(f"f_mhz = {clock.f_mhz:.6f}")
    print(f"duty_pct = {clock.duty_pct:.4f}")
    print(f"delay_ns = {1e9 * sum(every_delay) / len(every_delay):.4f}")
    print(f"delay_max_ns = {1e9 * max(every_delay):.4f}")
    print(f"delay_c1_ns = {1e9 * sum(delay1) / len(delay1):.4f}")
    print(f"delay_c2_ns = {1e9 * sum(delay2) / len(delay2):.4f}")
    print(f"period_step_pct = {100.0 * step:.4f}")
    print(f"ramp_slope_v_per_us = {1e-6 * sum(slopes) / len(slopes):.5f}")
    print(f"i_charge_ua = {1e6 * current:.5f}")
    print(f"cycles = {clock.cycles}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
