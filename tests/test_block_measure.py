"""Tests of the block measurements' readers and fits, on signals with known answers."""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import block_measure as bm  # noqa: E402
from bench.block_measure import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"
T_VCO = bm.T_CHANNEL


# filter fit

def half_response(f, r, c1, c2, r3, c3):
    """Node voltages of a half driven by 1 A at its pump node."""
    s = 2j * np.pi * np.asarray(f)
    z1 = r + 1 / (s * c1)
    z3 = r3 + 1 / (s * c3)
    v_in = 1 / (s * c2 + 1 / z1 + 1 / z3)
    return v_in, v_in / (1 + s * r * c1), v_in / (1 + s * r3 * c3)


VALUES = {"r": 14.7e3, "c1": 80e-12, "c2": 1.33e-12, "r3": 10e3, "c3": 1.3e-12}


def test_filter_fit_recovers_the_half():
    f = np.logspace(3, 9, 61)
    fit = bm.fit_half(f, *half_response(f, **VALUES))
    for key, value in VALUES.items():
        assert fit[key] == pytest.approx(value, rel=1e-6)


def test_filter_fit_sees_a_doubled_c1_and_a_halved_r3():
    f = np.logspace(3, 9, 61)
    changed = dict(VALUES, c1=160e-12, r3=5e3)
    fit = bm.fit_half(f, *half_response(f, **changed))
    assert fit["c1"] == pytest.approx(160e-12, rel=1e-6)
    assert fit["r3"] == pytest.approx(5e3, rel=1e-6)


def test_filter_fit_refuses_swapped_nodes():
    f = np.logspace(3, 9, 61)
    v_in, v_sense, v_ctl = half_response(f, **VALUES)
    with pytest.raises(BenchError):
        bm.fit_half(f, v_sense, v_in, v_ctl)


# pump

def pump_charges(leads, i_up, i_dn, reset, skew_a=0.0):
    leads = np.asarray(leads)
    q = i_up * (leads * T_VCO + reset) - i_dn * reset
    return q * (1 + skew_a / 2), q * (1 - skew_a / 2), np.full(len(leads), reset)


def test_pump_current_from_the_slope():
    figures = bm.pump_figures([1.0, 2.0], *pump_charges([1.0, 2.0], 100e-6, 95e-6, 150e-12))
    assert figures["i_p"] == pytest.approx(100e-6, rel=1e-9)
    assert figures["zero_lead_charge"] == pytest.approx(5e-6 * 150e-12, rel=1e-6)
    assert figures["q_a"] == pytest.approx(100e-6 * (1.5 * T_VCO + 150e-12) - 95e-6 * 150e-12, rel=1e-9)


def test_pump_current_doubles_with_the_trim():
    one = bm.pump_figures([1.0, 2.0], *pump_charges([1.0, 2.0], 100e-6, 100e-6, 150e-12))
    two = bm.pump_figures([1.0, 2.0], *pump_charges([1.0, 2.0], 200e-6, 200e-6, 150e-12))
    assert two["i_p"] == pytest.approx(2 * one["i_p"])


@pytest.mark.parametrize("skew", [0.01, -0.01])
def test_ab_mismatch_keeps_its_sign(skew):
    figures = bm.pump_figures([1.0, 2.0], *pump_charges([1.0, 2.0], 100e-6, 100e-6, 150e-12, skew))
    assert figures["ab_mismatch"] == pytest.approx(skew, rel=1e-6)


def test_pump_charge_falling_with_lead_fails():
    q_a, q_b, widths = pump_charges([1.0, 2.0], 100e-6, 100e-6, 150e-12)
    with pytest.raises(BenchError):
        bm.pump_figures([2.0, 1.0], q_a, q_b, widths)


def test_pump_charges_missing_a_lead_fail():
    q_a, q_b, widths = pump_charges([1.0, 2.0], 100e-6, 100e-6, 150e-12)
    with pytest.raises(BenchError):
        bm.pump_figures([1.0, 2.0], q_a[:1], q_b, widths)


