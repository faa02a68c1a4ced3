"""The gate-level comparison of the logic bench's recorded cases, on runs with known differences."""
import copy
import json
import sys
from importlib import util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench" / "logic"))

import case_results  # noqa: E402

spec = util.spec_from_file_location("logic_bench_run", ROOT / "bench" / "logic" / "run.py")
logic_run = util.module_from_spec(spec)
spec.loader.exec_module(logic_run)

HEATING = "1 % drift after heating drops lock and searches again"
OVERRIDE = "OVERRIDE trim resets to 16 and a write of 0 acts as 1"


def heating_case() -> dict:
    return {"case": HEATING, "passed": True, "cycles": 8950, "end_follows_count": True,
            "checks": [{"check": "lock dropped after heating", "ok": True, "seen": "cold band 1", "counted": {}},
                       {"check": "lock held while tracking", "ok": True, "seen": "locked 1",
                        "counted": {"lock falls": [4720]}}]}


def override_case() -> dict:
    return {"case": OVERRIDE, "passed": True, "cycles": 2297, "end_follows_count": False,
            "checks": [{"check": "a trim of 0 reads back as 1", "ok": True, "seen": "trim 1, band 5",
                        "counted": {}}]}


def run_of(*cases) -> dict:
    tests = {("test_cases", "heating_drift"): True, ("test_reset", "outputs_after_reset"): True}
    resets = [{"reset_test": True, "unknown_outputs": 0, "outputs": []}]
    return case_results.recorded_run(tests, list(cases), resets)


def with_fall(cycle: int) -> dict:
    case = heating_case()
    case["checks"][1]["counted"]["lock falls"] = [cycle]
    return case


# counted events

def test_identical_runs_agree():
    assert case_results.differences(run_of(heating_case()), run_of(heating_case())) == []


@pytest.mark.parametrize("shift", [-5, 5, -8, 8])
def test_a_counted_event_within_eight_cycles_agrees(shift):
    assert case_results.differences(run_of(heating_case()), run_of(with_fall(4720 + shift))) == []


@pytest.mark.parametrize("shift", [-9, 9, 200])
def test_a_counted_event_nine_cycles_apart_differs(shift):
    found = case_results.differences(run_of(heating_case()), run_of(with_fall(4720 + shift)))
    assert len(found) == 1 and "lock falls" in found[0]


def test_an_extra_counted_event_differs():
    gate = heating_case()
    gate["checks"][1]["counted"]["lock falls"] = [4718, 4720]
    assert len(case_results.differences(run_of(heating_case()), run_of(gate))) == 1


def test_a_case_end_that_follows_a_count_takes_the_tolerance():
    gate = heating_case()
    gate["cycles"] = 8945
    assert case_results.differences(run_of(heating_case()), run_of(gate)) == []
    gate["cycles"] = 8941
    assert len(case_results.differences(run_of(heating_case()), run_of(gate))) == 1


# exact values

@pytest.mark.parametrize("shift", [1, -1, 5])
def test_a_case_end_that_follows_no_count_must_match(shift):
    gate = override_case()
    gate["cycles"] += shift
    found = case_results.differences(run_of(override_case()), run_of(gate))
    assert len(found) == 1 and "2297" in found[0]


def test_a_changed_seen_value_differs():
    gate = override_case()
    gate["checks"][0]["seen"] = "trim 1, band 4"
    assert len(case_results.differences(run_of(override_case()), run_of(gate))) == 1


@pytest.mark.parametrize("rtl_ok", [True, False])
def test_a_changed_check_verdict_differs(rtl_ok):
    rtl, gate = heating_case(), heating_case()
    rtl["checks"][0]["ok"] = rtl_ok
    gate["checks"][0]["ok"] = not rtl_ok
    rtl["passed"], gate["passed"] = rtl_ok, not rtl_ok
    found = case_results.differences(run_of(rtl), run_of(gate))
    assert len(found) == 2


