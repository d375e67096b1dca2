"""Generate the table of mismatch contributions to the 200 fF detector output (det200_mv) at tt.

Each matched device gets a known offset in a copy of the project (a source in series with its gate,
or a change of a resistor's body length or a capacitor's area), and the mismatch bench is run with
no mismatch in both directions. The slope times the kit's one-sigma for that device, summed in RSS
over the devices of a group, is the group's contribution.
"""
import argparse
import concurrent.futures
import datetime
import glob
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/dumlaw.toml"
BENCH = "mismatch"
COPIED = ("cells", "benches", "signoff", "measure")
BUILT = ("build/gds", "build/model")
TESTBENCH = {"bridge": "benches/bridge.inc"}

# kit mismatch coefficients (sky130A continuous models)
NFET_VTH_MV = 3.356
PFET_VTH_MV = 5.856
POLY_BODY_PCT = 2.06
POLY_HEAD_PCT = 6.3
POLY_SHEET_OHM = 325.0
POLY_HEAD_OHM = 345.8312
MIM_AREA_PCT = 0.47

BENCH_PARAMETERS = {"c0": 2e-12, "dcap": 200.0}

GROUPS = [
    ("Squarers Mp1, Mp2, Mf1, Mf2", [("detcore", "xmp1", 1), ("detcore", "xmp2", 1),
                                     ("detcore", "xmf1", 1), ("detcore", "xmf2", 1)]),
    ("Folding PMOS sources", [("erramp", "xmsa", 2)]),
    ("Folding source strips", [("erramp", "xrsa", 2)]),
    ("PMOS cascodes", [("erramp", "xmca", 2)]),
    ("NMOS cascodes", [("erramp", "xmnca", 2)]),
    ("NMOS loads", [("erramp", "xmnla", 2)]),
    ("NMOS load strips", [("erramp", "xrlta", 2), ("erramp", "xrla", 2)]),
    ("CMFB pair", [("erramp", "xmc1", 1), ("erramp", "xmc2", 1)]),
    ("CMFB PMOS mirror", [("erramp", "xmcp1", 1), ("erramp", "xmcp2", 1)]),
    ("CMFB sense resistors", [("erramp", "xrsp", 2)]),
    ("Divider units, R1 against R2", [("detcore", "xr1p1", 9), ("detcore", "xr2p1", 4),
                                      ("detcore", "xr2n1", 4), ("detcore", "xr1n1", 9)]),
    ("Second-stage NMOS", [("erramp", "xm2a", 2)]),
    ("Second-stage PMOS sources", [("erramp", "xm2pa", 2)]),
    ("Second-stage source strips", [("erramp", "xr2a", 2)]),
    ("Polarity clamp", [("erramp", "xmk1", 1), ("erramp", "xmk2", 1), ("erramp", "xmcl", 1)]),
    ("Common-mode rescue pull-downs", [("erramp", "xmqa", 2)]),
    ("Fold boost", [("erramp", "xmba", 1), ("erramp", "xmbb", 1), ("erramp", "xmbq1", 1),
                    ("erramp", "xmbq2", 1), ("erramp", "xmbth", 1), ("erramp", "xpba", 1),
                    ("erramp", "xpbb", 1)]),
    ("Coupling capacitors Cc", [("detector", "xccp", 2)]),
    ("Charge amplifier input pair", [("chargeamp", "xminp", 2)]),
    ("Charge amplifier folding sources", [("chargeamp", "xmpsp", 2)]),
    ("Charge amplifier sinks", [("chargeamp", "xmnsp", 2)]),
    ("Charge amplifier Cf", [("chargeamp", "xcfp", 2)]),
    ("Charge amplifier feedback resistors", [("chargeamp", "xrfp", 2)]),
    ("Charge amplifier CMFB pair", [("chargeamp", "xmc1", 1), ("chargeamp", "xmc2", 1)]),
    ("Charge amplifier CMFB mirrors", [("chargeamp", "xmcp1", 1), ("chargeamp", "xmcp2", 1),
                                       ("chargeamp", "xmcp3", 1), ("chargeamp", "xmcp4", 1),
                                       ("chargeamp", "xmcn4", 1), ("chargeamp", "xmcn5", 1)]),
    ("Charge amplifier sense strips", [("chargeamp", "xrsp", 2)]),
    ("Charge amplifier reference", [("chargeamp", "xmrd", 1), ("chargeamp", "xrrd", 1)]),
    ("Sensor bridge capacitors (testbench)", [("bridge", "xcsp", 1), ("bridge", "xcsn", 1),
                                              ("bridge", "xcrp", 1), ("bridge", "xcrn", 1)]),
]


