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

def test_periodic_value_wraps_over_the_period():
    phase = np.arange(24) / 24
    values = np.sin(2 * np.pi * phase)
    x = np.array([0.0, 0.25, 1.25, -0.75, 23.5 / 24])
    expected = np.sin(2 * np.pi * x)
    expected[-1] = 0.5 * (values[-1] + values[0])
    assert pn.periodic_value(phase, values, x) == pytest.approx(expected, abs=0.012)


def test_periodic_value_refuses_unsorted_or_short_samples():
    with pytest.raises(ValueError):
        pn.periodic_value(np.arange(24)[::-1] / 24, np.ones(24), [0.5])
    with pytest.raises(ValueError):
        pn.periodic_value(np.arange(6) / 6, np.ones(6), [0.5])


def test_white_coefficient_of_a_known_device():
    h = np.full(16, 1e3)
    assert pn.white_coefficient(h, np.zeros(16), np.full(16, 1e-22)) == pytest.approx(1e-16)
    # drain and source with the same sensitivity move no timing
    assert pn.white_coefficient(h, h, np.full(16, 1e-22)) == 0


def test_twice_the_white_noise_gives_twice_the_phase_noise():
    x = np.arange(16) / 16
    h = 1e3 * np.sin(2 * np.pi * x)
    s = 1e-22 * (1 + np.cos(2 * np.pi * x))
    one = pn.white_phase_noise(np.array([1e6]), pn.white_coefficient(h, 0 * h, s), F0)
    two = pn.white_phase_noise(np.array([1e6]), pn.white_coefficient(h, 0 * h, 2 * s), F0)
    assert two == pytest.approx(2 * one, rel=1e-9)
    assert one[0] == pytest.approx(F0 ** 2 * np.mean(h ** 2 * s) / 1e12, rel=1e-9)


def test_white_noise_where_the_sensitivity_is_counts_more():
    x = np.arange(16) / 16
    h = np.where(x < 0.5, 1e3, 0.0)
    early = pn.white_coefficient(h, 0 * h, np.where(x < 0.5, 1e-22, 0.0))
    late = pn.white_coefficient(h, 0 * h, np.where(x < 0.5, 0.0, 1e-22))
    assert early == pytest.approx(0.5e-16) and late == 0


@pytest.mark.parametrize("instants, noise", [(11, 1e-22), (16, -1e-22), (16, np.nan)])
def test_white_coefficient_refuses_few_instants_or_bad_noise(instants, noise):
    with pytest.raises(ValueError):
        pn.white_coefficient(np.ones(instants), np.zeros(instants), np.full(instants, noise))


def test_white_coefficient_refuses_sensitivities_of_another_length():
    with pytest.raises(ValueError):
        pn.white_coefficient(np.ones(16), np.zeros(15), np.full(16, 1e-22))


def flicker_case(scale=1.0):
    grid = np.logspace(3, 8, 11)
    gm = np.where(np.arange(16) < 8, 1e-3, 0.0)
    s_gate = 1e-12 * 1e3 / grid
    return grid, scale * np.outer(gm ** 2, s_gate), gm, s_gate


def test_gate_referred_flicker_recovers_the_gate_density():
    grid, s_drain, gm, s_gate = flicker_case()
    assert pn.gate_referred_flicker(s_drain, gm) == pytest.approx(s_gate, rel=1e-9)


def test_twice_the_flicker_gives_twice_the_phase_noise():
    grid, s_drain, gm, _ = flicker_case()
    one = pn.flicker_phase_noise(np.array([1e5]), 2e8, grid, pn.gate_referred_flicker(s_drain, gm))
    two = pn.flicker_phase_noise(np.array([1e5]), 2e8, grid, pn.gate_referred_flicker(2 * s_drain, gm))
    assert two == pytest.approx(2 * one, rel=1e-6)
    # (2e8 Hz/V)^2 x 1e-14 V^2/Hz at 100 kHz, over (100 kHz)^2
    assert one[0] == pytest.approx(4e16 * 1e-14 / 1e10, rel=1e-6)


