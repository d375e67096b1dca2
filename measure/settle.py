"""Settling time of the channel output after an event, worst over several runs.

Each run is a table of time (s) and output (V). The output is averaged over one carrier
period first, so the 2 MHz ripple does not count as error. A run settles when the averaged
output stays within the band (1 % of its final value) until the end. A run whose final value is
not positive, or not within 30 % of an expected value where one is given, never settled, and
counts as the whole time from the event to the end of the run.
"""
import argparse
import sys

import numpy

from measure.data import MeasureError, emit, read_table, run

PERIOD = 1e-6
FINAL_SPAN = 5e-6
STEP = 10e-9


def settling_time(times, values, start, expect=None, band=0.01, positive=False):
    times = numpy.asarray(times)
    values = numpy.asarray(values)
    if numpy.any(numpy.diff(times) <= 0):
        raise MeasureError("time does not increase")
    end = times[-1]
    if end - start < PERIOD + FINAL_SPAN:
        raise MeasureError(f"run ends {1e6 * (end - start):g} us after the event, too short to judge")

    grid = numpy.arange(start, end, STEP)
    sampled = numpy.interp(grid, times, values)
    width = int(round(PERIOD / STEP))
    kernel = numpy.ones(width) / width
    averaged = numpy.convolve(sampled, kernel, mode="valid")
    averaged_times = grid[width - 1:]

    final = sampled[grid >= end - FINAL_SPAN].mean()
    wrong_sign = (positive or expect is not None) and final <= 0
    if wrong_sign or (expect is not None and abs(final - expect) > 0.3 * abs(expect)):
        return end - start, final

    outside = numpy.abs(averaged - final) > band * abs(final)
    if not outside.any():
        return averaged_times[0] - start, final
    last = averaged_times[outside][-1]
    return last - start, final


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--name", required=True)
    parser.add_argument("--run", nargs=3, action="append", required=True,
                        metavar=("TABLE", "EVENT_US", "EXPECT_MV"),
                        help="EXPECT_MV of '+' asks only for a positive final value, '-' for nothing")
    arguments = parser.parse_args()

    worst = None
    for table, event, expect in arguments.run:
        rows = read_table(table, 2)
        expect_volts = None if expect in ("-", "+") else float(expect) / 1000
        time, final = settling_time([row[0] for row in rows], [row[1] for row in rows],
                                    float(event) * 1e-6, expect_volts, positive=expect == "+")
        print(f"{table}: settles in {1e6 * time:.3g} us to {1000 * final:.4g} mV", file=sys.stderr)
        worst = time if worst is None else max(worst, time)
    emit(arguments.name, 1e6 * worst)


if __name__ == "__main__":
    run(main)
