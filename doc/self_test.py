"""Write doc/self_test.rst from the last whole sign-off run."""
import argparse
import csv
import fnmatch
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
WHOLE_RUN_CHECKS = ("spec", "faults")
DATE_KEYS = ("date", "started", "finished", "time")


class ReportError(Exception):
    pass


@dataclass
class Row:
    name: str
    bench: str
    about: str
    unit: str
    low: float | None
    high: float | None
    corners: list[str]
    at: dict
    samples: int
    stretch: bool
    values: dict[str, list[float]] = field(default_factory=dict)
    netlists: dict[str, str] = field(default_factory=dict)


# Configuration

def planted_elsewhere(config: dict) -> dict[str, str]:
    """Patches planted by the other configurations in signoff/, each with its file."""
    found = {}
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        if path.name.endswith(".limits.toml") or path.stem == config.get("name", ""):
            continue
        for entry in load_config(path).get("fault", []):
            if entry.get("patch"):
                found.setdefault(entry["patch"], f"signoff/{path.name}")
    return found


def load_config(path: Path) -> dict:
    """Read a configuration and the files it includes, adding up their lists."""
    try:
        text = path.read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error
    try:
        config = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{path} is not TOML: {error}") from error
    includes = config.pop("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        included = load_config(ROOT / name if not Path(name).is_absolute() else Path(name))
        for key, value in included.items():
            if isinstance(value, list) and isinstance(config.get(key), list):
                config[key] = value + config[key]
            else:
                config.setdefault(key, value)
    return config


def rows_of(config: dict) -> dict[str, Row]:
    corners = [corner["name"] for corner in config.get("corner", [])]
    if not corners:
        raise ReportError("the configuration names no corner")
    rows = {}
    for spec in config.get("spec", []):
        bench, _, _ = spec["figure"].partition(".")
        rows[spec["name"]] = Row(
            name=spec["name"], bench=bench, about=spec.get("about", ""), unit=spec.get("unit", ""),
            low=spec.get("min"), high=spec.get("max"), corners=spec.get("corners", corners),
            at=spec.get("at", {}), samples=spec.get("samples", 0), stretch=spec.get("stretch", False))
    return rows


def expected_places(row: Row) -> list[str]:
    """The places a row is judged at, spelled as values.csv spells them."""
    places = []
    for corner in row.corners:
        combinations = [corner]
        for key, setting in row.at.items():
            settings = setting if isinstance(setting, list) else [setting]
            combinations = [f"{place} {key}={_plain(v)}" for place in combinations for v in settings]
        if row.samples:
            combinations = [f"{place} sample {i}" for place in combinations for i in range(1, row.samples + 1)]
        places += combinations
    return places


def _plain(number) -> str:
    return str(int(number)) if float(number).is_integer() else str(number)


# Run files

def read_report(path: Path) -> dict:
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from error
    for key in ("version", "verdict", "checks", "not_run"):
        if key not in report:
            raise ReportError(f"{path} has no '{key}'")
    for name in WHOLE_RUN_CHECKS:
        if name in report["not_run"] or name not in report["checks"]:
            raise ReportError(f"{path} is not from a whole run: check '{name}' did not run")
    for name, check in report["checks"].items():
        if "status" not in check or not isinstance(check.get("items", []), list):
            raise ReportError(f"{path}: check '{name}' has no status or a garbled item list")
        for item in check.get("items", []):
            if not {"name", "status", "text"} <= set(item):
                raise ReportError(f"{path}: an item of check '{name}' lacks a name, status or text")
    return report


def read_values(path: Path, rows: dict[str, Row]) -> None:
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error
    table = list(csv.reader(lines))
    if not table or table[0] != VALUE_COLUMNS:
        raise ReportError(f"{path}: header must be {','.join(VALUE_COLUMNS)}")
    for number, fields in enumerate(table[1:], start=2):
        if len(fields) != len(VALUE_COLUMNS):
            raise ReportError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUE_COLUMNS)}")
        name, where, value, unit, netlist = fields
        if name not in rows:
            raise ReportError(f"{path}:{number}: row '{name}' is not in the configuration")
        try:
            figure = float(value)
        except ValueError:
            raise ReportError(f"{path}:{number}: '{value}' is not a number") from None
        if not math.isfinite(figure) or not where or not netlist:
            raise ReportError(f"{path}:{number}: garbled line")
        if unit != rows[name].unit:
            raise ReportError(f"{path}:{number}: unit '{unit}' where row '{name}' has '{rows[name].unit}'")
        if rows[name].netlists.setdefault(where, netlist) != netlist:
            raise ReportError(f"{path}:{number}: row '{name}' at {where} comes from two netlists")
        rows[name].values.setdefault(where, []).append(figure)


def read_pending(path: Path) -> list[tuple[str, str]]:
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error
    pending = []
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise ReportError(f"{path}:{number}: row '{key}' gives no reason")
        pending.append((key, reason.strip()))
    return pending


