"""Checks on the netlists that need no simulation."""
import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined", "continuous")
EPSILON_OX = 3.9 * 8.854e-12


def instance(cell, name):
    with open(os.path.join(ROOT, "cells", f"{cell}.spice")) as handle:
        for line in handle:
            if line.split() and line.split()[0] == name:
                return {key: float(value) for key, value in re.findall(r"\b(w|l)=([0-9.]+)", line)}
    raise AssertionError(f"{name} not found in {cell}")


def corner_parameter(file_name, name):
    """Value of a kit corner parameter with corner_factor = 1 and no Monte Carlo term."""
    with open(os.path.join(KIT, file_name)) as handle:
        text = handle.read()
    match = re.search(r"\.param\s+" + name + r"\s*=\s*\{([-0-9.e]+)\+corner_factor\*([-0-9.e]+)\}", text)
    assert match, f"{name} not found in {file_name}"
    return float(match.group(1)) + float(match.group(2))


def test_coupling_is_five_gate_capacitances_at_the_low_cap_corner():
    coupling = instance("detector", "xccp")
    squarer = instance("detcore", "xmp1")
    area_per_um2 = corner_parameter("parameters_cap_low.spice", "sw_cap_mim_ca")
    shrink_um = 1e6 * corner_parameter("parameters_cap_low.spice", "sw_cap_mim_dw")
    oxide_m = corner_parameter("parameters_fet_ff.spice", "sw_tox_lv_corner")

    capacitance = area_per_um2 * (coupling["w"] + shrink_um) * (coupling["l"] + shrink_um)
    gate = EPSILON_OX / oxide_m * squarer["w"] * squarer["l"] * 1e-12
    print(f"Cc = {1e12 * capacitance:.3f} pF, Cox W L = {1e12 * gate:.3f} pF")
    assert capacitance >= 5 * gate


@pytest.mark.parametrize("name", ["xccp", "xccn"])
def test_both_couplings_match(name):
    assert instance("detector", name) == instance("detector", "xccp")
