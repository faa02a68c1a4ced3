"""Tests of the loop bench's figures."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench.measure import (cosim_skews, edge_times, filter_half_values, lock_us,  # noqa: E402
                           pair_edges, phase_error, power_mw, residual_rms, step_agreement_pct,
                           window_frequency)

CASES = ROOT / "tests" / "cases"
T_REF = 1 / 32e6
T_VCO = 1.427e-9


def load(name: str) -> np.ndarray:
    return np.loadtxt(CASES / name, delimiter=",", comments="#")


def cycles(count: int) -> np.ndarray:
    return np.arange(count) * T_REF


# edge_times

def test_edges_of_trapezoid_clock():
    t, v = load("clock_trapezoid.csv").T
    k = np.arange(6)
    rising = edge_times(t, v, 0.9)
    falling = edge_times(t, v, 0.9, rising=False)
    assert rising == pytest.approx(0.24e-9 + k * T_VCO, abs=1e-15)
    assert falling == pytest.approx(0.9535e-9 + k * T_VCO, abs=1e-15)


def test_edge_threshold_off_centre():
    # 0.45 V is a quarter of the way up an 80 ps edge
    t, v = load("clock_trapezoid.csv").T
    assert edge_times(t, v, 0.45)[0] == pytest.approx(0.22e-9, abs=1e-15)
    assert edge_times(t, v, 0.45, rising=False)[0] == pytest.approx(0.9735e-9, abs=1e-15)


def test_edges_of_sampled_sine():
    frequency = 700e6
    t = np.arange(0, 10e-9, 28e-12)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * frequency * t + 0.3)
    first = (2 * np.pi - 0.3) / (2 * np.pi * frequency)
    rising = edge_times(t, v, 0.9)
    assert len(rising) == 7
    assert rising == pytest.approx(first + np.arange(7) / frequency, abs=0.5e-12)


def test_no_crossing_gives_no_edge():
    assert len(edge_times([0, 1e-9, 2e-9], [0.1, 0.2, 0.3], 0.9)) == 0


@pytest.mark.parametrize("t, v", [
    ([0.0], [0.0]),
    ([0, 2e-9, 1e-9], [0, 1.8, 0]),
    ([0, np.nan, 2e-9], [0, 1.8, 0]),
    ([0, np.inf, 2e-9], [0, 1.8, 0]),
    ([0, 1e-9, 2e-9], [0, np.nan, 0]),
    ([0, 1e-9, 2e-9], [0, 1.8]),
])
def test_edges_reject_garbled_waveform(t, v):
    with pytest.raises(ValueError):
        edge_times(t, v, 0.9)


# pair_edges

def test_pairs_lagging_and_leading_divider():
    t_ref = 1e-6 + cycles(8)
    offsets = np.array([2.1, -1.0, 3.0, -4.5, 0.0, 5.0, -0.2, 2.1]) * 1e-9
    t_div = np.concatenate(([t_ref[0] - 20e-9], t_ref + offsets, [t_ref[-1] + 25e-9]))
    paired_ref, paired_div = pair_edges(t_ref, t_div)
    assert paired_ref == pytest.approx(t_ref, abs=0)
    assert paired_div - paired_ref == pytest.approx(offsets, abs=1e-18)


def test_pairing_rejects_missing_divider_edge():
    t_ref = cycles(8)
    t_div = np.delete(t_ref + 2e-9, 4)
    with pytest.raises(ValueError):
        pair_edges(t_ref, t_div)


def test_pairing_rejects_missing_reference_edge():
    t_ref = np.delete(cycles(8), 4)
    with pytest.raises(ValueError):
        pair_edges(t_ref, cycles(8) + 2e-9)


def test_pairing_rejects_extra_divider_edge():
    t_ref = cycles(8)
    t_div = np.sort(np.append(t_ref + 2e-9, t_ref[3] + 17e-9))
    with pytest.raises(ValueError):
        pair_edges(t_ref, t_div)


def test_pairing_rejects_divider_half_a_period_away():
    t_ref = cycles(8)
    with pytest.raises(ValueError):
        pair_edges(t_ref, t_ref + 0.5 * T_REF)


@pytest.mark.parametrize("t_ref, t_div", [
    ([0.0], [1e-9]),
    (cycles(4)[::-1], cycles(4)),
    (cycles(4), cycles(4)[::-1]),
    (np.append(cycles(3), np.nan), cycles(4)),
])
def test_pairing_rejects_garbled_edges(t_ref, t_div):
    with pytest.raises(ValueError):
        pair_edges(t_ref, t_div)


# phase_error

def test_phase_error_sign_and_quantization():
    t_ref = cycles(4)
    t_div = t_ref + np.array([3.0, 3.0, -1.0, 2.1404]) * 1e-9
    e_cp = np.array([0.5, -0.5, 0.0, 0.0])
    expected = np.array([3.0 - 0.7135, 3.0 + 0.7135, -1.0, 2.1404]) * 1e-9
    assert phase_error(t_ref, t_div, e_cp, T_VCO) == pytest.approx(expected, abs=1e-18)


@pytest.mark.parametrize("e_cp, t_vco", [
    ([0.0, 0.0], T_VCO),
    ([0.0, 0.0, np.nan], T_VCO),
    ([0.0, 0.0, 0.0], 0.0),
    ([0.0, 0.0, 0.0], -T_VCO),
    ([0.0, 0.0, 0.0], np.nan),
])
def test_phase_error_rejects_garbled_input(e_cp, t_vco):
    with pytest.raises(ValueError):
        phase_error(cycles(3), cycles(3) + 2e-9, e_cp, t_vco)


# lock_us

def test_lock_of_exponential_settling():
    # 2.14 ns + 1 ns exp(-t / 0.5 us), with r = exp(-1/16) the decay of one cycle.
    # The 150 ps band holds from 0.5 ln(1000 / 150) = 0.949 us (cycle 31).
    # Two windows differ by 1000 exp(-t / 0.5) (1 - r^32)^2 / (32 (1 - r)) ps,
    # which is 0.3856 x 1000 exp(-t / 0.5) and falls under 10 ps at t > 1.826 us.
    # The first cycle after that is 59, at 59 / 32 = 1.84375 us.
    t, err = load("settling_cycles.csv").T
    assert lock_us(t, err) == pytest.approx(1.84375, abs=1e-9)


def test_lock_measured_from_start():
    t, err = load("settling_cycles.csv").T
    assert lock_us(t + 10e-6, err, start=10e-6) == pytest.approx(1.84375, abs=1e-9)
    assert lock_us(t + 10e-6, err) == pytest.approx(11.84375, abs=1e-9)


def test_lock_ignores_cycles_before_start():
    t, err = load("settling_cycles.csv").T
    early = np.concatenate((np.full(32, 5e-9), err))
    times = np.arange(len(early)) * T_REF
    assert lock_us(times, early, start=32 * T_REF) == pytest.approx(1.84375, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_lock_after_large_step(sign):
    err = np.full(256, 2.14e-9)
    err[:40] += sign * 1e-9
    assert lock_us(cycles(256), err) == pytest.approx(40 / 32, abs=1e-9)


@pytest.mark.parametrize("spike, expected", [
    (200e-12, 101 / 32),
    (-200e-12, 101 / 32),
    (140e-12, 40 / 32),
    (-140e-12, 40 / 32),
])
def test_lock_waits_for_late_excursion(spike, expected):
    err = np.full(256, 2.14e-9)
    err[:40] += 1e-9
    err[100] += spike
    assert lock_us(cycles(256), err) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("level", [60e-12, -60e-12])
def test_lock_needs_close_window_means(level):
    # The first window's mean is 60 (32 - k) / 32 ps, under 10 ps from k = 27.
    err = np.full(256, 2.14e-9)
    err[:32] += level
    assert lock_us(cycles(256), err) == pytest.approx(27 / 32, abs=1e-9)


def test_lock_needs_64_cycles_after_the_windows():
    err = np.full(256, 2.14e-9)
    err[:128] += 1e-9
    assert lock_us(cycles(256), err) == pytest.approx(4.0, abs=1e-9)
    err[128] += 1e-9
    assert lock_us(cycles(256), err) is None


@pytest.mark.parametrize("err", [
    2.14e-9 + 200e-12 * np.sin(2 * np.pi * np.arange(256) / 20),
    2.14e-9 + 1e-12 * np.arange(256),
])
def test_no_lock(err):
    assert lock_us(cycles(256), err) is None


def test_lock_rejects_garbled_file():
    t, err = load("settling_garbled.csv").T
    assert np.isnan(err).sum() == 1
    with pytest.raises(ValueError):
        lock_us(t, err)


@pytest.mark.parametrize("t, err", [
    (cycles(256), np.zeros(255)),
    (cycles(127), np.zeros(127)),
    (np.concatenate((cycles(256)[:10], cycles(256)[11:12], cycles(256)[10:11], cycles(256)[12:])),
     np.zeros(256)),
    (np.concatenate((cycles(256)[:11], cycles(256)[10:255])), np.zeros(256)),
    (cycles(256), np.full(256, np.inf)),
])
def test_lock_rejects_garbled_input(t, err):
    with pytest.raises(ValueError):
        lock_us(t, err)


def test_lock_rejects_start_past_the_data():
    with pytest.raises(ValueError):
        lock_us(cycles(256), np.zeros(256), start=6e-6)


# power_mw

def test_power_of_constant_current():
    t = np.linspace(0, 1e-6, 11)
    assert power_mw(t, np.full(11, 10e-3), 1.8, 0.13e-6, 0.87e-6) == pytest.approx(18.0, rel=1e-12)


def test_power_window_interpolates_its_ends():
    # Current ramps 0 to 10 mA over 1 us, so its mean over 0.25 to 0.75 us is 5 mA.
    t = np.linspace(0, 1e-6, 11)
    current = 10e-3 * t / 1e-6
    assert power_mw(t, current, 1.8, 0.25e-6, 0.75e-6) == pytest.approx(9.0, rel=1e-12)


def test_power_of_pulsed_current():
    # 5 mA with 20 mA pulses 10 samples in 100 (each ramp averages 15 mA) has a mean of 7 mA.
    t = np.arange(1001) * 1e-9
    current = np.where(np.arange(1001) % 100 < 10, 25e-3, 5e-3)
    assert power_mw(t, current, 1.8, 0, 1e-6) == pytest.approx(12.6, rel=1e-9)


@pytest.mark.parametrize("t0, t1, expected", [(0, 1e-6, 9.0), (1e-6, 2e-6, 27.0)])
def test_power_follows_the_window(t0, t1, expected):
    t = np.array([0, 1e-6 - 1e-15, 1e-6, 2e-6])
    current = np.array([5e-3, 5e-3, 15e-3, 15e-3])
    assert power_mw(t, current, 1.8, t0, t1) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("current, vdd, t0, t1", [
    (np.full(11, -10e-3), 1.8, 0, 1e-6),
    (np.full(11, 10e-3), 1.8, 0.5e-6, 0.5e-6),
    (np.full(11, 10e-3), 1.8, 0.6e-6, 0.4e-6),
    (np.full(11, 10e-3), 1.8, -0.1e-6, 0.5e-6),
    (np.full(11, 10e-3), 1.8, 0.5e-6, 1.1e-6),
    (np.full(11, 10e-3), 0.0, 0, 1e-6),
    (np.full(10, 10e-3), 1.8, 0, 1e-6),
    (np.append(np.full(10, 10e-3), np.nan), 1.8, 0, 1e-6),
])
def test_power_rejects_garbled_input(current, vdd, t0, t1):
    with pytest.raises(ValueError):
        power_mw(np.linspace(0, 1e-6, 11), current, vdd, t0, t1)


# step_agreement_pct

def settling(time_constant: float, count: int = 96) -> tuple[np.ndarray, np.ndarray]:
    t = cycles(count)
    return t, 2.14e-9 + 1e-9 * np.exp(-t / time_constant)


def test_agreement_of_identical_responses():
    t, response = settling(0.12e-6)
    assert step_agreement_pct(t, response, response) == 0


def test_agreement_of_gain_error():
    t, response = settling(0.12e-6)
    model = 2.14e-9 + 1.1 * (response - 2.14e-9)
    assert step_agreement_pct(t, response, model) == pytest.approx(10.0, abs=0.05)


def test_agreement_catches_twice_the_bandwidth():
    # Divided by the 1 ns step this case reads 5.8 %, here about 36 %.
    t, transistor = settling(0.12e-6)
    _, model = settling(0.06e-6)
    assert step_agreement_pct(t, transistor, model) == pytest.approx(36.0, abs=1.0)


def test_agreement_normalizes_by_the_transistor():
    t, response = settling(0.12e-6)
    flat = np.full(len(t), 2.14e-9)
    assert step_agreement_pct(t, response, flat) == pytest.approx(100.0, abs=0.5)
    with pytest.raises(ValueError):
        step_agreement_pct(t, flat, response)


@pytest.mark.parametrize("t, transistor, model", [
    (cycles(96), settling(0.12e-6)[1], settling(0.12e-6)[1][:95]),
    (cycles(95), settling(0.12e-6)[1], settling(0.12e-6)[1]),
    (cycles(96)[::-1], settling(0.12e-6)[1], settling(0.12e-6)[1]),
    (cycles(96), np.append(settling(0.12e-6)[1][:95], np.nan), settling(0.12e-6)[1]),
    (cycles(96), settling(0.12e-6)[1], np.append(settling(0.12e-6)[1][:95], np.nan)),
    (cycles(5), settling(0.12e-6, 5)[1], settling(0.12e-6, 5)[1]),
])
def test_agreement_rejects_garbled_input(t, transistor, model):
    with pytest.raises(ValueError):
        step_agreement_pct(t, transistor, model)


# cosim_skews

def reversal(ahead: float, behind: float) -> str:
    return (f"Error: time reversal ({ahead:.10g}->{behind:.10g}) in Icarus Shim VPI!\n"
            "Instance: a.xlogic.alogic   Message: XSPICE time is behind vtime:\n"
            f"XSPICE {behind:.16g}\nCosim  {ahead:.16g}\n")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_skews_of_two_reports(order):
    reports = [reversal(1.1388e-9, 1.1321e-9), reversal(40.030e-9, 40.000e-9)]
    log = "No. of Data Rows : 10\n" + "".join(reports[k] for k in order) + "loop_done = 1\n"
    skews, rest = cosim_skews(log)
    assert len(skews) == 4
    assert max(skews) == pytest.approx(30e-12, rel=1e-6)
    assert min(skews) == pytest.approx(6.7e-12, rel=1e-6)
    assert "Error" not in rest
    assert "loop_done = 1" in rest and "XSPICE time is behind vtime" in rest


def test_no_report_leaves_the_log():
    log = "Note: Dynamic gmin stepping completed\nloop_done = 1"
    assert cosim_skews(log) == ([], log)


def test_other_errors_stay_in_the_log():
    skews, rest = cosim_skews("Error: no such vector xcore.vmid\n" + reversal(2e-9, 1.99e-9))
    assert "Error: no such vector" in rest


@pytest.mark.parametrize("log", [
    "Error: time reversal (1.1e-09 to 1.0e-09) in Icarus Shim VPI!",
    "Error: time reversal (nan->1.0e-09) in Icarus Shim VPI!",
    "Message: XSPICE time is behind vtime:\nXSPICE 1e-9\n",
    "Message: XSPICE time is behind vtime:\nXSPICE 1e-9\nCosim  garbled\n",
    "Message: XSPICE time is behind vtime:\nXSPICE 1e-9\nCosim  nan\n",
    "Message: XSPICE time is behind vtime:\nXSPICE 2e-9\nCosim  1e-9\n",
])
def test_skews_reject_garbled_reports(log):
    with pytest.raises(ValueError):
        cosim_skews(log)


# residual_rms

def test_residual_of_a_square_wave_about_its_mean():
    t = cycles(200)
    err = 2.1e-9 + np.where(np.arange(200) % 2, 4e-12, -4e-12)
    assert residual_rms(t, err, 1e-6) == pytest.approx(4e-12, rel=1e-9)


def test_residual_reads_only_the_last_64_cycles():
    t = cycles(200)
    err = np.full(200, 2.1e-9)
    err[:136] += np.where(np.arange(136) % 2, 50e-12, -50e-12)
    err[136:] += np.where(np.arange(64) % 2, 3e-12, -3e-12)
    assert residual_rms(t, err, 0.0) == pytest.approx(3e-12, rel=1e-9)


def test_residual_needs_the_tail_after_lock():
    t = cycles(200)
    with pytest.raises(ValueError):
        residual_rms(t, np.zeros(200), t[-10])


@pytest.mark.parametrize("t, err", [
    (cycles(40), np.zeros(40)),
    (cycles(100), np.zeros(99)),
    (cycles(100), np.where(np.arange(100) == 70, np.nan, 0.0)),
])
def test_residual_rejects_garbled_input(t, err):
    with pytest.raises(ValueError):
        residual_rms(t, err, 0.0)


# window_frequency

def test_frequency_of_a_clock_in_a_window():
    edges = 0.3e-9 + np.arange(200) / 700e6
    assert window_frequency(edges, 40e-9, 128e-9) == pytest.approx(700e6, rel=1e-12)


def test_frequency_ignores_edges_outside_the_window():
    slow = 0.3e-9 + np.arange(30) / 350e6
    fast = slow[-1] + np.arange(1, 100) / 700e6
    assert window_frequency(np.concatenate((slow, fast)), slow[-1] + 1e-12, fast[-1]) == pytest.approx(700e6)


@pytest.mark.parametrize("edges, t0, t1", [
    (np.arange(5) / 700e6, 0, 1e-6),
    (np.arange(100) / 700e6, 1e-7, 0.5e-7),
    (np.arange(100)[::-1] / 700e6, 0, 1e-6),
])
def test_frequency_rejects_too_few_or_garbled_edges(edges, t0, t1):
    with pytest.raises(ValueError):
        window_frequency(edges, t0, t1)


# filter_half_values

HALF = {"r": 14.7e3, "c1": 80e-12, "c2": 1.33e-12, "r3": 10e3, "c3": 1.3e-12}


def half_response(values: dict, f: np.ndarray):
    s = 2j * np.pi * f
    admittance = (s * values["c2"] + 1 / (values["r"] + 1 / (s * values["c1"]))
                  + 1 / (values["r3"] + 1 / (s * values["c3"])))
    v_in = 1 / admittance
    return v_in, v_in / (1 + s * values["r"] * values["c1"]), v_in / (1 + s * values["r3"] * values["c3"])


def test_filter_values_of_a_known_half():
    f = np.logspace(4, 8, 41)
    found = filter_half_values(f, *half_response(HALF, f))
    for name, value in HALF.items():
        assert found[name] == pytest.approx(value, rel=1e-6), name


def test_filter_values_follow_each_element():
    f = np.logspace(4, 8, 41)
    changed = dict(HALF, r=2 * HALF["r"], c3=0.5 * HALF["c3"])
    found = filter_half_values(f, *half_response(changed, f))
    assert found["r"] == pytest.approx(29.4e3, rel=1e-6)
    assert found["c3"] == pytest.approx(0.65e-12, rel=1e-6)
    assert found["c1"] == pytest.approx(80e-12, rel=1e-6)


def test_filter_values_reject_swapped_nodes():
    f = np.logspace(4, 8, 41)
    v_in, v_sense, v_ctl = half_response(HALF, f)
    with pytest.raises(ValueError):
        filter_half_values(f, v_sense, v_in, v_ctl)


@pytest.mark.parametrize("cut", ["short", "nan", "negative"])
def test_filter_values_reject_garbled_input(cut):
    f = np.logspace(4, 8, 41)
    v_in, v_sense, v_ctl = half_response(HALF, f)
    if cut == "short":
        v_ctl = v_ctl[:-1]
    elif cut == "nan":
        v_in = v_in.copy()
        v_in[3] = np.nan
    else:
        f = -f
    with pytest.raises(ValueError):
        filter_half_values(f, v_in, v_sense, v_ctl)