# ring tuning

def test_tuning_gain_of_a_quadratic():
    controls = np.array([0.45, 0.75, 1.05, 1.35])
    freqs = 500e6 + 300e6 * controls - 50e6 * controls ** 2
    assert bm.tuning_gain(controls, freqs, 0.9) == pytest.approx(300e6 - 2 * 50e6 * 0.9, rel=1e-9)


def test_tuning_gain_refuses_a_voltage_outside_the_sweep():
    with pytest.raises(ValueError):
        bm.tuning_gain([0.45, 0.9, 1.35], [5e8, 6e8, 7e8], 1.5)


@pytest.mark.parametrize("freqs, expected", [([450e6, 590e6], False), ([590e6, 700e6], True),
                                             ([790e6, 900e6], True), ([810e6, 900e6], False)])
def test_reaches_the_channel_range(freqs, expected):
    assert bm.reaches(freqs) is expected


# impulse sensitivity

def kicked_edges(delays, period=1.4e-9, kicks=24):
    times = bm.kick_times(period, kicks)
    plain = np.arange(0, times[-1] + 6 * period, period) + 0.3 * period
    kicked = plain.copy()
    for t, d in zip(times, delays):
        kicked[plain > t] += d
    return plain, kicked, times


def test_kick_delays_recover_the_delays():
    delays = 1e-12 * np.sin(2 * np.pi * np.arange(24) / 24)
    plain, kicked, times = kicked_edges(delays)
    phase, per_charge = bm.kick_delays(plain, kicked, times)
    assert np.all((0 <= phase) & (phase < 1))
    assert per_charge == pytest.approx(delays / bm.KICK_CHARGE, abs=1e-3)


def test_kick_delays_keep_the_sign_of_a_delay():
    plain, kicked, times = kicked_edges(np.full(24, -2e-13))
    _, per_charge = bm.kick_delays(plain, kicked, times)
    assert np.all(per_charge < 0)


def test_a_kicked_ring_that_slips_fails():
    plain, kicked, times = kicked_edges(np.zeros(24))
    with pytest.raises(BenchError):
        bm.kick_delays(plain, kicked[:-1], times)


# LMS blocks

def integrator_run(k_i, k_p, offset):
    t = np.linspace(0, 82e-6, 8201)
    step, drive = bm.INTEGRATOR_STEP, bm.INTEGRATOR_DRIVE
    vd = np.select([t < 2e-6, t < 12e-6, t < 22e-6, t < 52e-6], [0, step, -step, drive], -drive)
    integral = np.concatenate([[0], np.cumsum(k_i * (vd[1:] - offset) * np.diff(t))])
    vint = np.clip(0.9 + k_p * (vd - offset) + integral, 0.05, 1.75)
    return t, vint, np.full_like(t, 0.9)


def test_integrator_figures_of_a_known_integrator():
    figures = bm.integrator_figures(*integrator_run(3e6, 16.0, 0.5e-3))
    assert figures["k_i"] == pytest.approx(3e6, rel=0.01)
    assert figures["k_p"] == pytest.approx(16.0, rel=0.05)
    assert figures["offset"] == pytest.approx(0.5e-3, rel=0.02)
    assert figures["rail_high"] == pytest.approx(0.85, abs=1e-6)
    assert figures["rail_low"] == pytest.approx(-0.85, abs=1e-6)


def test_integrator_offset_keeps_its_sign():
    assert bm.integrator_figures(*integrator_run(3e6, 16.0, -0.5e-3))["offset"] == pytest.approx(-0.5e-3, rel=0.02)


def test_a_reversed_integrator_fails():
    with pytest.raises(BenchError):
        bm.integrator_figures(*integrator_run(-3e6, 16.0, 0.0))


