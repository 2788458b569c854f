#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_cases.py  Synthetic wrdata clock records for the tests
# ----------------------------------------------------------------------------

"""Writes the records into this folder, or into the folder given."""

import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
VDD = 1.8


# ----------------------------------------------------------------------------
# Waveform
# ----------------------------------------------------------------------------

def sample(corners, stop, count, step):
    """Piecewise-linear waveform through corners, on a regular grid plus every corner."""
    grid = [index * step for index in range(count)]
    times = sorted(set(grid) | {time for time, _ in corners if 0.0 <= time <= stop})
    values, position = [], 0
    for time in times:
        while position + 1 < len(corners) and corners[position + 1][0] <= time:
            position += 1
        (t0, v0), (t1, v1) = corners[position], corners[position + 1]
        values.append(v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0))
    return times, values


def clock(frequency, duty, rise, fall, stop, delay=0.0, step=5e-9, low=0.0, high=VDD):
    """Trapezoidal clock whose mid-swing crossings give exactly frequency and duty.

    The first rising crossing is at delay. Samples fall on a regular grid plus
    every corner of every edge, as ngspice places breakpoints there.
    """
    period = 1.0 / frequency
    corners = []
    start = delay - period
    while start < stop + period:
        fall_at = start + duty * period
        corners += [(start - rise / 2, low), (start + rise / 2, high),
                    (fall_at - fall / 2, high), (fall_at + fall / 2, low)]
        start += period

    return sample(corners, stop, int(round(stop / step)) + 1, step)


def clock_periods(periods, duty, rise, fall, delay, step=5e-9, low=0.0, high=VDD):
    """Trapezoidal clock whose cycles take the given periods in turn, from a rise at delay."""
    starts = [delay]
    for period in periods:
        starts.append(starts[-1] + period)
    stop = starts[-1] + 0.5 * periods[-1]

    corners = [(0.0, low)]
    for start, period in zip(starts, periods + [periods[-1]]):
        fall_at = start + duty * period
        corners += [(start - rise / 2, low), (start + rise / 2, high),
                    (fall_at - fall / 2, high), (fall_at + fall / 2, low)]
    corners.append((stop + periods[-1], low))

    return sample(corners, stop, int(stop / step) + 1, step)


def write(folder, name, columns, header=None):
    lines = [header] if header else []
    for row in zip(*columns):
        lines.append(" ".join(f"{value:.9e}" for value in row))
    (folder / name).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def main(folder=HERE):
    folder = pathlib.Path(folder)
    # 4.0 MHz, 50 %, starting high mid-cycle
    times, values = clock(4.0e6, 0.50, 2e-9, 2e-9, 3e-6, delay=37e-9)
    write(folder, "clk_4m0_d50.txt", [times, values])

    # 3.7 MHz, 40 %, unequal edges, with the names line of wr_vecnames
    times, values = clock(3.7e6, 0.40, 6e-9, 3e-9, 4e-6, delay=110e-9)
    write(folder, "clk_3m7_d40.txt", [times, values], header="time v(clk_out)")

    # Two signals: a 25 % clock and its complement
    times, values = clock(4.0e6, 0.25, 2e-9, 2e-9, 2e-6, delay=20e-9)
    write(folder, "two_signals.txt", [times, values, times, [VDD - value for value in values]])

    # 3.0 MHz up to 2 us, then 4.0 MHz, as a clock that settles late
    slow_times, slow_values = clock(3.0e6, 0.50, 2e-9, 2e-9, 2e-6 - 1e-9, delay=2e-6 - 6 / 3.0e6)
    fast_times, fast_values = clock(4.0e6, 0.50, 2e-9, 2e-9, 2e-6, delay=0.0)
    times = slow_times + [2e-6 + time for time in fast_times if time > 0.0]
    values = slow_values + [value for time, value in zip(fast_times, fast_values) if time > 0.0]
    write(folder, "clk_step.txt", [times, values])

    # Periods that wander by 2 ns and then by 3 ns from one cycle to the next
    periods = [250e-9, 250e-9, 252e-9, 250e-9, 247e-9, 250e-9, 250e-9, 250e-9]
    times, values = clock_periods(periods, 0.50, 2e-9, 2e-9, delay=40e-9)
    write(folder, "clk_wander.txt", [times, values])

    # Only two whole cycles
    times, values = clock(4.0e6, 0.50, 2e-9, 2e-9, 0.6e-6, delay=20e-9)
    write(folder, "truncated.txt", [times, values])

    # Stuck high
    times = [index * 5e-9 for index in range(401)]
    write(folder, "no_crossing.txt", [times, [VDD] * len(times)])

    # One line cut short, as by an interrupted write
    times, values = clock(4.0e6, 0.50, 2e-9, 2e-9, 2e-6, delay=20e-9)
    write(folder, "garbled.txt", [times, values])
    lines = (folder / "garbled.txt").read_text().splitlines()
    lines[300] = lines[300][:14]
    (folder / "garbled.txt").write_text("\n".join(lines) + "\n")

    # A sample whose time steps backwards
    times, values = clock(4.0e6, 0.50, 2e-9, 2e-9, 2e-6, delay=20e-9)
    times[250], times[251] = times[251], times[250]
    write(folder, "backwards.txt", [times, values])


if __name__ == "__main__":
    main(*sys.argv[1:2])
