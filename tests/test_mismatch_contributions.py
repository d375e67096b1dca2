import json
import math
import os
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, os.path.join(ROOT, "tools"))
import mismatch_contributions as contributions  # noqa: E402


def test_squarer_threshold_sigma_known_answer():
    shape = (0.008 * 8 / 16 + 0.992) * (0.035 * 7 / 16 + 0.965) * (0.001 * 56 / 256 + 0.999)
    assert contributions.sigma("nfet_01v8", 16, 16) == pytest.approx(3.356 / 16 * shape)
    assert contributions.sigma("nfet_01v8", 16, 16) == pytest.approx(0.2046, abs=2e-4)


def test_pmos_sigma_scales_with_area():
    small = contributions.sigma("pfet_01v8", 10, 2)
    large = contributions.sigma("pfet_01v8", 1000, 5)
    assert large == pytest.approx(5.856 / math.sqrt(5000))
    assert small / large == pytest.approx(math.sqrt(5000 / 20))


def test_resistor_sigma_adds_the_head():
    body_only = 2.06 / math.sqrt(5 * 50)
    total = contributions.sigma("res_high_po", 5, 50)
    assert total > body_only
    assert total < 1.1 * body_only
    body, head = contributions.resistor_parts(5, 50)
    assert body == pytest.approx(325 * 50.247 / 4.999)
    assert head == pytest.approx(345.8312 / 5.1548)


def test_gate_offset_is_a_series_source_in_volts():
    fields = "xmsa na vbf sa vdd sky130_fd_pr__pfet_01v8 w=1000 l=5".split()
    source, device = contributions.perturbed_lines(fields, "pfet_01v8", -0.25)
    assert source.split() == ["v_offset_xmsa", "vbf", "vbf_offset_xmsa", "dc", "-0.00025"]
    assert device.split()[2] == "vbf_offset_xmsa"
    assert device.split()[1] == "na"


def test_resistor_offset_grows_the_body_by_the_step():
    fields = "xrsa vdd sa vss sky130_fd_pr__res_high_po w=30 l=408.5".split()
    (line,) = contributions.perturbed_lines(fields, "res_high_po", 1.0)
    length = float(line.split("l=")[1])
    assert (length + 0.247) / (408.5 + 0.247) == pytest.approx(1.01)


def test_unknown_model_fails():
    fields = "xq a b c d sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1".split()
    with pytest.raises(contributions.ContributionError):
        contributions.device_kind(fields)


def rows(first, second):
    detail = ["xa", 2, "nfet_01v8", 16, 16, 10.0, 0.2, "mV"]
    return [["First", [detail], first, first / 2], ["Second", [detail], second, second / 2]]


@pytest.mark.parametrize("first, second", [(4.0, 1.0), (1.0, 4.0)])
def test_table_sorts_and_sums_in_rss(first, second):
    text = contributions.table(200.0, rows(first, second), "tt", (5.0, 2.5), 0.0, "2026-12-20")
    order = [line.split("- ")[1] for line in text.splitlines() if line.startswith("   * - ")]
    assert order[1:3] == (["First", "Second"] if first > second else ["Second", "First"])
    assert f"{100 * math.hypot(first, second) / 200:.2f}" in text
    assert "2.50 (sigma 5.00 mV)" in text


def test_table_folds_small_groups():
    text = contributions.table(200.0, rows(4.0, 0.01), "tt", None, 0.1, "2026-12-20")
    assert "Below 0.1 % each" in text
    assert "   * - Second" not in text


def test_render_without_results_fails(tmp_path, capsys):
    assert contributions.main(["--work", str(tmp_path), "--render"]) == 1
    assert "no results" in capsys.readouterr().err


def test_render_of_garbled_results_fails(tmp_path, capsys):
    (tmp_path / "results.json").write_text("{not json")
    assert contributions.main(["--work", str(tmp_path), "--render"]) == 1


def test_render_repeats_the_saved_table(tmp_path, capsys):
    saved = {"corner": "tt", "nominal": 200.0, "rows": rows(4.0, 1.0), "measured": None, "date": "2026-12-20"}
    (tmp_path / "results.json").write_text(json.dumps(saved))
    assert contributions.main(["--work", str(tmp_path), "--render"]) == 0
    assert "run on 2026-12-20" in capsys.readouterr().out


def test_every_instance_is_in_the_netlist():
    missing = [(cell, name) for _, members in contributions.GROUPS for cell, name, _ in members
               if contributions.find_instance(ROOT, cell, name) is None]
    assert missing == []


def test_drawn_cells_follow_the_configuration():
    assert contributions.drawn_cells() == {"detcore"}


def test_copied_deck_stops_after_det200():
    deck = "title\n.control\ntran 1n 1u\necho det200_mv = $&x\nalterparam dcap=50\nreset\n.endc\n.end\n"
    text = contributions.shortened(deck)
    assert text.endswith("echo det200_mv = $&x\n.endc\n.end\n")
    assert "alterparam" not in text
    with pytest.raises(contributions.ContributionError):
        contributions.shortened("title\n.control\n.endc\n.end\n")


