import pytest

from conftest import figures
from measure.data import MeasureError
from measure.linearity import linearity, smallsig


def rows(outputs, ripple=0.5, folds=None):
    folds = folds or {}
    return [[level, out, ripple, folds.get(level, 10.0)] for level, out in outputs.items()]


def test_straight_line_has_no_deviation():
    result = linearity(rows({50: 51.0, 100: 102.0, 200: 204.0, 400: 408.0}))
    assert result["dev_pct"] == pytest.approx(0, abs=1e-9)
    assert result["gain_mv_per_ff"] == pytest.approx(1.02)


def test_one_bent_point_known_answer():
    result = linearity(rows({50: 50.0, 100: 103.0, 200: 200.0, 400: 400.0}))
    slope = 212800 / 212500
    assert result["dev_pct"] == pytest.approx(100 * (103 - 100 * slope) / (400 * slope), rel=1e-6)
    assert result["dev_pct"] == pytest.approx(0.7137, abs=1e-3)


def test_least_fold_is_picked_in_either_order():
    outputs = {50: 50.0, 100: 100.0, 200: 200.0, 400: 400.0}
    first = linearity(rows(outputs, folds={50: 4.0, 400: 9.0}))
    second = linearity(rows(outputs, folds={50: 9.0, 400: 4.0}))
    assert first["fold_min_ua"] == second["fold_min_ua"] == 4.0


def test_ripple_comes_from_the_largest_level():
    table = rows({50: 50.0, 100: 100.0, 200: 200.0, 400: 400.0})
    table[-1][2] = 1.7
    assert linearity(table)["ripple_mvpp"] == 1.7


def test_missing_level_fails():
    with pytest.raises(MeasureError, match="400"):
        linearity(rows({50: 50.0, 100: 100.0, 200: 200.0}))


def test_negative_output_fails():
    with pytest.raises(MeasureError, match="full scale"):
        linearity(rows({50: -50.0, 100: -100.0, 200: -200.0, 400: -400.0}))


def test_smallsig_known_answer():
    table = [[0, -8.0], [20, 22.0], [50, 50.0], [100, 100.0], [200, 200.0], [400, 400.0]]
    result = smallsig(table)
    assert result["dev20_pct"] == pytest.approx(100 * 2.0 / 400, rel=1e-9)
    assert result["zero_mv"] == -8.0


def test_log_lines_are_read(tmp_path, script):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\nlevel 50 50 0.1 9\nout = 3\nlevel 100 100 0.1 8\n"
                   "level 200 200 0.1 7\nlevel 400 404 0.3 6\n")
    code, out, _ = script("measure.linearity", log, "--mode", "linearity")
    assert code == 0
    values = figures(out)
    assert values["ripple_mvpp"] == pytest.approx(0.3)
    assert values["fold_min_ua"] == pytest.approx(6)
    assert 0 < values["dev_pct"] < 1


def test_missing_file_exits_nonzero(tmp_path, script):
    code, _, error = script("measure.linearity", tmp_path / "none.log", "--mode", "linearity")
    assert code != 0
    assert "cannot read" in error


def test_garbled_line_exits_nonzero(tmp_path, script):
    log = tmp_path / "run.log"
    log.write_text("level 50 5x0 0.1 9\n")
    code, _, error = script("measure.linearity", log, "--mode", "linearity")
    assert code != 0
    assert "not a number" in error


def test_no_level_lines_exits_nonzero(tmp_path, script):
    log = tmp_path / "run.log"
    log.write_text("nothing here\n")
    code, _, error = script("measure.linearity", log, "--mode", "smallsig")
    assert code != 0
    assert "no data" in error
