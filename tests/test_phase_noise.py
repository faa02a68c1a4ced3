"""Tests of the phase-domain noise model."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import phase_noise as pn  # noqa: E402
from model.linear_loop import Filter, Loop  # noqa: E402

F0 = 21.9 * 32e6
T_VCO = 1 / F0


# counts

def test_divider_count_at_the_channel_is_1024():
    assert pn.divider_count(F0, 21.9) == 1024
    assert pn.divider_count(F0 * (1 - 1e-4), 21.9) == 1023


def test_lock_voltage_of_a_straight_tuning_line():
    controls = np.linspace(0.45, 1.35, 5)
    freqs = 500e6 + 250e6 * controls
    assert pn.lock_voltage(controls, freqs, 700e6) == pytest.approx(0.8, abs=1e-4)
    with pytest.raises(ValueError):
        pn.lock_voltage(controls, freqs, 900e6)


def test_common_mode_doubles_the_capacitors_and_halves_the_resistors():
    half = {"r": 14.7e3, "c1": 80e-12, "c2": 1.33e-12, "r3": 10e3, "c3": 1.3e-12}
    network = pn.common_mode(half, ring_input=8e-15)
    assert network == Filter(c1=160e-12, r=7.35e3, c2=2.66e-12, r3=5e3, c3=2 * (1.3e-12 + 8e-15))


# jitter integration

def test_jitter_of_a_flat_phase_noise():
    f = np.logspace(3, 8, 200)
    level = 1e-12
    expected = np.sqrt(level * (16e6 - 10e3)) / (2 * np.pi * F0)
    assert pn.jitter_seconds(f, np.full_like(f, level), F0) == pytest.approx(expected, rel=1e-3)


def test_jitter_doubles_with_four_times_the_phase_noise():
    f = np.logspace(3, 8, 200)
    one = pn.jitter_seconds(f, np.full_like(f, 1e-12), F0)
    assert pn.jitter_seconds(f, np.full_like(f, 4e-12), F0) == pytest.approx(2 * one, rel=1e-6)


def test_jitter_of_a_one_over_f_squared_phase_noise():
    f = np.logspace(3, 8, 400)
    s = 1e-8 * (1e6 / f) ** 2
    expected = np.sqrt(1e-8 * 1e12 * (1 / 10e3 - 1 / 16e6)) / (2 * np.pi * F0)
    assert pn.jitter_seconds(f, s, F0) == pytest.approx(expected, rel=1e-3)


def test_jitter_refuses_a_spectrum_short_of_the_band():
    f = np.logspace(5, 8, 50)
    with pytest.raises(ValueError):
        pn.jitter_seconds(f, np.full_like(f, 1e-12), F0)


def test_jitter_refuses_a_negative_or_missing_value():
    f = np.logspace(3, 8, 50)
    s = np.full_like(f, 1e-12)
    s[10] = -1e-12
    with pytest.raises(ValueError):
        pn.jitter_seconds(f, s, F0)
    s[10] = np.nan
    with pytest.raises(ValueError):
        pn.jitter_seconds(f, s, F0)


# ring

def flat_node(level):
    node_f = np.logspace(3, 10, 50)
    return node_f, np.full_like(node_f, level)


def test_ring_phase_noise_of_a_flat_sensitivity_and_white_current():
    phase = np.linspace(0, 1, 24, endpoint=False)
    h = np.full(24, 1e3)
    node_f, node_i = flat_node(1e-11)
    f = np.array([1e6])
    s = pn.ring_phase_noise(f, phase, h, node_f, node_i, 8, F0)
    expected = (2 * np.pi * F0) ** 2 * 8 * 1e3 ** 2 * 1e-22 / (2 * np.pi * 1e6) ** 2
    assert s[0] == pytest.approx(expected, rel=1e-6)


def test_ring_phase_noise_falls_20_db_a_decade():
    phase = np.linspace(0, 1, 24, endpoint=False)
    node_f, node_i = flat_node(1e-11)
    s = pn.ring_phase_noise(np.array([1e5, 1e6]), phase, np.full(24, 1e3), node_f, node_i, 8, F0)
    assert 10 * np.log10(s[0] / s[1]) == pytest.approx(20, abs=1e-6)


def test_a_symmetric_sensitivity_does_not_upconvert_flicker():
    phase = np.linspace(0, 1, 24, endpoint=False)
    h = 1e3 * np.sin(2 * np.pi * phase)
    node_f = np.logspace(3, 10, 50)
    flicker = 1e-11 * np.sqrt(1e8 / node_f)
    low, high = pn.ring_phase_noise(np.array([1e4, 1e6]), phase, h, node_f, flicker, 8, F0)
    # white folding alone gives a pure 1/f^2 slope, 40 dB over two decades
    assert 10 * np.log10(low / high) == pytest.approx(40, abs=0.1)


def test_the_bias_line_adds_frequency_noise():
    phase = np.linspace(0, 1, 24, endpoint=False)
    node_f, node_i = flat_node(0.0)
    bias_f = np.logspace(3, 10, 50)
    s = pn.ring_phase_noise(np.array([1e6]), phase, np.zeros(24), node_f, node_i, 8, F0,
                            bias_f, np.full_like(bias_f, 1e-8), 1e9)
    assert s[0] == pytest.approx((1e9 * 1e-8) ** 2 / 1e12, rel=1e-6)


def test_ring_phase_noise_refuses_unsorted_phases():
    node_f, node_i = flat_node(1e-11)
    phase = np.linspace(0, 1, 24, endpoint=False)[::-1]
    with pytest.raises(ValueError):
        pn.ring_phase_noise(np.array([1e6]), phase, np.ones(24), node_f, node_i, 8, F0)


# transfer

def test_current_noise_passes_in_band_with_n_over_i_p():
    loop = Loop()
    s = pn.from_current(loop, np.array([10e3]), np.array([1e-24]))
    assert s[0] == pytest.approx((2 * np.pi * loop.n / loop.i_p) ** 2 * 1e-24, rel=0.01)


def test_vco_noise_is_suppressed_in_band_and_passes_above():
    loop = Loop()
    s = pn.from_vco(loop, np.array([10e3, 200e6]), np.array([1.0, 1.0]))
    assert s[0] < 1e-3
    assert s[1] == pytest.approx(1.0, rel=0.02)


def test_edge_jitter_in_band_is_the_edge_jitter_at_the_output():
    loop = Loop()
    s = pn.from_edge(loop, np.array([10e3]), 1e-12, F0)
    assert s[0] == pytest.approx((2 * np.pi * F0) ** 2 * 2e-24 / 32e6, rel=0.01)


# quantization

def test_residual_charge_without_cancellation_is_the_error_charge():
    sequence = pn.channel_sequence(21.9, 1024)
    charge = pn.residual_charge(sequence, 100e-6, T_VCO, cancel=False)
    assert np.allclose(charge, 100e-6 * T_VCO * sequence.e_cp)


def test_an_ideal_code_cancels_the_error_charge():
    e_cp = np.array([0.3, -0.2, 0.5])
    sequence = pn.Sequence(e_cp=e_cp, code=30 * e_cp, sel=np.array([1, 0, 1]))
    assert np.allclose(pn.residual_charge(sequence, 100e-6, T_VCO), 0, atol=1e-25)


def test_ab_mismatch_favours_half_a_with_a_positive_sign():
    sequence = pn.Sequence(e_cp=np.zeros(2), code=np.zeros(2), sel=np.array([1, 0]))
    charge = pn.residual_charge(sequence, 100e-6, T_VCO, ab_mismatch=0.02)
    assert charge[0] == pytest.approx(100e-6 * T_VCO * 1.5 * 0.01)
    assert charge[1] == pytest.approx(-charge[0])


def test_charge_spectrum_of_white_charge():
    rng = np.random.default_rng(1)
    f, s = pn.charge_spectrum(rng.normal(0, 1e-15, 1 << 16))
    assert np.mean(s) == pytest.approx(2 * 1e-30 * 32e6, rel=0.05)


def test_charge_spectrum_refuses_a_short_sequence():
    with pytest.raises(ValueError):
        pn.charge_spectrum(np.zeros(1000))


def quantization_jitter(sequence, cancel=True):
    loop = Loop()
    f, s = pn.charge_spectrum(pn.residual_charge(sequence, loop.i_p, T_VCO, cancel=cancel))
    grid = np.logspace(4, np.log10(16e6), 300)
    return pn.jitter_seconds(grid, pn.from_current(loop, grid, np.interp(grid, f, s)), F0)


def test_cancellation_cuts_quantization_jitter_by_more_than_20_db():
    sequence = pn.channel_sequence(21.9, 1 << 16)
    ratio = quantization_jitter(sequence, cancel=False) / quantization_jitter(sequence)
    assert 20 * np.log10(ratio) > 20


def test_a_code_one_cycle_late_raises_quantization_jitter():
    sequence = pn.channel_sequence(21.9, 1 << 16)
    late = pn.Sequence(e_cp=sequence.e_cp, code=np.roll(sequence.code, 1), sel=sequence.sel)
    assert quantization_jitter(late) > 3 * quantization_jitter(sequence)
