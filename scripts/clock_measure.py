#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# clock_measure.py  Clock frequency and duty cycle from wrdata records
# ----------------------------------------------------------------------------

"""Frequency and duty cycle of a clock from an ngspice wrdata record.

Only whole cycles between the first and the last rising crossing after the
start time are used, and the high time is taken from each rising crossing to
the falling crossing that follows it.
"""

import argparse
import dataclasses
import math
import sys


class MeasureError(Exception):
    """A record that cannot give a trustworthy figure."""


@dataclasses.dataclass(frozen=True)
class Clock:
    frequency: float
    duty: float
    cycles: int
    first_edge: float
    last_edge: float
    threshold: float

    @property
    def f_mhz(self):
        return self.frequency / 1e6

    @property
    def duty_pct(self):
        return self.duty * 100.0


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_wrdata(path, column=0):
    """Time and value lists of one signal. column counts the signals, from 0."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    times, values = [], []
    width = None
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words:
            continue

        # Names written under 'set wr_vecnames'
        if number == 1 and not any(_is_number(word) for word in words):
            continue

        if width is None:
            width = len(words)
            if width % 2:
                raise MeasureError(f"{path}:{number}: {width} columns, expected pairs of time and value")
            if not 0 <= 2 * column + 1 < width:
                raise MeasureError(f"{path}: signal {column} asked for, the record holds {width // 2}")
        if len(words) != width:
            raise MeasureError(f"{path}:{number}: garbled line, {len(words)} columns instead of {width}")
        try:
            time = float(words[2 * column])
            value = float(words[2 * column + 1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: garbled line, not a number: {line.strip()!r}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise MeasureError(f"{path}:{number}: garbled line, not a finite number: {line.strip()!r}")
        if times and time < times[-1]:
            raise MeasureError(f"{path}:{number}: time runs backwards ({time:.6e} after {times[-1]:.6e})")

        times.append(time)
        values.append(value)

    if len(times) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    return times, values


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def crossings(times, values, threshold):
    """Interpolated crossings as (time, rising) pairs. A sample on the threshold counts as high."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        was_high, is_high = before >= threshold, after >= threshold
        if was_high == is_high:
            continue
        span = after - before
        fraction = (threshold - before) / span
        found.append((times[index - 1] + fraction * (times[index] - times[index - 1]), is_high))
    return found


def _edges_after(times, values, threshold, start):
    """Crossings at or after start, and the threshold used."""
    if len(times) != len(values):
        raise MeasureError("time and value lists differ in length")

    first = next((index for index, time in enumerate(times) if time >= start), None)
    if first is None:
        raise MeasureError(f"the record ends at {times[-1]:.6e} s, before the start time {start:.6e} s")
    if first > 0:
        first -= 1
    times, values = times[first:], values[first:]

    if threshold is None:
        threshold = 0.5 * (min(values) + max(values))

    edges = [edge for edge in crossings(times, values, threshold) if edge[0] >= start]
    if not edges:
        raise MeasureError(f"no crossing of {threshold:.4g} after {start:.6e} s")
    return edges, threshold


def measure(times, values, threshold=None, start=0.0, min_cycles=4):
    """Frequency and duty over the whole cycles after start."""
    if min_cycles < 1:
        raise MeasureError("min_cycles must be at least 1")
    edges, threshold = _edges_after(times, values, threshold, start)

    rises = [index for index, (_, rising) in enumerate(edges) if rising]
    cycles = len(rises) - 1
    if cycles < min_cycles:
        raise MeasureError(f"truncated record: {max(cycles, 0)} whole cycles after {start:.6e} s, "
                           f"at least {min_cycles} needed")

    # Crossings alternate, so the one after a rise is its fall
    high_time = sum(edges[index + 1][0] - edges[index][0] for index in rises[:-1])

    first_edge, last_edge = edges[rises[0]][0], edges[rises[-1]][0]
    span = last_edge - first_edge
    if span <= 0.0:
        raise MeasureError("rising crossings do not advance in time")
    return Clock(frequency=cycles / span, duty=high_time / span, cycles=cycles,
                 first_edge=first_edge, last_edge=last_edge, threshold=threshold)


