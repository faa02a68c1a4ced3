import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import figures  # noqa: E402
from figures import FlowReportError  # noqa: E402

FINISH = """
==========================================================================
finish report_wns
--------------------------------------------------------------------------
wns max -1.25

==========================================================================
finish report_worst_slack
--------------------------------------------------------------------------
worst slack max -1.25
"""


def corner_text(first, second):
    return "\n".join(f"corner {name} setup {setup:.4f} hold {hold:.4f}" for name, setup, hold in (first, second))


def write_flow(work: Path, corners: str, finish: str = FINISH, drc: str = "", metrics=None, route=None):
    reports = figures.flow_folder(work, "reports")
    logs = figures.flow_folder(work, "logs")
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_corner_slack.rpt").write_text(corners)
    (reports / "6_finish.rpt").write_text(finish)
    (reports / "5_route_drc.rpt").write_text(drc)
    (logs / "6_report.json").write_text(json.dumps(metrics if metrics is not None else
                                                   {"finish__timing__setup__ws": -1.25,
                                                    "finish__timing__hold__ws": 0.042}))
    (logs / "5_2_route.json").write_text(json.dumps(route if route is not None else
                                                    {"detailedroute__route__drc_errors": 0}))


# corner slack

def test_corner_slack_known_answer():
    corners = figures.read_corner_slack((CASES / "flow_corner_slack_known.rpt").read_text())
    assert corners == {"slow": (-1.25, 0.31), "fast": (2.4, 0.042)}
    assert figures.worst_slack(corners) == (-1.25, 0.042)


@pytest.mark.parametrize("first, second", [
    (("slow", -0.8, 0.20), ("fast", 0.5, 0.07)),
    (("fast", 0.5, 0.07), ("slow", -0.8, 0.20)),
])
def test_worse_corner_in_either_order(first, second):
    assert figures.worst_slack(figures.read_corner_slack(corner_text(first, second))) == (-0.8, 0.07)


@pytest.mark.parametrize("first, second", [
    (("slow", 0.9, 0.05), ("fast", 0.3, 0.11)),
    (("fast", 0.3, 0.11), ("slow", 0.9, 0.05)),
])
def test_setup_and_hold_taken_from_different_corners(first, second):
    assert figures.worst_slack(figures.read_corner_slack(corner_text(first, second))) == (0.3, 0.05)


def test_corner_slack_garbled_fails():
    with pytest.raises(FlowReportError, match="line 2"):
        figures.read_corner_slack((CASES / "flow_corner_slack_garbled.rpt").read_text())


@pytest.mark.parametrize("text, problem", [
    ("corner slow setup 1.0 hold 0.1", "no line for fast"),
    ("", "no line for slow, fast"),
    ("corner slow setup 1.0 hold 0.1\ncorner slow setup 1.0 hold 0.1\ncorner fast setup 1 hold 1", "twice"),
    ("corner slow setup 1.0 hold 0.1\ncorner fast setup 1.0 hold 0.1\ncorner typical setup 1 hold 1", "typical"),
    ("corner slow setup 1e+30 hold 0.1\ncorner fast setup 1.0 hold 0.1", "no path was timed"),
    ("corner slow setup inf hold 0.1\ncorner fast setup 1.0 hold 0.1", "no path was timed"),
    ("corner slow setup 1.0 hold x\ncorner fast setup 1.0 hold 0.1", "not a number"),
])
def test_corner_slack_incomplete_fails(text, problem):
    with pytest.raises(FlowReportError, match=problem):
        figures.read_corner_slack(text)


# final report and metrics

def test_final_worst_setup_known_answer():
    assert figures.read_final_worst_setup(FINISH) == -1.25


@pytest.mark.parametrize("text", ["", "worst slack max\n", "worst slack max -1.25\nworst slack max -1.30\n",
                                  "worst slack max nan\n"])
def test_final_worst_setup_garbled_fails(text):
    with pytest.raises(FlowReportError):
        figures.read_final_worst_setup(text)


def test_metric_known_answer_and_failures():
    assert figures.read_metric('{"a": -0.5, "b": 3}', "a") == -0.5
    with pytest.raises(FlowReportError, match="no b"):
        figures.read_metric('{"a": 1}', "b")
    with pytest.raises(FlowReportError, match="not JSON"):
        figures.read_metric('{"a": 1', "a")
    with pytest.raises(FlowReportError, match="not a number"):
        figures.read_metric('{"a": "ERR"}', "a")


