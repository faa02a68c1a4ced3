"""The monitor bench's ring readers and its search for each case's control, on rings with known answers."""
import sys
from importlib import util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench" / "monitor"))

spec = util.spec_from_file_location("monitor_bench_run", ROOT / "bench" / "monitor" / "run.py")
monitor = util.module_from_spec(spec)
spec.loader.exec_module(monitor)
F = monitor.F_CHANNEL


# frequency printout

def test_frequency_pairs_of_a_known_printout():
    output = "noise\nfrequency = 7.0E+08 7.01E+08\nfrequency = 0 0\n"
    assert monitor.frequency_pairs(output) == [(7.0e8, 7.01e8), (0.0, 0.0)]


@pytest.mark.parametrize("line", ["frequency = 7.0E+08", "frequency = 7.0E+08 x", "frequency = 1 2 3"])
def test_frequency_pairs_refuse_a_garbled_line(line):
    with pytest.raises(monitor.BenchError):
        monitor.frequency_pairs(line + "\n")


def test_steady_frequencies_average_the_periods():
    freqs = monitor.steady_frequencies([(700e6, 700.1e6)], [(2, 0.9)], monitor.PRECISE.tolerance)
    assert freqs[0] == pytest.approx(2 / (1 / 700e6 + 1 / 700.1e6), rel=1e-12)


@pytest.mark.parametrize("pairs, runs", [
    ([(700e6, 701e6)], [(2, 0.9)]),
    ([(701e6, 700e6)], [(2, 0.9)]),
    ([(0.0, 0.0)], [(2, 0.9)]),
    ([(700e6, 700e6)], [(2, 0.9), (2, 1.0)]),
    ([], [(2, 0.9)]),
])
def test_steady_frequencies_refuse_a_settling_stalled_or_missing_run(pairs, runs):
    with pytest.raises(monitor.BenchError):
        monitor.steady_frequencies(pairs, runs, monitor.PRECISE.tolerance)


def test_a_coarse_reading_takes_what_a_precise_one_refuses():
    pairs, runs = [(700e6, 703e6)], [(2, 0.9)]
    assert monitor.steady_frequencies(pairs, runs, monitor.COARSE.tolerance)[0] == pytest.approx(701.5e6, rel=1e-5)
    with pytest.raises(monitor.BenchError):
        monitor.steady_frequencies(pairs, runs, monitor.PRECISE.tolerance)
    with pytest.raises(monitor.BenchError):
        monitor.steady_frequencies([(700e6, 740e6)], runs, monitor.COARSE.tolerance)


class FakeCorner:
    vdd = 1.8
    netlist = ROOT / "spice" / "bias_gen.sp"

    def preamble(self, title):
        return title + "\n"


def test_the_deck_clears_both_measures_before_each_run():
    deck = monitor.ring_deck(FakeCorner(), [(0, 0.8), (3, 1.0)], monitor.COARSE)
    assert deck.count(f"\ntran {monitor.STEP:.4e} 6.0000e-08 0 {monitor.STEP:.4e}") == 2
    assert deck.count("let early = 0\nlet late = 0\nmeas tran early") == 2
    assert deck.count("td=8.0000e-09 rise=11 targ v(ph0) val=0.9 td=8.0000e-09 rise=21") == 2
    assert "alter Vband0 dc = 1.8\nalter Vband1 dc = 1.8\nalter Vband2 dc = 0.0" in deck


def test_a_case_is_read_late_in_its_own_run():
    deck = monitor.ring_deck(FakeCorner(), [(5, 0.80), (5, 0.86)], monitor.PRECISE)
    assert deck.count(f"\ntran {monitor.STEP:.4e} 2.6500e-07 0 {monitor.STEP:.4e}") == 2
    assert deck.count("td=2.0000e-07 rise=21 targ v(ph0) val=0.9 td=2.0000e-07 rise=41") == 2
    assert deck.count("let f_early = 20 / early") == 2
    assert "alter Vband0 dc = 1.8\nalter Vband1 dc = 0.0\nalter Vband2 dc = 1.8" in deck


