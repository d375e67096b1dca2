"""Reading of the tables that the bench decks write with wrdata."""
import math
import sys


class MeasureError(Exception):
    pass


def read_table(path, columns, tag=None):
    """Numeric rows of a file; with a tag, only the lines that start with it (a deck's echo lines in its log)."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})")

    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if tag is not None:
            if not fields or fields[0] != tag:
                continue
            fields = fields[1:]
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: expected {columns} columns, got {len(fields)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}")
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: non-finite value")
        rows.append(row)

    if not rows:
        raise MeasureError(f"{path}: no data")
    return rows


def emit(name, value):
    print(f"{name} = {value:.6g}")


def run(main):
    """Calls main(); a MeasureError exits with status 2 and a one-line message."""
    try:
        main()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