# routing violations

def test_drc_known_answer():
    assert figures.read_drc_report((CASES / "flow_route_drc_known.rpt").read_text()) == 3


def test_drc_empty_report_is_zero():
    assert figures.read_drc_report("") == 0


def test_drc_garbled_fails():
    with pytest.raises(FlowReportError, match="line 4"):
        figures.read_drc_report((CASES / "flow_route_drc_garbled.rpt").read_text())


def test_drc_detail_without_a_violation_fails():
    with pytest.raises(FlowReportError, match="line 1"):
        figures.read_drc_report("\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n")


# whole flow folder

def test_flow_figures_known_answer(tmp_path):
    write_flow(tmp_path, (CASES / "flow_corner_slack_known.rpt").read_text())
    found = figures.flow_figures(tmp_path)
    assert (found.setup_slack_ns, found.hold_slack_ns, found.drc_violations) == (-1.25, 0.042, 0)


def test_flow_figures_count_violations(tmp_path):
    write_flow(tmp_path, (CASES / "flow_corner_slack_known.rpt").read_text(),
               drc=(CASES / "flow_route_drc_known.rpt").read_text(),
               route={"detailedroute__route__drc_errors": 3})
    assert figures.flow_figures(tmp_path).drc_violations == 3


@pytest.mark.parametrize("missing", ["reports/6_corner_slack.rpt", "reports/6_finish.rpt",
                                     "reports/5_route_drc.rpt", "logs/6_report.json", "logs/5_2_route.json"])
def test_flow_figures_missing_report_fails(tmp_path, missing):
    write_flow(tmp_path, (CASES / "flow_corner_slack_known.rpt").read_text())
    kind, name = missing.split("/")
    (figures.flow_folder(tmp_path, kind) / name).unlink()
    with pytest.raises(FlowReportError, match="missing"):
        figures.flow_figures(tmp_path)


def test_flow_figures_disagreeing_final_report_fails(tmp_path):
    write_flow(tmp_path, (CASES / "flow_corner_slack_known.rpt").read_text(),
               finish="worst slack max 2.40\n")
    with pytest.raises(FlowReportError, match="disagrees"):
        figures.flow_figures(tmp_path)


def test_flow_figures_disagreeing_hold_metric_fails(tmp_path):
    write_flow(tmp_path, (CASES / "flow_corner_slack_known.rpt").read_text(),
               metrics={"finish__timing__setup__ws": -1.25, "finish__timing__hold__ws": 0.31})
    with pytest.raises(FlowReportError, match="hold"):
        figures.flow_figures(tmp_path)


def test_flow_figures_router_count_against_report_fails(tmp_path):
    write_flow(tmp_path, (CASES / "flow_corner_slack_known.rpt").read_text(),
               drc=(CASES / "flow_route_drc_known.rpt").read_text(),
               route={"detailedroute__route__drc_errors": 0})
    with pytest.raises(FlowReportError, match="counted 0"):
        figures.flow_figures(tmp_path)


# step times

STEP_LOG = """[INFO] Writing out checkpoint
Elapsed time: 21:03.60[h:]min:sec. CPU time: user 2280.90 sys 10.50 (181%). Peak memory: 912340KB.
"""


def test_step_time_known_answer():
    step = figures.read_step_time(STEP_LOG, "5_2_route")
    assert step.step == "5_2_route"
    assert step.wall_minutes == pytest.approx(21.06)
    assert step.cpu_minutes == pytest.approx(38.19)


def test_step_time_over_an_hour():
    text = STEP_LOG.replace("21:03.60", "1:02:30.00")
    assert figures.read_step_time(text, "5_2_route").wall_minutes == pytest.approx(62.5)


@pytest.mark.parametrize("text, problem", [
    ("", "0 time lines"),
    (STEP_LOG + STEP_LOG, "2 time lines"),
    (STEP_LOG.replace("user 2280.90", "user nan"), "not a time"),
    (STEP_LOG.replace("21:03.60", "21m3s"), "0 time lines"),
])
def test_step_time_garbled_fails(text, problem):
    with pytest.raises(FlowReportError, match=problem):
        figures.read_step_time(text, "5_2_route")


