"""The split pump's layout script writes a GDS whose top cell labels every port on metal."""

import pathlib
import subprocess
import sys

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
METALS = {67: "li", 68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}


def schematic_ports(path):
    """Port names of the split_pump subcircuit, continuation lines included."""
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        if line.lower().startswith(".subckt split_pump"):
            words = line.split()[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                words += more[1:].split()
            return [word for word in words if "=" not in word]
    raise ValueError(f"no split_pump subcircuit in {path}")


def unlabelled_ports(gds, ports):
    """Ports with no label in the top cell that sits on a shape of its own metal."""
    library = gdstk.read_gds(str(gds))
    tops = library.top_level()
    if len(tops) != 1 or tops[0].name != "split_pump":
        raise ValueError(f"top cells {[cell.name for cell in tops]}, not split_pump alone")
    top = tops[0]
    missing = []
    for port in ports:
        found = False
        for label in top.labels:
            if label.text != port or label.layer not in METALS:
                continue
            shapes = [p for p in top.polygons if p.layer == label.layer and p.datatype == 20]
            if any(shape.contain(label.origin) for shape in shapes):
                found = True
        if not found:
            missing.append(port)
    return missing


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    gds = tmp_path_factory.mktemp("layout") / "split_pump.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / "split_pump.py"), "--out", str(gds)],
                   check=True, cwd=ROOT)
    return gds


def test_every_port_is_labelled_on_metal(drawn):
    ports = schematic_ports(ROOT / "spice" / "split_pump.sp")
    assert len(ports) == 17
    assert unlabelled_ports(drawn, ports) == []


def test_a_missing_label_is_found(drawn, tmp_path):
    library = gdstk.read_gds(str(drawn))
    top = library.top_level()[0]
    top.remove(*[label for label in top.labels if label.text == "out_b"])
    changed = tmp_path / "changed.gds"
    library.write_gds(str(changed))
    assert unlabelled_ports(changed, ["out_a", "out_b", "vdd"]) == ["out_b"]


def test_a_label_off_its_metal_is_found(drawn, tmp_path):
    library = gdstk.read_gds(str(drawn))
    top = library.top_level()[0]
    for label in top.labels:
        if label.text == "out_a":
            label.origin = (label.origin[0] + 1000.0, label.origin[1])
    changed = tmp_path / "changed.gds"
    library.write_gds(str(changed))
    assert unlabelled_ports(changed, ["out_a", "out_b"]) == ["out_a"]


def test_a_garbled_gds_is_refused(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a layout")
    with pytest.raises(Exception):
        unlabelled_ports(garbled, ["vdd"])


def test_a_missing_port_list_is_refused(tmp_path):
    schematic = tmp_path / "other.sp"
    schematic.write_text(".subckt charge_pump up dn vdd vss\n.ends\n")
    with pytest.raises(ValueError):
        schematic_ports(schematic)
