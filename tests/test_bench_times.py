import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))

from bench_times import TimesError, bench_times, table


def make_run(top, name, seconds, log="run.log"):
    os.makedirs(top / name, exist_ok=True)
    for file, offset in (("run.sp", 0), (log, seconds)):
        (top / name / file).write_text("x")
        os.utime(top / name / file, (1000 + offset, 1000 + offset))


def test_known_spans_summed_by_bench_and_fault(tmp_path):
    make_run(tmp_path, "spec/fall/tt", 200)
    make_run(tmp_path, "spec/fall/ss_cold", 100)
    make_run(tmp_path, "spec/mismatch/tt_sample_1", 30)
    make_run(tmp_path, "faults/cf_sized_for_300mv/run/spec/channel/tt", 50)
    make_run(tmp_path, "faults/cf_sized_for_300mv", 500)
    rows = dict(bench_times(tmp_path))
    assert rows["fall"] == (pytest.approx(300), 2)
    assert rows["mismatch"] == (pytest.approx(30), 1)
    assert rows["fault cf_sized_for_300mv"] == (pytest.approx(50), 1)


def test_command_bench_counted_by_its_log(tmp_path):
    make_run(tmp_path, "spec/model/tt", 120, log="command.log")
    assert dict(bench_times(tmp_path))["model"] == (pytest.approx(120), 1)


@pytest.mark.parametrize("order", [(10, 400), (400, 10)])
def test_largest_bench_first_in_either_order(tmp_path, order):
    make_run(tmp_path, "spec/channel/tt", order[0])
    make_run(tmp_path, "spec/startup/tt", order[1])
    rows = bench_times(tmp_path)
    assert rows[0][0] == ("startup" if order[1] > order[0] else "channel")
    text = table(rows)
    assert "| all | 2 | 6.8 | 100 % |" in text


def test_missing_run_fails(tmp_path):
    with pytest.raises(TimesError, match="no such folder"):
        bench_times(tmp_path)


def test_run_folder_with_one_file_fails(tmp_path):
    os.makedirs(tmp_path / "spec" / "fall" / "tt")
    (tmp_path / "spec" / "fall" / "tt" / "run.log").write_text("x")
    with pytest.raises(TimesError, match="fewer than two files"):
        bench_times(tmp_path)