def test_vtoi_figures_of_a_clamped_line():
    vint = np.arange(0.3, 1.5001, 0.01)
    current = 10e-6 * np.clip(1 + 1.6 * (vint - 0.9), 0.3, 1.8)
    figures = bm.vtoi_figures(vint, current, 0.9)
    assert figures["nominal"] == pytest.approx(10e-6)
    assert figures["gain_per_v"] == pytest.approx(1.6, rel=1e-6)
    assert figures["clamp_low"] == pytest.approx(0.3)
    assert figures["clamp_high"] == pytest.approx(1.8)


def test_a_falling_vtoi_fails():
    vint = np.arange(0.3, 1.5001, 0.01)
    with pytest.raises(BenchError):
        bm.vtoi_figures(vint, 10e-6 * (1 - 0.5 * (vint - 0.9)), 0.9)


def comparator_run(high, low, vmid=0.9, vdd=1.8):
    t = np.linspace(0, 84.5e-6, 8451)
    vint = np.interp(t, [0, 2e-6, 29.5e-6, 84.5e-6], [vmid, vmid, vmid + 0.55, vmid - 0.55])
    rising = t < 29.5e-6
    flag_high = np.where((vint > vmid + high) | (~rising & (vint > vmid + high - 0.02)), vdd, 0.0)
    flag_low = np.where(~rising & (vint < vmid + low), vdd, 0.0)
    return t, vint, np.full_like(t, vmid), flag_high, flag_low


def test_comparator_thresholds_of_a_known_window():
    figures = bm.comparator_figures(*comparator_run(0.40, -0.41), 1.8)
    assert figures["high"] == pytest.approx(0.40, abs=2e-3)
    assert figures["low"] == pytest.approx(-0.41, abs=2e-3)


def test_comparator_flags_swapped_fail():
    t, vint, vmid, high, low = comparator_run(0.40, -0.41)
    with pytest.raises(BenchError):
        bm.comparator_figures(t, vint, vmid, low, high, 1.8)


# readers

def test_read_columns_of_a_known_file():
    data = bm.read_columns(CASES / "block_columns_known.txt", 2)
    assert data.shape == (3, 2)
    assert data[2, 1] == pytest.approx(1.8e-9)


def test_read_columns_refuses_a_garbled_file():
    with pytest.raises(BenchError):
        bm.read_columns(CASES / "block_columns_garbled.txt", 2)


def test_read_columns_refuses_a_missing_file():
    with pytest.raises(BenchError):
        bm.read_columns(CASES / "no_such_file.txt", 2)


def test_read_columns_refuses_the_wrong_width():
    with pytest.raises(BenchError):
        bm.read_columns(CASES / "block_columns_known.txt", 3)


def test_numbers_reads_a_measure_line_and_refuses_garble():
    assert bm.numbers("slew_ref_v_per_s=  1.5e+10\n", "slew_ref_v_per_s") == [1.5e10]
    with pytest.raises(BenchError):
        bm.numbers("slew_ref_v_per_s = failed\n", "slew_ref_v_per_s")
    with pytest.raises(BenchError):
        bm.numbers("something else = 1\n", "slew_ref_v_per_s")


# bias_gen wiring

def test_bias_lines_end_each_output_no_block_takes():
    lines = bm.bias_lines("bias_en", fed=("ib_ring", "ib_dump"))
    assert lines[0] == "Xbias bias_en ib_ring ib_ota ib_cmp ib_buf ib_dump ib_preset vdd 0 bias_gen"
    loads = [line for line in lines if line.startswith("R")]
    assert loads == ["Rib_ota_load ib_ota 0 50k", "Rib_cmp_load ib_cmp 0 50k", "Rib_buf_load ib_buf 0 50k",
                     "Rib_preset_load ib_preset 0 50k"]
    assert "Cw_ib_buf ib_buf 0 10f" in lines and "Cw_ib_ring ib_ring 0 20f" in lines


