import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench" / "logic"))

import analog_model as model  # noqa: E402
from analog_model import (DRIFT_BANDS, F_REF, T_REF, VMID, AnalogModel, Controls, Divider, ModelError,  # noqa: E402
                          Ring)


def closed_loop(m: AnalogModel, band: int, p: int, cycles: int):
    """Runs the model with the detector released and a fixed modulus 16 + p."""
    m.controls = Controls(bias_en=1, ring_en=1, pfd_rst_n=1, band=band, trim=16, tie=1, hold=1, lms_reset=0)
    now, next_reference = 0.0, T_REF
    errors = []
    while m.references < cycles:
        t_div = now + m.divider.time_to_edge(m.f_vco)
        if t_div < next_reference:
            m.divider.advance(t_div - now, m.f_vco)
            now = t_div
            m.divider.edge(p)
        else:
            m.divider.advance(next_reference - now, m.f_vco)
            now = next_reference
            next_reference += T_REF
            m.reference_edge()
            errors.append(m.phase_error)
    return errors


# ring

def test_ring_line_and_window():
    ring = Ring()
    band = ring.bands[2]
    assert ring.frequency(2, VMID + 0.1) == pytest.approx(band.f_mid + 0.1 * band.k_vco)
    assert ring.frequency(2, 2.0) == pytest.approx(band.f_mid + 0.45 * band.k_vco)
    assert ring.frequency(2, 0.0) == pytest.approx(band.f_mid - 0.45 * band.k_vco)


def test_heating_lowers_the_drifting_band_only():
    ring = Ring(bands=DRIFT_BANDS)
    cold = [ring.frequency(b, VMID) for b in (0, 1, 2)]
    ring.temperature += 100
    hot = [ring.frequency(b, VMID) for b in (0, 1, 2)]
    assert hot[0] == pytest.approx(cold[0])
    assert hot[1] / cold[1] == pytest.approx(0.99)
    assert hot[2] / cold[2] == pytest.approx(0.96)


def test_missing_band_fails():
    with pytest.raises(ModelError):
        Ring().frequency(8, VMID)


# trim rule

def test_trim_known_answers():
    assert model.expected_trim(110) == 16
    assert model.expected_trim(220) == 8
    assert model.expected_trim(55) == 31
    assert model.expected_trim(2000) == 1
    assert model.gain_count_delta(250e6, 21.9) == pytest.approx(1024 * 250e6 * 0.3 / (32e6 * 21.9))


def test_trim_of_a_garbled_count_fails():
    with pytest.raises(ModelError):
        model.expected_trim(0)


# divider

def test_divider_edge_time_and_modulus():
    divider = Divider()
    divider.edge(6)
    divider.phase = 0.0
    assert divider.time_to_edge(700e6) == pytest.approx(22 / 700e6)
    divider.advance(11 / 700e6, 700e6)
    assert divider.progress() == pytest.approx(1.5)
    with pytest.raises(ModelError):
        divider.edge(16)


# LMS and comparator

def test_weak_dac_balances_at_plus_270_mv():
    m = AnalogModel(dac_strength=0.7, vint=VMID + 0.27)
    assert abs(m.beta) < 0.005
    assert AnalogModel(dac_strength=0.7, vint=VMID).beta == pytest.approx(0.3)
    assert AnalogModel(dac_strength=1.3, vint=VMID).beta == pytest.approx(-0.3)


def test_comparator_thresholds_and_sides():
    assert AnalogModel(vint=VMID + 0.42).cal_high == 1
    assert AnalogModel(vint=VMID + 0.42).cal_low == 0
    assert AnalogModel(vint=VMID - 0.42).cal_low == 1
    assert AnalogModel(vint=VMID + 0.38).cal_high == 0
    assert AnalogModel(vint=VMID + 0.20).cal_high == 0


def test_integrator_moves_towards_balance():
    for strength, sign in ((0.7, +1), (1.3, -1)):
        m = AnalogModel(dac_strength=strength)
        m.f_vco = 700e6
        m.controls = Controls(bias_en=1, ring_en=1, tie=0, hold=0, lms_reset=0, mag=10, trim=16)
        for _ in range(64):
            m.lms_step()
        assert sign * (m.vint - VMID) > 0.01


def test_reset_and_hold():
    m = AnalogModel(vint=1.75)
    m.controls = Controls(lms_reset=1)
    m.lms_step()
    assert m.vint == VMID
    m.vint = 1.2
    m.difference = 0.1
    m.controls = Controls(tie=0, hold=1, lms_reset=0, mag=30)
    m.lms_step()
    assert m.vint == 1.2


# closed loop

def test_loop_settles_on_the_channel():
    m = AnalogModel()
    f_channel = 22 * F_REF
    closed_loop(m, 2, 6, 2000)
    assert m.f_vco == pytest.approx(f_channel, rel=1e-6)
    assert m.control == pytest.approx(model.lock_voltage(m.ring, 2, f_channel), abs=1e-4)


def test_unreachable_channel_slips_without_runaway():
    m = AnalogModel(ring=Ring(bands=DRIFT_BANDS))
    errors = closed_loop(m, 1, 7, 1500)
    assert m.control == pytest.approx(model.PUMP_HIGH)
    assert max(abs(e) for e in errors) < 1
    assert abs(m.divider_base) < 100


def test_preset_sets_the_control():
    m = AnalogModel()
    for sel, level in ((0, VMID), (1, VMID + 0.15), (2, VMID - 0.15)):
        m.controls = Controls(bias_en=1, ring_en=1, preset_en=1, preset_sel=sel, band=3)
        for _ in range(4):
            m.reference_edge()
        assert m.control == pytest.approx(level, abs=1e-6)
        assert m.f_vco == pytest.approx(m.ring.frequency(3, level), rel=1e-6)


def test_preset_select_three_is_an_error():
    m = AnalogModel()
    m.controls = Controls(bias_en=1, ring_en=1, preset_en=1, preset_sel=3)
    m.reference_edge()
    assert m.errors


def test_ring_off_gives_no_edges():
    m = AnalogModel()
    m.controls = Controls(bias_en=1, ring_en=0)
    m.reference_edge()
    assert m.f_vco == 0
    assert math.isinf(m.divider.time_to_edge(m.f_vco))
