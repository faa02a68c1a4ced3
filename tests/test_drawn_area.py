"""Tests of the area that drawn blocks take from their layout."""
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import area  # noqa: E402

NETLIST = """
.subckt top a vss
Xpump a vss split_pump m=2
Xn a a vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
.ends top
.subckt split_pump a vss
Xbig a a vss vss sky130_fd_pr__nfet_01v8 w=1000 l=1
.ends split_pump
"""


def gds(path: Path, width_um: float, height_um: float, unit: float = 1e-6, name: str = "split_pump") -> Path:
    library = gdstk.Library(unit=unit, precision=1e-9)
    cell = library.new_cell(name)
    scale = 1e-6 / unit
    cell.add(gdstk.rectangle((-1 * scale, 2 * scale), ((width_um - 1) * scale, (height_um + 2) * scale)))
    library.write_gds(str(path))
    return path


def test_bounding_box_of_the_drawn_cell(tmp_path):
    path = gds(tmp_path / "split_pump.gds", 10, 20)
    assert area.drawn_area_um2(path, "split_pump") == pytest.approx(200)


def test_layout_in_nanometre_units_gives_the_same_area(tmp_path):
    path = gds(tmp_path / "split_pump.gds", 10, 20, unit=1e-9)
    assert area.drawn_area_um2(path, "split_pump") == pytest.approx(200)


def test_drawn_block_replaces_its_device_estimate(tmp_path):
    library = area.subcircuits(NETLIST)
    drawn = {"split_pump": gds(tmp_path / "split_pump.gds", 10, 20)}
    assert area.area_um2("top", library, drawn=drawn) == pytest.approx(2 * 200 + 2 * (1 + 0.58))
    assert area.area_um2("top", library, drawn={}) == pytest.approx(2 * 1000 * 1.58 + 2 * 1.58)


def test_missing_layout_fails_instead_of_falling_back(tmp_path):
    library = area.subcircuits(NETLIST)
    with pytest.raises(ValueError):
        area.area_um2("top", library, drawn={"split_pump": tmp_path / "absent.gds"})


def test_layout_without_the_cell_fails(tmp_path):
    path = gds(tmp_path / "other.gds", 10, 20, name="other_block")
    with pytest.raises(ValueError):
        area.drawn_area_um2(path, "split_pump")


def test_empty_cell_fails(tmp_path):
    library = gdstk.Library()
    library.new_cell("split_pump")
    library.write_gds(str(tmp_path / "empty.gds"))
    with pytest.raises(ValueError):
        area.drawn_area_um2(tmp_path / "empty.gds", "split_pump")


def test_the_project_reads_split_pump_from_its_layout():
    assert area.DRAWN["split_pump"] == ROOT / "build" / "layout" / "split_pump.gds"