def test_bias_lines_load_an_unfed_ring_line_with_25k():
    assert "Rib_ring_load ib_ring 0 25k" in bm.bias_lines(fed=())
    assert not any(line.startswith("Rib_ring") for line in bm.bias_lines())


def test_bias_lines_without_wires_and_with_kit_resistors():
    lines = bm.bias_lines("en", fed=("ib_ota", "ib_buf", "ib_dump", "ib_preset"), wires=False, kit_resistors=True)
    assert lines == ["Xbias en ib_ring ib_ota ib_cmp ib_buf ib_dump ib_preset vdd 0 bias_gen",
                     "Xib_ring_load ib_ring 0 0 sky130_fd_pr__res_high_po_0p35 l=25",
                     "Xib_cmp_load ib_cmp 0 0 sky130_fd_pr__res_high_po_0p35 l=50"]


def test_bias_lines_refuse_an_output_bias_gen_lacks():
    with pytest.raises(BenchError):
        bm.bias_lines(fed=("ib_ring", "ib_nokit"))


@pytest.mark.parametrize("text", [
    ".subckt bias_gen en ib_ota vdd vss\n.ends\n",
    ".subckt bias_gen ib_ring ib_ota en vdd vss\n.ends\n",
    ".subckt ring_vco va vb vdd vss\n.ends\n",
])
def test_bias_lines_refuse_a_garbled_bias_gen(tmp_path, monkeypatch, text):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "bias_gen.sp").write_text(text)
    monkeypatch.setattr(bm, "ROOT", tmp_path)
    with pytest.raises(BenchError):
        bm.bias_lines()


def test_bias_lines_read_continued_ports(tmp_path, monkeypatch):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "bias_gen.sp").write_text(".subckt bias_gen en ib_ring\n+ ib_new vdd vss w=1\n.ends\n")
    monkeypatch.setattr(bm, "ROOT", tmp_path)
    assert bm.bias_lines(wires=False) == ["Xbias en ib_ring ib_new vdd 0 bias_gen", "Rib_new_load ib_new 0 50k"]


def test_bias_lines_refuse_a_missing_bias_gen(tmp_path, monkeypatch):
    monkeypatch.setattr(bm, "ROOT", tmp_path)
    with pytest.raises(BenchError):
        bm.bias_lines()


# decks

class FakeCorner:
    vdd = 1.8

    def preamble(self, title):
        return f"{title}\n"


def test_ring_deck_sweeps_every_band_and_voltage_in_one_process():
    deck = bm.ring_deck(FakeCorner(), [2, 5], [0.45, 0.9], temperature=-40)
    assert deck.count("\ntran ") == 4
    assert "option temp=-40" in deck
    assert "alter Vband0_in dc = 1.8" in deck and "alter Vband1_in dc = 0.0" in deck
    assert deck.count("ring_vco") == 1
    assert "wrdata ring_3.txt v(ph0)" in deck and "meas " not in deck


def test_ring_frequency_of_a_known_clock():
    t = np.arange(0, 40e-9, 10e-12)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * 700e6 * t)
    assert bm.ring_frequency(t, v, 1.8) == pytest.approx(700e6, rel=1e-4)


def test_a_stalled_ring_reads_zero():
    t = np.arange(0, 40e-9, 10e-12)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * 100e6 * t)
    assert bm.ring_frequency(t, v, 1.8) == 0.0


def test_pump_deck_sweeps_trims_and_leads_in_one_process():
    deck = bm.pump_deck(FakeCorner(), [(8, 1.0), (8, 2.0), (16, 1.0), (16, 2.0)])
    assert deck.count("\ntran ") == 4
    assert "alter Vtrim4_in dc = 1.8" in deck and "alter Vtrim3_in dc = 1.8" in deck


def test_pump_deck_moves_both_halves_for_a_run_with_a_voltage():
    deck = bm.pump_deck(FakeCorner(), [(16, 1.0, 0.45), (16, 2.0, 1.35)])
    assert deck.count("\ntran ") == 2
    assert "alter Vhalf_a dc = 0.45\nalter Vhalf_b dc = 0.45" in deck
    assert deck.index("alter Vhalf_b dc = 1.35") > deck.index("alter Vhalf_b dc = 0.45")


