import numpy as np
import pytest

from model.spur import harmonic, spur_dbc, worst

PERIOD = 1 / 32e6


def uneven_times(count: int = 4000) -> np.ndarray:
    """One period sampled densely in its first 5 ns and sparsely after, as a transient run is."""
    dense = np.linspace(0, 5e-9, count // 2, endpoint=False)
    return np.concatenate([dense, np.linspace(5e-9, PERIOD, count // 2)])


def pulse(t, start: float, width: float, charge: float) -> np.ndarray:
    """A rectangle of the given charge, with 20 ps ramps."""
    ramp = 20e-12
    height = charge / width
    return height * np.clip(np.minimum((t - start) / ramp + 0.5, (start + width - t) / ramp + 0.5), 0, 1)


# known answers

def test_cosine_gives_its_amplitude_and_phase():
    t = uneven_times()
    current = 3e-6 * np.cos(2 * np.pi * t / PERIOD + 0.4)
    value = harmonic(t, current, PERIOD)
    assert abs(value) == pytest.approx(3e-6, rel=1e-3)
    assert np.angle(value) == pytest.approx(0.4, abs=2e-3)
    assert abs(harmonic(t, current, PERIOD, 2)) < 1e-8


def test_narrow_charge_pulse_gives_twice_its_charge_over_the_period():
    t = uneven_times()
    current = pulse(t, 2e-9, 0.2e-9, 100e-15)
    assert abs(harmonic(t, current, PERIOD)) == pytest.approx(2 * 100e-15 / PERIOD, rel=2e-3)


def test_equal_and_opposite_pulses_close_together_nearly_cancel():
    t = uneven_times()
    current = pulse(t, 1e-9, 1e-9, 150e-15) - pulse(t, 2.2e-9, 1e-9, 150e-15)
    value = abs(harmonic(t, current, PERIOD))
    # dipole of 150 fC over 1.2 ns: 2 Q / T times 2 pi f 1.2 ns
    assert value == pytest.approx(2 * 150e-15 / PERIOD * 2 * np.pi * 1.2e-9 / PERIOD, rel=0.02)


def test_spur_level_from_ripple():
    # 1 mV peak at 32 MHz on 250 MHz/V: deviation 250 kHz, sideband 250 kHz / 64 MHz
    assert spur_dbc(1e-3, 1.0, 250e6, 32e6) == pytest.approx(20 * np.log10(250e3 / 64e6), abs=1e-9)


def test_spur_uses_the_product_of_current_and_transimpedance():
    assert spur_dbc(2e-6, 500.0, 250e6, 32e6) == pytest.approx(spur_dbc(1e-3, 1.0, 250e6, 32e6))
    assert spur_dbc(1e-6, 1000j, 250e6, 32e6) == pytest.approx(spur_dbc(1e-3, 1.0, 250e6, 32e6))


# factor of two, sign and edge

def test_twice_the_charge_is_6_db_higher():
    t = uneven_times()
    once = spur_dbc(harmonic(t, pulse(t, 2e-9, 0.2e-9, 50e-15), PERIOD), 1e3, 250e6, 32e6)
    twice = spur_dbc(harmonic(t, pulse(t, 2e-9, 0.2e-9, 100e-15), PERIOD), 1e3, 250e6, 32e6)
    assert twice - once == pytest.approx(20 * np.log10(2), abs=0.01)


def test_twice_k_vco_is_6_db_higher():
    assert spur_dbc(1e-3, 1.0, 500e6, 32e6) - spur_dbc(1e-3, 1.0, 250e6, 32e6) == pytest.approx(6.0206, abs=1e-3)


def test_reversed_current_turns_the_harmonic_round():
    t = uneven_times()
    current = pulse(t, 2e-9, 0.5e-9, 80e-15)
    assert harmonic(t, -current, PERIOD) == pytest.approx(-harmonic(t, current, PERIOD))


def test_moved_edge_turns_the_phase_by_its_delay():
    t = uneven_times()
    early = harmonic(t, pulse(t, 2e-9, 0.5e-9, 80e-15), PERIOD)
    late = harmonic(t, pulse(t, 3e-9, 0.5e-9, 80e-15), PERIOD)
    assert np.angle(early / late) == pytest.approx(2 * np.pi * 1e-9 / PERIOD, abs=1e-3)


def test_worst_in_both_orders():
    assert worst([-48.0, -39.5]) == -39.5
    assert worst([-39.5, -48.0]) == -39.5


# missing or garbled input

def test_garbled_waveforms_fail():
    t = uneven_times()
    current = pulse(t, 2e-9, 0.2e-9, 100e-15)
    bad = current.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        harmonic(t, bad, PERIOD)
    with pytest.raises(ValueError):
        harmonic(t[: len(t) // 2], current[: len(t) // 2], PERIOD)
    with pytest.raises(ValueError):
        harmonic(t[::-1], current, PERIOD)
    with pytest.raises(ValueError):
        harmonic(t, current[:-1], PERIOD)
    with pytest.raises(ValueError):
        harmonic(t, current, PERIOD, 0)


def test_impossible_spur_inputs_fail():
    with pytest.raises(ValueError):
        spur_dbc(1e-6, 1e3, -250e6, 32e6)
    with pytest.raises(ValueError):
        spur_dbc(0.0, 1e3, 250e6, 32e6)
    with pytest.raises(ValueError):
        worst([])
    with pytest.raises(ValueError):
        worst([-40.0, float("nan")])