class ContributionError(Exception):
    pass


def source_file(root, cell):
    if cell in TESTBENCH:
        return os.path.join(root, TESTBENCH[cell])
    return os.path.join(root, "cells", f"{cell}.spice")


def drawn_cells(root=ROOT):
    """Cells that the configuration simulates from their extracted layout."""
    with open(os.path.join(root, CONFIG), "rb") as handle:
        settings = tomllib.load(handle)
    return {cell["name"] for cell in settings.get("cell", []) if cell.get("layout")}


def find_instance(root, cell, name):
    with open(source_file(root, cell)) as handle:
        for line in handle:
            fields = line.split(";")[0].split()
            if fields and fields[0] == name:
                return fields
    return None


def evaluate(value, parameters=None):
    if value.startswith("{") and value.endswith("}"):
        expression = value[1:-1]
        for key, number in (parameters or BENCH_PARAMETERS).items():
            expression = re.sub(rf"\b{key}\b", repr(number), expression)
        return float(eval(expression, {"__builtins__": {}}, {"sqrt": math.sqrt}))
    return float(value)


def geometry(fields, parameters=None):
    sizes = dict(field.split("=", 1) for field in fields if "=" in field)
    return evaluate(sizes["w"], parameters), evaluate(sizes["l"], parameters)


def device_kind(fields):
    model = next(field for field in fields[1:] if field.startswith("sky130_fd_pr__"))
    for kind in ("nfet_01v8", "pfet_01v8", "res_high_po", "cap_mim_m3_1"):
        if model == f"sky130_fd_pr__{kind}":
            return kind
    raise ContributionError(f"{fields[0]}: no mismatch rule for {model}")


def resistor_parts(width, length):
    """Body and head resistance (ohm) of a res_high_po strip at the nominal poly CD."""
    body_width = width - 0.001 - 0.0672 * max(0.69 - width, 0.0)
    body = POLY_SHEET_OHM * (length + 0.247) / body_width
    head = POLY_HEAD_OHM / (body_width + 0.1558)
    return body, head


def sigma(kind, width, length):
    """One-sigma of the perturbed quantity: mV of threshold, or % of body resistance or area."""
    # the kit draws one value per instance from w*l alone, so m does not shrink it
    area = width * length
    if kind == "nfet_01v8":
        shape = (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / area + 0.999)
        return NFET_VTH_MV / math.sqrt(area) * shape
    if kind == "pfet_01v8":
        return PFET_VTH_MV / math.sqrt(area)
    if kind == "res_high_po":
        body, head = resistor_parts(width, length)
        head_as_body_pct = 100 * head * (POLY_HEAD_PCT / 100 / math.sqrt(width)) / body
        return math.hypot(POLY_BODY_PCT / math.sqrt(area), head_as_body_pct)
    return MIM_AREA_PCT / math.sqrt(area)


def perturbed_lines(fields, kind, step):
    """The instance line with an offset of step (mV, or % of body or area), plus any new line."""
    name = fields[0]
    if kind in ("nfet_01v8", "pfet_01v8"):
        gate = fields[2]
        shifted = fields.copy()
        shifted[2] = f"{gate}_offset_{name}"
        return [f"v_offset_{name} {gate} {gate}_offset_{name} dc {step / 1000:.9g}", " ".join(shifted)]
    sizes = {}
    for index, field in enumerate(fields):
        if "=" in field:
            sizes[field.split("=", 1)[0]] = index
    shifted = fields.copy()
    if kind == "res_high_po":
        width, length = geometry(fields)
        shifted[sizes["l"]] = f"l={length + step / 100 * (length + 0.247):.9g}"
    else:
        scale = math.sqrt(1 + step / 100)
        for key in ("w", "l"):
            value = fields[sizes[key]].split("=", 1)[1]
            inner = value[1:-1] if value.startswith("{") else value
            shifted[sizes[key]] = f"{key}={{({inner})*{scale:.12g}}}"
    return [" ".join(shifted)]


