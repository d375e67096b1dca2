"""Steadiness of the channel output while an overload is held.

The table holds time (s) and output (V). The output is averaged over each whole carrier period
of the window, and the figure is the largest distance of those averages from their mean, in
percent of that mean. A mean that is not positive means the loop went the wrong way, and fails.
With --least, the least of those averages is printed too, in mV.
"""
import argparse

import numpy

from measure.data import MeasureError, emit, read_table, run
from measure.settle import PERIOD, STEP


def period_averages(times, values, start, stop):
    """Output averaged over each carrier period from start to stop."""
    times = numpy.asarray(times)
    values = numpy.asarray(values)
    if numpy.any(numpy.diff(times) <= 0):
        raise MeasureError("time does not increase")
    if stop <= start:
        raise MeasureError("window ends before it starts")
    if times[0] > start or times[-1] < stop - STEP / 2:
        raise MeasureError(f"run covers {1e6 * times[0]:g} to {1e6 * times[-1]:g} us, "
                           f"not the window {1e6 * start:g} to {1e6 * stop:g} us")
    periods = int(round((stop - start) / PERIOD))
    if periods < 2:
        raise MeasureError("window holds fewer than two carrier periods")

    width = int(round(PERIOD / STEP))
    grid = start + STEP * (numpy.arange(periods * width) + 0.5)
    sampled = numpy.interp(grid, times, values)
    return sampled.reshape(periods, width).mean(axis=1)


def hold_deviation(times, values, start, stop):
    averages = period_averages(times, values, start, stop)
    mean = averages.mean()
    if mean <= 0:
        raise MeasureError(f"mean output over the hold is {1000 * mean:g} mV, not positive")
    return 100 * numpy.abs(averages - mean).max() / mean, mean


def least_average(times, values, start, stop):
    return period_averages(times, values, start, stop).min()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table")
    parser.add_argument("--name", required=True)
    parser.add_argument("--window", nargs=2, type=float, required=True, metavar=("FROM_US", "TO_US"))
    parser.add_argument("--least", metavar="NAME", help="also print the least period average (mV) as NAME")
    arguments = parser.parse_args()

    rows = read_table(arguments.table, 2)
    times, values = [row[0] for row in rows], [row[1] for row in rows]
    start, stop = (1e-6 * edge for edge in arguments.window)
    deviation, _ = hold_deviation(times, values, start, stop)
    emit(arguments.name, deviation)
    if arguments.least:
        emit(arguments.least, 1000 * least_average(times, values, start, stop))


if __name__ == "__main__":
    run(main)
