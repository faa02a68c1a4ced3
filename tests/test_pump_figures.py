"""Tests of the pump bench's charge and figure arithmetic."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import pump_figures  # noqa: E402


def test_constant_current_charge():
    time = np.linspace(0, 20e-9, 201)
    current = np.full_like(time, 1e-6)
    assert pump_figures.window_charge(time, current, 5e-9, 15e-9) * 1e15 == pytest.approx(10.0, rel=1e-9)


def test_window_edges_between_samples():
    time = np.array([0.0, 10e-9, 20e-9])
    current = np.array([0.0, 0.0, 2e-6])
    # the ramp from 10 to 20 ns: 1 uA average over the last 10 ns, half of it from 15 ns
    assert pump_figures.window_charge(time, current, 15e-9, 20e-9) * 1e15 == pytest.approx(7.5, rel=1e-9)
    assert pump_figures.window_charge(time, current, 0.0, 12e-9) * 1e15 == pytest.approx(0.4, rel=1e-9)


def test_pulse_inside_window_only():
    time = np.linspace(0, 30e-9, 3001)
    current = np.where((time > 10e-9) & (time < 12e-9), 100e-6, 0.0)
    charge = pump_figures.window_charge(time, current, 8e-9, 20e-9) * 1e15
    assert charge == pytest.approx(200.0, rel=0.01)
    assert pump_figures.window_charge(time, current, 14e-9, 20e-9) == 0.0


def test_window_outside_run_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        pump_figures.window_charge(time, np.zeros(11), 5e-9, 12e-9)
    with pytest.raises(ValueError):
        pump_figures.window_charge(time, np.zeros(11), 6e-9, 6e-9)
    with pytest.raises(ValueError):
        pump_figures.window_charge(time, np.zeros(10), 1e-9, 2e-9)


def test_shift():
    assert pump_figures.shift_pct(103.0, 100.0) == pytest.approx(3.0)
    assert pump_figures.shift_pct(97.0, 100.0) == pytest.approx(-3.0)
    assert pump_figures.shift_pct(200.0, 100.0) == pytest.approx(100.0)
    assert pump_figures.shift_pct(100.0, 200.0) == pytest.approx(-50.0)
    with pytest.raises(ValueError):
        pump_figures.shift_pct(-100.0, 100.0)


def test_up_down_both_orders():
    assert pump_figures.up_down_pct(100.0, -100.0) == pytest.approx(0.0)
    assert pump_figures.up_down_pct(105.0, -95.0) == pytest.approx(10.0)
    assert pump_figures.up_down_pct(95.0, -105.0) == pytest.approx(-10.0)
    assert pump_figures.up_down_pct(200.0, -100.0) == pytest.approx(200.0 / 3)


def test_up_down_swapped_edges_fail():
    with pytest.raises(ValueError):
        pump_figures.up_down_pct(-100.0, 100.0)
    with pytest.raises(ValueError):
        pump_figures.up_down_pct(100.0, 100.0)


def test_kick():
    assert pump_figures.kick(1.0, -1.0) == pytest.approx((1.0, 0.0))
    assert pump_figures.kick(-1.0, 1.0) == pytest.approx((-1.0, 0.0))
    assert pump_figures.kick(0.5, 0.5) == pytest.approx((0.0, 0.5))
    assert pump_figures.kick(0.4, 0.0) == pytest.approx((0.2, 0.2))


def test_read_columns(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    rows = np.column_stack([time, time * 2, time, -time])
    path = tmp_path / "run.txt"
    np.savetxt(path, rows)
    t, currents = pump_figures.read_columns(path, 2)
    assert np.allclose(t, time)
    assert np.allclose(currents[0], 2 * time)
    assert np.allclose(currents[1], -time)
    with pytest.raises(ValueError):
        pump_figures.read_columns(path, 3)


def test_garbled_or_missing_file_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 1 0 2\n1e-9 oops 1e-9 3\n")
    with pytest.raises(ValueError):
        pump_figures.read_columns(path, 2)
    with pytest.raises(OSError):
        pump_figures.read_columns(tmp_path / "absent.txt", 2)


def test_time_axes_must_agree(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 1 0 2\n1e-9 1 2e-9 3\n")
    with pytest.raises(ValueError):
        pump_figures.read_columns(path, 2)


def relaxing_node(capacitance=0.3e-12, pulse_charge=150e-15, half=1.33e-12, tau=20e-9):
    """A pulse shared between the half and a side capacitance, then the side discharging into the half."""
    time = np.linspace(0, 40e-9, 4001)
    step = pulse_charge / (half + capacitance)
    voltage = np.where(time < 10e-9, 0.9, 0.9 + step * np.exp(-(time - 10e-9) / tau))
    current = np.zeros_like(time)
    after = time >= 10e-9
    current[after] = capacitance * step / tau * np.exp(-(time[after] - 10e-9) / tau)
    # the pulse itself: the half takes its share at 10 ns, spread over one sample
    current[np.argmin(abs(time - 10e-9))] += pulse_charge * half / (half + capacitance) / (time[1] - time[0])
    return time, current, voltage


def test_side_capacitance_known():
    time, current, voltage = relaxing_node(capacitance=0.3e-12)
    found = pump_figures.side_capacitance(time, current, voltage, 20e-9, 35e-9)
    assert found * 1e12 == pytest.approx(0.3, rel=0.01)
    found = pump_figures.side_capacitance(*relaxing_node(capacitance=0.6e-12), 20e-9, 35e-9)
    assert found * 1e12 == pytest.approx(0.6, rel=0.01)


def test_settled_charge_recovers_pulse():
    time, current, voltage = relaxing_node(capacitance=0.3e-12, pulse_charge=150e-15)
    capacitance = pump_figures.side_capacitance(time, current, voltage, 20e-9, 35e-9)
    raw = pump_figures.window_charge(time, current, 5e-9, 20e-9) * 1e15
    settled = pump_figures.settled_charge(time, current, voltage, 5e-9, 20e-9, capacitance) * 1e15
    assert raw < 140
    assert settled == pytest.approx(150.0, rel=0.005)


def test_side_capacitance_needs_a_moving_node():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        pump_figures.side_capacitance(time, np.zeros(11), np.full(11, 0.9), 2e-9, 8e-9)
    # a node that rises while charge flows out of it would be a negative capacitance
    rising = np.linspace(0.9, 1.0, 11)
    with pytest.raises(ValueError):
        pump_figures.side_capacitance(time, np.full(11, 1e-6), rising, 2e-9, 8e-9)