def test_copy_needs_the_built_layout(tmp_path, monkeypatch):
    for folder in contributions.COPIED:
        (tmp_path / folder).mkdir()
    monkeypatch.setattr(contributions, "ROOT", str(tmp_path))
    with pytest.raises(contributions.ContributionError, match="make layout model"):
        contributions.make_copy(str(tmp_path / "copy"))


def run_at(nominal, dcap, slopes):
    rows = [[label, [[name, count, "nfet_01v8", 16, 16, slope, 0.2, "mV"]], 0.0, 0.0]
            for label, name, count, slope in slopes]
    for row in rows:
        spread = math.sqrt(sum(d[1] * (d[5] * d[6]) ** 2 for d in row[1]))
        row[2:] = [spread, 100 * spread / nominal]
    return {"corner": "tt", "dcap": dcap, "nominal": nominal, "rows": rows, "date": "2026-12-20"}


def test_split_separates_imbalance_from_gain():
    # a pure E error keeps its mV over both levels, so its relative shift falls by four;
    # a pure gain error keeps its relative shift
    first = run_at(200.0, 200, [("Imbalance", "xa", 2, 10.0), ("Gain", "xb", 2, 5.0),
                               ("Sensor bridge capacitors (testbench)", "xcsp", 1, 3.0)])
    second = run_at(400.0, 400, [("Imbalance", "xa", 2, 5.0), ("Gain", "xb", 2, 10.0),
                                ("Sensor bridge capacitors (testbench)", "xcsp", 1, 3.0)])
    parts, misfit = contributions.split(first, [second])
    parts = {label: rest for label, _, *rest in parts}
    assert parts["Imbalance"][0] == pytest.approx(100 * math.sqrt(2) * 10.0 * 0.2 / 200)
    assert parts["Imbalance"][2] == pytest.approx(0, abs=1e-12)
    assert parts["Gain"][0] == pytest.approx(0, abs=1e-12)
    assert parts["Gain"][2] == pytest.approx(100 * math.sqrt(2) * 5.0 * 0.2 / 200)
    assert parts["Imbalance"][1] is None
    assert parts["Sensor bridge capacitors (testbench)"] == [None, None, None, None]
    assert misfit == pytest.approx(0, abs=1e-12)


def test_split_over_three_levels_finds_a_fixed_shift():
    # a fixed shift keeps its slope in mV at every level, while the slope of E falls as 1/V
    levels = [(200.0, 200), (100.0, 100), (400.0, 400)]
    runs = [run_at(nominal, dcap, [("Shift", "xa", 1, 10.0), ("Imbalance", "xb", 1, 10.0 * 200 / nominal)])
            for nominal, dcap in levels]
    parts, misfit = contributions.split(runs[0], runs[1:])
    parts = {label: rest for label, _, *rest in parts}
    assert parts["Shift"][1] == pytest.approx(1.0)
    assert parts["Shift"][0] == pytest.approx(0, abs=1e-9)
    assert parts["Shift"][2] == pytest.approx(0, abs=1e-9)
    assert parts["Imbalance"][0] == pytest.approx(1.0)
    assert parts["Imbalance"][3] == pytest.approx(0, abs=1e-9)
    assert misfit == pytest.approx(0, abs=1e-9)


def test_split_table_gives_the_share_of_power():
    first = run_at(200.0, 200, [("Imbalance", "xa", 1, 10.0), ("Gain", "xb", 1, 10.0)])
    second = run_at(400.0, 400, [("Imbalance", "xa", 1, 5.0), ("Gain", "xb", 1, 20.0)])
    text = contributions.split_table(first, [second])
    assert "E carries 50 % of the power at 200 fF, and 1.00 % is left with E trimmed" in text
    assert "   * - RSS of the groups\n     - 1.41\n     - 1.00\n     - 1.00\n" in text


def test_split_needs_the_same_devices():
    first = run_at(200.0, 200, [("Imbalance", "xa", 1, 10.0)])
    second = run_at(400.0, 400, [("Imbalance", "xb", 1, 5.0)])
    with pytest.raises(contributions.ContributionError):
        contributions.split(first, [second])


def test_render_splits_against_other_levels(tmp_path, capsys):
    for folder, nominal, dcap, slope in (("first", 200.0, 200, 10.0), ("second", 400.0, 400, 5.0)):
        (tmp_path / folder).mkdir()
        results = run_at(nominal, dcap, [("Imbalance", "xa", 1, slope)])
        (tmp_path / folder / "results.json").write_text(json.dumps(results))
    arguments = ["--work", str(tmp_path / "first"), "--render", "--split", str(tmp_path / "second")]
    assert contributions.main(arguments) == 0
    assert "E carries 100 % of the power" in capsys.readouterr().out
