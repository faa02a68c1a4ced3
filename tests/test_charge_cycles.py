import numpy as np
import pytest

from bench import charge_cycles as bench
from bench.simulation import BenchError


def counts_for(k_vco: float) -> tuple[float, float]:
    """Ring frequencies at vmid +- 0.15 V around the channel for a gain of k_vco."""
    return bench.F_TARGET + 0.15 * k_vco, bench.F_TARGET - 0.15 * k_vco


def test_nominal_gain_gives_trim_16():
    trim, delta = bench.logic_trim(*counts_for(250e6))
    assert delta in (109, 110, 111)
    assert trim == 16


def test_double_gain_halves_the_trim_and_two_thirds_raises_it_half_again():
    assert bench.logic_trim(*counts_for(500e6))[0] == 8
    assert bench.logic_trim(*counts_for(250e6 / 1.5))[0] == 24


def test_trim_clamps_at_both_ends():
    assert bench.logic_trim(*counts_for(60e6))[0] == 31
    assert bench.logic_trim(*counts_for(5e9))[0] == 1


def test_swapped_or_flat_tuning_fails():
    high, low = counts_for(250e6)
    with pytest.raises(BenchError):
        bench.logic_trim(low, high)
    with pytest.raises(BenchError):
        bench.logic_trim(high, high)


def test_instance_follows_the_port_order_and_refuses_an_unwired_port():
    line = bench.instance("half_a", "loop_filter_half", {"in": "n1", "ctl": "n2", "sense": "n3", "vdd": "vdd",
                                                        "vss": "0", "unused": "x"})
    assert line == "Xhalf_a n1 n2 n3 vdd 0 loop_filter_half"
    with pytest.raises(BenchError, match="sense"):
        bench.instance("half_a", "loop_filter_half", {"in": "n1", "ctl": "n2", "vdd": "vdd", "vss": "0"})
    with pytest.raises(BenchError):
        bench.subckt_ports("nokit_block")


def test_code_timing_sets_each_cycle_before_its_window():
    cycles = [bench.Cycle(0.0, 5, 1), bench.Cycle(0.0, -3, 0), bench.Cycle(0.0, 0, 1)]
    lines = bench.stimulus_lines(cycles, 1.8)
    neg = next(line for line in lines if line.startswith("Vneg_source"))
    times = [float(v) for v in neg.split("pwl(")[1].rstrip(")").split()[::2]]
    # neg rises for cycle 1 after cycle 0's divider edge and before cycle 1's window
    assert bench.divider_edge(0) < times[1] < bench.divider_edge(1) - 3 * bench.T_VCO


def test_a_code_outside_the_dac_fails():
    with pytest.raises(BenchError):
        bench.Cycle(0.0, 32, 1)
    with pytest.raises(BenchError):
        bench.Cycle(0.0, 0, 2)


def write_record(path, cycles, pulse_charge: float, corrupt: bool = False):
    """A surface record with one UP-like pulse into half A a cycle, 1.5 T_VCO after the reference."""
    rows = []
    t = np.arange(0, bench.divider_edge(len(cycles) - 1) + bench.T_REF, 20e-12)
    ref = np.zeros_like(t)
    div = np.zeros_like(t)
    current = np.zeros_like(t)
    for k, cycle in enumerate(cycles):
        edge = bench.divider_edge(k)
        rise = edge - (1.5 + cycle.lead) * bench.T_VCO
        ref[(t >= rise) & (t < edge + 3 * bench.T_VCO)] = 1.8
        div[(t >= edge) & (t < edge + 3 * bench.T_VCO)] = 1.8
        current[(t >= edge) & (t < edge + 1e-9)] = pulse_charge / 1e-9
    for column in (ref, div, np.zeros_like(t), current, np.zeros_like(t), np.full_like(t, 0.9),
                   np.full_like(t, 0.9)):
        rows.append(t)
        rows.append(column)
    data = np.column_stack(rows)
    text = "\n".join(" ".join(f"{v:.9e}" for v in row) for row in data)
    if corrupt:
        text = text.replace("e-", "e?", 1)
    path.write_text(text + "\n")


