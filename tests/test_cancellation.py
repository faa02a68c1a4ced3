import numpy as np
import pytest

from model import cancellation, logic_golden
from model.cancellation import Surface, jitter_rms, requantizer_floor_db, suppression
from model.linear_loop import Loop, closed_loop

LOOP = Loop()
UNIT = LOOP.i_p * LOOP.t_vco
RUN = logic_golden.run(21, round(0.9 * 2**20), 1, 1 << 15)
FLOOR = requantizer_floor_db(RUN, LOOP)


def ideal(**options) -> Surface:
    return Surface.ideal(LOOP.i_p, LOOP.t_vco, **options)


# known answers

def test_requantizer_floor_is_near_26_db():
    assert 25.5 < FLOOR < 27.5


def test_ideal_dac_reaches_the_floor_at_unit_gain():
    result = suppression(ideal(), RUN, LOOP)
    assert result.gain == pytest.approx(1.0, abs=0.005)
    assert result.suppression_db == pytest.approx(FLOOR, abs=0.05)


def test_dac_off_gives_no_suppression():
    result = suppression(ideal(dac_gain=0.0), RUN, LOOP)
    assert result.suppression_db == pytest.approx(0.0, abs=0.01)


def test_uncancelled_jitter_is_tens_of_picoseconds():
    result = suppression(ideal(), RUN, LOOP)
    assert 40e-12 < result.jitter_off < 80e-12


def test_sine_charge_gives_its_amplitude_through_the_closed_loop():
    n = np.arange(1 << 15)
    frequency = 125 * LOOP.f_ref / 4096
    amplitude = 10e-12
    charge = LOOP.i_p * amplitude * np.sin(2 * np.pi * frequency * n / LOOP.f_ref)
    expected = amplitude / np.sqrt(2) * abs(closed_loop(LOOP, frequency)[0])
    assert jitter_rms(charge, LOOP.i_p, LOOP) == pytest.approx(expected, rel=0.02)


def test_sine_outside_the_band_is_not_counted():
    n = np.arange(1 << 15)
    charge = LOOP.i_p * 10e-12 * np.sin(2 * np.pi * 2e3 * n / LOOP.f_ref)
    assert jitter_rms(charge, LOOP.i_p, LOOP) < 0.5e-12


# factor of two

def test_half_gain_dac_held_at_nominal_gives_6_db():
    result = suppression(ideal(dac_gain=0.5), RUN, LOOP, limits=(1.0, 1.0 + 1e-9))
    assert result.suppression_db == pytest.approx(20 * np.log10(2), abs=0.05)


def test_lms_takes_up_a_weak_dac():
    result = suppression(ideal(dac_gain=0.8), RUN, LOOP)
    assert result.gain == pytest.approx(1.25, abs=0.01)
    assert result.suppression_db == pytest.approx(FLOOR, abs=0.05)


def test_jitter_scales_with_charge_and_inversely_with_pump_current():
    charge = UNIT * np.asarray(RUN.e_cp, dtype=float) / 2**20
    once = jitter_rms(charge, LOOP.i_p, LOOP)
    assert jitter_rms(2 * charge, LOOP.i_p, LOOP) == pytest.approx(2 * once, rel=1e-9)
    assert jitter_rms(charge, 2 * LOOP.i_p, LOOP) == pytest.approx(once / 2, rel=1e-9)


# wrong sign and the LMS's clamps, from both sides

def test_dac_of_the_wrong_sign_raises_jitter():
    result = suppression(ideal(dac_gain=-1.0), RUN, LOOP)
    assert result.suppression_db < -3
    assert result.gain == pytest.approx(cancellation.GAIN_LIMITS[1])


def test_too_weak_dac_runs_to_the_upper_clamp():
    result = suppression(ideal(dac_gain=0.3), RUN, LOOP)
    assert result.gain == pytest.approx(1.8)
    assert 5 < result.suppression_db < 15


def test_too_strong_dac_runs_to_the_lower_clamp():
    result = suppression(ideal(dac_gain=5.0), RUN, LOOP)
    assert result.gain == pytest.approx(0.3)
    assert result.suppression_db < 10


# slips the LMS cannot absorb

def test_sixteen_weight_cell_of_twenty_units_misses_15_db():
    result = suppression(ideal(weights=[1, 2, 4, 8, 20, 32]), RUN, LOOP)
    assert 8 < result.suppression_db < 12


def test_crossed_magnitude_bits_lose_all_suppression():
    result = suppression(ideal(weights=[1, 2, 4, 16, 8, 32]), RUN, LOOP)
    assert result.suppression_db < 1


def test_weighted_codes():
    assert list(cancellation.weighted([-17, 0, 17], [1, 2, 4, 8, 20, 32])) == [-21, 0, 21]
    assert list(cancellation.weighted([-32, 31])) == [-32, 31]


# surface from measured cycles