def test_a_changed_test_outcome_differs():
    rtl, gate = run_of(heating_case()), run_of(heating_case())
    gate["tests"][("test_cases", "heating_drift")] = False
    found = case_results.differences(rtl, gate)
    assert found == ["test_cases.heating_drift: RTL True, gate False"]


def test_a_renamed_check_differs():
    gate = heating_case()
    gate["checks"][0]["check"] = "lock dropped after cooling"
    assert len(case_results.differences(run_of(heating_case()), run_of(gate))) == 1


def test_a_missing_check_differs():
    gate = heating_case()
    del gate["checks"][0]
    assert len(case_results.differences(run_of(heating_case()), run_of(gate))) == 1


def test_a_renamed_event_differs():
    gate = heating_case()
    gate["checks"][1]["counted"] = {"lock rises": [4720]}
    assert len(case_results.differences(run_of(heating_case()), run_of(gate))) == 1


def test_a_case_in_one_run_only_differs():
    found = case_results.differences(run_of(heating_case(), override_case()), run_of(heating_case()))
    assert found == [f"{OVERRIDE}: recorded only in the RTL run"]


def test_a_changed_reset_result_differs():
    rtl, gate = run_of(heating_case()), run_of(heating_case())
    gate["resets"] = [{"reset_test": True, "unknown_outputs": 1, "outputs": ["p"]}]
    assert len(case_results.differences(rtl, gate)) == 1


# missing and garbled results

@pytest.mark.parametrize("field", ["case", "passed", "cycles", "end_follows_count", "checks"])
def test_a_case_without_a_field_is_refused(field):
    case = heating_case()
    del case[field]
    with pytest.raises(case_results.ResultsError):
        run_of(case)


@pytest.mark.parametrize("field", ["check", "ok", "seen", "counted"])
def test_a_check_without_a_field_is_refused(field):
    case = heating_case()
    del case["checks"][1][field]
    with pytest.raises(case_results.ResultsError):
        run_of(case)


@pytest.mark.parametrize("cycles", [["4720"], [4720.5], [-1], 4720, [True]])
def test_garbled_event_cycles_are_refused(cycles):
    case = heating_case()
    case["checks"][1]["counted"]["lock falls"] = cycles
    with pytest.raises(case_results.ResultsError):
        run_of(case)


def test_a_run_without_cases_is_refused():
    with pytest.raises(case_results.ResultsError):
        run_of()


def test_a_case_recorded_twice_is_refused():
    with pytest.raises(case_results.ResultsError):
        run_of(heating_case(), heating_case())


@pytest.mark.parametrize("resets", [[], [{"reset_test": True}] * 2])
def test_a_run_without_one_reset_result_is_refused(resets):
    with pytest.raises(case_results.ResultsError):
        case_results.recorded_run({("test_reset", "outputs_after_reset"): True}, [heating_case()], resets)


def test_a_run_without_test_outcomes_is_refused():
    with pytest.raises(case_results.ResultsError):
        case_results.recorded_run({}, [heating_case()], [{"reset_test": True}])


def test_a_missing_results_file_gives_no_run(tmp_path):
    cases, resets = logic_run.read_results(tmp_path / "absent.jsonl")
    with pytest.raises(case_results.ResultsError):
        run_of(*cases)


def test_a_garbled_results_line_is_refused(tmp_path):
    path = tmp_path / "results.jsonl"
    path.write_text(json.dumps(heating_case()) + "\n" + '{"case": "cold start", "passed": tr\n')
    with pytest.raises(logic_run.BenchError):
        logic_run.read_results(path)


def test_a_results_file_round_trips(tmp_path):
    path = tmp_path / "results.jsonl"
    reset = {"reset_test": True, "unknown_outputs": 0, "outputs": []}
    path.write_text("\n".join(json.dumps(entry) for entry in (heating_case(), override_case(), reset)) + "\n")
    cases, resets = logic_run.read_results(path)
    run = case_results.recorded_run({("test_cases", "heating_drift"): True}, cases, resets)
    assert case_results.differences(run, copy.deepcopy(run)) == []
    assert sorted(run["cases"]) == sorted([HEATING, OVERRIDE])
