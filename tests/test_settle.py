import math

import numpy
import pytest

from conftest import figures
from measure.data import MeasureError
from measure.settle import settling_time

TAU = 2e-6


def step_wave(start=60e-6, end=120e-6, initial=0.1, final=0.3, ripple=0.5e-3):
    times = numpy.arange(0, end, 5e-9)
    values = numpy.where(times < start, initial,
                         final - (final - initial) * numpy.exp(-(times - start) / TAU))
    values = values + ripple * numpy.sin(2 * math.pi * 2e6 * times)
    return times, values


def expected(initial, final):
    return TAU * math.log(abs(final - initial) / (0.01 * abs(final)))


def test_rising_step_known_answer():
    times, values = step_wave()
    time, final = settling_time(times, values, 60e-6)
    assert final == pytest.approx(0.3, rel=1e-3)
    assert time == pytest.approx(expected(0.1, 0.3), abs=0.6e-6)


def test_falling_step_known_answer():
    times, values = step_wave(initial=0.3, final=0.1)
    time, _ = settling_time(times, values, 60e-6)
    assert time == pytest.approx(expected(0.3, 0.1), abs=0.6e-6)


def test_wrong_final_counts_as_never_settled():
    times, values = step_wave(initial=0.0, final=-0.2)
    time, _ = settling_time(times, values, 60e-6, expect=0.2)
    assert time == pytest.approx(120e-6 - 60e-6, rel=1e-3)


def test_final_far_from_expected_counts_as_never_settled():
    times, values = step_wave()
    time, _ = settling_time(times, values, 60e-6, expect=0.6)
    assert time == pytest.approx(60e-6, rel=1e-3)


def test_short_run_fails():
    times, values = step_wave(end=64e-6)
    with pytest.raises(MeasureError, match="too short"):
        settling_time(times, values, 60e-6)


def write(path, times, values):
    path.write_text("".join(f"{t:.9e} {v:.9e}\n" for t, v in zip(times, values)))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_run_is_reported_in_either_order(tmp_path, script, order):
    fast = step_wave()
    slow = step_wave(initial=0.0)
    files = [tmp_path / "fast.txt", tmp_path / "slow.txt"]
    write(files[0], *fast)
    write(files[1], *slow)
    arguments = ["--name", "settle_us"]
    for index in order:
        arguments += ["--run", files[index], "60", "300"]
    code, out, _ = script("measure.settle", *arguments)
    assert code == 0
    assert figures(out)["settle_us"] == pytest.approx(1e6 * expected(0.0, 0.3), abs=0.6)


def test_missing_file_exits_nonzero(tmp_path, script):
    code, _, error = script("measure.settle", "--name", "x", "--run", tmp_path / "none.txt", "0", "-")
    assert code != 0
    assert "cannot read" in error


def test_garbled_file_exits_nonzero(tmp_path, script):
    path = tmp_path / "bad.txt"
    path.write_text("0 0.1\n1e-6 nan\n")
    code, _, error = script("measure.settle", "--name", "x", "--run", path, "0", "-")
    assert code != 0
    assert "non-finite" in error


def test_positive_only_accepts_any_positive_final():
    times, values = step_wave(final=0.9)
    time, _ = settling_time(times, values, 60e-6, positive=True)
    assert time < 20e-6


def test_positive_only_rejects_a_negative_final():
    times, values = step_wave(initial=0.0, final=-0.01)
    time, _ = settling_time(times, values, 60e-6, positive=True)
    assert time == pytest.approx(60e-6, rel=1e-3)