def test_flicker_phase_noise_falls_30_db_a_decade():
    grid, s_drain, gm, _ = flicker_case()
    low, high = pn.flicker_phase_noise(np.array([1e4, 1e5]), 1e8, grid, pn.gate_referred_flicker(s_drain, gm))
    assert 10 * np.log10(low / high) == pytest.approx(30, abs=1e-6)


def test_gate_referred_flicker_of_a_device_that_never_conducts_fails():
    grid, s_drain, gm, _ = flicker_case()
    with pytest.raises(ValueError):
        pn.gate_referred_flicker(s_drain, 0 * gm)
    with pytest.raises(ValueError):
        pn.gate_referred_flicker(s_drain[:, 0], gm)
    with pytest.raises(ValueError):
        pn.gate_referred_flicker(s_drain[:11], gm[:11])


def test_flicker_phase_noise_refuses_a_frequency_off_the_grid():
    grid, s_drain, gm, _ = flicker_case()
    with pytest.raises(ValueError):
        pn.flicker_phase_noise(np.array([1e9]), 1e8, grid, pn.gate_referred_flicker(s_drain, gm))


def test_line_phase_noise_of_a_known_frequency_noise():
    grid = np.logspace(3, 8, 11)
    assert pn.line_phase_noise(np.array([1e6]), grid, np.full(11, 1e4)) == pytest.approx([1e-8], rel=1e-9)
    assert pn.line_phase_noise(np.array([1e6]), grid, np.full(11, 2e4)) == pytest.approx([2e-8], rel=1e-9)
    with pytest.raises(ValueError):
        pn.line_phase_noise(np.array([1e6]), grid, np.full(10, 1e4))
    with pytest.raises(ValueError):
        pn.line_phase_noise(np.array([1e6]), grid[::-1], np.full(11, 1e4))


@pytest.mark.parametrize("value, sign", [(-3e8, 1), (3e8, -1), (0.0, 1), (np.nan, -1)])
def test_a_sensitivity_of_the_wrong_sign_fails(value, sign):
    with pytest.raises(ValueError):
        pn.checked_sensitivity("line", value, sign)


def test_a_sensitivity_of_the_right_sign_passes():
    assert pn.checked_sensitivity("pbias", -3e8, -1) == -3e8
    assert pn.checked_sensitivity("nbias", 3e8, 1) == 3e8


def ring_case(white=1e-16, flicker=1.0, line=1e4):
    grid, s_drain, gm, _ = flicker_case(flicker)
    line_f = np.logspace(3, 8, 11)
    devices = {"xmp0p": {"white": white, "sensitivity": 2e8, "gate_flicker": pn.gate_referred_flicker(s_drain, gm)},
               "xmrp0": {"white": white}}
    return {"stage_f": grid, "line_f": line_f, "devices": devices, "bias": np.full(11, line),
            "control": np.full(11, line / 4),
            "line_shares": {"xring.xmref": np.full(11, line), "xring.xmva": np.full(11, line / 4)}}


def test_ring_spectra_add_the_parts_and_their_devices():
    f = np.array([1e5, 1e6])
    parts = pn.ring_spectra(ring_case(), f, F0, by_device=True)
    assert parts["bias"] == pytest.approx(1e4 / f ** 2)
    assert parts["control"] == pytest.approx(0.25e4 / f ** 2)
    assert parts["stage_white"] == pytest.approx(2 * F0 ** 2 * 1e-16 / f ** 2)
    assert parts["stage_flicker"] == pytest.approx(4e16 * 1e-9 / f ** 3)
    assert sum(parts[name] for name in pn.RING_PARTS) == pytest.approx(
        sum(value for name, value in parts.items() if name not in pn.RING_PARTS))


@pytest.mark.parametrize("case, part", [({"white": 2e-16}, "stage_white"), ({"flicker": 2.0}, "stage_flicker"),
                                        ({"line": 2e4}, "bias")])
def test_a_ring_source_twice_as_noisy_gives_twice_the_power(case, part):
    f = np.array([1e6])
    one = pn.ring_spectra(ring_case(), f, F0)[part]
    assert pn.ring_spectra(ring_case(**case), f, F0)[part] == pytest.approx(2 * one, rel=1e-6)


def test_dbc_of_a_known_phase_noise():
    assert pn.dbc(np.array([2e-10])) == pytest.approx([-100.0])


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
