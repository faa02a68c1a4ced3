"""Routed figures of the stock flow, read from its own reports."""
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

PLATFORM = "sky130hd"
DESIGN = "simsplit_logic"
VARIANT = "base"
CORNERS = ("slow", "fast")

# The final report prints two decimals, so its worst slack may differ from the
# corner report's by rounding alone.
REPORT_ROUNDING_NS = 0.006
SLACK_LIMIT_NS = 1e6

CORNER_LINE = re.compile(r"corner (\S+) setup (\S+) hold (\S+)")
FINAL_WORST = re.compile(r"worst slack max (\S+)")
DRC_ENTRY = re.compile(r"violation type: ")
DRC_DETAIL = re.compile(r"(srcs:|congestion information:|comment:|bbox = )")


class FlowReportError(ValueError):
    pass


@dataclass
class FlowFigures:
    corners: dict
    setup_slack_ns: float
    hold_slack_ns: float
    drc_violations: int


def flow_folder(work: Path, kind: str) -> Path:
    return work / kind / PLATFORM / DESIGN / VARIANT


def number(text: str, what: str, unbounded: str = "so no path was timed") -> float:
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{what} is not a number: {text!r}")
    if not math.isfinite(value) or abs(value) >= SLACK_LIMIT_NS:
        raise FlowReportError(f"{what} is {text}, {unbounded}")
    return value


def read_corner_slack(text: str) -> dict:
    """Worst setup and hold slack of each corner, from the corner report."""
    corners = {}
    for number_of_line, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = CORNER_LINE.fullmatch(line.strip())
        if not match:
            raise FlowReportError(f"corner report line {number_of_line} is not a corner's slack: {line[:80]!r}")
        name = match.group(1)
        if name in corners:
            raise FlowReportError(f"corner {name} is reported twice")
        corners[name] = (number(match.group(2), f"setup slack of {name}"),
                         number(match.group(3), f"hold slack of {name}"))
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise FlowReportError(f"corner report has no line for {', '.join(missing)}")
    extra = [name for name in corners if name not in CORNERS]
    if extra:
        raise FlowReportError(f"corner report names corners the flow does not define: {', '.join(extra)}")
    return corners


def worst_slack(corners: dict) -> tuple:
    """The worse setup and the worse hold slack over the corners."""
    return min(setup for setup, _ in corners.values()), min(hold for _, hold in corners.values())


def read_final_worst_setup(text: str) -> float:
    """Worst setup slack over both corners, from the flow's final report."""
    found = FINAL_WORST.findall(text)
    if len(found) != 1:
        raise FlowReportError(f"final report holds {len(found)} 'worst slack max' lines, not one")
    return number(found[0], "final report's worst slack")