@pytest.mark.parametrize("frequency, fits", [(700e6, True), (600e6, False)])
def test_a_reading_that_runs_past_its_stop_fails(frequency, fits):
    corner = FakeCorner()
    corner.run = lambda deck_text, folder, name: f"frequency = {frequency:.6e} {frequency:.6e}\n"
    if fits:
        assert monitor.ring_runs(corner, [(2, 0.9)], "cases0", monitor.PRECISE) == pytest.approx([frequency])
    else:
        with pytest.raises(monitor.BenchError):
            monitor.ring_runs(corner, [(2, 0.9)], "cases0", monitor.PRECISE)


# band and window

@pytest.mark.parametrize("order", [1, -1])
def test_nearest_band_in_both_orders(order):
    freqs = [F - 40e6, F + 10e6, F + 90e6][::order]
    assert monitor.nearest_band(freqs) == (1 if order == 1 else 1)
    freqs = [F - 10e6, F + 40e6][::order]
    assert monitor.nearest_band(freqs) == (0 if order == 1 else 1)


def line_ring(gain, lock):
    return lambda v: F + gain * (v - lock)


def test_window_estimate_of_a_straight_band():
    ring = line_ring(460e6, 0.83)
    controls = list(monitor.WINDOW_GRID)
    fit = monitor.window_estimate(controls, [ring(v) for v in controls], 0)
    assert fit.lock_voltage == pytest.approx(0.83, abs=1e-9)
    assert fit.gain_at_lock == pytest.approx(460e6, rel=1e-9)


@pytest.mark.parametrize("lock", [0.40, 1.40])
def test_window_estimate_refuses_a_band_that_misses_the_channel(lock):
    ring = line_ring(300e6, lock)
    controls = list(monitor.WINDOW_GRID)
    with pytest.raises(monitor.BenchError):
        monitor.window_estimate(controls, [ring(v) for v in controls], 0)


def test_window_estimate_refuses_a_falling_band():
    ring = line_ring(-300e6, 0.9)
    controls = list(monitor.WINDOW_GRID)
    with pytest.raises(monitor.BenchError):
        monitor.window_estimate(controls, [ring(v) for v in controls], 0)


def test_control_at_inverts_a_curved_fit():
    controls = [0.80, 0.83, 0.86]
    freqs = [F + 460e6 * (v - 0.83) - 150e6 * (v - 0.83) ** 2 for v in controls]
    fit = monitor.fit_ring(controls, freqs, F)
    v = fit.control_at(1.02 * F)
    assert F + 460e6 * (v - 0.83) - 150e6 * (v - 0.83) ** 2 == pytest.approx(1.02 * F, rel=1e-9)
    assert fit.control_at(1.02 * F) != pytest.approx(fit.control_for(0.02), abs=1e-6)


def test_control_at_refuses_a_frequency_the_fit_never_makes():
    controls = [0.80, 0.83, 0.86]
    freqs = [F + 460e6 * (v - 0.83) - 3e9 * (v - 0.83) ** 2 for v in controls]
    fit = monitor.fit_ring(controls, freqs, F)
    with pytest.raises(monitor.RingGainError):
        fit.control_at(1.5 * F)


# the search for each case's control

def curved_ring(band_step, gain, curvature):
    """Band b makes F + (b - 2) band_step + gain (v - 0.9) + curvature (v - 0.9)^2."""
    def frequency(band, v):
        return F + (band - 2) * band_step + gain * (v - 0.9) + curvature * (v - 0.9) ** 2
    return frequency


def fake_runs(monkeypatch, frequency):
    calls = []

    def ring_runs(corner, runs, name, reading=monitor.COARSE):
        calls.append(name)
        return [frequency(band, v) for band, v in runs]

    monkeypatch.setattr(monitor, "ring_runs", ring_runs)
    return calls


@pytest.mark.parametrize("band_step, gain, curvature", [(30e6, 460e6, -150e6), (25e6, 150e6, 80e6),
                                                        (60e6, 400e6, 0.0)])
