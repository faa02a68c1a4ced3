#!/usr/bin/env python3
"""Draws split_pump, the split charge pump with the DAC output stage, for sky130A."""

import argparse
import math
import pathlib

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "rpm": (86, 20), "polyres": (66, 13),
    "boundary": (235, 4),
}
LABELS = {"met4": (71, 5)}
CUTS = ("licon", "mcon", "via1", "via2", "via3")

# source and drain contact strip between gates
STRIP = 0.29
SOURCE_BAR = -0.5
DRAIN_BAR = -1.0
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.4
STUB_WIDTH = 0.28
# gate contact row above the diffusion, 0.235 clear of it as P+ diffusion needs
GATE_ROW = 0.32
DEVICE_GAP = 0.7
RING_MARGIN = 0.6
RING_WIDTH = 0.41
TRUNK_PITCH = 0.8
# other trunks keep this far from the output trunks, so that both see the same neighbours
OUTPUT_CLEARANCE = 3.2
SELECT_CLEARANCE = 10.0
# other trunks keep this far from the window-gate trunks; at 3.5 um the pulse trunk took
# 0.5 fF more from gate_b_bar than from gate_a_bar
TWIN_CLEARANCE = 6.0
# shared devices keep this far from the window gates, so that both flanks see bare ring on their outer side
FLANK_GAP = 2.0
# window-gate nets of A and B, drawn as mirror images on shared tracks
TWINS = (("gate_a", "gate_b"), ("gate_a_bar", "gate_b_bar"), ("gate_a_mid", "gate_b_mid"))

PORTS = ["up", "dn", "sel", "trim4", "trim3", "trim2", "trim1", "trim0", "iref_cp",
         "vdump", "out_a", "out_b", "window", "output_bias", "steer", "vdd", "vss"]


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Shapes:
    """Rectangles by layer, stubs that reach down to a routing channel, and labels."""

    def __init__(self):
        self.rects = []
        self.stubs = []
        self.labels = []

    def add(self, layer, x0, y0, x1, y1):
        self.rects.append((layer, snap(min(x0, x1)), snap(min(y0, y1)),
                           snap(max(x0, x1)), snap(max(y0, y1))))

    def cut(self, layer, xc, yc, size):
        # snap the centre, not the edges, so that every cut keeps its exact size
        xc, yc = snap(xc), snap(yc)
        self.add(layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)

    def stub(self, net, x, y, layer="met2"):
        self.stubs.append((net, snap(x), snap(y), layer))

    def bbox(self, layers=None):
        chosen = [r for r in self.rects if layers is None or r[0] in layers]
        return (min(r[1] for r in chosen), min(r[2] for r in chosen),
                max(r[3] for r in chosen), max(r[4] for r in chosen))

    def merge(self, other, dx=0.0, dy=0.0, mirror=False):
        sign = -1 if mirror else 1
        for layer, x0, y0, x1, y1 in other.rects:
            self.add(layer, sign * x0 + dx, y0 + dy, sign * x1 + dx, y1 + dy)
        for net, x, y, layer in other.stubs:
            self.stub(net, sign * x + dx, y + dy, layer)


def spread(start, stop, size, space):
    """Centres of as many cuts as fit between start and stop, centred."""
    count = max(1, int((stop - start - size) / (size + space) + 1e-9) + 1)
    span = (count - 1) * (size + space)
    first = snap((start + stop) / 2 - span / 2)
    return [round(first + i * (size + space), 3) for i in range(count)]