def shortened(deck):
    """The bench deck up to the echo of det200_mv, closed."""
    lines = deck.splitlines(keepends=True)
    ends = [index for index, line in enumerate(lines) if line.split()[:2] == ["echo", "det200_mv"]]
    if len(ends) != 1:
        raise ContributionError(f"the {BENCH} deck echoes det200_mv {len(ends)} times")
    return "".join(lines[:ends[0] + 1]) + ".endc\n.end\n"


def make_copy(destination, edit=None):
    if os.path.exists(destination):
        shutil.rmtree(destination)
    os.makedirs(destination)
    for folder in COPIED:
        shutil.copytree(os.path.join(ROOT, folder), os.path.join(destination, folder),
                        ignore=shutil.ignore_patterns("__pycache__"))

    # the core's GDS and the model's osdi, which the configuration names under build/
    for folder in BUILT:
        if not os.path.isdir(os.path.join(ROOT, folder)):
            raise ContributionError(f"{folder} is missing: run make layout model first")
        shutil.copytree(os.path.join(ROOT, folder), os.path.join(destination, folder))

    # the runs at 50, 20 and 0 fF are four fifths of the simulated time and print only reported figures
    deck = os.path.join(destination, "benches", f"{BENCH}.sp")
    with open(deck) as handle:
        text = shortened(handle.read())
    with open(deck, "w") as handle:
        handle.write(text)

    if edit is None:
        return
    cell, name, replacement = edit
    path = source_file(destination, cell)
    with open(path) as handle:
        lines = handle.readlines()
    hits = [index for index, line in enumerate(lines) if line.split() and line.split()[0] == name]
    if len(hits) != 1:
        raise ContributionError(f"{name} appears {len(hits)} times in {cell}")
    lines[hits[0]:hits[0] + 1] = [line + "\n" for line in replacement]
    with open(path, "w") as handle:
        handle.writelines(lines)


def simulate(folder, corner, dcap, samples=0, schematic=False, cores=1):
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "-j", str(cores),
               "--out", os.path.join(folder, "run")]
    if dcap != BENCH_PARAMETERS["dcap"]:
        command += ["--at", f"dcap={dcap:g}"]
    if samples == 0:
        command += ["--samples", "0"]
    if schematic:
        command.append("--schematic")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    return result.stdout + result.stderr


def det200(folder, corner, dcap, schematic=False):
    """det200_mv from the measure in the run's log, which has more digits than the summary."""
    text = simulate(folder, corner, dcap, schematic=schematic)
    logs = glob.glob(os.path.join(folder, "run", "spec", BENCH, "*", "run.log"))
    values = []
    for log in logs:
        with open(log) as handle:
            values += re.findall(r"^det200\s*=\s*([-+0-9.eE]+)", handle.read(), re.M)
    if len(values) != 1 or not re.search(r"det200_mv=", text):
        raise ContributionError(f"no det200_mv in the run of {folder}:\n{text[-2000:]}")
    return 1000 * float(values[0])


def seeded(folder, corner, dcap, cores):
    make_copy(folder)
    text = simulate(folder, corner, dcap, samples=30, cores=cores)
    values = re.search(r"det200_mv=([-0-9.]+)\.\.([-0-9.]+)\(sigma ([0-9.]+)\)", text)
    ratio = re.search(r"([0-9.eE+-]+) sigma/mean \(", text)
    if not values or not ratio:
        raise ContributionError(f"no 30-seed figure in {folder}:\n{text[-2000:]}")
    return float(values.group(3)), 100 * float(ratio.group(1))


