"""The loop bench's settling start (review V8), pump slope and run bookkeeping, on synthetic data."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import loop  # noqa: E402

T = loop.T_VCO


def slice_start(first_edge=40e-9, line=3, known=None, e_cp=(0.1, 0.2, 0.3, 0.4, 0.5, 0.6)):
    edges = first_edge + np.arange(6) * loop.T_REF
    known = np.ones(len(e_cp), bool) if known is None else np.asarray(known)
    trace = {"y": np.zeros(len(e_cp), int), "e_cp": np.array(e_cp), "known": known}
    compare = float(edges[loop.SETTLE_CYCLES])
    return {"edges": edges, "line": line, "trace": trace, "compare": compare, "delay": 0.3e-9,
            "e_cp": float(e_cp[line]), "shift": line + 1,
            "release": float(edges[loop.SETTLE_CYCLES - 1]) + T + loop.PFD_LAG}


def test_every_window_before_the_first_comparison_gets_its_balancing_edge():
    start = slice_start()
    plan = loop.settling_start(start, loop.START_ERROR)
    assert plan["balanced_windows"] == loop.SETTLE_CYCLES
    edges = start["edges"]
    for j, edge in enumerate(plan["pre_edges"]):
        expected_e = start["trace"]["e_cp"][start["line"] - loop.SETTLE_CYCLES + j]
        assert edges[j] - edge == pytest.approx(start["delay"] + loop.PEDESTAL + expected_e * T)
    # released before the first of those windows opens, after the logic's reset
    assert plan["release"] < edges[0] - loop.DAC_WINDOW_LEAD
    assert plan["release"] > loop.RESET[1]


def test_the_start_error_is_a_jump_of_the_reference_at_the_first_comparison():
    start = slice_start()
    plan = loop.settling_start(start, loop.START_ERROR)
    held = loop.settling_start(start, 0.0)
    assert held["first_grid_edge"] - plan["first_grid_edge"] == pytest.approx(loop.START_ERROR)
    assert held["pre_edges"] == plan["pre_edges"]
    reference = loop.settling_reference(plan, 5)
    lead_first = start["compare"] - start["delay"] - reference[plan["balanced_windows"]]
    assert lead_first == pytest.approx(loop.PEDESTAL + start["e_cp"] * T + loop.START_ERROR)
    assert np.diff(reference[plan["balanced_windows"]:]) == pytest.approx(np.full(6, loop.T_REF))


def test_windows_of_the_logics_reset_lines_take_the_bare_pedestal():
    # the first comparison takes line 0, so the edges before it carry the reset state's code 0
    start = slice_start(line=0)
    plan = loop.settling_start(start, loop.START_ERROR)
    assert plan["balanced_windows"] == loop.SETTLE_CYCLES
    for j, edge in enumerate(plan["pre_edges"]):
        assert start["edges"][j] - edge == pytest.approx(start["delay"] + loop.PEDESTAL)


def test_an_unknown_trace_line_before_the_comparison_fails():
    start = slice_start(known=[True, False, True, True, True, True])
    with pytest.raises(loop.BenchError):
        loop.settling_start(start, loop.START_ERROR)


def test_a_release_inside_the_logics_reset_fails():
    start = slice_start(first_edge=loop.DAC_WINDOW_LEAD + loop.PFD_LAG + 1e-9)
    with pytest.raises(loop.BenchError):
        loop.settling_start(start, loop.START_ERROR)


def test_reference_source_takes_a_pulse_or_edges():
    assert loop.reference_source("1.8", 5e-9, 1e-6).startswith("Vref ref_src 0 pulse(0 1.8 5.000000e-09")
    text = loop.reference_source("1.8", [5e-9, 5e-9 + loop.T_REF], 1e-6)
    assert text.startswith("Vref ref_src 0 pwl(0 0 5.000000e-09 0 5.100000e-09 1.8")
    times = [float(x) for x in text[text.index("(") + 1:-1].split()[0::2]]
    assert np.all(np.diff(times) > 0)


@pytest.mark.parametrize("edges", [[5e-9, 10e-9], [0.0, 40e-9], [40e-9, 5e-9]])
def test_reference_edges_too_close_or_unordered_fail(edges):
    with pytest.raises(loop.BenchError):
        loop.reference_source("1.8", edges, 1e-6)


def test_pump_slope_leaves_the_pedestal_out():
    # q = I (lead - 0.3 T) + 60 fC: the fixed part does not enter the slope
    current = 110e-6
    q = lambda lead: (current * (lead - 0.3 * T) + 60e-15) * 1e15  # noqa: E731
    near = (q(loop.IP_LEADS[0]), 1.01 * q(loop.IP_LEADS[0]))
    far = (q(loop.IP_LEADS[1]), 1.01 * q(loop.IP_LEADS[1]))
    assert loop.pump_slope(near, far) == pytest.approx(1.005 * current, rel=1e-9)
    # the old reading at one 1.5 T lead takes the fixed charge with it
    assert q(loop.PEDESTAL) * 1e-15 / loop.PEDESTAL > 1.03 * current


def test_pump_slope_fails_when_the_charge_does_not_grow():
    with pytest.raises(loop.BenchError):
        loop.pump_slope((150.0, 150.0), (140.0, 160.0))


class FakeRun:
    def __init__(self, sense_a, sense_b, out=0.95):
        self.t = np.linspace(0, 100e-9, 11)
        # out and ctl carry the last window's ripple, which the reading leaves out
        self.va = np.full_like(self.t, out)
        self.vb = np.full_like(self.t, out)
        self.extra = np.column_stack((np.full_like(self.t, sense_a), np.full_like(self.t, sense_b)))


def test_start_halves_reads_each_halfs_c1_node_and_their_common_mode():
    halves = loop.start_halves(FakeRun(0.9025, 0.9005), 50e-9, 0.9)
    assert halves["va"] == pytest.approx(2.5e-3)
    assert halves["vb"] == pytest.approx(0.5e-3)
    assert halves["common"] == pytest.approx(1.5e-3)
    assert abs(halves["common"]) > loop.START_COMMON_LIMIT
    assert abs(loop.start_halves(FakeRun(0.9007, 0.8995), 50e-9, 0.9)["common"]) < loop.START_COMMON_LIMIT


def test_start_halves_fails_without_the_c1_nodes():
    run = FakeRun(0.9, 0.9)
    run.extra = run.extra[:, :0]
    with pytest.raises(loop.BenchError):
        loop.start_halves(run, 50e-9, 0.9)


def test_the_settling_run_is_long_enough():
    import measure
    assert loop.RUN_CYCLES >= 160
    # a lock at the 4 us limit can still be placed
    assert loop.RUN_CYCLES * loop.T_REF >= 4e-6 + (2 * measure.LOCK_WINDOW + measure.LOCK_FINAL) * loop.T_REF


def test_run_deck_prints_cpu_with_the_load(capsys):
    class C:
        cpu_by_run = {}
        load_by_run = {}

        def run(self, text, folder, name):
            self.cpu_by_run[f"{folder}/{name}"] = 90.0
            self.load_by_run[f"{folder}/{name}"] = "3.10 2.00 1.00"
            return "ok"
    assert loop.run_deck(C(), "deck", "blocks", "x") == "ok"
    assert "run blocks/x: 1.50 CPU min, load 3.10 2.00 1.00" in capsys.readouterr().out


# the first comparison of a slice whose ring runs from time zero

def trace_of(lines):
    known = np.array([line is not None for line in lines])
    e_cp = np.array([0.0 if line is None else line for line in lines])
    return {"y": np.zeros(len(lines), int), "e_cp": e_cp, "known": known}


def test_a_div_clk_before_the_logic_reset_takes_its_trace_line():
    # as in the transistor slice at ff with the ring running from time zero: a div_clk at 0.57 ns,
    # before the reset (1 to 2 ns), writes the trace's unknown first line
    edges = np.array([3.33, 34.71, 64.93, 98.21, 129.90]) * 1e-9
    clock = np.array([0.57, 4.75, 36.15, 66.38, 99.66, 131.34]) * 1e-9
    usable, line = loop.first_comparison(edges, clock, trace_of([None, -0.9, 0.2, 0.3, 0.4, 0.5]), "transistor")
    assert usable[loop.SETTLE_CYCLES] == pytest.approx(64.93e-9)
    assert line == 1
    # the comparison one edge later takes the next line, as the run's counts showed (shift 3)
    assert loop.comparison_line(edges[1:], clock, "transistor", 1) == 2


def test_lines_before_the_reset_are_the_leading_unknown_lines_at_most_one_a_div_clk():
    clock = np.array([0.57, 4.75, 36.15]) * 1e-9
    assert loop.lines_before_reset(clock, trace_of([None, -0.9, 0.2])) == 1
    assert loop.lines_before_reset(clock, trace_of([-0.9, 0.2, 0.3])) == 0
    assert loop.lines_before_reset(clock, trace_of([None, None, 0.2])) == 1
    assert loop.lines_before_reset(clock[1:], trace_of([None, -0.9, 0.2])) == 0


def test_an_unknown_first_line_moves_the_comparison_one_edge_on():
    edges = np.array([3.61, 35.21, 65.16, 97.98, 129.36]) * 1e-9
    clock = np.array([5.16, 36.65, 66.60, 99.41, 130.80]) * 1e-9
    usable, line = loop.first_comparison(edges, clock, trace_of([None, -0.9, 0.2, 0.3, 0.4]), "transistor")
    assert usable[loop.SETTLE_CYCLES] == pytest.approx(97.98e-9)
    assert line == 1


def test_a_slice_whose_first_line_is_known_keeps_its_edges():
    # the behavioural divider at tt: first edge at 29.3 ns, first div_clk at 30.7 ns
    edges = np.array([29.28, 52.12, 82.29, 115.52]) * 1e-9
    clock = np.array([30.71, 53.55, 83.73, 116.97]) * 1e-9
    usable, line = loop.first_comparison(edges, clock, trace_of([-0.9, 0.2, 0.3, 0.4]), "settling")
    assert usable[loop.SETTLE_CYCLES] == pytest.approx(82.29e-9)
    assert line == 0


def test_a_trace_with_no_known_line_fails():
    edges = np.array([3.61, 35.21, 65.16, 97.98, 129.36]) * 1e-9
    clock = np.array([0.70, 5.16, 36.65, 66.60, 99.41, 130.80]) * 1e-9
    with pytest.raises(loop.BenchError, match="no known line"):
        loop.first_comparison(edges, clock, trace_of([None] * 5), "transistor")


def test_shared_slots_hold_no_more_runs_than_there_are_slots(tmp_path):
    import threading
    import time as clock
    running, peak, lock = [0], [0], threading.Lock()

    def job():
        with loop.SharedSlot(tmp_path, count=2, poll=0.01):
            with lock:
                running[0] += 1
                peak[0] = max(peak[0], running[0])
            clock.sleep(0.05)
            with lock:
                running[0] -= 1
    threads = [threading.Thread(target=job) for _ in range(6)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert peak[0] == 2
