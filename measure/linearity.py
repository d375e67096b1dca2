"""Transfer-law figures: least-squares line through the origin over the carrier levels.

Input: the bench log, whose lines 'level DC OUT ...' give dC (fF) and output (mV) per level, with
ripple (mV pp) and the least folded current (uA) as extra columns in the linearity bench.
"""
import argparse

from measure.data import MeasureError, emit, read_table, run

FIT_LEVELS = (50.0, 100.0, 200.0, 400.0)


def slope_through_origin(levels, outputs):
    return sum(x * y for x, y in zip(levels, outputs)) / sum(x * x for x in levels)


def by_level(rows):
    table = {}
    for row in rows:
        level = round(row[0], 6)
        if level in table:
            raise MeasureError(f"level {level:g} fF appears twice")
        table[level] = row
    return table


def fit(table):
    missing = [level for level in FIT_LEVELS if level not in table]
    if missing:
        raise MeasureError("missing levels: " + ", ".join(f"{level:g} fF" for level in missing))
    outputs = [table[level][1] for level in FIT_LEVELS]
    slope = slope_through_origin(FIT_LEVELS, outputs)
    full_scale = slope * FIT_LEVELS[-1]
    if full_scale <= 0:
        raise MeasureError(f"full scale is {full_scale:g} mV, the channel gave no positive output")
    return slope, full_scale


def linearity(rows):
    table = by_level(rows)
    slope, full_scale = fit(table)
    deviation = max(abs(table[level][1] - slope * level) for level in FIT_LEVELS)
    return {
        "dev_pct": 100 * deviation / full_scale,
        "ripple_mvpp": table[FIT_LEVELS[-1]][2],
        "fold_min_ua": min(table[level][3] for level in FIT_LEVELS),
        "gain_mv_per_ff": slope,
    }


def smallsig(rows):
    table = by_level(rows)
    for level in (0.0, 20.0):
        if level not in table:
            raise MeasureError(f"missing level {level:g} fF")
    slope, full_scale = fit(table)
    return {
        "dev20_pct": 100 * abs(table[20.0][1] - slope * 20.0) / full_scale,
        "zero_mv": table[0.0][1],
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log")
    parser.add_argument("--mode", choices=("linearity", "smallsig"), required=True)
    arguments = parser.parse_args()

    if arguments.mode == "linearity":
        figures = linearity(read_table(arguments.log, 4, tag="level"))
    else:
        figures = smallsig(read_table(arguments.log, 2, tag="level"))
    for name, value in figures.items():
        emit(name, value)


if __name__ == "__main__":
    run(main)
