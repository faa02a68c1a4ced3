import numpy as np
import pytest

from bench import cancel_bench as bench
from bench.charge_cycles import T_VCO, WARM_CYCLES
from bench.simulation import BenchError


def test_balanced_order_keeps_the_running_sum_small():
    charges = [3.0, 3.0, 3.0, -3.0, -3.0, -3.0, 1.0, -1.0]
    ordered = bench.balanced_order(charges, lambda q: q)
    assert sorted(ordered) == sorted(charges)
    assert max(abs(s) for s in np.cumsum(ordered)) <= 3.0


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
        lead_in = WARM_CYCLES + (1 if index else 0)
        assert keys[:lead_in] == [None] * lead_in
        assert None not in keys[lead_in:]
        assert len(cycles) == len(keys)
        assert [c.code for c in cycles[:WARM_CYCLES]] == [0] * WARM_CYCLES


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
    lsb = i_p * T_VCO / 30 if lsb is None else lsb
    charge = [i_p * T_VCO * c.lead - lsb * c.code for c in cycles]
    charge_a = [q if c.sel else 0.0 for q, c in zip(charge, cycles)]
    charge_b = [0.0 if c.sel else q for q, c in zip(charge, cycles)]
    return FakeRecord(charge_a, charge_b, [c.lead for c in cycles])


def test_surface_from_four_workers_equals_the_surface_from_one():
    one = [(ideal_record(*part), part[1]) for part in bench.surface_cycles(1)]
    four = [(ideal_record(*part), part[1]) for part in bench.surface_cycles(4)]
    (whole, _), (split, _) = bench.build_surface(one), bench.build_surface(four)
    leads = np.linspace(-0.9, 0.9, 7)
    for code in (-32, -7, 0, 5, 31):
        for sel in (0, 1):
            assert split.charge(leads, [code] * 7, [sel] * 7) == pytest.approx(
                whole.charge(leads, [code] * 7, [sel] * 7), abs=1e-20)
    # and it reads the DAC's charge with the right sign and size
    assert split.charge([0.0], [30], [1])[0] == pytest.approx(-100e-6 * T_VCO, rel=1e-6)


def test_a_record_that_does_not_match_its_keys_fails():
    cycles, keys = bench.surface_cycles(4)[0]
    record = ideal_record(cycles, keys)
    with pytest.raises(BenchError):
        bench.build_surface([(record, keys[:-1])])


# a mismatch sample's set of cycles

def test_plan_measures_the_whole_surface_without_mismatch_and_the_sample_set_under_a_seed():
    assert bench.surface_plan("auto", "") == (False, bench.NOMINAL_WORKERS)
    assert bench.surface_plan("auto", "3") == (True, bench.SAMPLE_WORKERS)
    assert bench.surface_plan("whole", "3") == (False, bench.NOMINAL_WORKERS)
    assert bench.surface_plan("sample", "") == (True, bench.SAMPLE_WORKERS)
    assert bench.SAMPLE_WORKERS == 1
    with pytest.raises(BenchError):
        bench.surface_plan("cheap", "")


def test_sample_set_holds_every_single_bit_code_and_fewer_cycles():
    keys = [key for key, _ in bench.surface_points(sample=True)]
    codes_a = {key[2] for key in keys if key[0] == "dac" and key[1] == 1}
    assert {1, 2, 4, 8, 16, -1, -2, -4, -8, -16, -32} <= codes_a
    assert {3, 7, 15, 31, -3, -7, -15, -31} <= codes_a
    # every fifth code, so no unmeasured code lies more than two codes from a measured one
    assert {5, 10, 20, 25, 30, -5, -10, -20, -25, -30} <= codes_a
    assert len(codes_a) == 29
    for code in range(-32, 32):
        if code:
            assert min(abs(code - other) for other in codes_a | {0}) <= 2
    assert len(keys) == 67 < 0.7 * len(bench.surface_points())
    # the pump sweeps and half B's codes are those of the whole surface
    whole = [key for key, _ in bench.surface_points()]
    assert [k for k in keys if k[0] == "pump" or k[1] == 0] == [k for k in whole if k[0] == "pump" or k[1] == 0]