class PrintingCorner(FakeCorner):
    """Prints the charges of a pump whose UP current is a given function of the halves' voltage."""

    def __init__(self, current_at, runs_printed=None):
        self.current_at = current_at
        self.runs_printed = runs_printed

    def run(self, deck, folder, name):
        lines = []
        voltages = [float(v) for v in re.findall(r"alter Vhalf_a dc = (\S+)", deck)]
        leads = [(float(d) - 10e-9) / T_VCO for d in re.findall(r"alter @Vdiv\[pulse\] = \[ 0 \S+ (\S+)", deck)]
        for v, lead in list(zip(voltages, leads))[:self.runs_printed]:
            q_a, q_b, widths = pump_charges([lead], self.current_at(v), 95e-6, 150e-12)
            lines += [f"q_a_fc = {q_a[0] * 1e15}", f"q_b_fc = {q_b[0] * 1e15}", f"dn_width_ps = {widths[0] * 1e12}"]
        return "\n".join(lines) + "\n"


def test_pump_over_control_reads_the_current_at_each_voltage():
    found = bm.pump_over_control(PrintingCorner(lambda v: 100e-6 * (1 + 0.1 * (v - 0.9))), 16, [0.45, 0.75, 1.35])
    assert list(found) == [0.45, 0.75, 1.35]
    assert found[0.45] == pytest.approx(95.5e-6, rel=1e-6)
    assert found[0.75] == pytest.approx(98.5e-6, rel=1e-6)
    assert found[1.35] == pytest.approx(104.5e-6, rel=1e-6)


def test_pump_over_control_with_a_run_missing_fails():
    with pytest.raises(BenchError):
        bm.pump_over_control(PrintingCorner(lambda v: 100e-6, runs_printed=5), 16, [0.45, 0.9, 1.35])


# ring noise: device lists, gate offsets and noise plots

RING_TEXT = """.subckt ring_vco va vb ib_ring en vdd vss
XMref ib_ring ib_ring vss vss sky130_fd_pr__nfet_01v8 w=8 l=2
XMva sink va sa vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
XRva sa vss vss sky130_fd_pr__res_high_po_0p35 l=43.5
XMs0p top0 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5
XMs0n bot0 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.5
XMp0p p0 n3
+ top0 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15
XMp0n p0 n3 bot0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMrp0 p0 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMph4p ph4 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends ring_vco
"""


def ring_rows(tmp_path, text=RING_TEXT):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return bm.ring_subcircuit(path)


def test_ring_devices_sort_stage_transistors_from_the_lines(tmp_path):
    ports, rows = ring_rows(tmp_path)
    assert ports == ["va", "vb", "ib_ring", "en", "vdd", "vss"]
    devices = bm.ring_devices(rows)
    stage = sorted(name for name, entry in devices.items() if entry.get("stage"))
    assert stage == ["xmp0n", "xmp0p", "xmrp0", "xms0n", "xms0p"]
    assert devices["xmp0p"]["source"] == "top0" and devices["xmp0p"]["gate"] == "n3"
    assert not devices["xmrp0"]["on"] and devices["xms0p"]["on"]
    assert bm.control_devices(devices) == ["xmva", "xrva"]


def test_offset_windows_hold_each_conducting_stage_transistor_and_both_lines(tmp_path):
    _, rows = ring_rows(tmp_path)
    windows = dict(bm.offset_windows(bm.ring_devices(rows)))
    assert windows["none"] == [] and windows["pbias"] == ["xms0p"] and windows["nbias"] == ["xms0n"]
    assert bm.offset_windows(bm.ring_devices(rows))[-1] == ("none", [])
    assert "xmrp0" not in windows and "xmph4p" not in windows and windows["xmp0p"] == ["xmp0p"]