def contributions(work, corner, groups, dcap=200.0, jobs=1):
    """Nominal det200_mv and the rows of the table. Devices of a drawn cell are perturbed on its
    schematic, with their slopes scaled by the ratio of the two nominal outputs."""
    parameters = BENCH_PARAMETERS | {"dcap": dcap}
    drawn = drawn_cells()
    devices = []
    for label, members in groups:
        for cell, name, count in members:
            fields = find_instance(ROOT, cell, name)
            if fields is None:
                print(f"{name}: not in {cell}, left out", file=sys.stderr, flush=True)
                continue
            kind = device_kind(fields)
            width, length = geometry(fields, parameters)
            one_sigma = sigma(kind, width, length)
            least_step = 0.3 if kind in ("nfet_01v8", "pfet_01v8") else 0.1
            devices.append((label, cell, name, count, fields, kind, width, length, one_sigma,
                            max(3 * one_sigma, least_step)))

    # keys are (folder, on the schematic)
    runs = {("nominal", False): None}
    if any(device[1] in drawn for device in devices):
        runs[("nominal_schematic", True)] = None
    for label, cell, name, count, fields, kind, width, length, one_sigma, step in devices:
        for sign in (1, -1):
            runs[(f"{cell}_{name}_{'up' if sign > 0 else 'down'}", cell in drawn)] = \
                (cell, name, perturbed_lines(fields, kind, sign * step))

    def run(key):
        folder = os.path.join(work, key[0])
        make_copy(folder, runs[key])
        return det200(folder, corner, dcap, schematic=key[1])

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        outputs = dict(zip(runs, pool.map(run, runs)))
    nominal = outputs[("nominal", False)]

    rows = {}
    for label, cell, name, count, fields, kind, width, length, one_sigma, step in devices:
        schematic = cell in drawn
        up = outputs[(f"{cell}_{name}_up", schematic)]
        down = outputs[(f"{cell}_{name}_down", schematic)]
        slope = (up - down) / (2 * step)
        if schematic:
            slope *= nominal / outputs[("nominal_schematic", True)]
        unit = "mV" if kind in ("nfet_01v8", "pfet_01v8") else "%"
        rows.setdefault(label, []).append((name, count, kind, width, length, slope, one_sigma, unit))
        print(f"{name}: step {step:.4g} {unit}, det200 {up:.4f} / {down:.4f} mV"
              f"{' (schematic)' if schematic else ''}, slope {slope:.4g} mV/{unit}, sigma {one_sigma:.4g} {unit}",
              file=sys.stderr, flush=True)

    table_rows = []
    for label, details in rows.items():
        spread = math.sqrt(sum(count * (slope * one_sigma) ** 2
                               for _, count, _, _, _, slope, one_sigma, _ in details))
        table_rows.append((label, details, spread, 100 * spread / nominal))
    return nominal, table_rows


def size_text(kind, width, length):
    if kind == "cap_mim_m3_1":
        return f"{width:.4g} x {length:.4g} um"
    return f"{width:.4g}/{length:.4g} um"