def mos(kind, width, length, fingers, drain, gate, source):
    """One transistor of gate fingers in a row, its strips gathered on met2 bars below."""
    shapes = Shapes()
    pitch = length + STRIP
    right = fingers * pitch + STRIP
    shapes.add("diff", 0, 0, right, width)
    implant = "psdm" if kind == "p" else "nsdm"
    shapes.add(implant, -0.125, -0.125, right + 0.125, width + 0.125)
    strips = [STRIP / 2 + i * pitch for i in range(fingers + 1)]
    licons = spread(0.06, width - 0.06, 0.17, 0.17)
    mcons = spread(0.06, width - 0.06, 0.17, 0.19)

    # source and drain strips
    for i, x in enumerate(strips):
        shapes.add("li", x - 0.085, min(0, licons[0] - 0.165), x + 0.085, max(width, licons[-1] + 0.165))
        for y in licons:
            shapes.cut("licon", x, y, 0.17)
        for y in mcons:
            shapes.cut("mcon", x, y, 0.17)
        bar = SOURCE_BAR if i % 2 == 0 else DRAIN_BAR
        shapes.add("met1", x - 0.13, bar - 0.16, x + 0.13, mcons[-1] + 0.145)
        shapes.cut("via1", x, bar, 0.15)
    sources = strips[0::2]
    drains = strips[1::2]
    shapes.add("met2", sources[0] - 0.15, SOURCE_BAR - 0.16, sources[-1] + 0.15, SOURCE_BAR + 0.16)
    shapes.add("met2", drains[0] - 0.15, DRAIN_BAR - 0.16, drains[-1] + 0.15, DRAIN_BAR + 0.16)

    # gate fingers joined above the diffusion
    centres = [STRIP + j * pitch + length / 2 for j in range(fingers)]
    for x in centres:
        shapes.add("poly", x - length / 2, -0.13, x + length / 2, width + GATE_ROW + 0.165)
        shapes.cut("licon", x, width + GATE_ROW, 0.17)
        shapes.cut("mcon", x, width + GATE_ROW, 0.17)
    top = width + GATE_ROW
    shapes.add("poly", min(STRIP, centres[0] - 0.135), top - 0.165,
               max(right - STRIP, centres[-1] + 0.135), top + 0.165)
    shapes.add("npc", centres[0] - 0.185, top - 0.185, centres[-1] + 0.185, top + 0.185)
    shapes.add("li", centres[0] - 0.185, top - 0.085, centres[-1] + 0.185, top + 0.085)
    gate_x = strips[-1] + 0.5
    shapes.add("met1", centres[0] - 0.145, top - 0.115, gate_x + 0.13, top + 0.115)
    shapes.add("met1", gate_x - 0.13, SOURCE_BAR - 0.16, gate_x + 0.13, top + 0.115)
    shapes.cut("via1", gate_x, SOURCE_BAR, 0.15)

    shapes.stub(source, sources[0], SOURCE_BAR)
    shapes.stub(drain, drains[-1], DRAIN_BAR)
    shapes.stub(gate, gate_x, SOURCE_BAR)
    return shapes


def resistor(length, first, second):
    """A res_high_po_0p35 body along x, its contact heads at both ends."""
    shapes = Shapes()
    shapes.add("polyres", 0, -0.175, length, 0.175)
    shapes.add("poly", -2.08, -0.175, length + 2.08, 0.175)
    shapes.add("rpm", -2.28, -0.635, length + 2.28, 0.635)
    shapes.add("psdm", -2.19, -0.285, length + 2.19, 0.285)
    shapes.add("npc", -2.175, -0.27, length + 2.175, 0.27)
    for start, sign, net in ((length, 1, second), (0.0, -1, first)):
        shapes.add("licon", start, -0.095, start + sign * 2.0, 0.095)
        shapes.add("li", start - sign * 0.08, -0.175, start + sign * 2.08, 0.175)
        for k in range(6):
            shapes.cut("mcon", start + sign * (0.095 + k * 0.36), 0, 0.17)
        shapes.add("met1", start - sign * 0.055, -0.145, start + sign * 2.05, 0.145)
        shapes.cut("via1", start + sign * 1.8, 0, 0.15)
        shapes.stub(net, start + sign * 1.8, 0)
    return shapes


def mim(size, top, bottom):
    """A cap_mim_m3_1 square; the top plate leaves on met4, the bottom plate on met2."""
    shapes = Shapes()
    shapes.add("capm", 0, 0, size, size)
    shapes.add("met3", -1.0, -0.2, size + 0.2, size + 0.2)
    shapes.add("met4", 0.195, 0.195, size - 0.195, size - 0.195)
    for x in spread(0.3, size - 0.3, 0.2, 0.2):
        for y in spread(0.3, size - 0.3, 0.2, 0.2):
            shapes.cut("via3", x, y, 0.2)
    shapes.cut("via2", -0.6, 1.0, 0.2)
    shapes.stub(bottom, -0.6, 1.0)
    shapes.add("met4", size / 2 - 0.2, 0.195, size / 2 + 0.2, 0.6)
    shapes.stub(top, size / 2, 0.4, layer="met4")
    return shapes