def test_offset_ring_puts_a_source_in_series_with_each_offset_gate(tmp_path):
    ports, rows = ring_rows(tmp_path)
    windows = bm.offset_windows(bm.ring_devices(rows))
    text = bm.offset_ring(ports, rows, windows)
    assert "XMp0p p0 gate_XMp0p_xmp0p top0 vdd" in text
    assert "EXMp0p_xmp0p gate_XMp0p_xmp0p n3 offset_xmp0p 0 1" in text
    # a starver's own offset and its line's, in series
    assert "EXMs0p_xms0p gate_XMs0p_xms0p pbias offset_xms0p 0 1" in text
    assert "EXMs0p_pbias gate_XMs0p_pbias gate_XMs0p_xms0p offset_pbias 0 1" in text
    assert "XMs0p top0 gate_XMs0p_pbias vdd vdd" in text
    assert text.splitlines()[0].endswith("offset_pbias offset_nbias")


def test_a_ring_without_starvers_on_a_line_fails(tmp_path):
    _, rows = ring_rows(tmp_path, RING_TEXT.replace("nbias", "bias_n"))
    with pytest.raises(BenchError):
        bm.offset_windows(bm.ring_devices(rows))


def test_a_netlist_without_the_ring_fails(tmp_path):
    with pytest.raises(BenchError):
        ring_rows(tmp_path, ".subckt other a b\n.ends other\n")
    with pytest.raises(BenchError):
        bm.ring_subcircuit(tmp_path / "no_such_netlist.spice")


def offset_edges(period, steps):
    """Edges of a ring whose frequency moves by steps[k] in window k."""
    times = bm.window_times(period, len(steps))
    edges, t = [], 0.37 * period
    while t < times[-1, 1] + 2 * period:
        edges.append(t)
        inside = np.flatnonzero((times[:, 0] + 0.5 * period <= t) & (t < times[:, 1]))
        t += 1 / (1 / period + (steps[inside[0]] if len(inside) else 0.0))
    return np.array(edges), times


def offset_runs(period, slopes, curvatures):
    volts = bm.OFFSET_VOLTS
    plain, times = offset_edges(period, np.zeros(len(slopes)))
    up, _ = offset_edges(period, [s * volts + c * volts ** 2 for s, c in zip(slopes, curvatures)])
    down, _ = offset_edges(period, [-s * volts + c * volts ** 2 for s, c in zip(slopes, curvatures)])
    return plain, up, down, times


def test_offset_sensitivities_recover_slope_and_curvature_with_their_signs():
    period = 1 / 700e6
    slopes, curvatures = [-6e8, 1e8, 5e9, 0.0], [-2e11, 0.0, 1e11, 0.0]
    found = bm.offset_sensitivities(*offset_runs(period, slopes, curvatures), period, ["a", "b", "c", "none"])
    for label, slope, curvature in zip("abc", slopes, curvatures):
        assert found["slope"][label] == pytest.approx(slope, rel=2e-3)
        assert found["curvature"][label] == pytest.approx(curvature, rel=2e-3, abs=1e8)
    assert found["slope"]["none"] == pytest.approx(0, abs=1e5)


def test_a_curved_response_leaves_the_slope_alone():
    period = 1 / 700e6
    found = bm.offset_sensitivities(*offset_runs(period, [-6e8], [-2e11]), period, ["a"])
    # one-sided, this curvature would read as a slope of -1.6e9 Hz/V
    assert found["slope"]["a"] == pytest.approx(-6e8, rel=2e-3)


def test_offset_sensitivities_fail_on_a_window_without_edges():
    period = 1 / 700e6
    plain, up, down, times = offset_runs(period, [0.0, 1e8], [0.0, 0.0])
    with pytest.raises(BenchError):
        bm.offset_sensitivities(plain, up[up < times[1, 0]], down, times, period, ["none", "a"])
    with pytest.raises(BenchError):
        bm.offset_sensitivities(plain, up, down, times, period, ["none"])