def read_crossings(path: Path) -> list[list[str]]:
    """The list-table of the design notes' Crossings section."""
    try:
        text = path.read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error
    match = re.search(r"^Crossings\n-+\n(.*?)(?=^\S[^\n]*\n[-=~]{4,}\n|\Z)", text, re.M | re.S)
    if not match:
        raise ReportError(f"{path} has no Crossings section")
    body = match.group(1)
    table = re.search(r"^\.\. list-table::.*?\n((?:[ \t]+.*\n|\n)+)", body, re.M)
    if not table:
        raise ReportError(f"{path}: the Crossings section holds no list-table")
    records, cell = [], None
    for line in table.group(1).splitlines():
        entry = re.match(r"^\s+(\* )?- (.*)$", line)
        if entry:
            if entry.group(1):
                records.append([])
            if not records:
                raise ReportError(f"{path}: a crossings cell outside any row")
            records[-1].append(entry.group(2).strip())
        elif line.strip() and not line.strip().startswith(":") and records:
            records[-1][-1] += " " + line.strip()
    if len(records) < 2 or any(len(record) != len(records[0]) for record in records):
        raise ReportError(f"{path}: the crossings table has ragged or missing rows")
    return records


# Figures

def source_of(row: Row, netlist: str, benches: dict) -> str:
    """Where a figure comes from, read from the row's about text or its bench."""
    about = row.about.lower()
    if re.search(r"\bmodel against\b|\bagainst (the )?model\b", about):
        return f"model against {_build(netlist, row)}"
    if re.search(r"\bmodel\b", about):
        return "model"
    if netlist == "configured":
        reason = str(benches.get(row.bench, {}).get("no_corners", "")).lower()
        if "rtl" in reason or "icarus" in about:
            return "RTL"
        if "liberty" in reason:
            return "routed logic"
        raise ReportError(f"row '{row.name}': cannot tell where a figure of a bench with no corners comes from")
    if "behavioural" in about:
        return f"{_build(netlist, row)} with behavioural blocks"
    return _build(netlist, row)


def _build(netlist: str, row: Row) -> str:
    if netlist == "schematic":
        return "schematic"
    if netlist in ("extracted", "layout", "parasitics", "rc", "pex"):
        return "extraction"
    raise ReportError(f"row '{row.name}': unknown netlist '{netlist}'")


def margin(row: Row, value: float) -> float | None:
    margins = []
    if row.low is not None:
        margins.append(value - row.low)
    if row.high is not None:
        margins.append(row.high - value)
    return min(margins) if margins else None


def worst(row: Row, values: list[float]) -> float:
    if row.low is None and row.high is None:
        return max(values)
    return min(values, key=lambda value: margin(row, value))


def limit_text(row: Row) -> str:
    if row.low is not None and row.high is not None:
        return f"{_number(row.low)} to {_number(row.high)}"
    if row.low is not None:
        return f"at least {_number(row.low)}"
    if row.high is not None:
        return f"at most {_number(row.high)}"
    return "reported"


def _number(value: float) -> str:
    return f"{value:.5g}"


# Rendering

def list_table(header: list[str], records: list[list[str]], widths: str = "") -> list[str]:
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {widths}")
    lines.append("")
    for record in [header] + records:
        for i, cell in enumerate(record):
            lines.append(f"   {'*' if i == 0 else ' '} - {cell if cell else ' '}")
    return lines + [""]


def heading(text: str, mark: str) -> list[str]:
    return [text, mark * len(text), ""]


def run_date(report: dict) -> str:
    for key in DATE_KEYS:
        if report.get(key):
            return f"run dated {report[key]}"
    return "report.json gives no date for the run"


def spec_items(report: dict) -> dict[str, list[dict]]:
    """Items of the spec check by row, ROW/schematic under ROW."""
    items = {}
    for item in report["checks"]["spec"].get("items", []):
        items.setdefault(item["name"].split("/")[0], []).append(item)
    return items


def fault_results(config: dict, report: dict) -> list[list[str]]:
    items = report["checks"]["faults"].get("items", [])
    records = []
    for entry in config.get("fault", []):
        patch = entry.get("patch", "")
        name = entry.get("name") or Path(patch).stem
        names = {name, patch, Path(patch).name, Path(patch).stem} - {""}
        found = [item for item in items if item["name"] in names]
        if not found:
            raise ReportError(f"report.json gives no result for the fault '{name}'")
        result = "; ".join(f"{item['status']}: {item['text']}" for item in found)
        records.append([name, f"``{patch}``" if patch else entry.get("command", ""), entry.get("fails", ""), result])
    return records


