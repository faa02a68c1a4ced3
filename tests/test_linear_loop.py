"""Tests of the linear loop model."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench.measure import lock_us  # noqa: E402
from model.linear_loop import (LOCK_TARGET_US, Filter, Loop, averaged_response,  # noqa: E402
                               bandwidth_hz, lock_table, main, peaking_db, step_response,
                               transimpedance)

NOMINAL = Loop()


# filter

def test_filter_integrates_at_low_frequency():
    network = Filter()
    total = network.c1 + network.c2 + network.c3
    z = transimpedance(network, 1e3)[0]
    assert abs(z) == pytest.approx(1 / (2 * np.pi * 1e3 * total), rel=1e-3)
    assert np.angle(z, deg=True) == pytest.approx(-90, abs=1)


def test_filter_is_near_its_resistor_between_zero_and_poles():
    assert abs(transimpedance(Filter(), 500e3)[0]) == pytest.approx(7.35e3, rel=0.03)


# closed loop

def test_nominal_bandwidth_and_peaking():
    assert bandwidth_hz(NOMINAL) == pytest.approx(2.0e6, rel=0.05)
    assert peaking_db(NOMINAL) == pytest.approx(0.8, abs=0.1)


def test_doubling_pump_current_raises_bandwidth():
    ratio = bandwidth_hz(Loop(i_p=200e-6)) / bandwidth_hz(NOMINAL)
    assert 1.6 < ratio < 2.1


def test_bandwidth_follows_pump_gain_over_divider():
    assert bandwidth_hz(Loop(i_p=200e-6, k_vco=125e6)) == pytest.approx(bandwidth_hz(NOMINAL), rel=1e-6)
    assert bandwidth_hz(Loop(n=2 * 21.9)) < 0.7 * bandwidth_hz(NOMINAL)


# sampled loop

def test_lock_point_is_the_pedestal():
    assert NOMINAL.lock_error == pytest.approx(1.5 * 1.427e-9, rel=1e-3)
    _, errors = step_response(NOMINAL, start_error=0.0, cycles=64)
    assert errors == pytest.approx(np.full(64, NOMINAL.lock_error), abs=1e-18)


def test_one_nanosecond_start_settles():
    times, errors = step_response(NOMINAL, 1e-9, 256)
    assert errors[0] == pytest.approx(NOMINAL.lock_error + 1e-9, abs=1e-18)
    assert errors[-1] == pytest.approx(NOMINAL.lock_error, abs=1e-12)
    lock = lock_us(times, errors)
    assert lock is not None and lock <= 3.0


def test_response_is_linear_in_the_step():
    _, up = step_response(NOMINAL, 1e-9, 128)
    _, down = step_response(NOMINAL, -0.5e-9, 128)
    lock = NOMINAL.lock_error
    assert down - lock == pytest.approx(-0.5 * (up - lock), abs=1e-18)


@pytest.mark.parametrize("k_vco", [150e6, 250e6, 400e6])
def test_sampled_loop_matches_averaged_loop(k_vco):
    # The pump charge arrives as one kick a cycle, which lags the mean current by half a period.
    loop = Loop(k_vco=k_vco)
    times, errors = step_response(loop, 1e-9, 128)
    averaged = averaged_response(loop, 1e-9, times + 0.5 / loop.f_ref)
    difference = np.abs(errors - loop.lock_error - averaged)
    assert difference.max() < 20e-12
    assert difference[16:].max() < 1e-12


def test_every_lock_case_within_three_microseconds():
    rows = lock_table()
    assert len(rows) == 6
    for name, _, _, _, lock in rows:
        assert lock is not None and lock <= LOCK_TARGET_US, name


def test_lock_slows_with_loop_gain():
    locks = {name: lock for name, _, _, _, lock in lock_table()}
    assert locks["K_VCO 150 MHz/V, untrimmed"] > locks["K_VCO 250 MHz/V, untrimmed"]
    assert locks["K_VCO 250 MHz/V, untrimmed"] > locks["K_VCO 400 MHz/V, untrimmed"]


def test_table_prints_and_passes(capsys):
    assert main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 7
    assert "none" not in "\n".join(lines)