def table(nominal, rows, corner, measured, floor, date, drawn=(), dcap=200.0):
    total = math.sqrt(sum(row[2] ** 2 for row in rows))
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 26 26 16 16 16",
        "",
        "   * - Group",
        "     - Devices, size",
        "     - Slope",
        "     - One sigma",
        "     - Contribution, % of mean",
    ]
    ordered = sorted(rows, key=lambda row: -row[3])
    small = [row for row in ordered if row[3] < floor]
    for label, details, spread, percent in ordered:
        if percent < floor:
            continue
        devices = "; ".join(f"{name} x{count}, {size_text(kind, width, length)}"
                            for name, count, kind, width, length, _, _, _ in details)
        slopes = "; ".join(f"{slope:.3g} mV/{unit}" for *_, slope, _, unit in details)
        sigmas = "; ".join(f"{one_sigma:.3g} {unit}" for *_, one_sigma, unit in details)
        lines += [f"   * - {label}", f"     - {devices}", f"     - {slopes}", f"     - {sigmas}",
                  f"     - {percent:.2f}"]
    if small:
        names = ", ".join(row[0] if row[0].split()[0].isupper() else row[0][0].lower() + row[0][1:]
                          for row in small)
        lines += [f"   * - Below {floor:g} % each", f"     - {names}", "     - ", "     - ",
                  f"     - {100 * math.sqrt(sum(row[2] ** 2 for row in small)) / nominal:.2f} together"]
    lines += ["   * - RSS of the groups", "     - ", "     - ", "     - ",
              f"     - {100 * total / nominal:.2f}"]
    if measured:
        lines += ["   * - 30 seeds, same netlist", "     - ", "     - ", "     - ",
                  f"     - {measured[1]:.2f} (sigma {measured[0]:.2f} mV)"]
    if drawn:
        cells = ", ".join(sorted(drawn))
        netlist = f"Extracted {cells}, other cells schematic ({cells} devices perturbed on the schematic)"
    else:
        netlist = "Schematic"
    lines += ["", f"{netlist} at {corner}, dcap = {dcap:g} fF, det200_mv = {nominal:.2f} mV without mismatch, "
              f"tools/mismatch_contributions.py run on {date}."]
    return "\n".join(lines)


def split(first, others):
    """E, offset and gain parts of each group at the level of first, in percent of its mean.

    A device's relative shift at each level is fitted as e u^2 + o u + g, where u is the first
    level's output over this level's: E falls with the square of the output, a fixed shift in mV
    with the output, and a gain error stays. Two levels leave the offset part out. Testbench
    devices change size with dcap, so their groups are kept whole.
    """
    levels = [first, *others]
    ratios = numpy.array([first["nominal"] / level["nominal"] for level in levels])
    powers = [ratios ** 2, ratios, numpy.ones_like(ratios)]
    basis = numpy.stack(powers if len(levels) > 2 else powers[::2], axis=1)
    found = [{(row[0], detail[0]): detail for row in level["rows"] for detail in row[1]} for level in levels]
    testbench = {label for label, members in GROUPS if all(cell in TESTBENCH for cell, _, _ in members)}
    parts, misfit = [], 0.0
    for label, details, spread, percent in first["rows"]:
        if label in testbench:
            parts.append((label, percent, None, None, None, None))
            continue
        sums = numpy.zeros(4)
        for name, count, *_, one_sigma, unit in details:
            if not all((label, name) in devices for devices in found):
                raise ContributionError(f"{name} of {label} is not in every run")
            shifts = numpy.array([devices[(label, name)][5] * one_sigma / level["nominal"]
                                  for devices, level in zip(found, levels)])
            fitted = numpy.linalg.lstsq(basis, shifts, rcond=None)[0]
            misfit = max(misfit, 100 * float(numpy.max(numpy.abs(basis @ fitted - shifts))))
            e_part, g_part = fitted[0], fitted[-1]
            o_part = fitted[1] if len(fitted) == 3 else 0.0
            sums += count * numpy.array([e_part, o_part, g_part, o_part + g_part]) ** 2
        e_part, o_part, g_part, trimmed = (float(value) for value in 100 * numpy.sqrt(sums))
        parts.append((label, percent, e_part, o_part if len(levels) > 2 else None, g_part, trimmed))
    return parts, misfit


