"""The model bench: block decks, parameter fit, then the model and the transistors at 200 fF."""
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


def main():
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

    # model and transistors at 200 fF, each in a run of its own
    if not os.path.exists(MODEL_BODY):
        raise RunError("model/channel.sp does not exist, so the model cannot be run against the transistors")
    assignments = " ".join(f"{name}={value:.9g}" for name, value in values.items())
    load = f".control\npre_osdi {compiled_model()}\n.endc\n"
    model = simulate("model", f"dumlaw model channel at 200 fF, {corner}", [header],
                     load + f".param {assignments}\n" + body(MODEL_BODY), folder)
    transistors = simulate("transistors", f"dumlaw channel at 200 fF, {corner}", [header, netlist],
                           body(TRANSISTOR_BODY), folder)
    out_model = number("model", figures(model), "out200_mv")
    out_transistors = number("transistors", figures(transistors), "out200_mv")
    if not out_transistors > 0:
        raise FitError(f"block transistors: out200_mv = {out_transistors:g} is not positive")
    print(f"out200_model_mv = {out_model:.6g}")
    print(f"out200_tr_mv = {out_transistors:.6g}")
    print(f"err200_pct = {100 * abs(out_model - out_transistors) / out_transistors:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (FitError, RunError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