def cycle_frequencies(times, values, threshold=None, start=0.0, min_cycles=1):
    """Frequency of each whole cycle, rise to rise, that starts at or after start."""
    if min_cycles < 1:
        raise MeasureError("min_cycles must be at least 1")
    edges, _ = _edges_after(times, values, threshold, start)

    rises = [time for time, rising in edges if rising]
    if len(rises) - 1 < min_cycles:
        raise MeasureError(f"truncated record: {max(len(rises) - 1, 0)} whole cycles after {start:.6e} s, "
                           f"at least {min_cycles} needed")
    periods = [later - earlier for earlier, later in zip(rises, rises[1:])]
    if min(periods) <= 0.0:
        raise MeasureError("rising crossings do not advance in time")
    return [1.0 / period for period in periods]


def largest_period_step(periods):
    """Largest change between successive periods, as a share of their mean."""
    if len(periods) < 2:
        raise MeasureError(f"{len(periods)} periods, at least 2 needed for a cycle-to-cycle change")
    mean = sum(periods) / len(periods)
    if mean <= 0.0:
        raise MeasureError("periods must be positive")
    return max(abs(later - earlier) for earlier, later in zip(periods, periods[1:])) / mean


def period_step(times, values, threshold=None, start=0.0, min_cycles=2):
    """Largest cycle-to-cycle change of the period, rise to rise, after start."""
    frequencies = cycle_frequencies(times, values, threshold, start, max(min_cycles, 2))
    return largest_period_step([1.0 / frequency for frequency in frequencies])


def measure_file(path, column=0, threshold=None, start=0.0, min_cycles=4):
    times, values = read_wrdata(path, column)
    return measure(times, values, threshold, start, min_cycles)


def cycle_frequencies_file(path, column=0, threshold=None, start=0.0, min_cycles=1):
    times, values = read_wrdata(path, column)
    return cycle_frequencies(times, values, threshold, start, min_cycles)


def period_step_file(path, column=0, threshold=None, start=0.0, min_cycles=2):
    times, values = read_wrdata(path, column)
    return period_step(times, values, threshold, start, min_cycles)


# ----------------------------------------------------------------------------
# Worst case over records
# ----------------------------------------------------------------------------

def worst_deviation(values, reference):
    """Index and signed relative deviation of the value farthest from reference.

    A tie keeps the earlier value.
    """
    if not values:
        raise MeasureError("no values to choose a worst from")
    if reference == 0:
        raise MeasureError("reference must not be zero")
    worst_index, worst = 0, values[0] / reference - 1.0
    for index, value in enumerate(values[1:], start=1):
        deviation = value / reference - 1.0
        if abs(deviation) > abs(worst):
            worst_index, worst = index, deviation
    return worst_index, worst


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Frequency and duty cycle of a clock in ngspice wrdata records.")
    parser.add_argument("files", nargs="+", help="wrdata records")
    parser.add_argument("--column", type=int, default=0, help="signal index in each record, from 0")
    parser.add_argument("--threshold", type=float, help="crossing level in V, default half the swing")
    parser.add_argument("--start", type=float, default=0.0, help="first time considered, in s")
    parser.add_argument("--min-cycles", type=int, default=4, help="fewest whole cycles accepted")
    parser.add_argument("--reference-mhz", type=float,
                        help="with several records, print the worst deviation from this frequency")
    options = parser.parse_args(argv)
    if len(options.files) > 1 and options.reference_mhz is None:
        parser.error("several records need --reference-mhz")

    try:
        clocks = [measure_file(path, options.column, options.threshold, options.start, options.min_cycles)
                  for path in options.files]
        if len(clocks) == 1:
            print(f"f_mhz = {clocks[0].f_mhz:.6f}")
            print(f"duty_pct = {clocks[0].duty_pct:.4f}")
        else:
            index, deviation = worst_deviation([clock.f_mhz for clock in clocks], options.reference_mhz)
            print(f"f_mhz = {clocks[index].f_mhz:.6f}")
            print(f"worst_pct = {deviation * 100.0:.4f}")
            index, _ = worst_deviation([clock.duty for clock in clocks], 0.5)
            print(f"duty_pct = {clocks[index].duty_pct:.4f}")
    except MeasureError as error:
        print(f"clock_measure: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
