import math

import pytest

from measure.data import MeasureError
from measure.noise import contributions, device, read_generators

MOS = "m.xamp.xmsa.msky130_fd_pr__pfet_01v8"
STRIP = "r.xrbp"


def table(tmp_path, lines):
    path = tmp_path / "contributions.txt"
    path.write_text("".join(f"{name} = {value:.10e}\n" for name, value in lines))
    return path


def generators(mos_flicker=3e-6, mos_channel=4e-6, body=12e-6, head=5e-6, plain=1e-7):
    """One MOSFET, one kit strip and one plain resistor, as ngspice names their generators."""
    mos = math.hypot(mos_flicker, mos_channel)
    lines = [
        ("inoise_total", 1.0),
        (f"onoise_total.{MOS}", mos),
        (f"onoise_total.{MOS}.1overf", mos_flicker),
        (f"onoise_total.{MOS}.id", mos_channel),
        (f"onoise_total.{MOS}.rd", 0.0),
        (f"onoise_total_{STRIP}.rbody", body),
        (f"onoise_total_{STRIP}.rbody_thermal", body),
        (f"onoise_total_{STRIP}.rbody_1overf", 0.0),
        (f"onoise_total_{STRIP}.rhead", head),
        (f"onoise_total_{STRIP}.rhead_thermal", head),
        ("onoise_total_rexp", plain),
        ("onoise_total_rexp_thermal", plain),
    ]
    total = math.sqrt(mos ** 2 + body ** 2 + head ** 2 + plain ** 2)
    return lines + [("onoise_total", total)], total


def test_device_paths():
    assert device(f"onoise_total.{MOS}") == "xamp.xmsa"
    assert device("onoise_total.m.xcore.x3.msky130_fd_pr__nfet_01v8") == "xcore.x3"
    assert device(f"onoise_total_{STRIP}.rbody") == "xrbp"
    assert device("onoise_total_rexp") == "rexp"


def test_generators_of_a_device_add_in_power(tmp_path):
    lines, total = generators()
    devices, blocks, read_total = contributions(read_generators(table(tmp_path, lines)))
    assert read_total == pytest.approx(total)
    assert [key for key, _ in devices] == ["xrbp", "xamp.xmsa", "rexp"]
    assert dict(devices)["xrbp"] == pytest.approx(13e-6)
    assert dict(devices)["xamp.xmsa"] == pytest.approx(5e-6)
    assert [key for key, _ in blocks] == ["xrbp", "xamp", "rexp"]


def test_devices_that_miss_the_total_fail(tmp_path):
    lines, total = generators()
    lines[-1] = ("onoise_total", 1.2 * total)
    with pytest.raises(MeasureError, match="add up"):
        contributions(read_generators(table(tmp_path, lines)))


def test_missing_total_fails(tmp_path):
    lines, _ = generators()
    with pytest.raises(MeasureError, match="no onoise_total"):
        read_generators(table(tmp_path, lines[:-1]))


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "contributions.txt"
    path.write_text("onoise_total = 1e-6\nonoise_total_rexp 2e-7\n")
    with pytest.raises(MeasureError, match="not 'name = value'"):
        read_generators(path)


def test_script_ranks_devices_and_blocks(tmp_path, script):
    lines, _ = generators()
    code, out, _ = script("measure.noise", table(tmp_path, lines), "--tag", "total", "--top", "2")
    assert code == 0
    rows = [line.split() for line in out.splitlines()]
    assert [row[:3] for row in rows] == [["total", "device", "xrbp"], ["total", "device", "xamp.xmsa"],
                                         ["total", "block", "xrbp"], ["total", "block", "xamp"]]
    assert float(rows[0][3]) == pytest.approx(13, rel=1e-3)
    assert float(rows[0][5]) == pytest.approx(100 * 169 / (169 + 25 + 0.01), rel=1e-3)


def test_missing_table_exits_nonzero(tmp_path, script):
    code, _, error = script("measure.noise", tmp_path / "none.txt")
    assert code != 0
    assert "cannot read" in error


def test_small_shares_are_left_out(tmp_path, script):
    lines, _ = generators()
    code, out, _ = script("measure.noise", table(tmp_path, lines), "--least", "50")
    assert code == 0
    assert [line.split()[:3] for line in out.splitlines()] == [["noise", "device", "xrbp"], ["noise", "block", "xrbp"]]
