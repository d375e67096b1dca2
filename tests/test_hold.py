import math

import numpy
import pytest

from conftest import figures
from measure.data import MeasureError
from measure.hold import hold_deviation, least_average, period_averages


def hold_wave(level=0.6, swing=0.0, period=17e-6, ripple=5e-3, end=120e-6):
    """A held output with a slow sine of the given swing and the 2 MHz ripple on top."""
    times = numpy.arange(0, end, 5e-9)
    values = level + swing * numpy.sin(2 * math.pi * times / period)
    return times, values + ripple * numpy.sin(2 * math.pi * 2e6 * times)


def bump_wave(bumps, level=0.5):
    """A flat output with a one-period bump of the given size at each given start time."""
    times = numpy.arange(0, 70e-6, 5e-9)
    values = numpy.full_like(times, level)
    for start, size in bumps:
        values[(times >= start) & (times < start + 1e-6)] += size
    return times, values


def test_flat_output_with_ripple_reads_zero():
    times, values = hold_wave()
    deviation, mean = hold_deviation(times, values, 40e-6, 60e-6)
    assert mean == pytest.approx(0.6, rel=1e-6)
    assert deviation < 1e-3


def test_slow_swing_known_answer():
    # 20 us of a 20 us sine: the period averages keep sin(pi/20)/(pi/20) of the swing
    times, values = hold_wave(swing=0.12, period=20e-6)
    deviation, mean = hold_deviation(times, values, 40e-6, 60e-6)
    expected = 100 * 0.12 * math.sin(math.pi / 20) / (math.pi / 20) * math.cos(math.pi / 20) / 0.6
    assert mean == pytest.approx(0.6, rel=1e-3)
    assert deviation == pytest.approx(expected, rel=0.01)


def test_one_high_period_known_answer():
    times, values = bump_wave([(45e-6, 0.02)])
    deviation, mean = hold_deviation(times, values, 40e-6, 60e-6)
    assert mean == pytest.approx(0.501)
    assert deviation == pytest.approx(100 * 0.019 / 0.501, rel=1e-3)


@pytest.mark.parametrize("bumps", [[(42e-6, 0.03), (55e-6, -0.01)], [(42e-6, -0.01), (55e-6, 0.03)],
                                   [(42e-6, -0.03), (55e-6, 0.01)], [(42e-6, 0.01), (55e-6, -0.03)]])
def test_larger_bump_sets_the_figure_in_either_order_and_sign(bumps):
    times, values = bump_wave(bumps)
    deviation, _ = hold_deviation(times, values, 40e-6, 60e-6)
    mean = 0.5 + sum(size for _, size in bumps) / 20
    larger = max((size for _, size in bumps), key=abs)
    assert deviation == pytest.approx(100 * abs(0.5 + larger - mean) / mean, rel=1e-3)


@pytest.mark.parametrize("bumps", [[(42e-6, -0.03), (55e-6, -0.01)], [(42e-6, -0.01), (55e-6, -0.03)]])
def test_least_average_is_the_deeper_dip_in_either_order(bumps):
    times, values = bump_wave(bumps)
    assert least_average(times, values, 40e-6, 60e-6) == pytest.approx(0.47, rel=1e-6)


def test_least_average_of_a_slow_swing_known_answer():
    # the lowest of twenty period averages of a 20 us sine lies sin(pi/20)/(pi/20) of the swing down
    times, values = hold_wave(level=0.5, swing=0.1, period=20e-6)
    expected = 0.5 - 0.1 * math.sin(math.pi / 20) / (math.pi / 20) * math.cos(math.pi / 20)
    assert least_average(times, values, 40e-6, 60e-6) == pytest.approx(expected, rel=1e-3)


def test_averages_take_whole_periods_of_the_window():
    times, values = bump_wave([(39e-6, 0.05), (60e-6, 0.05)])
    averages = period_averages(times, values, 40e-6, 60e-6)
    assert averages.size == 20
    assert numpy.allclose(averages, 0.5)


def test_window_past_the_end_fails():
    times, values = hold_wave(end=55e-6)
    with pytest.raises(MeasureError, match="not the window"):
        hold_deviation(times, values, 40e-6, 60e-6)


def test_output_below_zero_fails():
    times, values = hold_wave(level=-0.3)
    with pytest.raises(MeasureError, match="not positive"):
        hold_deviation(times, values, 40e-6, 60e-6)


def write(path, times, values):
    path.write_text("".join(f"{t:.9e} {v:.9e}\n" for t, v in zip(times, values)))


def test_script_prints_the_figure(tmp_path, script):
    path = tmp_path / "hold.txt"
    write(path, *hold_wave(swing=0.12, period=20e-6))
    code, out, _ = script("measure.hold", path, "--name", "hold600_dev_pct", "--window", "40", "60")
    assert code == 0
    assert figures(out)["hold600_dev_pct"] == pytest.approx(19.67, abs=0.05)


def test_script_prints_the_least_average(tmp_path, script):
    path = tmp_path / "hold.txt"
    write(path, *bump_wave([(45e-6, -0.05)]))
    code, out, _ = script("measure.hold", path, "--name", "hold800_dev_pct", "--window", "40", "60",
                          "--least", "hold800_least_mv")
    assert code == 0
    assert figures(out)["hold800_least_mv"] == pytest.approx(450.0, rel=1e-4)


def test_missing_file_exits_nonzero(tmp_path, script):
    code, _, error = script("measure.hold", tmp_path / "none.txt", "--name", "x", "--window", "40", "60")
    assert code != 0
    assert "cannot read" in error


def test_garbled_file_exits_nonzero(tmp_path, script):
    path = tmp_path / "bad.txt"
    path.write_text("0 0.6\n1e-6 0.6 0.1\n")
    code, _, error = script("measure.hold", path, "--name", "x", "--window", "40", "60")
    assert code != 0
    assert "columns" in error
