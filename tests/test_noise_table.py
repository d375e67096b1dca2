import os
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, os.path.join(ROOT, "tools"))
import noise_table  # noqa: E402

LOG = """noise_est_uv = 512.5
total_1k_nv = 900
total_10k_nv = 2000
det_uv = 360
ca_mixed_uv = 18
out200_mv = 200
"""


def test_density_referred_to_dc_known_answer():
    # 200 mV per 200 fF is 1 mV/fF, so 1 uV/rtHz is 1 aF/rtHz
    assert noise_table.attofarad(1000, 200) == pytest.approx(1.0)
    assert noise_table.attofarad(1000, 100) == pytest.approx(2.0)


def test_reads_every_figure(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("ngspice banner\n" + LOG)
    figures = noise_table.read_figures(str(path))
    assert figures["noise_est_uv"] == 512.5
    assert figures["out200_mv"] == 200


def test_missing_figure_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG.replace("det_uv = 360\n", ""))
    with pytest.raises(SystemExit):
        noise_table.read_figures(str(path))


def test_garbled_number_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG.replace("= 2000", "= 2e3e"))
    with pytest.raises(SystemExit):
        noise_table.read_figures(str(path))


def test_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit):
        noise_table.read_figures(str(tmp_path / "absent.log"))
