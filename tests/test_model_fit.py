import math
import os
import subprocess
import sys

import numpy
import pytest

from conftest import ROOT
from model.fit import (FitError, PARAMETERS, detector_law, detector_step, exponential_fit,
                       figures, loop_error, parameters, second_order)

CF = 1.8e-12
RF = 1.4e6
EPS = 0.007
KA = 2.9
E0 = -8e-5
TAU = 2.2e-6
F0 = 126e3
QF = 0.61
DCM = {"low": -1.0e-3, "high": -2.0e-3}


def log(values):
    """A block log as ngspice writes it: noise lines around the echoed figures."""
    lines = ["Circuit: dumlaw model block", "Warning: Dynamic gmin stepping failed",
             "side_rms            =  3.53e-02 from=  5.0e-05 to=  6.0e-05"]
    lines += [f"{name} = {value:.9g}" if isinstance(value, float) else f"{name} = {value}"
              for name, value in values.items()]
    return "\n".join(lines) + "\n"


def law_figures(ka=KA, e0=E0, peaks=(0.05, 0.15)):
    values = {}
    for level, peak in zip(("low", "high"), peaks):
        out = math.sqrt(ka ** 2 * peak ** 2 / 2 + e0)
        values.update({f"vpk_{level}": peak, f"vo_{level}": out, f"vo_{level}_early": out * (1 - 1e-5),
                       f"cm_offset_{level}": DCM[level]})
    return values


def step_figures(tau=TAU, before=0.2048, after=0.2151, periods=20):
    # exact one-period means of an exponential rise that starts with the first period
    values = {"before": before, "after": after}
    for index in range(1, periods + 1):
        start = (index - 1) * 1e-6
        mean = after - (after - before) * math.exp(-start / tau) * tau / 1e-6 * (1 - math.exp(-1e-6 / tau))
        values[f"period_{index}"] = mean
    return values


def response(frequencies, f0=F0, quality=QF, gain=0.9999):
    s = 1j * numpy.asarray(frequencies) / f0
    return gain / (1 + s / quality + s ** 2)


def filter_figures(vos=-2.7e-4):
    frequencies = numpy.geomspace(10e3, 300e3, 15)
    values = {"vin": 1.075, "vos": vos}
    for index, (frequency, value) in enumerate(zip(frequencies, response(frequencies))):
        values.update({f"freq_{index}": frequency, f"re_{index}": value.real, f"im_{index}": value.imag})
    return values


def charge_amplifier_gain(eps=EPS, cf=CF, rf=RF):
    omega = 2 * math.pi * 1e6
    return (1 - eps) / cf / math.sqrt(1 + 1 / (omega * rf * cf) ** 2)


def block_logs():
    return {
        "feedback": log({"rf": RF, "cf": CF}),
        "chargeamp": log({"vx": 0.836, "ca_gain": charge_amplifier_gain()}),
        "detector_law": log(law_figures()),
        "detector_step": log(step_figures()),
        "filter": log(filter_figures()),
        "bias": log({"vgsq": 0.875}),
    }


def test_square_law_known_answer():
    ka, e0 = detector_law(figures(log(law_figures())))
    assert ka == pytest.approx(KA, rel=1e-6)
    assert e0 == pytest.approx(E0, rel=1e-4)


def test_square_law_keeps_the_sign_of_a_positive_residual():
    ka, e0 = detector_law(figures(log(law_figures(ka=2.5, e0=3e-5))))
    assert ka == pytest.approx(2.5, rel=1e-6)
    assert e0 == pytest.approx(3e-5, rel=1e-4)


def test_loop_error_known_answer():
    assert loop_error(charge_amplifier_gain(), CF, RF) == pytest.approx(EPS, abs=1e-9)


def test_settling_known_answer():
    gl, tau = detector_step(figures(log(step_figures())))
    assert tau == pytest.approx(TAU, rel=1e-3)
    assert gl == pytest.approx(1 / (2 * TAU * (0.2048 + 0.2151) / 2), rel=1e-3)


def test_exponential_fit_finds_the_final_value():
    times = numpy.arange(2, 21) * 1e-6
    tau, final = exponential_fit(times, 0.3 - 0.01 * numpy.exp(-times / 3e-6))
    assert tau == pytest.approx(3e-6, rel=1e-4)
    assert final == pytest.approx(0.3, abs=1e-7)


