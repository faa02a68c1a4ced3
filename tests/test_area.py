"""Tests of the device area estimate."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import area  # noqa: E402

NETLIST = """
.subckt leaf a b vdd vss
Xn a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=3 mult=3
Xc a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xr a b vss sky130_fd_pr__res_high_po_0p35 l=10
.ends leaf

.subckt top a b vdd vss
.subckt inner x vdd vss wn=0.5
Xp x x vdd vdd sky130_fd_pr__pfet_01v8 w={wn*2} l=0.15
.ends inner
X1 a b vdd vss leaf
X2 a b vdd vss leaf m=2
X3 a vdd vss inner wn=1
+ $ a continuation line
.ends top
"""
LEAF = 2 * (1 + 0.58) * 3 + (10 + 0.28) ** 2 + (10 + 4.0) * 1.25


def test_leaf_area_from_its_devices():
    library = area.subcircuits(NETLIST)
    assert area.area_um2("leaf", library) == pytest.approx(LEAF)


def test_instances_multiply_and_parameters_pass_down():
    library = area.subcircuits(NETLIST)
    inner = 2 * (0.15 + 0.58)
    assert area.area_um2("top", library) == pytest.approx(3 * LEAF + inner)


def test_a_nested_subcircuit_does_not_cut_its_parent_short():
    library = area.subcircuits(NETLIST)
    assert len(library["top"]["lines"]) == 3


def test_kit_cell_widths_in_scaled_units():
    assert area.number("650000u", {}) == pytest.approx(0.65)
    assert area.number("1meg", {}) == pytest.approx(1e6)


def test_a_garbled_value_fails():
    with pytest.raises(ValueError):
        area.number("two", {})


def test_an_unknown_subcircuit_fails():
    library = area.subcircuits(".subckt top a vss\nX1 a vss missing\n.ends top\n")
    with pytest.raises(ValueError):
        area.area_um2("top", library)


def test_a_subcircuit_without_ends_fails():
    with pytest.raises(ValueError):
        area.subcircuits(".subckt top a vss\nXn a a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n")


def test_a_device_without_a_footprint_rule_fails():
    library = area.subcircuits(".subckt top a vss\nXd a vss sky130_fd_pr__diode_pw2nd_05v5 area=1\n.ends top\n")
    with pytest.raises(ValueError):
        area.area_um2("top", library)
