"""The loop bench's analysis on synthetic runs and on the linear model's waveforms."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import loop  # noqa: E402

sys.path.insert(0, str(ROOT))
import measure  # noqa: E402
from model import linear_loop, logic_golden  # noqa: E402

VDD = 1.8
T = loop.T_VCO


def write_run(folder: Path, logic, lead, shift=0, trace_lines=None, bad_count_at=None):
    """A run whose divider counts N + y VCO periods and whose reference leads by lead + e_cp T."""
    y = logic.y
    e_cp = logic.e_cp / 2**20
    counts = loop.N_INT + np.asarray(y)
    if bad_count_at is not None:
        counts = counts.copy()
        counts[bad_count_at] += 1
    t_div = 100e-9 + np.concatenate(([0.0], np.cumsum(counts) * T))
    # the reference edge of cycle k leads its divider edge by lead plus the quantization error
    e_full = np.concatenate(([0.0], e_cp))
    t_ref = t_div - lead - e_full * T

    ref_points = [(edge + d, v) for edge in t_ref
                  for d, v in ((-25e-12, 0), (25e-12, VDD), (10e-9, VDD), (10.05e-9, 0))]
    div_points = [(edge + d, v) for edge in t_div
                  for d, v in ((-25e-12, 0), (25e-12, VDD), (1e-9, VDD), (1.05e-9, 0))]
    t = np.unique(np.concatenate(([0.0, t_div[-1] + 20e-9], [p for p, _ in ref_points + div_points])))
    ref = np.interp(t, *zip(*sorted(ref_points)), left=0, right=0)
    div = np.interp(t, *zip(*sorted(div_points)), left=0, right=0)
    columns = [t, ref, t, div, t, np.full_like(t, 0.9), t, np.full_like(t, 0.9), t,
               np.full_like(t, 0.9), t, np.full_like(t, -5e-3)]
    np.savetxt(folder / "loop_waves.txt", np.column_stack(columns))

    if trace_lines is None:
        trace_lines = ["# cycle y e_cp code sel p"]
        for k in range(shift):
            trace_lines.append(f"{k} x x x x x")
        for k, (yk, ek) in enumerate(zip(y, e_cp)):
            trace_lines.append(f"{k + shift} {yk} {round(ek * 2**20)} 0 1 5")
    (folder / "logic_trace.txt").write_text("\n".join(trace_lines) + "\n")


def sequence(count=140, seed=3):
    return logic_golden.run(loop.N_INT, loop.N_FRAC, seed, count)


def test_aligned_error_is_the_lead(tmp_path):
    write_run(tmp_path, sequence(), lead=2.1e-9, shift=3)
    run = loop.Run(tmp_path, VDD, shift=3)
    _, error = run.phase_error()
    assert np.allclose(error, 2.1e-9, atol=2e-12)
    _, _, mismatches, compared = run.aligned()
    assert mismatches == 0 and compared > 130


def test_wrong_sign_or_shift_would_not_be_flat(tmp_path):
    write_run(tmp_path, sequence(), lead=2.1e-9)
    run = loop.Run(tmp_path, VDD, shift=0)
    t_div, e_cp, _, _ = run.aligned()
    t_ref, paired = loop.measure.pair_edges(run.ref[run.ref > t_div[0] - 15e-9], t_div)
    raw = paired - t_ref
    # the raw lead carries e_cp T, of which the flat result must be free
    assert raw.std() > 0.2 * T
    assert np.std(raw + e_cp[: len(raw)] * T) > 0.2 * T


def test_count_error_is_reported(tmp_path):
    write_run(tmp_path, sequence(), lead=2.1e-9, bad_count_at=60)
    run = loop.Run(tmp_path, VDD, shift=0)
    _, _, mismatches, _ = run.aligned()
    assert mismatches >= 1


def test_garbled_trace_fails(tmp_path):
    write_run(tmp_path, sequence(), lead=2.1e-9, trace_lines=["# cycle y e_cp code sel p", "0 1 12 0 1"])
    with pytest.raises(loop.BenchError):
        loop.Run(tmp_path, VDD, shift=0)


def test_non_numeric_trace_fails(tmp_path):
    write_run(tmp_path, sequence(), lead=2.1e-9, trace_lines=["0 1 abc 0 1 5"])
    with pytest.raises(loop.BenchError):
        loop.Run(tmp_path, VDD, shift=0)


def test_missing_files_fail(tmp_path):
    with pytest.raises(loop.BenchError):
        loop.Run(tmp_path, VDD, shift=0)
    write_run(tmp_path, sequence(), lead=2.1e-9)
    (tmp_path / "logic_trace.txt").unlink()
    with pytest.raises(loop.BenchError):
        loop.Run(tmp_path, VDD, shift=0)


def test_wrong_column_count_fails(tmp_path):
    np.savetxt(tmp_path / "loop_waves.txt", np.ones((10, 6)))
    (tmp_path / "logic_trace.txt").write_text("0 1 2 0 1 5\n")
    with pytest.raises(loop.BenchError):
        loop.Run(tmp_path, VDD, shift=0)


def test_settling_core_replaces_three_blocks(tmp_path):
    path = loop.settling_core(tmp_path)
    text = path.read_text()
    assert "oscillator_divider" in text
    assert "ring_vco" not in text and "divider_chain" not in text and "output_buffer" not in text
    assert "split_pump" in text and "dac" in text


# the trace line of the first comparison

NS = 1e-9


def test_line_with_a_start_up_div_clk():
    # transistor divider: a div_clk at 5.5 ns before any divider edge
    edges = np.array([8.70, 39.93, 72.83]) * NS
    clock = np.array([0.4, 5.48, 10.12, 41.36, 74.27]) * NS
    assert loop.comparison_line(edges, clock, "transistor") == 1


def test_line_without_a_start_up_div_clk():
    edges = np.array([29.28, 52.11, 82.30]) * NS
    clock = np.array([30.72, 53.55, 83.74]) * NS
    assert loop.comparison_line(edges, clock, "settling") == 0


def test_line_counts_no_div_clk_before_the_logic_leaves_reset():
    edges = np.array([8.70, 39.93, 72.83]) * NS
    clock = np.array([0.5, 1.0, 10.12, 41.36, 74.27]) * NS
    assert loop.comparison_line(edges, clock, "transistor") == 0


@pytest.mark.parametrize("clock", [[], [41.36, 74.27], [5.48, 18.0]])
def test_line_needs_the_div_clk_after_the_edge(clock):
    edges = np.array([8.70, 39.93, 72.83]) * NS
    with pytest.raises(loop.BenchError):
        loop.comparison_line(edges, np.array(clock) * NS, "transistor")


# alignment predicted by the slice

def test_predicted_alignment_counts_clean(tmp_path):
    write_run(tmp_path, sequence(), lead=2.1e-9, shift=3)
    run = loop.Run(tmp_path, VDD, shift=3)
    assert run.aligned()[2] == 0
    assert run.better_shifts() == []


@pytest.mark.parametrize("predicted", [2, 4])
def test_alignment_one_line_off_is_caught(tmp_path, predicted):
    write_run(tmp_path, sequence(), lead=2.1e-9, shift=3)
    run = loop.Run(tmp_path, VDD, shift=predicted)
    assert run.aligned()[2] > 0
    assert 3 in run.better_shifts()


def test_shift_is_read_from_the_run_folder(tmp_path):
    write_run(tmp_path, sequence(), lead=2.1e-9, shift=3)
    with pytest.raises(loop.BenchError):
        loop.Run(tmp_path, VDD)
    (tmp_path / "expected_shift.txt").write_text("three\n")
    with pytest.raises(loop.BenchError):
        loop.Run(tmp_path, VDD)
    (tmp_path / "expected_shift.txt").write_text("3\n")
    assert loop.Run(tmp_path, VDD).shift == 3


# the ten-cycle pair on the linear model's waveforms

HEALTHY = linear_loop.Loop()


def model_pair(model: linear_loop.Loop, cycles: int = loop.CHECK_CYCLES) -> dict:
    """The pair check on a model loop, against the prediction of the healthy loop."""
    runs = {sign: linear_loop.cycle_run(model, sign * loop.CHECK_LEAD, cycles)[1] for sign in (1, -1)}
    controls = {sign: linear_loop.mean_control(model, sign * loop.CHECK_LEAD, cycles) for sign in (1, -1)}
    _, predicted = linear_loop.step_response(HEALTHY, 2 * loop.CHECK_LEAD, cycles)
    return measure.pair_check(controls[1], controls[-1], runs[1], runs[-1], predicted - HEALTHY.lock_error)


@pytest.mark.parametrize("model", [HEALTHY, linear_loop.Loop(k_vco=150e6), linear_loop.Loop(k_vco=400e6),
                                   linear_loop.Loop(i_p=60e-6), linear_loop.Loop(i_p=160e-6)])
def test_pair_check_passes_a_working_loop(model):
    check = model_pair(model)
    assert check["passed"]
    assert check["start_difference"] == pytest.approx(600e-12, abs=1e-15)


def test_pair_check_fails_a_dead_ring():
    check = model_pair(linear_loop.Loop(k_vco=0.0))
    assert not check["passed"]
    assert check["end_difference"] == pytest.approx(600e-12, abs=1e-15)
    assert check["fall_ratio"] == pytest.approx(0.0, abs=1e-9)


def test_pair_check_fails_a_reversed_ring():
    check = model_pair(linear_loop.Loop(k_vco=-linear_loop.K_VCO_NOMINAL))
    assert not check["passed"]
    assert check["end_difference"] > 2e-9 and check["fall_ratio"] < 0


def test_pair_check_fails_swapped_up_and_down():
    check = model_pair(linear_loop.Loop(i_p=-linear_loop.I_P_NOMINAL))
    assert not check["passed"]
    assert check["control_difference"] < 0


def test_pair_check_fails_a_loop_far_too_slow():
    # a fifth of the gain falls by less than half the prediction in ten cycles
    assert not model_pair(linear_loop.Loop(i_p=20e-6))["passed"]


@pytest.mark.parametrize("order", [(1, -1), (-1, 1)])
def test_pair_check_takes_lead_minus_lag(order):
    first, second = order
    runs = {sign: linear_loop.cycle_run(HEALTHY, sign * loop.CHECK_LEAD, 10)[1] for sign in (1, -1)}
    controls = {sign: linear_loop.mean_control(HEALTHY, sign * loop.CHECK_LEAD, 10) for sign in (1, -1)}
    _, predicted = linear_loop.step_response(HEALTHY, 2 * loop.CHECK_LEAD, 10)
    check = measure.pair_check(controls[first], controls[second], runs[first], runs[second],
                               predicted - HEALTHY.lock_error)
    assert check["passed"] == (first == 1)


@pytest.mark.parametrize("cut", ["length", "nan", "flat prediction"])
def test_pair_check_rejects_garbled_input(cut):
    runs = {sign: linear_loop.cycle_run(HEALTHY, sign * loop.CHECK_LEAD, 10)[1] for sign in (1, -1)}
    _, predicted = linear_loop.step_response(HEALTHY, 2 * loop.CHECK_LEAD, 10)
    predicted = predicted - HEALTHY.lock_error
    lead, lag = runs[1], runs[-1]
    if cut == "length":
        lag = lag[:-1]
    elif cut == "nan":
        lead = lead.copy()
        lead[4] = np.nan
    else:
        predicted = np.full(10, 600e-12)
    with pytest.raises(ValueError):
        measure.pair_check(1e-3, -1e-3, lead, lag, predicted)


# residual after lock with the code on time and one cycle late

RESIDUAL_LIMIT = 10e-12


def settled_with_code(delay: int) -> tuple[np.ndarray, np.ndarray]:
    """A 300-cycle settling run of the linear loop whose DAC cancels e_cp of delay cycles before."""
    count = 300
    e_cp = logic_golden.run(loop.N_INT, loop.N_FRAC, 1, count).e_cp / 2**20
    applied = np.concatenate((np.zeros(delay), e_cp[:count - delay]))
    left = HEALTHY.i_p * HEALTHY.t_vco * (e_cp - applied)
    times, errors, _ = linear_loop.cycle_run(HEALTHY, loop.START_ERROR, count, left)
    return times, errors


def test_residual_passes_with_the_code_on_time():
    times, errors = settled_with_code(0)
    lock = measure.lock_us(times, errors)
    assert lock is not None
    assert measure.residual_rms(times, errors, lock * 1e-6) < 1e-12


def test_residual_fails_with_the_code_one_cycle_late():
    times, errors = settled_with_code(1)
    lock = measure.lock_us(times, errors)
    # the band of lock_us alone lets this loop through
    assert lock is not None
    assert measure.residual_rms(times, errors, lock * 1e-6) > RESIDUAL_LIMIT


# block step helpers

def test_scaled_preset_follows_the_core_ring():
    controls = np.array([0.8, 0.9, 1.0])
    freqs = np.array([650e6, 700e6, 750e6])
    vlock = float(np.interp(loop.F_TARGET, freqs, controls))
    (_, scaled), preset = loop.scaled_preset((controls, freqs), -1e-3)
    assert scaled == pytest.approx(0.999 * freqs)
    assert preset == pytest.approx(vlock + 1e-3 * loop.F_TARGET / 0.999 / 500e6, rel=1e-6)


def test_tuning_table_sorts_and_drops_near_points():
    controls, freqs = loop.tuning_table([0.9, 0.6, 0.9004, 1.2], [700e6, 600e6, 700.1e6, 800e6])
    assert list(controls) == [0.6, 0.9, 1.2]
    assert list(freqs) == [600e6, 700e6, 800e6]
    with pytest.raises(loop.BenchError):
        loop.tuning_table([0.6, 0.9], [700e6, 600e6])


def test_tied_ports_follow_the_logic_ports(monkeypatch):
    monkeypatch.setattr(loop, "TIED_LOW_PORTS", ("preset_en", "preset_sel1", "preset_sel0"))
    monkeypatch.setattr(loop, "CORE_CONTROL_PORTS", (*loop.LOGIC_PORTS, *loop.TIED_LOW_PORTS))
    lines = "\n".join(loop.loop_lines("1.8", 0.9, 2, 13, (0.9, 0.9), 5e-9, 10e-6, 100e-9, 28e-12))
    core = next(line for line in lines.splitlines() if line.startswith("Xcore"))
    assert "lms_reset preset_en preset_sel1 preset_sel0 div_clk" in core
    logic = next(line for line in lines.splitlines() if line.startswith("Xlogic"))
    assert "preset" not in logic
    assert "Xtie_preset_en 0 0 vdd vdd preset_en_high preset_en sky130_fd_sc_hd__conb_1" in lines


def test_first_comparison_takes_the_line_before_the_shift(tmp_path):
    logic = sequence()
    write_run(tmp_path, logic, lead=2.1e-9, shift=3)
    trace = (tmp_path / "logic_trace.txt").read_text().replace("\n2 x x x x x\n", "\n2 0 0 0 1 5\n")
    (tmp_path / "logic_trace.txt").write_text(trace)
    run = loop.Run(tmp_path, VDD, shift=3)
    t_div, e_cp, _, _ = run.aligned()
    assert t_div[0] == pytest.approx(run.div[0])
    assert e_cp[0] == 0 and e_cp[1] == logic.e_cp[0] / 2**20
    _, error = run.phase_error()
    assert np.allclose(error, 2.1e-9, atol=2e-12)