def split_table(first, others, floor=0.0):
    parts, misfit = split(first, others)
    offsets = len(others) > 1
    columns = (2, 3, 4) if offsets else (2, 4)

    def rss(index, rows):
        return math.sqrt(sum(row[index] ** 2 for row in rows if row[index] is not None))

    def entries(label, contribution, rows, kept=False):
        if kept:
            values = [contribution, "kept whole"] + [""] * (len(columns) - 1)
        else:
            values = [contribution] + [f"{rss(index, rows):.2f}" for index in columns]
        return [f"   * - {label}", *(f"     - {value}" for value in values)]

    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 40 15 15 15 15" if offsets else "   :widths: 40 20 20 20",
        "",
        "   * - Group",
        "     - Contribution, % of mean",
        "     - E part",
        *(["     - Offset part"] if offsets else []),
        "     - Gain part",
    ]
    ordered = sorted(parts, key=lambda part: -part[1])
    for part in ordered:
        if part[1] >= floor or part[2] is None:
            lines += entries(part[0], f"{part[1]:.2f}", [part], part[2] is None)
    small = [part for part in ordered if part[1] < floor and part[2] is not None]
    if small:
        together = math.sqrt(sum(part[1] ** 2 for part in small))
        lines += entries(f"Below {floor:g} % each", f"{together:.2f} together", small)
    total = math.sqrt(sum(part[1] ** 2 for part in parts))
    kept = [part for part in parts if part[2] is None]
    lines += entries("RSS of the groups", f"{total:.2f}", [part for part in parts if part[2] is not None])
    trimmed = math.hypot(rss(5, parts), rss(1, kept))
    levels = [first, *others]
    dcaps = ", ".join(f"{level['dcap']:g}" for level in levels)
    outputs = ", ".join(f"{level['nominal']:.2f}" for level in levels)
    lines += ["", f"E carries {100 * rss(2, parts) ** 2 / total ** 2:.0f} % of the power at {first['dcap']:g} fF, "
              f"and {trimmed:.2f} % is left with E trimmed. Fitted over {dcaps} fF (largest misfit "
              f"{misfit:.3f} % of the mean), det200_mv = {outputs} mV without mismatch, "
              f"runs of {', '.join(sorted({level['date'] for level in levels}))}."]
    return "\n".join(lines)


def load(work):
    with open(os.path.join(work, "results.json")) as handle:
        saved = json.load(handle)
    return {"dcap": 200.0, "drawn": []} | saved


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "mismatch_contributions"),
                        help="folder for the perturbed copies and their runs")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dcap", type=float, default=BENCH_PARAMETERS["dcap"],
                        help="sensor level in fF (the bench's parameter dcap)")
    parser.add_argument("--only", default="", help="groups whose label contains this text")
    parser.add_argument("--jobs", type=int, default=1, help="simulations run at once")
    parser.add_argument("--seeds", action="store_true", help="add the 30-seed run for comparison")
    parser.add_argument("--floor", type=float, default=0.0,
                        help="fold groups below this contribution (percent) into one row")
    parser.add_argument("--render", action="store_true",
                        help="print the table again from the results of the last run in --work")
    parser.add_argument("--split", metavar="OTHER", nargs="+",
                        help="with --render, split each group into its E, offset and gain parts against the "
                             "runs at other levels in these folders")
    arguments = parser.parse_args(argv)

    if arguments.render:
        try:
            saved = load(arguments.work)
            others = [load(folder) for folder in arguments.split or []]
        except (OSError, ValueError) as error:
            print(f"error: no results to render in {arguments.work}: {error}", file=sys.stderr)
            return 1
        if not others:
            print(table(saved["nominal"], saved["rows"], saved["corner"], saved["measured"], arguments.floor,
                        saved["date"], saved["drawn"], saved["dcap"]))
            return 0
        try:
            print(split_table(saved, others, arguments.floor))
        except ContributionError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0

    groups = [group for group in GROUPS if arguments.only.lower() in group[0].lower()]
    if not groups:
        parser.error(f"no group matches {arguments.only!r}")
    os.makedirs(arguments.work, exist_ok=True)
    try:
        nominal, rows = contributions(arguments.work, arguments.corner, groups, arguments.dcap, arguments.jobs)
        measured = (seeded(os.path.join(arguments.work, "seeds"), arguments.corner, arguments.dcap, arguments.jobs)
                    if arguments.seeds else None)
    except ContributionError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    today = datetime.date.today().isoformat()
    drawn = sorted(drawn_cells())
    with open(os.path.join(arguments.work, "results.json"), "w") as handle:
        json.dump({"corner": arguments.corner, "dcap": arguments.dcap, "nominal": nominal, "rows": rows,
                   "measured": measured, "drawn": drawn, "date": today}, handle, indent=1)
    print(table(nominal, rows, arguments.corner, measured, arguments.floor, today, drawn, arguments.dcap))
    return 0


if __name__ == "__main__":
    sys.exit(main())