def ring(x0, y0, x1, y1, kind, net):
    """A tap ring with its metal; kind p is a substrate tie, kind n a well tie."""
    shapes = Shapes()
    half = RING_WIDTH / 2
    implant = "psdm" if kind == "p" else "nsdm"
    sides = [(x0, y0, x1, y0 + RING_WIDTH), (x0, y1 - RING_WIDTH, x1, y1),
             (x0, y0, x0 + RING_WIDTH, y1), (x1 - RING_WIDTH, y0, x1, y1)]
    for sx0, sy0, sx1, sy1 in sides:
        shapes.add("tap", sx0, sy0, sx1, sy1)
        shapes.add(implant, sx0 - 0.125, sy0 - 0.125, sx1 + 0.125, sy1 + 0.125)
    centre = {"bottom": y0 + half, "top": y1 - half, "left": x0 + half, "right": x1 - half}
    for name in ("bottom", "top"):
        y = centre[name]
        shapes.add("li", x0 + half - 0.085, y - 0.085, x1 - half + 0.085, y + 0.085)
        shapes.add("met1", x0 + half - 0.16, y - 0.16, x1 - half + 0.16, y + 0.16)
        for x in spread(x0 + 0.6, x1 - 0.6, 0.17, 0.17):
            shapes.cut("licon", x, y, 0.17)
        for x in spread(x0 + 0.6, x1 - 0.6, 0.17, 0.19):
            shapes.cut("mcon", x, y, 0.17)
    for name in ("left", "right"):
        x = centre[name]
        shapes.add("li", x - 0.085, y0 + half - 0.085, x + 0.085, y1 - half + 0.085)
        shapes.add("met1", x - 0.16, y0 + half - 0.16, x + 0.16, y1 - half + 0.16)
        for y in spread(y0 + 0.6, y1 - 0.6, 0.17, 0.17):
            shapes.cut("licon", x, y, 0.17)
        for y in spread(y0 + 0.6, y1 - 0.6, 0.17, 0.19):
            shapes.cut("mcon", x, y, 0.17)
    shapes.cut("via1", centre["left"], centre["bottom"], 0.15)
    shapes.stub(net, centre["left"], centre["bottom"])
    if kind == "n":
        shapes.add("nwell", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    return shapes


# devices

def unit(name, kind, drain, gate, source, width, length, count=1, finger=8.0):
    """A schematic device of count units of width, drawn as equal fingers of at most finger."""
    per_unit = max(1, math.ceil(width / finger - 1e-9))
    return {"name": name, "kind": kind, "drain": drain, "gate": gate, "source": source,
            "finger": snap(width / per_unit), "fingers": per_unit * count, "length": length}


def interleave(groups):
    """Spreads the units of every (device, count) group evenly along one line.

    The smallest groups are placed first, so the single units take the middle.
    """
    total = sum(count for _, count in groups)
    slots = [None] * total
    for device, count in sorted(groups, key=lambda group: group[1]):
        for k in range(count):
            target = (k + 0.5) * total / count - 0.5
            slot = min((i for i in range(total) if slots[i] is None), key=lambda i: (abs(i - target), i))
            slots[slot] = device
    return slots


def pump_devices():
    """The devices of each row, left to right, with a centre group for the select gates."""
    long_n, short_n, short_p, long_p = [], [], [], []

    # sources, one unit each, spread so that every group's centroid sits mid-row
    up_sources = [(unit("ref_src", "p", "ref_mid", "iref_cp", "vdd", 16, 1, finger=16), 4),
                  (unit("feed_src", "p", "feed_mid", "iref_cp", "vdd", 16, 1, finger=16), 4),
                  (unit("dnbias_feed", "p", "vn_casc", "iref_cp", "vdd", 16, 1, finger=16), 1),
                  (unit("upbias_diode", "p", "up_replica", "up_replica", "vdd", 16, 1, finger=16), 1)]
    dn_sources = [(unit("dnref_src", "n", "dnref_mid", "vn_src", "vss", 4, 1, finger=4), 4),
                  (unit("dnbias_diode", "n", "vn_replica", "vn_replica", "vss", 4, 1, finger=4), 1),
                  (unit("upbias_sink", "n", "vp_casc", "vn_replica", "vss", 4, 1, finger=4), 1)]
    up_cascodes = [unit("ref_casc", "p", "iref_cp", "vp_casc", "ref_mid", 8, 0.5, 4),
                   unit("feed_casc", "p", "vn_src", "vp_casc", "feed_mid", 8, 0.5, 4)]
    dn_cascodes = [unit("dnref_casc", "n", "vn_src", "vn_casc", "dnref_mid", 4, 0.5, 4, finger=4)]

    # trimmed sources and their gate switches
    for bit in range(4, -1, -1):
        units = 2 ** bit
        trim, trim_bar = f"trim{bit}", f"trim{bit}_b"
        up_sources.append((unit(f"up_src{bit}", "p", f"up_mid{bit}", f"up_gate{bit}", "vdd", 16, 1, finger=16), units))
        dn_sources.append((unit(f"dn_src{bit}", "n", f"dn_mid{bit}", f"dn_gate{bit}", "vss", 4, 1, finger=4), units))
        up_cascodes.append(unit(f"up_casc{bit}", "p", "up_steer", "vp_casc", f"up_mid{bit}", 8, 0.5, units))
        dn_cascodes.append(unit(f"dn_casc{bit}", "n", "dn_steer", "vn_casc", f"dn_mid{bit}", 4, 0.5, units, finger=4))
        short_n += [unit(f"up_on{bit}", "n", f"up_gate{bit}", trim, "iref_cp", 1, 0.15),
                    unit(f"dn_on{bit}", "n", f"dn_gate{bit}", trim, "vn_src", 1, 0.15),
                    unit(f"dn_off{bit}", "n", f"dn_gate{bit}", trim_bar, "vss", 1, 0.15),
                    unit(f"trim{bit}_inv_n", "n", trim_bar, trim, "vss", 0.42, 0.15)]
        short_p += [unit(f"up_off{bit}", "p", f"up_gate{bit}", trim, "vdd", 1, 0.15),
                    unit(f"trim{bit}_inv_p", "p", trim_bar, trim, "vdd", 0.84, 0.15)]

    # shorted dummies at both ends of each source array
    up_dummy = unit("up_dummy", "p", "vdd", "vdd", "vdd", 16, 1, finger=16)
    dn_dummy = unit("dn_dummy", "n", "vss", "vss", "vss", 4, 1, finger=4)
    long_p += [up_dummy] + interleave(up_sources) + [up_dummy] + up_cascodes
    long_n += [dn_dummy] + interleave(dn_sources) + [dn_dummy] + dn_cascodes

    # select drivers
    short_p += [unit("sel_inv_p", "p", "sel_early_b", "sel", "vdd", 1.68, 0.15),
                unit("sel_pass_p", "p", "sel_early", "vss", "sel", 0.84, 0.15),
                unit("sel_drive_t_p", "p", "sel_t", "sel_early_b", "vdd", 4, 0.15),
                unit("sel_drive_b_p", "p", "sel_b", "sel_early", "vdd", 4, 0.15),
                unit("sel_cross_t_p", "p", "sel_t", "sel_b", "vdd", 1.68, 0.15),
                unit("sel_cross_b_p", "p", "sel_b", "sel_t", "vdd", 1.68, 0.15)]
    short_n += [unit("sel_inv_n", "n", "sel_early_b", "sel", "vss", 0.84, 0.15),
                unit("sel_pass_n", "n", "sel_early", "vdd", "sel", 0.42, 0.15),
                unit("sel_drive_t_n", "n", "sel_t", "sel_early_b", "vss", 2, 0.15),
                unit("sel_drive_b_n", "n", "sel_b", "sel_early", "vss", 2, 0.15),
                unit("sel_cross_t_n", "n", "sel_t", "sel_b", "vss", 0.84, 0.15),
                unit("sel_cross_b_n", "n", "sel_b", "sel_t", "vss", 0.84, 0.15)]

    # UP and DN phases and switch drivers
    for phase in ("up", "dn"):
        short_p += [unit(f"{phase}_inv_p", "p", f"{phase}_b", phase, "vdd", 1.68, 0.15),
                    unit(f"{phase}_pass_p", "p", f"{phase}_t", "vss", phase, 1.68, 0.15)]
        short_n += [unit(f"{phase}_inv_n", "n", f"{phase}_b", phase, "vss", 0.84, 0.15),
                    unit(f"{phase}_pass_n", "n", f"{phase}_t", "vdd", phase, 0.84, 0.15)]
    short_p += [unit("up_drive_pulse_p", "p", "up_drive_pulse", "up_t", "vdd", 2.52, 0.15),
                unit("up_drive_dump_p", "p", "up_drive_dump", "up_b", "vdd", 2.52, 0.15),
                unit("dn_drive_pulse_p", "p", "dn_drive_pulse", "dn_b", "vdd", 4, 0.15),
                unit("dn_drive_dump_p", "p", "dn_drive_dump", "dn_t", "vdd", 4, 0.15)]
    short_n += [unit("up_drive_pulse_n", "n", "up_drive_pulse", "up_t", "vss", 2.52, 0.15),
                unit("up_drive_dump_n", "n", "up_drive_dump", "up_b", "vss", 2.52, 0.15),
                unit("dn_drive_pulse_n", "n", "dn_drive_pulse", "dn_b", "vss", 1, 0.15),
                unit("dn_drive_dump_n", "n", "dn_drive_dump", "dn_t", "vss", 1, 0.15)]

    # pulse and dump switches
    short_p += [unit("up_switch_pulse", "p", "pulse", "up_drive_pulse", "up_steer", 24, 0.15, finger=4),
                unit("up_switch_dump", "p", "vdump", "up_drive_dump", "up_steer", 16, 0.15, finger=4),
                unit("dn_switch_pulse_p", "p", "pulse", "dn_drive_dump", "dn_steer", 12, 0.15, finger=4),
                unit("dn_switch_dump_p", "p", "vdump", "dn_drive_pulse", "dn_steer", 12, 0.15, finger=4)]
    short_n += [unit("up_switch_pulse_n", "n", "pulse", "up_drive_dump", "up_steer", 8, 0.15, finger=4),
                unit("up_switch_dump_n", "n", "vdump", "up_drive_pulse", "up_steer", 8, 0.15, finger=4),
                unit("dn_switch_pulse", "n", "pulse", "dn_drive_pulse", "dn_steer", 6, 0.15, finger=3),
                unit("dn_switch_dump", "n", "vdump", "dn_drive_dump", "dn_steer", 6, 0.15, finger=3)]

    # DAC output cascode and window gates
    long_n += [unit("dac_out", "n", "top", "output_bias", "steer", 2, 0.5, 24, finger=4)]
    short_n += [unit("window_sel_inv_n", "n", "sel_bar", "sel", "vss", 0.42, 0.15),
                unit("dump_nand_na", "n", "gate_dump", "window", "dump_mid", 1, 0.15),
                unit("dump_nand_nb", "n", "dump_mid", "vdd", "vss", 1, 0.15),
                unit("dump_inv_n", "n", "gate_dump_bar", "gate_dump", "vss", 1, 0.15),
                unit("window_dump_n", "n", "top", "gate_dump", "vdump", 4, 0.15, finger=4)]
    short_p += [unit("window_sel_inv_p", "p", "sel_bar", "sel", "vdd", 0.84, 0.15),
                unit("dump_nand_pa", "p", "gate_dump", "window", "vdd", 1, 0.15),
                unit("dump_nand_pb", "p", "gate_dump", "vdd", "vdd", 1, 0.15),
                unit("dump_inv_p", "p", "gate_dump_bar", "gate_dump", "vdd", 2, 0.15),
                unit("window_dump_p", "p", "top", "gate_dump_bar", "vdump", 8, 0.15, finger=4)]
    return long_n, short_n, short_p, long_p



def half_devices(half):
    """The devices of one half; half b is the mirror image of half a."""
    sel_on, sel_off = ("sel_t", "sel_b") if half == "a" else ("sel_b", "sel_t")
    select = "sel" if half == "a" else "sel_bar"
    out = f"out_{half}"
    flank_n = [unit(f"gate_{half}_nand_na", "n", f"gate_{half}_bar", "window", f"gate_{half}_mid", 1, 0.15),
               unit(f"gate_{half}_nand_nb", "n", f"gate_{half}_mid", select, "vss", 1, 0.15),
               unit(f"gate_{half}_inv_n", "n", f"gate_{half}", f"gate_{half}_bar", "vss", 1, 0.15),
               unit(f"window_{half}_n", "n", "top", f"gate_{half}", out, 4, 0.15, finger=4)]
    flank_p = [unit(f"gate_{half}_nand_pa", "p", f"gate_{half}_bar", "window", "vdd", 1, 0.15),
               unit(f"gate_{half}_nand_pb", "p", f"gate_{half}_bar", select, "vdd", 1, 0.15),
               unit(f"gate_{half}_inv_p", "p", f"gate_{half}", f"gate_{half}_bar", "vdd", 2, 0.15),
               unit(f"window_{half}_p", "p", "top", f"gate_{half}_bar", out, 8, 0.15, finger=4)]

    # select gates and dummies in two parts each, interleaved on the half's own side
    select_n = [unit(f"select_{half}_n{k}", "n", out, sel_on, "pulse", 12, 0.15, finger=4) for k in range(2)]
    # An odd finger count puts an output strip beside the gate's riser in the PMOS select gate as
    # in the NMOS one. With six PMOS fingers a half's devices alone coupled its output 1.4 fF
    # more to one select line than to the other; with five the difference is about 0.1 fF.
    select_p = [unit(f"select_{half}_p{k}", "p", out, sel_off, "pulse", 24, 0.15, finger=4.8) for k in range(2)]
    dummy_n = [unit(f"dummy_{half}_n{k}", "n", out, sel_off, out, 8.5, 0.15, finger=4.25) for k in range(2)]
    dummy_p = [unit(f"dummy_{half}_p{k}", "p", out, sel_on, out, 17, 0.15, finger=4.25) for k in range(2)]
    return {"flank_n": flank_n, "flank_p": flank_p, "select_n": select_n, "select_p": select_p,
            "dummy_n": dummy_n, "dummy_p": dummy_p}


def draw(device):
    return mos(device["kind"], device["finger"], device["length"], device["fingers"],
               device["drain"], device["gate"], device["source"])


# rows

def place(items, left=0.0, gap=DEVICE_GAP, wide=()):
    """Places (shapes, mirrored) items left to right from x = left; returns the row and each item's x."""
    row = Shapes()
    starts = []
    x = left
    for index, (shapes, mirrored) in enumerate(items):
        x0, _, x1, _ = shapes.bbox()
        if index in wide:
            x += FLANK_GAP - gap
        starts.append(x)
        if mirrored:
            row.merge(shapes, dx=x + x1, mirror=True)
        else:
            row.merge(shapes, dx=x - x0)
        x += (x1 - x0) + gap
    return row, starts + [x - gap]


def symmetric_row(shared_left, flank_a, centre, flank_b, shared_right, axis):
    """A row whose A flank, centre group and B flank are mirror images about x = axis.

    The B flank lists the twins of the A flank in the same order. They are placed reversed
    and mirrored, so each B device sits at the mirror position of its A twin.
    """
    items = ([(s, False) for s in shared_left] + [(s, False) for s in flank_a] + centre
             + [(s, True) for s in reversed(flank_b)] + [(s, False) for s in shared_right])
    first = len(shared_left) + len(flank_a)
    last = first + len(centre) - 1
    wide = (len(shared_left), last + len(flank_b) + 1)
    _, starts = place(items, wide=wide)
    x0, _, x1, _ = centre[-1][0].bbox()
    middle = (starts[first] + starts[last] + (x1 - x0)) / 2
    row, _ = place(items, left=axis - middle, wide=wide)
    return row


def select_group(half_a, half_b, kind):
    """Select gates of A interleaved with their dummies, and the mirror image for B.

    Each half keeps to its own side of the axis, so out_a and out_b can share one track
    as mirror images.
    """
    select, dummy = f"select_{kind}", f"dummy_{kind}"
    side_a = [(draw(half_a[select][0]), False), (draw(half_a[dummy][0]), False),
              (draw(half_a[select][1]), False), (draw(half_a[dummy][1]), False)]
    side_b = [(draw(half_b[select][1]), True), (draw(half_b[dummy][1]), True),
              (draw(half_b[select][0]), True), (draw(half_b[dummy][0]), True)]
    return side_a + list(reversed(side_b))


def centred(items, axis, gap=DEVICE_GAP):
    row, starts = place(items, gap=gap)
    moved = Shapes()
    moved.merge(row, dx=axis - starts[-1] / 2)
    return moved


def rows(axis):
    """The rows from bottom to top, each with the kind of tap ring round it."""
    long_n, short_n, short_p, long_p = pump_devices()
    half_a, half_b = half_devices("a"), half_devices("b")
    split_n, split_p = len(short_n) // 2, len(short_p) // 2
    short_n_row = symmetric_row([draw(d) for d in short_n[:split_n]], [draw(d) for d in half_a["flank_n"]],
                                select_group(half_a, half_b, "n"), [draw(d) for d in half_b["flank_n"]],
                                [draw(d) for d in short_n[split_n:]], axis)
    short_p_row = symmetric_row([draw(d) for d in short_p[:split_p]], [draw(d) for d in half_a["flank_p"]],
                                select_group(half_a, half_b, "p"), [draw(d) for d in half_b["flank_p"]],
                                [draw(d) for d in short_p[split_p:]], axis)
    long_n_row = centred([(draw(d), False) for d in long_n], axis)
    long_p_row = centred([(draw(d), False) for d in long_p], axis)

    # MIM plates keep 1.34 um from unrelated met3, resistor implants 0.84 um apart
    passives = centred([(mim(20, "vn_casc", "vss"), False), (mim(20, "vdd", "vp_casc"), False),
                        (resistor(23.2, "vn_casc", "vn_replica"), False),
                        (resistor(16, "up_replica", "vp_casc"), False),
                        (mim(20, "vn_src", "vss"), False)], axis, gap=2.0)
    return [(long_n_row, "p"), (short_n_row, "p"), (short_p_row, "n"), (long_p_row, "n"), (passives, "p")]


# channels and trunks

DEVICE_LAYERS = ("diff", "tap", "poly", "li", "met1", "met2", "met3", "met4", "capm", "rpm")


def ringed(row, kind):
    """Adds the tap ring round a row; returns the ring's outer box."""
    x0, y0, x1, y1 = row.bbox(DEVICE_LAYERS)
    outer = RING_MARGIN + RING_WIDTH
    box = (x0 - outer, y0 - outer, x1 + outer, y1 + outer)
    row.merge(ring(*box, kind, "vss" if kind == "p" else "vdd"))
    return box


def trunk_places(rows_stubs, blocked, axis):
    """x of a met4 trunk for each net in several channels and for each port."""
    where = {}
    for index, stubs in enumerate(rows_stubs):
        for name, x, _, _ in stubs:
            where.setdefault(name, set()).add(index)
    joined = sorted(name for name, found in where.items() if len(found) > 1 or name in PORTS)
    taken = []

    def free(x, guarded=False):
        # no other trunk crosses the output track, which spans the band between the output trunks
        if "out_a" in places and places["out_a"] - OUTPUT_CLEARANCE < x < places["out_b"] + OUTPUT_CLEARANCE:
            return False
        # nor comes near the window-gate trunks, which then see the same neighbours on both sides
        twins = [places[name] for pair in TWINS for name in pair if name in places]
        if twins and not guarded and min(twins) - TWIN_CLEARANCE < x < max(twins) + TWIN_CLEARANCE:
            return False
        return all(abs(x - other) >= TRUNK_PITCH - 1e-6 for other in taken + blocked)

    def claim(x):
        taken.append(x)
        return snap(x)

    places = {}

    # out_a and out_b at mirror positions, just outside their outermost stubs
    out_a = min(x for stubs in rows_stubs for name, x, _, _ in stubs if name == "out_a")
    for step in range(2000):
        x = out_a - 1.0 - step * TRUNK_PITCH
        if free(x) and free(2 * axis - x):
            places["out_a"], places["out_b"] = claim(x), claim(2 * axis - x)
            break
    else:
        raise RuntimeError("no room for the output trunks")
    # window-gate trunks of A and B at mirror positions, from the middle of A's stubs outward
    for name_a, name_b in TWINS:
        xs = sorted(x for stubs in rows_stubs for net, x, _, _ in stubs if net == name_a)
        if name_a not in joined:
            continue
        target = xs[(len(xs) - 1) // 2]
        for step in range(4000):
            found = [x for x in (target - step * TRUNK_PITCH, target + step * TRUNK_PITCH)
                     if free(x, True) and free(2 * axis - x, True) and abs(2 * axis - 2 * x) >= TRUNK_PITCH]
            if found:
                places[name_a], places[name_b] = claim(found[0]), claim(2 * axis - found[0])
                break
        else:
            raise RuntimeError(f"no room for the trunks of {name_a} and {name_b}")
    # sel_t and sel_b side by side well beyond out_a. At 3.2 um the sel_t trunk alone, the
    # nearer one, still took 0.35 fF from the out_a trunk.
    for step in range(2000):
        x = places["out_a"] - SELECT_CLEARANCE - step * TRUNK_PITCH
        if free(x) and free(x - TRUNK_PITCH):
            places["sel_t"], places["sel_b"] = claim(x), claim(x - TRUNK_PITCH)
            break
    else:
        raise RuntimeError("no room for the select trunks")
    for name in joined:
        if name in places:
            continue
        xs = sorted(x for stubs in rows_stubs for net, x, _, _ in stubs if net == name)
        target = xs[len(xs) // 2]
        for step in range(4000):
            candidates = [target + step * TRUNK_PITCH, target - step * TRUNK_PITCH]
            found = [x for x in candidates if free(x)]
            if found:
                places[name] = claim(found[0])
                break
        else:
            raise RuntimeError(f"no room for the trunk of {name}")
    return places


def pack(spans, below=(), above=()):
    """Shares tracks between nets whose spans do not overlap; returns each net's track index.

    Track 0 is the lowest. Each group of nets in below gets a track of its own from track 0 up,
    and each group in above one of its own over all the others.
    """
    ends = []
    index = {}
    for group in below:
        for name in group:
            index[name] = len(ends)
        ends.append(math.inf)
    free = {name: span for name, span in spans.items()
            if name not in index and not any(name in group for group in above)}
    for name, (low, high) in sorted(free.items(), key=lambda item: item[1]):
        for track, end in enumerate(ends):
            if low - end >= TRACK_PITCH - TRACK_WIDTH:
                ends[track] = high
                index[name] = track
                break
        else:
            index[name] = len(ends)
            ends.append(high)
    for group in above:
        for name in group:
            index[name] = len(ends)
        ends.append(math.inf)
    return index, len(ends)


def route(axis):
    """Stacks the rows, each above its own channel of met3 tracks, and joins the channels with met4 trunks."""
    placed = rows(axis)
    boxes = [ringed(row, kind) for row, kind in placed]
    rows_stubs = [row.stubs for row, _ in placed]
    blocked = [x for stubs in rows_stubs for _, x, _, layer in stubs if layer == "met4"]
    trunks = trunk_places(rows_stubs, blocked, axis)

    block = Shapes()
    block.trunks = trunks
    block.tracks = []
    reach = {}
    floor = 0.0
    for (row, kind), box, stubs in zip(placed, boxes, rows_stubs):
        spans = {}
        for name, x, _, _ in stubs:
            low, high = spans.get(name, (x, x))
            spans[name] = (min(low, x), max(high, x))
        for name in spans:
            if name in trunks:
                spans[name] = (min(spans[name][0], trunks[name]), max(spans[name][1], trunks[name]))
        # short tracks are stretched to met3's minimum area
        spans = {name: (min(low - 0.2, (low + high) / 2 - 0.4), max(high + 0.2, (low + high) / 2 + 0.4))
                 for name, (low, high) in spans.items()}
        below, above = [], []
        if "out_a" in spans:
            # out_a and out_b on the lowest track, which no other stub crosses, under a supply
            # track. sel_t and sel_b take the top two tracks with equal spans, so every output
            # stub crosses both and the select gates' stubs run short beside the output stubs.
            shield = "vss" if kind == "p" else "vdd"
            spans[shield] = (min(spans[shield][0], spans["out_a"][0]), max(spans[shield][1], spans["out_b"][1]))
            pair = (min(spans["sel_t"][0], spans["sel_b"][0]),
                    max(spans["sel_t"][1], spans["sel_b"][1], trunks["out_b"] + 0.4))
            # Both select spans are also made symmetric about the axis, since the window-gate
            # tracks run right under them.
            pair = (min(pair[0], 2 * axis - pair[1]), max(pair[1], 2 * axis - pair[0]))
            spans["sel_t"] = spans["sel_b"] = pair
            # window-gate twins share tracks just under the select lines, above a second supply
            # track, so that no track of a net shared by both halves runs beside them
            twins = [pair for pair in TWINS if pair[0] in spans]
            inner = "vdd" if kind == "p" else "vss"
            low = min(spans[name][0] for pair in twins for name in pair)
            high = max(spans[name][1] for pair in twins for name in pair)
            spans[inner] = (min(spans[inner][0], low), max(spans[inner][1], high))
            # A second track of the same supply keeps the select lines off the twins. Beside
            # sel_t, half A's gate_a_bar ran along its own select line and half B's along its
            # other one.
            guard = f"{inner} guard"
            spans[guard] = (min(low, trunks[inner] - 0.2), max(high, trunks[inner] + 0.2))
            below = [("out_a", "out_b"), (shield,)]
            above = [(inner,)] + twins + [(guard,), ("sel_t",), ("sel_b",)]
        index, count = pack(spans, below, above)
        ring_bottom = floor + 0.6 + TRACK_PITCH * (count - 1) + 0.8 + (0.2 if kind == "n" else 0.0)
        dy = ring_bottom - box[1]
        tracks = {name: floor + 0.6 + TRACK_PITCH * i for name, i in index.items()}

        moved = Shapes()
        moved.merge(row, dy=dy)
        for layer, *rect in moved.rects:
            block.add(layer, *rect)
        block.tracks.append({name: (tracks[name], low, high) for name, (low, high) in spans.items()})
        for name, (low, high) in spans.items():
            block.add("met3", low, tracks[name] - TRACK_WIDTH / 2, high, tracks[name] + TRACK_WIDTH / 2)
            net = name.split()[0]
            if net in trunks:
                block.cut("via3", trunks[net], tracks[name], 0.2)
                reach.setdefault(net, []).append(tracks[name])
        for name, x, top, layer in moved.stubs:
            track = tracks[name]
            if layer == "met2":
                block.add("met2", x - STUB_WIDTH / 2, track - 0.185, x + STUB_WIDTH / 2, top + 0.19)
                block.cut("via2", x, track, 0.2)
            else:
                block.add("met4", x - 0.2, track - 0.2, x + 0.2, top)
                block.cut("via3", x, track, 0.2)
        floor = box[3] + dy + (1.2 if kind == "n" else 1.0)

    for name, x in trunks.items():
        low, high = min(reach[name]), max(reach[name])
        block.add("met4", x - 0.2, low - 0.3, x + 0.2, high + 0.3)
        if name in PORTS:
            block.labels.append((name, "met4", x, (low + high) / 2))
    return block


def write(block, path):
    # gdstk is imported here, so that KLayout's own Python can load this file to draw the picture
    import gdstk

    library = gdstk.Library("split_pump")
    cell = library.new_cell("split_pump")
    by_layer = {}
    for layer, x0, y0, x1, y1 in block.rects:
        by_layer.setdefault(layer, set()).add((x0, y0, x1, y1))
    for layer, boxes in sorted(by_layer.items()):
        number, datatype = LAYERS[layer]
        polygons = [gdstk.rectangle((x0, y0), (x1, y1)) for x0, y0, x1, y1 in sorted(boxes)]
        if layer not in CUTS:
            polygons = gdstk.boolean(polygons, [], "or")
        for polygon in polygons:
            polygon.layer, polygon.datatype = number, datatype
            cell.add(polygon)
    for text, layer, x, y in block.labels:
        number, texttype = LABELS[layer]
        cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))
    x0, y0, x1, y1 = block.bbox()
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYERS["boundary"]))
    library.write_gds(path)
    return x1 - x0, y1 - y0


def picture(gds, png):
    """Draws the layout with the kit's layer colours; runs inside klayout -b."""
    import os
    import pya

    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    shown = {LAYERS[name] for name in ("nwell", "diff", "tap", "poly", "li", "met1", "met2", "met3", "met4",
                                       "capm", "rpm")}
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = (node.source_layer, node.source_datatype) in shown
        layer.next()
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(4.0, 4.0)
    view.set_config("background-color", "#ffffff")
    view.save_image_with_options(png, 1000, round(1000 * box.height() / box.width()), 0, 0, 0, box, False)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/split_pump.gds")
    args = parser.parse_args()
    pathlib.Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    block = route(axis=0.0)
    width, height = write(block, args.out)
    print(f"split_pump: {width:.2f} x {height:.2f} um, {width * height:.0f} um2, {args.out}")


# klayout -b -r layout/split_pump.py -rd gds=... -rd png=... sets gds and png
if "png" in globals():
    picture(globals()["gds"], globals()["png"])
elif __name__ == "__main__":
    main()