def render(config: dict, rows: dict[str, Row], report: dict, pending: list[tuple[str, str]],
           crossings: list[list[str]], run: Path, commit: str, patches: list[str] = ()) -> str:
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    pending_keys = {key for key, _ in pending}
    items = spec_items(report)
    name = report.get("name", "simsplit")

    lines = [f".. Generated by doc/self_test.py from {run} ({run_date(report)}) at commit {commit}."
             " Do not edit; run make report.", ""]
    lines += heading("Self-test report", "=")
    lines += [f"This report holds every figure of one whole sign-off run of the configuration "
              f"{name} (signoff {report['version']}). The run's verdict was {report['verdict']}. "
              "A figure marked model comes from the phase-domain or logic model fed by block runs at "
              "that corner, schematic from the hand-written netlists and extraction from a drawn "
              "layout. Margins are in the row's unit and are negative where the limit is missed.", ""]

    lines += heading("Checks", "-")
    records = [[check, info["status"], f"{info.get('seconds', 0):.0f}"] for check, info in report["checks"].items()]
    records += [[check, "not run", ""] for check in report["not_run"]]
    lines += list_table(["check", "status", "seconds"], records)

    lines += heading("Rows", "-")
    lines += ["Each row of the configuration, with the limit it is held to.", ""]
    records = [[row.name, row.about + (" (stretch, gates nothing)" if row.stretch else ""),
                limit_text(row) + (f" {row.unit}" if row.unit and (row.low is not None or row.high is not None) else "")]
               for row in rows.values()]
    lines += list_table(["row", "what it holds", "limit"], records, "20 60 20")

    lines += heading("Figures", "-")
    lines += ["The figure is the worst value printed at that place, with the range of all values "
              "printed there beside it. A place with no figure did not measure the row in this run.", ""]
    records = []
    for row in rows.values():
        places = expected_places(row)
        places += [place for place in row.values if place not in places]
        sign_off = "; ".join(f"{item['status']}: {item['text']}" for item in items.get(row.name, []))
        if not sign_off:
            key = f"{name}:spec:{row.name}"
            listed = any(fnmatch.fnmatchcase(key, pattern) for pattern in pending_keys)
            sign_off = "pending" if listed else "not listed in report.json"
        for place in places:
            values = row.values.get(place)
            if not values:
                records.append([row.name, place, "no figure", "", limit_text(row), "", "", sign_off])
                continue
            figure = worst(row, values)
            gap = margin(row, figure)
            spread = f"{_number(min(values))} to {_number(max(values))} ({len(values)})" if len(values) > 1 else ""
            records.append([row.name, place, f"{_number(figure)} {row.unit}".strip(), spread, limit_text(row),
                            "" if gap is None else _number(gap), source_of(row, row.netlists[place], benches), sign_off])
    lines += list_table(["row", "where", "figure", "range (count)", "limit", "margin", "from", "sign-off"],
                        records)

    lines += heading("Planted faults", "-")
    lines += ["Each planted fault is a patch that sign-off applies to a copy of the project. It must "
              "turn the named check from passing to failing.", ""]
    records = fault_results(config, report)
    if records:
        lines += list_table(["fault", "patch", "must fail", "result in this run"], records)
    else:
        lines += ["The configuration plants no fault.", ""]
    planted = {entry.get("patch", "") for entry in config.get("fault", [])}
    elsewhere = planted_elsewhere(config)
    for patch in sorted(patch for patch in patches if patch in elsewhere and patch not in planted):
        lines += [f"``{patch}`` is planted by {elsewhere[patch]}, whose own run judges it.", ""]
    unplanted = [patch for patch in patches if patch not in planted and patch not in elsewhere]
    if unplanted:
        listing = ", ".join(f"``{patch}``" for patch in unplanted)
        lines += [f"These patches are written but not planted by sign-off, so this run did not try them: "
                  f"{listing}. The pending list gives the reason.", ""]

    lines += heading("Crossings", "-")
    lines += ["Each block's shortest bench was run once outside sign-off at the crossings of the "
              "specification's ranges, as the design notes record them.", ""]
    lines += list_table(crossings[0], crossings[1:])

    lines += heading("Pending", "-")
    lines += ["Every row that is not met or not built yet stands in the pending list with its reason.", ""]
    if pending:
        lines += list_table(["key", "reason"], [[f"``{key}``", reason] for key, reason in pending], "25 75")
    else:
        lines += ["The pending list is empty.", ""]
    return "\n".join(lines).rstrip() + "\n"


def git_commit() -> str:
    try:
        commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True,
                               check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise ReportError(f"cannot read the commit: {error}") from error
    return commit + (" with uncommitted changes" if dirty else "")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "simsplit")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "simsplit.toml")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending")
    parser.add_argument("--notes", type=Path, default=ROOT / "doc" / "design_notes.rst")
    parser.add_argument("--faults", type=Path, default=ROOT / "tests" / "faults")
    parser.add_argument("--commit", help="commit to name in place of git rev-parse HEAD")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "self_test.rst")
    args = parser.parse_args(argv)
    try:
        config = load_config(args.config)
        rows = rows_of(config)
        report = read_report(args.run / "report.json")
        read_values(args.run / "spec" / "values.csv", rows)
        text = render(config, rows, report, read_pending(args.pending), read_crossings(args.notes),
                      _shown(args.run), args.commit or git_commit(),
                      [str(_shown(patch)) for patch in sorted(args.faults.glob("*.patch"))])
    except ReportError as error:
        print(f"self_test: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    print(f"self_test: wrote {_shown(args.output)}")
    return 0


def _shown(path: Path) -> Path:
    try:
        return path.resolve().relative_to(ROOT)
    except ValueError:
        return path


if __name__ == "__main__":
    sys.exit(main())
