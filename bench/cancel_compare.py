"""Suppression from the whole transfer surface against a mismatch sample's set of cycles, run by run."""
import argparse
import re
import sys
from pathlib import Path

# the sample's set must land within this of the whole surface
LIMIT_DB = 0.5
FIGURES = ("suppression_db", "lms_gain", "cpu_minutes", "wall_minutes", "load_average")


class CompareError(RuntimeError):
    pass


def figures(log: Path) -> dict:
    """The figures of one cancel run's log, each printed once."""
    if not log.is_file():
        raise CompareError(f"{log} is missing")
    text = log.read_text()
    found = {}
    for name in FIGURES:
        values = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if len(values) != 1:
            raise CompareError(f"{log} prints {name} {len(values)} times")
        try:
            found[name] = float(values[0])
        except ValueError as err:
            raise CompareError(f"{log}: garbled {name} {values[0]!r}") from err
    return found


def runs(folder: Path) -> dict:
    """Each run's figures under a signoff sim output folder of the cancel bench, by run name."""
    base = folder / "spec" / "cancel"
    logs = sorted(base.glob("*/command.log"))
    if not logs:
        raise CompareError(f"{base} holds no cancel run")
    return {log.parent.name: figures(log) for log in logs}


def compare(whole: dict, sample: dict) -> list:
    """(run, whole dB, sample dB, difference) for every mismatch sample; both folders must hold the same runs."""
    if sorted(whole) != sorted(sample):
        raise CompareError(f"runs differ: {sorted(whole)} against {sorted(sample)}")
    rows = []
    for name in sorted(whole):
        if "sample" not in name:
            continue
        a, b = whole[name]["suppression_db"], sample[name]["suppression_db"]
        rows.append((name, a, b, b - a))
    if not rows:
        raise CompareError("no mismatch sample in either folder")
    return rows


def main(arguments=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("whole", type=Path)
    parser.add_argument("sample", type=Path)
    options = parser.parse_args(arguments)
    whole, sample = runs(options.whole), runs(options.sample)
    print("| run | surface | suppression_db | lms_gain | CPU min | wall min | load |")
    print("| --- | --- | --- | --- | --- | --- | --- |")
    for name in sorted(whole):
        for label, table in (("whole", whole), ("sample", sample)):
            f = table.get(name)
            if f:
                print(f"| {name} | {label} | {f['suppression_db']:.2f} | {f['lms_gain']:.4f} | "
                      f"{f['cpu_minutes']:.2f} | {f['wall_minutes']:.2f} | {f['load_average']:.2f} |")
    worst = 0.0
    for name, a, b, difference in compare(whole, sample):
        print(f"{name}: whole {a:.2f} dB, sample set {b:.2f} dB, difference {difference:+.2f} dB")
        worst = max(worst, abs(difference))
    print(f"largest_difference_db = {worst:.2f}")
    return 0 if worst <= LIMIT_DB else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CompareError as err:
        print(f"cancel comparison failed: {err}", file=sys.stderr)
        sys.exit(1)