def test_record_reads_charge_and_lead(tmp_path):
    cycles = [bench.Cycle(0.0, 0, 1), bench.Cycle(0.5, 0, 1), bench.Cycle(-0.5, 0, 1)]
    write_record(tmp_path / "surface.txt", cycles, 50e-15)
    record = bench.Record(tmp_path / "surface.txt", cycles, 1.8)
    assert record.charge_a == pytest.approx([50e-15] * 3, rel=0.03)
    assert record.charge_b == pytest.approx([0.0] * 3, abs=1e-18)
    assert record.measured_lead == pytest.approx([0.0, 0.5, -0.5], abs=0.02)


def test_record_with_a_missing_edge_or_garbled_line_fails(tmp_path):
    cycles = [bench.Cycle(0.0, 0, 1), bench.Cycle(0.5, 0, 1)]
    write_record(tmp_path / "surface.txt", cycles, 50e-15)
    with pytest.raises(BenchError):
        bench.Record(tmp_path / "surface.txt", cycles + [bench.Cycle(0.0, 0, 1)], 1.8)
    write_record(tmp_path / "garbled.txt", cycles, 50e-15, corrupt=True)
    with pytest.raises(ValueError):
        bench.Record(tmp_path / "garbled.txt", cycles, 1.8)
    with pytest.raises(BenchError):
        bench.Record(tmp_path / "missing.txt", cycles, 1.8)


# ring tuning windows

class RingCorner:
    vdd = 1.8

    def preamble(self, title):
        return f"{title}\n"


def test_ring_run_holds_the_counted_periods_of_the_slowest_ring():
    assert bench.ring_stop(4, 300e6) == pytest.approx(bench.RING_COUNT_START + 5 / 300e6)
    assert bench.ring_stop(4, 150e6) - bench.RING_COUNT_START == pytest.approx(10 / 300e6)
    # a 402 MHz band, the lowest at ss, still makes its five rises with a period to spare
    assert bench.ring_stop(4, 300e6) > bench.RING_COUNT_START + 6 / 402e6
    for periods, floor in ((0, 300e6), (4, 0.0), (4, -300e6)):
        with pytest.raises(BenchError):
            bench.ring_stop(periods, floor)


def test_ring_deck_counts_each_setting_after_the_ring_has_started():
    settings = [(0, 0.9), (5, 0.9), (5, 1.05)]
    deck = bench.ring_deck(RingCorner(), settings, 4, 300e6, bench.T_VCO / 20)
    assert deck.count("\ntran ") == 3
    assert ".options klu" in deck.split(".control")[0]
    stops = [float(line.split()[2]) for line in deck.splitlines() if line.startswith("tran ")]
    assert stops == pytest.approx([bench.ring_stop(4, 300e6)] * 3, rel=1e-6)
    meas = [line for line in deck.splitlines() if line.startswith("meas tran")]
    assert len(meas) == 3
    for line in meas:
        assert line.count(f"td={bench.RING_COUNT_START:.4e}") == 2
        assert " rise=1 " in line and line.endswith("rise=5")
    # band 5 sets bits 0 and 2 before the second run, and the control moves before the third
    control = deck.split(".control")[1]
    second, third = control.split("\ntran ")[1:3]
    assert "alter Vband0 dc = 1.8" in second and "alter Vband1 dc = 0.0" in second
    assert "alter Vband2 dc = 1.8" in second and "alter Vctl dc = 1.05" in third


def fake_ring_run(monkeypatch, output):
    corner = RingCorner()
    monkeypatch.setattr(bench, "write_kit_cells", lambda corner, folder: None)
    corner.run = lambda deck, folder, name: output
    return corner


def test_ring_frequencies_read_in_order(monkeypatch):
    corner = fake_ring_run(monkeypatch, "frequency = 7.0e8\nfrequency = 6.5e8\n")
    freqs = bench.ring_frequencies(corner, [(3, 0.9), (3, 0.75)], "gain", 20, 300e6, bench.STEP)
    assert list(freqs) == [7.0e8, 6.5e8]