def test_read_ascii_raw_of_a_known_noise_plot():
    plot, vectors = bm.read_ascii_raw(CASES / "ring_noise_plot_known.txt")
    assert plot == "Noise Spectral Density Curves"
    assert vectors["frequency"] == pytest.approx([1e3, 1e4, 1e5])
    assert vectors["onoise.m.xring.xms0p.msky130_fd_pr__pfet_01v8_lvt.1overf"][0] == pytest.approx(4e-6)


@pytest.mark.parametrize("name", ["ring_noise_plot_garbled.txt", "no_such_plot.txt", "block_columns_known.txt"])
def test_read_ascii_raw_refuses_a_garbled_or_missing_plot(name):
    with pytest.raises(BenchError):
        bm.read_ascii_raw(CASES / name)


def test_instance_noise_adds_each_instance_and_keeps_its_flicker():
    _, vectors = bm.read_ascii_raw(CASES / "ring_noise_plot_known.txt")
    noise = bm.instance_noise(vectors)
    assert sorted(noise) == ["xring.xms0p", "xring.xrline"]
    assert noise["xring.xrline"]["total"] == pytest.approx(np.full(3, 5e-8))
    assert noise["xring.xrline"]["flicker"] == pytest.approx(np.zeros(3))
    flicker = noise["xring.xms0p"]["flicker"]
    assert flicker ** 2 == pytest.approx(1.6e-11 * np.array([1, 0.1, 0.01]))
    assert noise["xring.xms0p"]["total"] ** 2 - flicker ** 2 == pytest.approx(np.full(3, 9e-16), rel=1e-6)


def test_instance_noise_marks_a_generator_of_nan_and_refuses_a_total_of_nan():
    _, vectors = bm.read_ascii_raw(CASES / "ring_noise_plot_known.txt")
    vectors["onoise.m.xring.xms0p.msky130_fd_pr__pfet_01v8_lvt.id"] = np.full(3, np.nan)
    noise = bm.instance_noise(vectors)
    assert sorted(noise) == ["xring.xms0p", "xring.xrline"]
    assert not noise["xring.xms0p"]["complete"] and noise["xring.xrline"]["complete"]
    for name in ("onoise.m.xring.xms0p.msky130_fd_pr__pfet_01v8_lvt", "onoise_r.xring.xrline.x0.rhead"):
        spoiled = dict(vectors)
        spoiled[name] = np.array([1e-8, np.nan, 1e-8])
        with pytest.raises(BenchError):
            bm.instance_noise(spoiled)


def test_instance_noise_of_a_plot_without_devices_fails():
    with pytest.raises(BenchError):
        bm.instance_noise({"frequency": np.ones(3), "onoise_spectrum": np.ones(3)})


def test_node_isf_shifts_stage_zero_by_the_node_delay():
    phase = np.arange(24) / 24
    measured = {"isf": {"p0": (phase, np.sin(2 * np.pi * phase)), "top0": (phase, np.cos(2 * np.pi * phase)),
                        "bot0": (phase, np.zeros(24))},
                "shifts": {"p0": 0.1, "n0": 0.6, "p1": 0.35, "n1": 0.85, "p2": 0.6, "n2": 0.1, "p3": 0.85, "n3": 0.35}}
    x = np.arange(16) / 16
    assert bm.node_isf(measured, "p0", x) == pytest.approx(np.sin(2 * np.pi * x), abs=0.01)
    assert bm.node_isf(measured, "n0", x) == pytest.approx(np.sin(2 * np.pi * (x - 0.5)), abs=0.01)
    assert bm.node_isf(measured, "ltop1", x) == pytest.approx(np.cos(2 * np.pi * (x - 0.25)), abs=0.01)
    with pytest.raises(BenchError):
        bm.node_isf(measured, "pbias", x)
