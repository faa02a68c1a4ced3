"""The loop bench's alignment of divider edges with the logic's trace, on synthetic runs."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import loop  # noqa: E402

sys.path.insert(0, str(ROOT))
from model import logic_golden  # noqa: E402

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
    run = loop.Run(tmp_path, VDD)
    _, error = run.phase_error()
    assert np.allclose(error, 2.1e-9, atol=2e-12)
    _, _, mismatches, compared = run.aligned()
    assert mismatches == 0 and compared > 130


def test_wrong_sign_or_shift_would_not_be_flat(tmp_path):
    write_run(tmp_path, sequence(), lead=2.1e-9)
    run = loop.Run(tmp_path, VDD)
    t_div, e_cp, _, _ = run.aligned()
    t_ref, paired = loop.measure.pair_edges(run.ref[run.ref > t_div[0] - 15e-9], t_div)
    raw = paired - t_ref
    # the raw lead carries e_cp T, of which the flat result must be free
    assert raw.std() > 0.2 * T
    assert np.std(raw + e_cp[: len(raw)] * T) > 0.2 * T


def test_count_error_is_reported(tmp_path):
    write_run(tmp_path, sequence(), lead=2.1e-9, bad_count_at=60)
    run = loop.Run(tmp_path, VDD)
    _, _, mismatches, _ = run.aligned()
    assert mismatches >= 1


def test_garbled_trace_fails(tmp_path):
    write_run(tmp_path, sequence(), lead=2.1e-9, trace_lines=["# cycle y e_cp code sel p", "0 1 12 0 1"])
    with pytest.raises(loop.BenchError):
        loop.Run(tmp_path, VDD)


def test_non_numeric_trace_fails(tmp_path):
    write_run(tmp_path, sequence(), lead=2.1e-9, trace_lines=["0 1 abc 0 1 5"])
    with pytest.raises(loop.BenchError):
        loop.Run(tmp_path, VDD)


def test_missing_files_fail(tmp_path):
    with pytest.raises(loop.BenchError):
        loop.Run(tmp_path, VDD)
    write_run(tmp_path, sequence(), lead=2.1e-9)
    (tmp_path / "logic_trace.txt").unlink()
    with pytest.raises(loop.BenchError):
        loop.Run(tmp_path, VDD)


def test_wrong_column_count_fails(tmp_path):
    np.savetxt(tmp_path / "loop_waves.txt", np.ones((10, 6)))
    (tmp_path / "logic_trace.txt").write_text("0 1 2 0 1 5\n")
    with pytest.raises(loop.BenchError):
        loop.Run(tmp_path, VDD)


def test_settling_core_replaces_three_blocks(tmp_path):
    path = loop.settling_core(tmp_path)
    text = path.read_text()
    assert "oscillator_divider" in text
    assert "ring_vco" not in text and "divider_chain" not in text and "output_buffer" not in text
    assert "charge_pump" in text and "dac" in text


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
