import cmath
import math
import os
import shutil
import subprocess

import numpy
import pytest

from conftest import ROOT, figures
from measure.data import MeasureError
from measure.loopgain import crossover, double_injection, margin_degrees, tone_gains


def integrator_with_pole(frequency, unity=100e3, pole=300e3):
    s = 2j * math.pi * frequency
    gain = 2 * math.pi * unity / s / (1 + s / (2 * math.pi * pole))
    return gain


def test_margin_of_known_angles():
    assert margin_degrees(cmath.rect(1, math.radians(-120))) == pytest.approx(60)
    assert margin_degrees(cmath.rect(1, math.radians(186))) == pytest.approx(6)
    assert margin_degrees(cmath.rect(1, math.radians(-90))) == pytest.approx(90)


def test_ac_crossover_known_answer():
    frequencies = list(numpy.logspace(3, 7, 401))
    gains = [integrator_with_pole(f) for f in frequencies]
    frequency, gain = crossover(frequencies, gains)
    # |T| = 1 where f * sqrt(1 + (f/300k)^2) = 100k
    exact = 300e3 * math.sqrt((-1 + math.sqrt(1 + 4 * (100e3 / 300e3) ** 2)) / 2)
    assert frequency == pytest.approx(exact, rel=2e-3)
    assert margin_degrees(gain) == pytest.approx(90 - math.degrees(math.atan(exact / 300e3)), abs=0.2)


def test_no_crossover_fails():
    with pytest.raises(MeasureError, match="does not fall"):
        crossover([1e3, 1e4], [integrator_with_pole(1e3, unity=1e9), integrator_with_pole(1e4, unity=1e9)])


def two_pole_loop(frequency):
    """The loop of tests/cases/double_injection.sp, from its element values."""
    s = 2j * math.pi * frequency
    gain, first_pole, source, load, load_cap = 1000, 10e3 * 1.59155e-9, 100e3, 100e3, 1e-12
    return gain * load / (load + source) / ((1 + s * first_pole) * (1 + s * load_cap * load * source / (load + source)))


def exact_crossover(loop):
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop(middle)) > 1:
            low = middle
        else:
            high = middle
    return low, margin_degrees(loop(low))


def test_double_injection_of_a_loaded_break():
    # controlled source -a v(load) behind zs, driving zl: tv = a + zs/zl, iy = (1 + a) zl / (zs + (1 + a) zl)
    for frequency in (1e3, 1e5, 1e6, 1e7):
        s = 2j * math.pi * frequency
        amplifier = 300 / (1 + s / (2 * math.pi * 50e3))
        source, load = 20e3, 50e3 / (1 + s * 50e3 * 2e-12)
        tv = amplifier + source / load
        iy = (1 + amplifier) * load / (source + (1 + amplifier) * load)
        assert double_injection(tv, iy) == pytest.approx(amplifier * load / (load + source), rel=1e-9)


def test_double_injection_deck_known_margin(tmp_path, script):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for the known-answer deck"
    deck = os.path.join(ROOT, "tests", "cases", "double_injection.sp")
    result = subprocess.run([ngspice, "-b", deck], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    code, out, error = script("measure.loopgain", tmp_path / "double_injection.txt", "--mode", "double", "--name", "pm")
    assert code == 0, error
    values = figures(out)
    frequency, margin = exact_crossover(two_pole_loop)
    assert margin == pytest.approx(43.19, abs=0.01)
    assert values["pm_deg"] == pytest.approx(margin, abs=0.1)
    assert values["pm_ugf_khz"] == pytest.approx(frequency / 1000, rel=2e-3)


def test_tones_recover_a_known_loop():
    tones = [50e3, 100e3, 200e3, 400e3]
    times = numpy.linspace(0, 100e-6, 10001)
    side_x = numpy.zeros_like(times)
    side_y = numpy.zeros_like(times)
    for tone in tones:
        gain = integrator_with_pole(tone)
        side_x += 1e-3 * numpy.sin(2 * math.pi * tone * times)
        side_y += -1e-3 * abs(gain) * numpy.sin(2 * math.pi * tone * times + cmath.phase(gain))
    side_x += 0.2 * numpy.sin(2 * math.pi * 1e6 * times)
    gains = tone_gains(times, side_x, side_y, 60e-6, tones)
    for tone, measured in zip(tones, gains):
        assert measured == pytest.approx(integrator_with_pole(tone), rel=1e-2)


def test_tones_need_two_periods():
    times = numpy.arange(0, 20e-6, 10e-9)
    with pytest.raises(MeasureError, match="two periods"):
        tone_gains(times, numpy.sin(times), numpy.sin(times), 10e-6, [50e3])


def test_double_table_through_the_script(tmp_path, script):
    # equal source and load resistance: a = 2 t, tv = a + 1, iy = (1 + a) / (2 + a)
    path = tmp_path / "loop.txt"
    lines = []
    for frequency in numpy.logspace(3, 7, 201):
        amplifier = 2 * integrator_with_pole(frequency)
        tv = amplifier + 1
        iy = (1 + amplifier) / (2 + amplifier)
        lines.append(f"{frequency:.9e} {tv.real:.9e} {tv.imag:.9e} {iy.real:.9e} {iy.imag:.9e}\n")
    path.write_text("".join(lines))
    code, out, _ = script("measure.loopgain", path, "--mode", "double", "--name", "pm")
    assert code == 0
    values = figures(out)
    exact = 300e3 * math.sqrt((-1 + math.sqrt(1 + 4 * (100e3 / 300e3) ** 2)) / 2)
    assert values["pm_ugf_khz"] == pytest.approx(exact / 1000, rel=2e-3)
    assert values["pm_deg"] == pytest.approx(90 - math.degrees(math.atan(exact / 300e3)), abs=0.2)


def test_missing_file_exits_nonzero(tmp_path, script):
    code, _, error = script("measure.loopgain", tmp_path / "none.txt", "--mode", "double", "--name", "pm")
    assert code != 0
    assert "cannot read" in error


def test_wrong_columns_exit_nonzero(tmp_path, script):
    path = tmp_path / "loop.txt"
    path.write_text("1e3 1 0 0.5\n")
    code, _, error = script("measure.loopgain", path, "--mode", "double", "--name", "pm")
    assert code != 0
    assert "columns" in error