def read_metric(text: str, key: str) -> float:
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"metrics are not JSON: {error}")
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowReportError(f"metrics have no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowReportError(f"metric {key} is not a number: {value!r}")
    return float(value)


def read_drc_report(text: str) -> int:
    """Violations listed in the detailed router's report."""
    count = 0
    for number_of_line, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped:
            continue
        if DRC_ENTRY.match(stripped):
            count += 1
        elif not (count and DRC_DETAIL.match(stripped)):
            raise FlowReportError(f"routing violation report line {number_of_line} is not understood: "
                                  f"{line[:80]!r}")
    return count


def read_file(path: Path) -> str:
    if not path.is_file():
        raise FlowReportError(f"{path} is missing: the flow did not write it")
    return path.read_text(errors="replace")


def flow_figures(work: Path) -> FlowFigures:
    reports = flow_folder(work, "reports")
    logs = flow_folder(work, "logs")

    # Slack of each corner, checked against the final report and metrics
    corners = read_corner_slack(read_file(reports / "6_corner_slack.rpt"))
    setup, hold = worst_slack(corners)
    final_setup = read_final_worst_setup(read_file(reports / "6_finish.rpt"))
    if abs(final_setup - setup) > REPORT_ROUNDING_NS:
        raise FlowReportError(f"final report's worst setup slack {final_setup} ns disagrees with the corners' "
                              f"{setup:.4f} ns")
    metrics = read_file(logs / "6_report.json")
    for key, value in (("finish__timing__setup__ws", setup), ("finish__timing__hold__ws", hold)):
        reported = read_metric(metrics, key)
        if abs(reported - value) > REPORT_ROUNDING_NS:
            raise FlowReportError(f"metric {key} is {reported} ns against the corners' {value:.4f} ns")

    # Routing violations, counted in the report and in the router's metric
    violations = read_drc_report(read_file(reports / "5_route_drc.rpt"))
    counted = read_metric(read_file(logs / "5_2_route.json"), "detailedroute__route__drc_errors")
    if counted != violations:
        raise FlowReportError(f"the router counted {counted:.0f} violations and its report lists {violations}")
    return FlowFigures(corners, setup, hold, violations)


STEP_TIME = re.compile(r"Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\. "
                       r"CPU time: user (\S+) sys (\S+) ")


@dataclass
class StepTime:
    step: str
    wall_minutes: float
    cpu_minutes: float


def read_step_time(text: str, step: str) -> StepTime:
    """Wall and CPU minutes of one step, from the time line that the flow writes at its end."""
    found = STEP_TIME.findall(text)
    if len(found) != 1:
        raise FlowReportError(f"log of step {step} holds {len(found)} time lines, not one")
    hours, minutes, seconds, user, system = found[0]
    wall = int(hours or 0) * 60 + int(minutes) + float(seconds) / 60
    cpu = (number(user, f"user time of {step}", "not a time") + number(system, f"system time of {step}", "not a time")) / 60
    return StepTime(step, wall, cpu)


def step_times(work: Path) -> list:
    """Time of each step the flow finished, in the order it ran them."""
    logs = flow_folder(work, "logs")
    paths = sorted((path for path in logs.glob("*.log") if not path.name.endswith(".tmp.log")),
                   key=lambda path: path.name)
    if not paths:
        raise FlowReportError(f"{logs} holds no step logs")
    return [read_step_time(path.read_text(errors="replace"), path.name.removesuffix(".log")) for path in paths]


POWER_TOTAL = re.compile(r"Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%")
ANNOTATED = re.compile(r"vcd\s+(\d+)")
UNANNOTATED = re.compile(r"unannotated\s+(\d+)")


def read_power_total(text: str) -> float:
    """Total power in watts from OpenSTA's report_power."""
    if "Power (Watts)" not in text:
        raise FlowReportError("power report has no header in watts")
    totals = [POWER_TOTAL.fullmatch(line.strip()) for line in text.splitlines() if line.startswith("Total")]
    if len(totals) != 1 or totals[0] is None:
        raise FlowReportError(f"power report holds {len(totals)} Total lines, not one that reads")
    internal, switching, leakage, total = (number(value, "power", "not a power")
                                           for value in totals[0].groups())
    if min(internal, switching, leakage, total) < 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise FlowReportError(f"power report's parts {internal}, {switching} and {leakage} W do not add up "
                              f"to its total {total} W")
    return total


def check_annotation(text: str) -> int:
    """Pins annotated from the VCD; every pin must be."""
    annotated = ANNOTATED.findall(text)
    unannotated = UNANNOTATED.findall(text)
    if len(annotated) != 1 or len(unannotated) != 1:
        raise FlowReportError("activity annotation report is missing or garbled")
    if int(unannotated[0]) != 0:
        raise FlowReportError(f"{unannotated[0]} pins took no activity from the VCD")
    if int(annotated[0]) == 0:
        raise FlowReportError("no pin took its activity from the VCD")
    return int(annotated[0])


POWER_FILE_HEADER = "# Generated by make logic-power"
POWER_FILE_VALUE = re.compile(r"logic_power_mw = (\S+)")
POWER_FILE_SOURCE = "Estimate from the routed netlist"


def read_power_figure(text: str) -> float:
    """The logic's power in mW from flow/logic_power.txt, which must say how it was made."""
    lines = [line.strip() for line in text.splitlines()]
    if not lines or not lines[0].startswith(POWER_FILE_HEADER):
        raise FlowReportError("logic power file lacks its first line naming make logic-power")
    values = [POWER_FILE_VALUE.fullmatch(line) for line in lines if line.startswith("logic_power_mw")]
    if len(values) != 1 or values[0] is None:
        raise FlowReportError(f"logic power file holds {len(values)} logic_power_mw lines, not one that reads")
    if not any(line.startswith(POWER_FILE_SOURCE) for line in lines):
        raise FlowReportError("logic power file lacks the line that says where the figure comes from")
    value = number(values[0].group(1), "logic power", "not a power")
    if value <= 0:
        raise FlowReportError(f"logic power {value} mW is not positive")
    return value


def read_power_file(path: Path) -> float:
    """The logic's power in mW from the committed file that make logic-power writes."""
    if not path.is_file():
        raise FlowReportError(f"{path} is missing: make logic-power writes it")
    return read_power_figure(path.read_text(errors="replace"))
