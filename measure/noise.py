"""Largest contributors to an integrated output noise.

The table is ngspice's integrated-noise plot as the noise deck prints it ('print all'), one line
'onoise_total<generator> = V rms' for every generator. The generators of one device (a MOSFET's
channel, flicker and resistances, the head and body of a kit strip) are added in power, and the
devices are printed largest first as 'TAG device uV percent', then the blocks (the first instance
of each path) the same way. Each list stops at --top entries or below --least percent of the
power. The devices must add up to onoise_total.
"""
import argparse
import math
import re

from measure.data import MeasureError, run

TOTAL = "onoise_total"
LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def read_generators(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})")

    values = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise MeasureError(f"{path}:{number}: not 'name = value': {line.strip()!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}")
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"{path}:{number}: {value} is not a noise voltage")
        if name.startswith(TOTAL):
            values[name] = value
    if TOTAL not in values:
        raise MeasureError(f"{path}: no {TOTAL}")
    return values


def device(generator):
    """Device path of an instance's generator: m.xamp.xmsa.msky130_fd_pr__pfet_01v8 gives xamp.xmsa."""
    name = generator[len(TOTAL) + 1:]
    kind, _, path = name.partition(".")
    parts = path.split(".") if path else [kind]
    if len(parts) > 1 and not parts[-1].startswith("x"):
        parts = parts[:-1]
    return ".".join(parts)


def contributions(values):
    """Devices and blocks with their integrated noise, largest first, and the total."""
    total = values[TOTAL]
    names = set(values) - {TOTAL}
    instances = []
    for name in names:
        cuts = [index for index, character in enumerate(name) if character in "._" and index > len(TOTAL)]
        if not any(name[:cut] in names for cut in cuts):
            instances.append(name)

    devices = {}
    for name in instances:
        key = device(name)
        devices[key] = devices.get(key, 0.0) + values[name] ** 2
    added = math.sqrt(sum(devices.values()))
    if total <= 0 or abs(added / total - 1) > 0.01:
        raise MeasureError(f"devices add up to {added:g} V, {TOTAL} is {total:g} V")

    blocks = {}
    for key, power in devices.items():
        block = key.split(".")[0]
        blocks[block] = blocks.get(block, 0.0) + power

    def ranked(table):
        return sorted(((key, math.sqrt(power)) for key, power in table.items()), key=lambda item: -item[1])
    return ranked(devices), ranked(blocks), total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table")
    parser.add_argument("--tag", default="noise")
    parser.add_argument("--top", type=int, default=12)
    parser.add_argument("--least", type=float, default=0.1, help="percent of the total power")
    arguments = parser.parse_args()

    devices, blocks, total = contributions(read_generators(arguments.table))
    for kind, table in (("device", devices), ("block", blocks)):
        for key, value in table[:arguments.top]:
            share = 100 * (value / total) ** 2
            if share < arguments.least:
                break
            print(f"{arguments.tag} {kind} {key} {1e6 * value:.4g} uV {share:.3g} %")


if __name__ == "__main__":
    run(main)