def test_second_order_known_answer():
    frequencies = numpy.geomspace(10e3, 300e3, 15)
    f0, quality = second_order(frequencies, response(frequencies))
    assert f0 == pytest.approx(F0, rel=1e-6)
    assert quality == pytest.approx(QF, rel=1e-6)


def test_all_parameters_from_block_logs():
    values = parameters(block_logs())
    assert tuple(values) == PARAMETERS
    expected = {"cf": CF, "rf": RF, "eps_ca": EPS, "ka": KA, "e0": E0, "f0": F0, "qf": QF,
                "vos": -2.7e-4, "vcm0": 0.875, "vx": 0.836, "dcm": -1.5e-3}
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, rel=1e-4), name
    assert values["gl"] == pytest.approx(1 / (2 * TAU * 0.20995), rel=1e-3)


@pytest.mark.parametrize("block, name", [("chargeamp", "ca_gain"), ("detector_law", "vo_high"),
                                         ("detector_step", "period_7"), ("filter", "vos"),
                                         ("bias", "vgsq"), ("feedback", "cf")])
def test_missing_figure_names_block_and_figure(block, name):
    logs = block_logs()
    logs[block] = "\n".join(line for line in logs[block].splitlines() if not line.startswith(name + " "))
    with pytest.raises(FitError, match=f"block {block}: figure {name} is missing"):
        parameters(logs)


@pytest.mark.parametrize("text, words", [("", "not a number"), ("0.3x", "not a number"),
                                         ("nan", "not finite"), ("$&vo_late", "not a number")])
def test_garbled_figure_names_block_and_figure(text, words):
    logs = block_logs()
    logs["detector_law"] += f"vo_high = {text}\n"
    with pytest.raises(FitError, match=f"block detector_law: figure vo_high is {words}"):
        parameters(logs)


def test_missing_block_fails():
    logs = block_logs()
    del logs["bias"]
    with pytest.raises(FitError, match="block bias: no result"):
        parameters(logs)


def test_negative_square_law_slope_fails():
    values = law_figures()
    values["vo_high"], values["vo_low"] = values["vo_low"], values["vo_high"]
    values["vo_high_early"], values["vo_low_early"] = values["vo_high"], values["vo_low"]
    with pytest.raises(FitError, match=r"ka\^2 = .* is not positive"):
        detector_law(figures(log(values)))


def test_unsettled_level_fails():
    values = law_figures()
    values["vo_low_early"] = values["vo_low"] * 0.99
    with pytest.raises(FitError, match="not settled"):
        detector_law(figures(log(values)))


def test_step_that_does_not_settle_fails():
    values = step_figures()
    for index in range(1, 21):
        values[f"period_{index}"] = 0.2048 + 0.0005 * index
    with pytest.raises(FitError, match="block detector_step"):
        detector_step(figures(log(values)))


def test_negative_gain_fails():
    logs = block_logs()
    logs["chargeamp"] = log({"vx": 0.836, "ca_gain": -5.5e11})
    with pytest.raises(FitError, match="block chargeamp: ca_gain = .* is not positive"):
        parameters(logs)


def test_command_line_reports_an_unreadable_log(tmp_path, script):
    code, _, error = script("model.fit", f"bias={tmp_path / 'none.log'}")
    assert code != 0
    assert "block bias: cannot read" in error


def test_driver_outside_signoff_fails_plainly():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "model.run"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_sweep_levels_known_answer():
    from model.run import levels
    assert levels("0:400:5")[:3] == [0, 5, 10]
    assert len(levels("0:400:5")) == 81
    assert levels("0:400:5")[-1] == pytest.approx(400)


@pytest.mark.parametrize("text", ["0:400", "400:0:5", "0:400:-5", "a:b:c"])
def test_sweep_levels_garbled_fail(text):
    from model.run import RunError, levels
    with pytest.raises(RunError, match="--dc"):
        levels(text)


def test_transistor_points_need_temperature_and_supply(monkeypatch):
    from model.run import here
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    monkeypatch.setenv("SIGNOFF_VDD", "1.98")
    assert here("-40:1.62,85:1.98")
    assert not here("-40:1.62,25:1.8")
