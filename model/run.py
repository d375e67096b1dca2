"""The model bench: block decks, parameter fit, then the model and the transistors at 200 fF."""
import argparse
import os
import re
import subprocess
import sys
import tomllib

from model.fit import FitError, figures, number, parameters

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = ("feedback", "chargeamp", "detector_law", "detector_step", "filter", "bias")
MODEL_BODY = os.path.join(ROOT, "model", "channel.sp")
TRANSISTOR_BODY = os.path.join(ROOT, "model", "channel_transistors.sp")

# ngspice -b can exit 0 after a failed measure or an unknown vector, so its log is read too
FAILURE = re.compile(r"^\s*error\b|failed!|aborted|timestep too small|fatal", re.IGNORECASE)


class RunError(Exception):
    pass


def compiled_model():
    """The OSDI file that the configuration's [spice] osdi names; the deck loads it itself."""
    config = os.path.join(ROOT, "signoff", "dumlaw.toml")
    with open(config, "rb") as handle:
        paths = tomllib.load(handle).get("spice", {}).get("osdi", [])
    if len(paths) != 1:
        raise RunError(f"signoff/dumlaw.toml names {len(paths)} osdi files, the model bench expects one")
    path = os.path.join(ROOT, paths[0])
    if not os.path.isfile(path):
        raise RunError(f"{paths[0]} is missing; run 'make model' (OpenVAF) first")
    return path


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"{name} is not set; signoff sets it for the command bench")
    return value


def body(path):
    try:
        with open(path) as handle:
            return handle.read().replace("{ROOT}", ROOT)
    except OSError as error:
        raise RunError(f"cannot read {os.path.relpath(path, ROOT)} ({error.strerror})")


def simulate(name, title, includes, text, folder):
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(title + "\n")
        for include in includes:
            handle.write(f".include {include}\n")
        handle.write(text)
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        result = handle.read()
    if status != 0:
        raise RunError(f"{name}: ngspice exited with {status}, see {log}")
    failures = [line.strip() for line in result.splitlines() if FAILURE.search(line)]
    if failures:
        raise RunError(f"{name}: {failures[0]} (see {log})")
    return result


