"""Tests of the LMS loop model."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import lms  # noqa: E402
from model.linear_loop import Filter  # noqa: E402
from model.phase_noise import channel_sequence  # noqa: E402

F0 = 21.9 * 32e6
HALF = Filter(c1=80e-12, r=14.7e3, c2=1.33e-12, r3=10e3, c3=1.3e-12)
INTEGRATOR = lms.Integrator(k_i=3.3e6, k_p=16.0, offset=0.0, rail_low=-0.85, rail_high=0.85)
SPAN = np.linspace(-0.8, 0.8, 161)
VTOI = lms.VoltageToCurrent(SPAN, np.clip(1 + 1.6 * SPAN, 0.3, 1.8))
WINDOW = lms.Window(high=0.40, low=-0.40)


@pytest.fixture(scope="module")
def sequence():
    return channel_sequence(21.9, 8192)


def run(sequence, gain, vtoi=VTOI, integrator=INTEGRATOR):
    return lms.simulate(sequence, HALF, integrator, vtoi, WINDOW, 100e-6, 1 / F0, gain)


# averaging and settling

def test_average_of_a_ramp():
    assert np.allclose(lms.averaged(np.arange(10.0), 4), [1.5, 2.5, 3.5, 4.5, 5.5, 6.5, 7.5])


def test_average_refuses_a_short_run():
    with pytest.raises(ValueError):
        lms.averaged(np.ones(100), 256)


def first_order_settling(tau: float) -> float:
    """The window starting at k averages 0.3 e^(-k/tau) (1 - e^(-256/tau)) tau / 256."""
    shape = (1 - np.exp(-256 / tau)) * tau / 256
    return (np.floor(tau * np.log(0.3 * shape / 0.02)) + 256) / 32e6


@pytest.mark.parametrize("tau", [500.0, 1000.0, 2000.0])
def test_settling_of_a_known_first_order_case(tau):
    n = np.arange(16384)
    gain = 1 - 0.3 * np.exp(-n / tau)
    # The final gain is read from the run's last 1024 cycles, which still hold a little of the
    # tail at the longest time constant, so the answer may move by a few cycles.
    assert lms.settling_time(gain) == pytest.approx(first_order_settling(tau), abs=16 / 32e6)


def test_settling_nearly_doubles_with_the_time_constant():
    n = np.arange(16384)
    fast = lms.settling_time(1 - 0.3 * np.exp(-n / 1000))
    slow = lms.settling_time(1 - 0.3 * np.exp(-n / 2000))
    assert 1.8 < slow / fast < 2.1


def test_a_gain_that_never_settles_fails():
    n = np.arange(8192)
    with pytest.raises(ValueError):
        lms.settling_time(1 + 0.1 * np.sin(2 * np.pi * n / 2048))


# the loop

def test_a_matched_dac_stays_put(sequence):
    result = run(sequence, 1.0)
    assert abs(result.gain[-256:].mean() - 1) < 0.01
    assert result.trips == 0
    assert np.abs(result.vint).max() < 0.05


@pytest.mark.parametrize("start, sign", [(0.7, 1), (1.3, -1)])
def test_a_dac_off_in_either_direction_settles_near_one(sequence, start, sign):
    result = run(sequence, start)
    assert result.gain[-256:].mean() == pytest.approx(1.0, abs=0.015)
    assert np.sign(result.vint[-1]) == sign
    assert result.trips == 0
    assert lms.settling_time(result.gain) < 50e-6


def test_a_reversed_vtoi_runs_away_and_trips(sequence):
    reversed_vtoi = lms.VoltageToCurrent(SPAN, np.clip(1 - 1.6 * SPAN, 0.3, 1.8))
    result = run(sequence, 0.7, vtoi=reversed_vtoi)
    assert result.trips > 0
    assert abs(result.gain[-256:].mean() - 1) > 0.1


def test_an_integrator_offset_does_not_move_the_settled_gain(sequence):
    shifted = lms.Integrator(k_i=3.3e6, k_p=16.0, offset=2e-3, rail_low=-0.85, rail_high=0.85)
    assert run(sequence, 0.7, integrator=shifted).gain[-256:].mean() == pytest.approx(1.0, abs=0.015)


def test_a_narrow_window_counts_a_trip(sequence):
    result = lms.simulate(sequence, HALF, INTEGRATOR, VTOI, lms.Window(high=0.05, low=-0.05), 100e-6, 1 / F0, 0.7)
    assert result.trips >= 1
