"""The split pump's layout script writes a GDS whose top cell labels every port on metal."""

import copy
import importlib.util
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


def select_band(top):
    """Axis and box of the two select rows: between the output trunks, from the lower output
    track to the top of the tap ring above the upper one."""
    trunks = {label.text: label.origin for label in top.labels if label.text in ("out_a", "out_b")}
    if set(trunks) != {"out_a", "out_b"}:
        raise ValueError("the output labels are missing")
    axis = (trunks["out_a"][0] + trunks["out_b"][0]) / 2
    half = abs(trunks["out_b"][0] - trunks["out_a"][0]) / 2
    metal = [p for p in top.polygons if p.layer == 71 and p.contain(trunks["out_a"])]
    (_, low), (_, high) = metal[0].bounding_box()
    rings = sorted(p.bounding_box()[1][1] for p in top.polygons
                   if (p.layer, p.datatype) == (65, 44) and p.bounding_box()[0][1] > high)
    return axis, gdstk.rectangle((axis - half, low), (axis + half, rings[0]))


def asymmetry_um2(gds):
    """Area of diffusion, poly, li and met1 in the select rows that has no mirror image."""
    top = gdstk.read_gds(str(gds)).top_level()[0]
    axis, band = select_band(top)
    total = 0.0
    for layer in ((65, 20), (66, 20), (67, 20), (68, 20)):
        shapes = [p for p in top.polygons if (p.layer, p.datatype) == layer]
        inside = gdstk.boolean(shapes, [band], "and")
        mirrored = [p.copy().mirror((axis, 0), (axis, 1)) for p in inside]
        total += sum(p.area() for p in gdstk.boolean(inside, mirrored, "xor"))
    return total


def test_the_halves_are_mirror_images(drawn):
    assert asymmetry_um2(drawn) < 1e-6


def test_a_moved_device_breaks_the_mirror(drawn, tmp_path):
    library = gdstk.read_gds(str(drawn))
    top = library.top_level()[0]
    axis, band = select_band(top)
    (left, low), (_, high) = band.bounding_box()
    diffusion = [p for p in top.polygons if (p.layer, p.datatype) == (65, 20)
                 and left < p.bounding_box()[0][0] < axis and low < p.bounding_box()[0][1] < high]
    diffusion[0].translate(0.5, 0)
    changed = tmp_path / "changed.gds"
    library.write_gds(str(changed))
    assert asymmetry_um2(changed) > 0.5


def load_script():
    spec = importlib.util.spec_from_file_location("split_pump_layout", ROOT / "layout" / "split_pump.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def twin_mismatches(block, twins, axis=0.0):
    """Window-gate twins whose trunks or tracks are not mirror images about x = axis."""
    found = []
    for name_a, name_b in twins:
        trunk_a, trunk_b = block.trunks.get(name_a), block.trunks.get(name_b)
        if (trunk_a is None) != (trunk_b is None):
            found.append((name_a, "trunk"))
        elif trunk_a is not None and abs(trunk_a + trunk_b - 2 * axis) > 1e-6:
            found.append((name_a, "trunk"))
        for channel, tracks in enumerate(block.tracks):
            if (name_a in tracks) != (name_b in tracks):
                found.append((name_a, channel))
            elif name_a in tracks:
                (y_a, low_a, high_a), (y_b, low_b, high_b) = tracks[name_a], tracks[name_b]
                if abs(y_a - y_b) > 1e-6 or abs(low_a + high_b - 2 * axis) > 1e-6 \
                        or abs(high_a + low_b - 2 * axis) > 1e-6:
                    found.append((name_a, channel))
    return found


@pytest.fixture(scope="module")
def wiring():
    script = load_script()
    return script, script.route(axis=0.0)


def test_window_gate_wiring_is_mirrored(wiring):
    script, block = wiring
    assert {name for pair in script.TWINS for name in pair} >= {"gate_a", "gate_b", "gate_a_bar", "gate_b_bar"}
    assert twin_mismatches(block, script.TWINS) == []


def test_a_shifted_track_breaks_the_twins(wiring):
    script, block = wiring
    changed = copy.deepcopy(block)
    channel = next(i for i, tracks in enumerate(changed.tracks) if "gate_b_bar" in tracks)
    y, low, high = changed.tracks[channel]["gate_b_bar"]
    changed.tracks[channel]["gate_b_bar"] = (y + script.TRACK_PITCH, low, high)
    assert twin_mismatches(changed, script.TWINS) == [("gate_a_bar", channel)]


def test_a_moved_trunk_breaks_the_twins(wiring):
    script, block = wiring
    changed = copy.deepcopy(block)
    changed.trunks["gate_a"] -= script.TRUNK_PITCH
    assert twin_mismatches(changed, script.TWINS) == [("gate_a", "trunk")]


def exposed_twins(block, twins, supplies=("vdd", "vss")):
    """Window-gate tracks whose neighbouring track, above or below, is a signal shared by both halves."""
    names = {name for pair in twins for name in pair}
    found = []
    for channel, tracks in enumerate(block.tracks):
        by_height = {}
        for name, (y, _, _) in tracks.items():
            by_height.setdefault(round(y, 3), []).append(name)
        heights = sorted(by_height)
        for index, y in enumerate(heights):
            if not names & set(by_height[y]):
                continue
            for near in heights[max(0, index - 1):index] + heights[index + 1:index + 2]:
                for name in by_height[near]:
                    if name not in names and name.split()[0] not in supplies:
                        found.append((channel, name))
    return found


def test_window_gate_tracks_lie_between_supplies(wiring):
    script, block = wiring
    assert exposed_twins(block, script.TWINS) == []


def test_a_signal_beside_the_window_gates_is_found(wiring):
    script, block = wiring
    changed = copy.deepcopy(block)
    channel = next(i for i, tracks in enumerate(changed.tracks) if "gate_a_bar" in tracks)
    y = max(y for name, (y, _, _) in changed.tracks[channel].items() if name in ("gate_a", "gate_a_bar", "gate_a_mid"))
    changed.tracks[channel]["window"] = (y + script.TRACK_PITCH,) + changed.tracks[channel]["window"][1:]
    assert (channel, "window") in exposed_twins(changed, script.TWINS)