def measured(offset: float, pump_gain_b: float = 1.0):
    """Cycles as the bench reads them, from an ideal pump and DAC seen at a shifted lead."""
    leads = np.linspace(-1, 1, 9) + offset
    pump = {1: [(x, UNIT * x) for x in leads], 0: [(x, pump_gain_b * UNIT * x) for x in leads]}
    dac = {sel: {code: (offset, (1 if sel else pump_gain_b) * UNIT * (offset - code / 30))
                 for code in range(-32, 32) if code} for sel in (0, 1)}
    cross = {(x, c): (x + offset, UNIT * (x + offset - c / 30)) for x in (-1.0, 1.0) for c in (-32, 31)}
    return pump, dac, cross


def test_surface_from_measurements_gives_back_the_ideal_charge():
    surface = Surface.from_measurements(*measured(0.03, 1.01), LOOP.t_vco)
    e = np.array([-0.7, 0.2, 0.9])
    code = np.array([-20, 5, 27])
    for sel, scale in ((1, 1.0), (0, 1.01)):
        expected = scale * UNIT * (e - code / 30)
        assert surface.charge(e, code, np.full(3, sel)) == pytest.approx(expected, rel=1e-6, abs=1e-20)
    assert surface.pump_current == pytest.approx(LOOP.i_p, rel=1e-9)
    assert surface.summary()["dac_to_pump_gain"] == pytest.approx(1.0, rel=1e-6)


def test_half_b_borrows_half_a_curve_with_its_own_difference():
    pump, dac, cross = measured(0.0)
    # half B: 2 % more charge at every code, measured at four codes only
    dac[0] = {code: (0.0, 1.02 * dac[1][code][1]) for code in (1, 16, -1, -32)}
    surface = Surface.from_measurements(pump, dac, cross, LOOP.t_vco)
    assert surface.charge([0.0, 0.0], [16, -32], [0, 0]) == pytest.approx(
        [-1.02 * UNIT * 16 / 30, 1.02 * UNIT * 32 / 30], rel=1e-9)
    # a 16 cell of 20 units in half A alone shows up in A and not in B's borrowed curve at 16
    dac[1] = {code: (0.0, UNIT * -cancellation.weighted([code], [1, 2, 4, 8, 20, 32])[0] / 30)
              for code in range(-32, 32) if code}
    surface = Surface.from_measurements(pump, dac, cross, LOOP.t_vco)
    assert surface.charge([0.0], [17], [1]) == pytest.approx([-UNIT * 21 / 30], rel=1e-9)


def test_surface_lacking_codes_fails():
    pump, dac, cross = measured(0.0)
    del dac[1][7]
    dac[0] = {code: dac[0][code] for code in (1, 16, -1, -32)}
    with pytest.raises(ValueError, match="every code"):
        Surface.from_measurements(pump, dac, cross, LOOP.t_vco)
    pump, dac, cross = measured(0.0)
    dac[0] = {code: dac[0][code] for code in (1, 16, -1)}
    with pytest.raises(ValueError, match="two codes or more"):
        Surface.from_measurements(pump, dac, cross, LOOP.t_vco)


# missing or garbled input

def test_garbled_surfaces_fail():
    leads = np.array([-1.0, 1.0])
    good = {1: leads, 0: leads}
    dac = {1: np.zeros(64), 0: np.zeros(64)}
    with pytest.raises(ValueError):
        Surface(good, {1: [0.0, np.nan], 0: [0.0, 1.0]}, dac, LOOP.t_vco)
    with pytest.raises(ValueError):
        Surface(good, good, {1: np.zeros(63), 0: np.zeros(64)}, LOOP.t_vco)
    with pytest.raises(ValueError):
        Surface({1: leads[::-1], 0: leads}, good, dac, LOOP.t_vco)
    with pytest.raises(KeyError):
        Surface({1: leads}, good, dac, LOOP.t_vco)


def test_code_out_of_range_fails():
    with pytest.raises(ValueError):
        ideal().charge([0.0], [32], [1])


def test_short_or_garbled_logic_run_fails():
    short = logic_golden.run(21, round(0.9 * 2**20), 1, 1000)
    with pytest.raises(ValueError):
        suppression(ideal(), short, LOOP)
    broken = logic_golden.run(21, round(0.9 * 2**20), 1, 1 << 15)
    broken.sel[5] = 2
    with pytest.raises(ValueError):
        suppression(ideal(), broken, LOOP)


def test_garbled_charge_fails():
    charge = np.zeros(1 << 15)
    charge[3] = np.nan
    with pytest.raises(ValueError):
        jitter_rms(charge, LOOP.i_p, LOOP)
    with pytest.raises(ValueError):
        jitter_rms(np.zeros(100), LOOP.i_p, LOOP)
    with pytest.raises(ValueError):
        jitter_rms(np.zeros(1 << 15), 0.0, LOOP)