def test_cases_land_on_their_offsets(monkeypatch, band_step, gain, curvature):
    frequency = curved_ring(band_step, gain, curvature)
    fake_runs(monkeypatch, frequency)
    band, fit, cases = monitor.corner_ring(object())
    assert band == 2
    assert fit.frequency(fit.lock_voltage) == pytest.approx(F, rel=1e-9)
    assert [case["offset"] for case in cases] == [offset for offset, _ in monitor.CASES]
    for case in cases:
        assert case["frequency"] == frequency(2, case["control"])
        assert monitor.accepted(case["offset"], case["frequency"] / F - 1)


def test_the_band_off_vmid_is_reached_as_at_ff(monkeypatch):
    # band 2 sits 33 MHz above the channel at vmid with 460 MHz/V, where one 0.05 V probe
    # around a 250 MHz/V guess missed the channel
    frequency = curved_ring(90e6, 460e6, 0.0)
    at_mid = [frequency(b, 0.9) for b in range(8)]
    shift = at_mid[2] - (F + 33e6)
    calls = fake_runs(monkeypatch, lambda b, v: frequency(b, v) - shift)
    band, fit, cases = monitor.corner_ring(object())
    assert band == 2
    assert fit.lock_voltage == pytest.approx(0.9 - 33e6 / 460e6, abs=1e-6)
    assert calls[:3] == ["bands", "window", "cases0"]
    assert cases[0]["control"] == pytest.approx(fit.lock_voltage + monitor.aim(0.02) * F / 460e6, abs=1e-6)


def test_a_band_that_misses_the_channel_fails(monkeypatch):
    # band 2 is nearest at vmid, 150 MHz high, and 100 MHz/V takes it only 45 MHz down
    fake_runs(monkeypatch, lambda b, v: curved_ring(400e6, 100e6, 0.0)(b, v) + 150e6)
    with pytest.raises(monitor.BenchError):
        monitor.corner_ring(object())


def test_a_ring_that_never_reaches_the_offsets_fails(monkeypatch):
    # a ring that drops 0.3 % every time it is measured near the channel never settles on a case
    drift = [1.0]

    def frequency(band, v):
        if abs(v - 0.9) < 0.2:
            drift[0] *= 0.997
        return (F + (band - 2) * 200e6 + 300e6 * (v - 0.9)) * drift[0]

    fake_runs(monkeypatch, frequency)
    with pytest.raises((monitor.BenchError, monitor.RingGainError)):
        monitor.corner_ring(object())


# accepted offsets

@pytest.mark.parametrize("offset, actual, expected", [
    (0.02, 0.0199, True), (0.02, 0.0201, False), (0.02, 0.0194, False),
    (-0.02, -0.0199, True), (-0.02, -0.0201, False), (-0.02, 0.0199, False),
    (0.005, 0.0051, True), (0.005, 0.0049, False), (0.005, 0.0056, False),
    (-0.005, -0.0051, True), (-0.005, -0.0049, False), (-0.005, 0.0051, False),
])
def test_a_case_counts_only_on_its_hard_side(offset, actual, expected):
    assert monitor.accepted(offset, actual) is expected


def test_each_round_aims_inside_the_band():
    for offset, _ in monitor.CASES:
        assert monitor.accepted(offset, monitor.aim(offset))
    assert monitor.aim(0.02) < 0.02 and monitor.aim(-0.005) < -0.005


# figures

def test_two_percent_flags_only_when_every_window_flags():
    assert monitor.figure_value("flagged_2pct", {"flags": [1032, 2056, 3080], "counts": [1044, 1045, 1044]}) == 1
    assert monitor.figure_value("flagged_2pct", {"flags": [1032], "counts": [1044, 1030, 1030]}) == 0
    assert monitor.figure_value("flagged_2pct", {"flags": [], "counts": []}) == 0


def test_half_percent_counts_any_flag():
    assert monitor.figure_value("flagged_half_pct", {"flags": [], "counts": [1029, 1030, 1029]}) == 0
    assert monitor.figure_value("flagged_half_pct", {"flags": [2056], "counts": [1029, 1040, 1029]}) == 1