def test_step_times_in_order_without_unfinished_steps(tmp_path):
    logs = figures.flow_folder(tmp_path, "logs")
    logs.mkdir(parents=True)
    (logs / "5_2_route.log").write_text(STEP_LOG)
    (logs / "1_2_yosys.log").write_text(STEP_LOG.replace("21:03.60", "0:42.00"))
    (logs / "5_3_fillcell.tmp.log").write_text("[INFO] still running\n")
    steps = figures.step_times(tmp_path)
    assert [step.step for step in steps] == ["1_2_yosys", "5_2_route"]
    assert steps[0].wall_minutes == pytest.approx(0.7)


def test_step_times_without_logs_fail(tmp_path):
    figures.flow_folder(tmp_path, "logs").mkdir(parents=True)
    with pytest.raises(FlowReportError, match="no step logs"):
        figures.step_times(tmp_path)


def test_step_time_log_without_its_line_fails(tmp_path):
    logs = figures.flow_folder(tmp_path, "logs")
    logs.mkdir(parents=True)
    (logs / "5_2_route.log").write_text("[INFO] Writing out checkpoint\n")
    with pytest.raises(FlowReportError, match="5_2_route"):
        figures.step_times(tmp_path)


# logic power

def power_text():
    return (CASES / "flow_power_known.txt").read_text()


def test_power_known_answer():
    assert figures.read_power_total(power_text()) == pytest.approx(1.32002e-3, rel=1e-9)
    assert figures.check_annotation(power_text()) == 12435


@pytest.mark.parametrize("old, new, problem", [
    ("Power (Watts)", "Power (mW)", "watts"),
    ("1.150000e-03 1.700000e-04 2.000000e-08 1.320020e-03 100.0%\n", "\n", "not one that reads"),
    ("1.320020e-03 100.0%", "1.320020e-03", "not one that reads"),
    ("1.320020e-03 100.0%", "2.640040e-03 100.0%", "add up"),
    ("1.150000e-03 1.700000e-04", "nan 1.700000e-04", "not a power"),
    ("Total ", "Sum ", "0 Total"),
])
def test_power_garbled_fails(old, new, problem):
    assert old in power_text()
    with pytest.raises(FlowReportError, match=problem):
        figures.read_power_total(power_text().replace(old, new))


@pytest.mark.parametrize("old, new, problem", [
    ("unannotated     0", "unannotated     12", "12 pins"),
    ("vcd         12435", "vcd         0", "no pin"),
    ("vcd         12435\n", "", "missing"),
])
def test_annotation_incomplete_fails(old, new, problem):
    with pytest.raises(FlowReportError, match=problem):
        figures.check_annotation(power_text().replace(old, new))


# the logic power figure file

FIGURE = ("# Generated by make logic-power (flow/power.py) from the flow run of commit 0123abc.\n"
          "logic_power_mw = 2.4310\n"
          "Estimate from the routed netlist (6_final.v with its extracted 6_final.spef) at tt.\n")


def test_power_figure_known_answer():
    assert figures.read_power_figure(FIGURE) == 2.431


@pytest.mark.parametrize("old, new, problem", [
    ("# Generated by make logic-power", "# Written by hand", "first line"),
    ("logic_power_mw = 2.4310\n", "", "0 logic_power_mw"),
    ("logic_power_mw = 2.4310\n", "logic_power_mw = 2.4310\nlogic_power_mw = 3.1\n", "2 logic_power_mw"),
    ("logic_power_mw = 2.4310", "logic_power_mw = 2.4310 mW", "not one that reads"),
    ("Estimate from the routed netlist", "From the plan's budget", "where the figure comes from"),
    ("2.4310", "mW", "not a number"),
    ("2.4310", "-2.4310", "not positive"),
    ("2.4310", "inf", "not a power"),
])
def test_power_figure_garbled_fails(old, new, problem):
    assert old in FIGURE
    with pytest.raises(FlowReportError, match=problem):
        figures.read_power_figure(FIGURE.replace(old, new))


def test_power_figure_empty_fails():
    with pytest.raises(FlowReportError, match="first line"):
        figures.read_power_figure("")


def test_power_file_missing_fails(tmp_path):
    with pytest.raises(FlowReportError, match="make logic-power"):
        figures.read_power_file(tmp_path / "logic_power.txt")


def test_power_file_read(tmp_path):
    path = tmp_path / "logic_power.txt"
    path.write_text(FIGURE)
    assert figures.read_power_file(path) == 2.431


def test_committed_power_file_reads():
    assert figures.read_power_file(figures.Path(__file__).resolve().parent.parent / "flow" / "logic_power.txt") > 0