def test_ring_frequencies_fail_missing_dead_or_garbled(monkeypatch):
    settings = [(3, 0.9), (3, 0.75)]
    for output in ("frequency = 7.0e8\n", "", "frequency = 7.0e8\nfrequency = 0\n",
                   "frequency = 7.0e8\nfrequency = nan\n"):
        corner = fake_ring_run(monkeypatch, output)
        with pytest.raises(BenchError):
            bench.ring_frequencies(corner, settings, "gain", 20, 300e6, bench.STEP)
    corner = fake_ring_run(monkeypatch, "frequency = 7.0e8\nfrequency = 6.5e8x\n")
    with pytest.raises((BenchError, ValueError)):
        bench.ring_frequencies(corner, settings, "gain", 20, 300e6, bench.STEP)


def tran_max_step(deck: str) -> float:
    lines = [line for line in deck.splitlines() if line.startswith("tran ")]
    assert len(lines) == 1
    return float(lines[0].split()[4])


def test_surface_deck_steps_at_the_step_it_is_given():
    cycles = [bench.Cycle(0.0, 0, 1), bench.Cycle(0.5, 3, 0)]
    default = bench.surface_deck(RingCorner(), 16, 0.9, cycles, "surface.txt", "test")
    assert tran_max_step(default) == pytest.approx(bench.T_VCO / 14, rel=1e-3)
    fine = bench.surface_deck(RingCorner(), 16, 0.9, cycles, "surface.txt", "test", bench.T_VCO / 28)
    assert tran_max_step(fine) == pytest.approx(bench.T_VCO / 28, rel=1e-3)
    assert ".options method=trap klu" in fine


def options_line(deck: str) -> str:
    lines = [line for line in deck.splitlines() if line.startswith(".options")]
    assert len(lines) == 1
    return lines[0]


def test_surface_deck_sets_trtol_only_when_given():
    cycles = [bench.Cycle(0.0, 0, 1), bench.Cycle(0.5, 3, 0)]
    default = bench.surface_deck(RingCorner(), 16, 0.9, cycles, "surface.txt", "test")
    assert options_line(default) == ".options method=trap klu"
    tight = bench.surface_deck(RingCorner(), 16, 0.9, cycles, "surface.txt", "test", bench.T_VCO / 2, 1.0)
    assert options_line(tight) == ".options method=trap klu trtol=1"
    assert tran_max_step(tight) == pytest.approx(bench.T_VCO / 2, rel=1e-3)
    assert "set num_threads=1" in tight.split(".control")[1]
    half = bench.surface_deck(RingCorner(), 16, 0.9, cycles, "surface.txt", "test", bench.T_VCO / 2, 0.5)
    assert options_line(half).endswith(" trtol=0.5")
    for trtol in (0.0, -1.0, float("nan")):
        with pytest.raises(BenchError):
            bench.surface_deck(RingCorner(), 16, 0.9, cycles, "surface.txt", "test", bench.T_VCO / 2, trtol)


# band choice

def counted(frequencies):
    runs = []

    def frequency(band):
        runs.append(band)
        return frequencies[band]

    return frequency, runs


def test_bisection_picks_the_band_that_a_whole_sweep_picks():
    bands = np.array([607e6, 674e6, 751e6, 811e6, 901e6, 947e6, 1009e6, 1053e6])
    for target in np.concatenate([np.linspace(500e6, 1200e6, 71), bands, [640.5e6, 712.5e6]]):
        frequency, runs = counted(bands)
        band, measured = bench.nearest_band(frequency, target)
        assert abs(bands[band] - target) == pytest.approx(np.abs(bands - target).min())
        assert 3 <= len(runs) <= 5 and len(set(runs)) == len(runs)
        assert measured == {b: bands[b] for b in runs}
    # 700.8 MHz at tt: band 1, from three runs
    frequency, runs = counted(bands)
    assert bench.nearest_band(frequency, 700.8e6)[0] == 1
    assert len(runs) <= 4


def test_bands_that_do_not_rise_or_do_not_run_fail():
    falling = np.linspace(1000e6, 600e6, 8)
    with pytest.raises(BenchError, match="rise"):
        bench.nearest_band(counted(falling)[0], 700.8e6)
    stuck = np.full(8, 700e6)
    with pytest.raises(BenchError, match="rise"):
        bench.nearest_band(counted(stuck)[0], 650e6)
    dead = np.array([600e6, 650e6, np.nan, 750e6, 800e6, 850e6, 900e6, 950e6])
    with pytest.raises(BenchError):
        bench.nearest_band(counted(dead)[0], 700.8e6)