def options(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m model.run", description=__doc__)
    parser.add_argument("--dc", metavar="START:STOP:STEP",
                        help="also sweep the model over dC in fF, into dc_sweep.csv")
    parser.add_argument("--check", metavar="FF,FF,...",
                        help="with --dc: the dC points at which the transistors run too")
    parser.add_argument("--transistors-at", metavar="TEMP:VDD,...",
                        help="run the transistors at 200 fF only at these temperatures and supplies")
    parsed = parser.parse_args(arguments)
    if parsed.check and not parsed.dc:
        parser.error("--check needs --dc")
    return parsed


def levels(text):
    try:
        start, stop, step = (float(part) for part in text.split(":"))
    except ValueError:
        raise RunError(f"--dc {text!r} is not START:STOP:STEP")
    if not (step > 0 and stop >= start >= 0):
        raise RunError(f"--dc {text!r} is not an increasing range of dC")
    count = int(round((stop - start) / step)) + 1
    return [start + index * step for index in range(count)]


def label(level):
    return f"{level:g}".replace(".", "p")


POINT = """tran 10n 100u 0 10n
let vo = v(vout)-v(vcm)
meas tran out200 avg vo from=90u to=100u
meas tran ripple_outp pp ndut#vo from=96u to=100u
let out200_mv = 1000*out200
let ripple_outp_mvpp = 1000*ripple_outp
echo out200_mv = $&out200_mv
echo ripple_outp_mvpp = $&ripple_outp_mvpp
set out200 = $&out200
alterparam en_fall = 100u
alterparam en_rise = 130u
reset
tran 10n 230u 0 10n
let vo = v(vout)-v(vcm)
let off = abs(v(vout)) + abs(v(vcm))
meas tran off_peak max off from=125u to=130u
meas tran woken avg vo from=220u to=230u
let off_mv = 1000*off_peak
let wake_err_pct = 100*abs(woken/$out200 - 1)
echo model_off_mv = $&off_mv
echo model_wake_err_pct = $&wake_err_pct
"""

# small levels settle slowly (time constant 1/(2 gl Vo)), so every level of the sweep runs 600 us
LEVEL = """alterparam dcap = {level:g}
reset
tran 20n 600u 0 20n
let vo = v(vout)-v(vcm)
meas tran out avg vo from=580u to=600u
let out_mv = 1000*out
echo out_{label}_mv = $&out_mv
"""


def model_deck(values, runs):
    """The model's channel deck after the header: OSDI load, fitted parameters, netlist, runs."""
    assignments = " ".join(f"{name}={value:.9g}" for name, value in values.items())
    return (f".control\npre_osdi {compiled_model()}\n.endc\n.param {assignments}\n"
            + body(MODEL_BODY).replace("{RUNS}", runs))


def transistor_deck(level, stop_us):
    """The transistor channel at one dC, averaged over the last 10 us of stop_us."""
    return (body(TRANSISTOR_BODY).replace("{DCAP}", f"{level:g}")
            .replace("{STOP}", f"{stop_us:g}").replace("{FROM}", f"{stop_us - 10:g}"))


def transistors(level, stop_us, header, netlist, folder, corner):
    name = f"transistors_{label(level)}"
    result = simulate(name, f"dumlaw channel at {level:g} fF, {corner}", [header, netlist],
                      transistor_deck(level, stop_us), folder)
    output = number(name, figures(result), "out_mv")
    if not output > 0:
        raise FitError(f"block {name}: out_mv = {output:g} is not positive")
    return output


def here(points):
    """True when this run's temperature and supply are among TEMP:VDD points."""
    temperature = float(environment("SIGNOFF_TEMP"))
    supply = float(environment("SIGNOFF_VDD"))
    for point in points.split(","):
        try:
            want_temperature, want_supply = (float(part) for part in point.split(":"))
        except ValueError:
            raise RunError(f"--transistors-at point {point!r} is not TEMP:VDD")
        if abs(want_temperature - temperature) < 1e-6 and abs(want_supply - supply) < 1e-6:
            return True
    return False


def sweep(values, header, netlist, folder, corner, span, checks):
    points = levels(span)
    runs = "".join(LEVEL.format(level=level, label=label(level)) for level in points)
    result = figures(simulate("sweep", f"dumlaw model dc sweep, {corner}", [header],
                              model_deck(values, runs), folder))
    outputs = [number("sweep", result, f"out_{label(level)}_mv") for level in points]
    with open(os.path.join(folder, "dc_sweep.csv"), "w") as handle:
        handle.write("dcap_ff,out_model_mv\n")
        for level, output in zip(points, outputs):
            handle.write(f"{level:g},{output:.6g}\n")
    print(f"dc_points = {len(points)}")
    worst = 0.0
    for check in (float(part) for part in checks.split(",")) if checks else []:
        if check not in points:
            raise RunError(f"--check {check:g} fF is not a point of the sweep")
        tr = transistors(check, 200, header, netlist, folder, corner)
        model_value = outputs[points.index(check)]
        difference = 100 * (model_value - tr) / tr
        worst = max(worst, abs(difference))
        print(f"out_tr_{label(check)}_mv = {tr:.6g}")
        print(f"out_model_{label(check)}_mv = {model_value:.6g}")
        print(f"diff_{label(check)}_pct = {difference:.6g}")
    if checks:
        print(f"diff_worst_pct = {worst:.6g}")


def main(arguments=None):
    parsed = options(sys.argv[1:] if arguments is None else arguments)
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    # blocks and fit
    logs = {}
    for block in BLOCKS:
        text = body(os.path.join(ROOT, "model", "blocks", f"{block}.sp"))
        logs[block] = simulate(f"block_{block}", f"dumlaw model block {block} at {corner}",
                               [header, netlist], text, folder)
    values = parameters(logs)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()

    if parsed.dc:
        sweep(values, header, netlist, folder, corner, parsed.dc, parsed.check)
        return

    # model and transistors at 200 fF, each in a run of its own
    model = simulate("model", f"dumlaw model channel at 200 fF, {corner}", [header],
                     model_deck(values, POINT), folder)
    out_model = number("model", figures(model), "out200_mv")
    print(f"out200_model_mv = {out_model:.6g}")
    for name in ("model_off_mv", "model_wake_err_pct"):
        print(f"{name} = {number('model', figures(model), name):.6g}")
    if parsed.transistors_at and not here(parsed.transistors_at):
        return
    out_transistors = transistors(200, 100, header, netlist, folder, corner)
    print(f"out200_tr_mv = {out_transistors:.6g}")
    print(f"err200_pct = {100 * abs(out_model - out_transistors) / out_transistors:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (FitError, RunError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
