"""Schematic against extraction: the pump, split, cancel and spur figures of both forms of split_pump."""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from bench.simulation import BenchError, netlist_source  # noqa: E402

FORMS = ("schematic", "extracted")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_+.-]*) = (\S+)\s*$")
# lines a bench prints that carry no figure
OTHER = re.compile(r"^(#|note:|progress:|error:|warning:|\S+ bench failed:)|^\s*$")


class TableError(RuntimeError):
    pass


# label, bench, figure, corners, unit
ROWS = (
    ("UP charge, 1.5 T_VCO lead, half A at 0.9 V, trim 16", "pump", "q_up_fc_a_v90_trim16", ("tt",), "fC"),
    ("pump charge at 0.45 and 1.35 V against 0.9 V", "pump", "charge_shift_pct", ("tt", "ss", "ff"), "%"),
    ("UP against DN", "pump", "up_down_pct", ("tt", "ss", "ff"), "%"),
    ("sel kick, nominal devices", "pump", "sel_kick_fc", ("tt", "ss", "ff"), "fC"),
    ("A/B mismatch, worst voltage", "split", "ab_mismatch_pct", ("tt",), "%"),
    ("suppression without mismatch", "cancel", "suppression_db", ("ss",), "dB"),
    ("LMS gain", "cancel", "lms_gain", ("ss",), ""),
    ("reference spur", "spur", "ref_spur_dbc", ("tt", "ss", "ff"), "dBc"),
)
# every bench run in the table, for its CPU minutes
RUNS = tuple(dict.fromkeys((bench, corner) for _, bench, _, corners, _ in ROWS for corner in corners))


def read_figures(path: Path) -> dict[str, list[tuple[float, str]]]:
    """Every figure a bench printed, in order, as value and text; a line that is neither a
    figure nor a remark fails."""
    if not path.is_file():
        raise TableError(f"{path} is missing")
    figures: dict[str, list[tuple[float, str]]] = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        found = FIGURE.match(line)
        if found:
            try:
                value = float(found.group(2))
            except ValueError:
                raise TableError(f"{path}:{number}: {found.group(1)} is not a number") from None
            figures.setdefault(found.group(1), []).append((value, found.group(2)))
        elif not OTHER.match(line):
            raise TableError(f"{path}:{number}: unread line {line!r}")
    return figures


def find_runs(folders: list[Path]) -> dict[tuple[str, str], Path]:
    """The run folder of each bench and corner under signoff sim's output folders."""
    runs: dict[tuple[str, str], Path] = {}
    for folder in folders:
        if not folder.is_dir():
            raise TableError(f"{folder} is missing")
        for log in sorted(folder.glob("**/spec/*/*/command.log")):
            run = log.parent
            key = (run.parent.name, run.name)
            if key in runs:
                raise TableError(f"bench {key[0]} at {key[1]} ran in both {runs[key]} and {run}")
            runs[key] = run
    return runs


def read_form(form: str, folders: list[Path]) -> dict[tuple[str, str], dict[str, list[float]]]:
    """Figures of every run the table needs, each checked to hold the form's split_pump."""
    runs = find_runs(folders)
    result = {}
    for bench, corner in RUNS:
        run = runs.get((bench, corner))
        if run is None:
            raise TableError(f"no {form} run of bench {bench} at {corner} under {', '.join(map(str, folders))}")
        held = netlist_source(run / "cells.spice")
        if held != form:
            raise TableError(f"{run} simulated the {held} split_pump, not the {form} one")
        result[(bench, corner)] = read_figures(run / "command.log")
    return result


def shown(values: list[tuple[float, str]]) -> str:
    """The lowest and highest figure as the bench printed them."""
    low, high = min(values), max(values)
    return low[1] if low[0] == high[0] else f"{low[1]} to {high[1]}"


def figure(figures: dict, bench: str, corner: str, name: str, form: str) -> list[tuple[float, str]]:
    values = figures[(bench, corner)].get(name)
    if not values:
        raise TableError(f"the {form} run of bench {bench} at {corner} printed no {name}")
    return values


def table(forms: dict[str, tuple[str, dict]]) -> list[str]:
    """Markdown rows: each figure and each run's CPU minutes on both forms."""
    heads = [f"{form} (commit {commit})" for form, (commit, _) in forms.items()]
    lines = ["| figure | bench, corner | " + " | ".join(heads) + " |",
             "|---|---|" + "---|" * len(heads)]
    for label, bench, name, corners, unit in ROWS:
        for corner in corners:
            cells = [shown(figure(figures, bench, corner, name, form)) + (f" {unit}" if unit else "")
                     for form, (_, figures) in forms.items()]
            lines.append(f"| {label} | {bench}, {corner} | " + " | ".join(cells) + " |")
    for bench, corner in RUNS:
        cells = [shown(figure(figures, bench, corner, "cpu_minutes", form)[-1:])
                 for form, (_, figures) in forms.items()]
        lines.append(f"| CPU minutes | {bench}, {corner} | " + " | ".join(cells) + " |")
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    for form in FORMS:
        parser.add_argument(f"--{form}", nargs="+", required=True, metavar=("COMMIT", "FOLDER"),
                            help=f"the commit of the {form} runs, then signoff sim output folders")
    args = parser.parse_args(argv)
    try:
        forms = {}
        for form in FORMS:
            commit, *folders = getattr(args, form)
            if not folders:
                raise TableError(f"--{form} names no output folder")
            forms[form] = (commit, read_form(form, [Path(f) for f in folders]))
        print("\n".join(table(forms)))
    except (TableError, BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