def dac_charges(weights, bend=0.0, sign_gain=(1.0, 1.0), lead=0.02, unit=3e-15):
    """Charge of half A at each nonzero code for a DAC of these bit weights, with a pump of 1 fC a 0.01 lead."""
    charges = {}
    for code in range(-32, 32):
        if code:
            magnitude = abs(code)
            value = sum(w * ((magnitude >> k) & 1) for k, w in enumerate(weights))
            gain = sign_gain[0] if code > 0 else sign_gain[1]
            own = -np.sign(code) * gain * unit * value + bend * magnitude ** 2
            charges[code] = (lead, own + 1e-13 * lead)
    pump = [(lead_, 1e-13 * lead_) for lead_ in (-1.0, 0.0, 1.0)]
    return charges, pump


def measured_only(charges):
    codes = set(bench.BIT_CODES + bench.JOINT_CODES)
    return {code: value for code, value in charges.items() if code in codes}


def test_bits_rebuild_every_code_of_a_slipped_and_bent_dac():
    # a 16-weight cell of 20 units, unequal signs and a bend through the shared output
    truth, pump = dac_charges((1, 2, 4, 8, 20, 32), bend=2e-18, sign_gain=(1.02, 0.97))
    completed, residual = bench.dac_from_bits(measured_only(truth), pump)
    assert sorted(completed) == sorted(truth)
    for code, (_, charge) in truth.items():
        assert completed[code][1] == pytest.approx(charge, abs=1e-19)
    assert residual == pytest.approx(0.0, abs=1e-19)
    # code 17, never measured, carries the slipped cell's 20 units and one more
    assert 17 not in measured_only(truth)
    assert completed[17][1] == pytest.approx(-1.02 * 3e-15 * 21 + 2e-18 * 17 ** 2 + 1e-13 * 0.02, abs=1e-19)


def test_a_bit_the_fit_does_not_hold_shows_in_the_residual():
    truth, pump = dac_charges((1, 2, 4, 8, 16, 32))
    measured = measured_only(truth)
    lead, charge = measured[7]
    measured[7] = (lead, charge + 1e-15)
    _, residual = bench.dac_from_bits(measured, pump)
    assert 0.1e-15 < residual < 1e-15


def test_bits_missing_or_too_few_codes_fail():
    truth, pump = dac_charges((1, 2, 4, 8, 16, 32))
    measured = measured_only(truth)
    del measured[-8]
    with pytest.raises(BenchError, match="single-bit"):
        bench.dac_from_bits(measured, pump)
    bits_only = {code: value for code, value in truth.items() if code in bench.BIT_CODES}
    with pytest.raises(BenchError, match="cannot fit"):
        bench.dac_from_bits(bits_only, pump)


def test_sample_surface_of_an_ideal_pump_and_dac_equals_the_whole_one():
    one = [(ideal_record(*part), part[1]) for part in bench.surface_cycles(1)]
    sample = [(ideal_record(*part), part[1]) for part in bench.surface_cycles(1, sample=True)]
    (whole, none), (cheap, residual) = bench.build_surface(one), bench.build_surface(sample)
    assert none == 0.0
    assert residual == pytest.approx(0.0, abs=1e-19)
    leads = np.linspace(-0.9, 0.9, 7)
    for code in (-32, -31, -7, 0, 5, 17, 31):
        for sel in (0, 1):
            assert cheap.charge(leads, [code] * 7, [sel] * 7) == pytest.approx(
                whole.charge(leads, [code] * 7, [sel] * 7), abs=1e-19)


def test_cancel_surface_steps_under_error_control():
    assert bench.CANCEL_STEP == pytest.approx(T_VCO / 2)
    assert bench.CANCEL_TRTOL == 1.0


def test_each_surface_part_runs_at_the_cancel_step_and_trtol(monkeypatch, tmp_path):
    decks = []

    class Corner:
        vdd = 1.8
        workdir = tmp_path

        def preamble(self, title):
            return f"{title}\n"

        def run(self, deck, folder, name):
            decks.append(deck)
            return "surface_done = 1\n"

    monkeypatch.setattr(bench, "write_kit_cells", lambda corner, folder: None)
    monkeypatch.setattr(bench, "Record", lambda path, cycles, vdd: (path, len(cycles)))
    cycles, _ = bench.surface_cycles(1, sample=True)[0]
    path, count = bench.measure_part(Corner(), {"trim": 16, "vlock": 0.9}, 0, 1, cycles)
    assert count == len(cycles) and path == tmp_path / "surface0" / "surface.txt"
    deck, = decks
    assert ".options method=trap klu trtol=1\n" in deck
    tran, = [line for line in deck.splitlines() if line.startswith("tran ")]
    assert float(tran.split()[4]) == pytest.approx(T_VCO / 2, rel=1e-3)
