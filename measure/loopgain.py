"""Phase margin and crossover from a loop gain.

double: a table of frequency (Hz), Tv and iy, each as real and imaginary parts, from Tian's two
AC runs across one series source placed with its + side on the load side of the break. Tv is
-V(driving side) / V(load side) with the source at 1 V. iy is the current through the source,
from the load side to the driving side, with 1 A injected into the load side. Then Ti = iy / (1 - iy)
and T = (Tv Ti - 1) / (Tv + Ti + 2).
tones: a transient table of time (s), v_x and v_y, the two sides of a series injection source
carrying small tones; T = -V_y / V_x at each tone, taken over whole tone periods after --from.
The margin is the angle between T and -1 where |T| first falls through 1.
"""
import argparse
import cmath
import math

import numpy

from measure.data import MeasureError, emit, read_table, run


def margin_degrees(gain):
    angle = math.degrees(cmath.phase(gain)) - 180.0
    angle = (angle + 180.0) % 360.0 - 180.0
    return abs(angle)


def crossover(frequencies, gains):
    """Log-frequency interpolation of T at its first fall through |T| = 1."""
    for index in range(1, len(frequencies)):
        low, high = abs(gains[index - 1]), abs(gains[index])
        if low >= 1.0 > high:
            share = math.log(low) / (math.log(low) - math.log(high))
            frequency = math.exp(math.log(frequencies[index - 1]) * (1 - share)
                                 + math.log(frequencies[index]) * share)
            phase_low = cmath.phase(gains[index - 1])
            phase_high = phase_low + _wrapped(cmath.phase(gains[index]) - phase_low)
            gain = cmath.rect(1.0, phase_low * (1 - share) + phase_high * share)
            return frequency, gain
    raise MeasureError("the loop gain does not fall through 1 in the range given")


def double_injection(tv, iy):
    """Loop gain from the voltage ratio and the through current of Tian's two runs."""
    ti = iy / (1 - iy)
    return (tv * ti - 1) / (tv + ti + 2)


def _wrapped(angle):
    return (angle + math.pi) % (2 * math.pi) - math.pi


def tone_gains(times, side_x, side_y, start, tones):
    times = numpy.asarray(times)
    if numpy.any(numpy.diff(times) <= 0):
        raise MeasureError("time does not increase")
    span = times[-1] - start
    gains = []
    for tone in tones:
        periods = math.floor(span * tone + 1e-3)
        if periods < 2:
            raise MeasureError(f"fewer than two periods of {tone:g} Hz after the start")
        grid = numpy.linspace(start, start + periods / tone, 64 * periods, endpoint=False)
        basis = numpy.exp(-2j * math.pi * tone * grid)
        component_x = numpy.mean(numpy.interp(grid, times, side_x) * basis)
        component_y = numpy.mean(numpy.interp(grid, times, side_y) * basis)
        if abs(component_x) == 0:
            raise MeasureError(f"no injected tone at {tone:g} Hz")
        gains.append(-component_y / component_x)
    return gains


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table")
    parser.add_argument("--mode", choices=("double", "tones"), required=True)
    parser.add_argument("--name", required=True, help="prefix of the figures, e.g. pm for pm_deg")
    parser.add_argument("--tones", help="comma-separated tone frequencies in Hz, rising")
    parser.add_argument("--from", dest="start", type=float, default=0.0, help="start of the window, us")
    arguments = parser.parse_args()

    if arguments.mode == "double":
        rows = read_table(arguments.table, 5)
        frequencies = [row[0] for row in rows]
        gains = [double_injection(complex(row[1], row[2]), complex(row[3], row[4])) for row in rows]
    else:
        if not arguments.tones:
            raise MeasureError("--tones is needed with --mode tones")
        frequencies = [float(tone) for tone in arguments.tones.split(",")]
        if sorted(frequencies) != frequencies:
            raise MeasureError("tones must rise")
        rows = read_table(arguments.table, 3)
        gains = tone_gains([row[0] for row in rows], [row[1] for row in rows],
                           [row[2] for row in rows], arguments.start * 1e-6, frequencies)

    frequency, gain = crossover(frequencies, gains)
    emit(f"{arguments.name}_deg", margin_degrees(gain))
    emit(f"{arguments.name}_ugf_khz", frequency / 1000)


if __name__ == "__main__":
    run(main)
