import numpy as np
import pytest

from bench import cancel_bench as bench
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


def test_balanced_order_keeps_the_running_sum_small():
    charges = [3.0, 3.0, 3.0, -3.0, -3.0, -3.0, 1.0, -1.0]
    ordered = bench.balanced_order(charges, lambda q: q)
    assert sorted(ordered) == sorted(charges)
    assert max(abs(s) for s in np.cumsum(ordered)) <= 3.0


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


# surface dealt to workers

def point_keys(parts) -> list:
    return sorted((repr(key) for _, keys in parts for key in keys if key is not None))


def test_every_surface_point_lands_in_exactly_one_worker():
    single = bench.surface_cycles(1)
    parts = bench.surface_cycles(4)
    assert len(parts) == 4
    assert point_keys(parts) == point_keys(single)
    assert len(point_keys(parts)) == len(set(point_keys(parts))) == len(bench.surface_points())
    sizes = [sum(key is not None for key in keys) for _, keys in parts]
    assert max(sizes) - min(sizes) <= 1
    for index, (cycles, keys) in enumerate(parts):
        lead_in = bench.WARM_CYCLES + (1 if index else 0)
        assert keys[:lead_in] == [None] * lead_in
        assert None not in keys[lead_in:]
        assert len(cycles) == len(keys)
        assert [c.code for c in cycles[:bench.WARM_CYCLES]] == [0] * bench.WARM_CYCLES


def test_every_point_follows_the_same_cycle_as_in_one_run():
    (single_cycles, single_keys), = bench.surface_cycles(1)
    before = {repr(key): vars(single_cycles[k - 1]) for k, key in enumerate(single_keys) if key is not None}
    checked = 0
    for cycles, keys in bench.surface_cycles(4):
        for k, key in enumerate(keys):
            if key is not None:
                assert vars(cycles[k - 1]) == before[repr(key)]
                checked += 1
    assert checked == len(bench.surface_points())


def test_each_worker_keeps_its_running_charge_small():
    for cycles, _ in bench.surface_cycles(4):
        running = np.cumsum([c.lead - c.code / 30 for c in cycles])
        assert np.abs(running).max() < 5


def test_no_workers_fails():
    with pytest.raises(BenchError):
        bench.surface_cycles(0)


class FakeRecord:
    def __init__(self, charge_a, charge_b, lead=None):
        self.charge_a = np.array(charge_a, dtype=float)
        self.charge_b = np.array(charge_b, dtype=float)
        self.measured_lead = np.zeros(len(charge_a)) if lead is None else np.array(lead, dtype=float)


def test_worker_spread_is_the_largest_difference_in_the_shared_warm_up():
    same = FakeRecord([1e-15, 2e-15, 3e-15, 9e-15], [0.0, 0.0, 0.0, 0.0])
    assert bench.worker_spread([same, same]) == 0.0
    high = FakeRecord([1.2e-15, 2e-15, 3e-15, 9e-15], [0.0, -0.5e-15, 0.0, 0.0])
    assert bench.worker_spread([same, high]) == pytest.approx(0.5e-15)
    assert bench.worker_spread([high, same]) == pytest.approx(0.5e-15)
    # the last warm-up cycle already carries the first point's code change
    late = FakeRecord([1e-15, 2e-15, 8e-15, 9e-15], [0.0, 0.0, 4e-15, 0.0])
    assert bench.worker_spread([same, late]) == 0.0


def test_worker_spread_of_a_short_or_missing_record_fails():
    with pytest.raises(BenchError):
        bench.worker_spread([])
    with pytest.raises(BenchError):
        bench.worker_spread([FakeRecord([1e-15], [0.0])])


def ideal_record(cycles, keys, i_p=100e-6, lsb=None):
    """Charges of an ideal pump and DAC for each cycle, as a surface run would record them."""
    lsb = i_p * bench.T_VCO / 30 if lsb is None else lsb
    charge = [i_p * bench.T_VCO * c.lead - lsb * c.code for c in cycles]
    charge_a = [q if c.sel else 0.0 for q, c in zip(charge, cycles)]
    charge_b = [0.0 if c.sel else q for q, c in zip(charge, cycles)]
    return FakeRecord(charge_a, charge_b, [c.lead for c in cycles])


def test_surface_from_four_workers_equals_the_surface_from_one():
    one = [(ideal_record(*part), part[1]) for part in bench.surface_cycles(1)]
    four = [(ideal_record(*part), part[1]) for part in bench.surface_cycles(4)]
    whole, split = bench.build_surface(one), bench.build_surface(four)
    leads = np.linspace(-0.9, 0.9, 7)
    for code in (-32, -7, 0, 5, 31):
        for sel in (0, 1):
            assert split.charge(leads, [code] * 7, [sel] * 7) == pytest.approx(
                whole.charge(leads, [code] * 7, [sel] * 7), abs=1e-20)
    # and it reads the DAC's charge with the right sign and size
    assert split.charge([0.0], [30], [1])[0] == pytest.approx(-100e-6 * bench.T_VCO, rel=1e-6)


def test_a_record_that_does_not_match_its_keys_fails():
    cycles, keys = bench.surface_cycles(4)[0]
    record = ideal_record(cycles, keys)
    with pytest.raises(BenchError):
        bench.build_surface([(record, keys[:-1])])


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
