"""Long bit-exact run of the loop logic at the channels of the design review's R2 and R3."""
import argparse
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import logic_golden  # noqa: E402

ONE = logic_golden.ONE
MEAN_STEER_LIMIT = 0.05


@dataclass
class Case:
    name: str
    n_int: int
    n_frac: int

    @property
    def alpha(self) -> float:
        return self.n_frac / ONE


CASES = [
    Case("18.75", 18, 786432),
    Case("21.9", 21, 943718),
    Case("24.0", 24, 0),
    Case("21 integer", 21, 0),
    Case("21 + 2^-20", 21, 1),
    Case("25 - 2^-20", 24, ONE - 1),
]

SUMMARY = re.compile(r"^summary cycles (\d+) max_abs_e_cp (\d+) clipped (\d+) sum_y (-?\d+) "
                     r"sum_steer (-?\d+) unknown (\d+) hold (\d) tie (\d)$", re.M)
SUMMARY_FIELDS = ("cycles", "max_abs_e_cp", "clipped", "sum_y", "sum_steer", "unknown", "hold", "tie")


def simulate(command: list, folder: Path, log_name: str) -> dict:
    """Run one simulation and read its summary line; a missing line raises."""
    result = subprocess.run(command, cwd=folder, text=True, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT)
    (folder / log_name).write_text(result.stdout)
    match = SUMMARY.search(result.stdout)
    if result.returncode != 0 or not match:
        raise RuntimeError(f"{' '.join(map(str, command))} gave no summary (exit {result.returncode}), "
                           f"see {folder / log_name}")
    return dict(zip(SUMMARY_FIELDS, map(int, match.groups())))


def plusargs(case: Case, seed: int, cycles: int, trace_cycles: int, trace: str) -> list:
    return [f"+n_int={case.n_int}", f"+n_frac={case.n_frac}", f"+seed={seed}",
            f"+cycles={cycles}", f"+trace_cycles={trace_cycles}", f"+trace={trace}"]


def mismatches(trace_path: Path, golden: np.ndarray) -> tuple:
    """Cycles where an RTL trace differs from the model, and the first such cycle (-1 if none)."""
    trace = logic_golden.read_trace(trace_path)
    if trace.shape != golden.shape:
        raise RuntimeError(f"{trace_path}: {trace.shape[0]} cycles, expected {golden.shape[0]}")
    bad = np.nonzero((trace != golden).any(axis=1))[0]
    return len(bad), int(bad[0]) if len(bad) else -1


def check_case(case: Case, args, pool: ThreadPoolExecutor) -> dict:
    folder = args.dir / re.sub(r"[^0-9a-z]+", "_", case.name.lower()).strip("_")
    folder.mkdir(parents=True, exist_ok=True)
    long_run = pool.submit(simulate, [str(args.verilator.resolve())]
                           + plusargs(case, args.seed, args.cycles, args.compare_cycles, "verilator_trace.txt"),
                           folder, "verilator.log")
    short_run = pool.submit(simulate, ["vvp", "-n", str(args.vvp.resolve())]
                            + plusargs(case, args.seed, args.compare_cycles, args.compare_cycles, "icarus_trace.txt"),
                            folder, "icarus.log")
    golden = logic_golden.as_trace(logic_golden.run(case.n_int, case.n_frac, args.seed, args.compare_cycles))
    long_summary, short_summary = long_run.result(), short_run.result()
    verilator_bad, verilator_first = mismatches(folder / "verilator_trace.txt", golden)
    icarus_bad, icarus_first = mismatches(folder / "icarus_trace.txt", golden)

    cycles = long_summary["cycles"]
    mean_y_error = (long_summary["sum_y"] / cycles - case.alpha) * ONE
    integer = case.n_frac == 0
    figures = {
        "max_abs_e_cp": long_summary["max_abs_e_cp"] / ONE,
        "clipped": long_summary["clipped"],
        "mean_s": long_summary["sum_steer"] / cycles,
        "mean_y": long_summary["sum_y"] / cycles,
        "mean_y_minus_alpha_lsb": mean_y_error,
        "verilator_mismatches": verilator_bad,
        "icarus_mismatches": icarus_bad,
        "icarus_unknown": short_summary["unknown"],
    }
    # The dither adds at most one 2^-20 LSB a cycle on average, and the
    # bounded e_cp allows one more VCO period over the whole run.
    mean_y_bound = 0.0 if integer else 1.0 + ONE / cycles
    failures = []
    if cycles != args.cycles:
        failures.append(f"ran {cycles} cycles")
    if long_summary["max_abs_e_cp"] >= ONE:
        failures.append("|e_cp| reached 1")
    if long_summary["clipped"]:
        failures.append("clipped codes")
    if abs(mean_y_error) > mean_y_bound:
        failures.append("mean of y off alpha")
    # Without the random steering bit the integer channels gave a mean of s
    # near -0.97, so a loose bound is enough to catch that coming back.
    if abs(figures["mean_s"]) > MEAN_STEER_LIMIT:
        failures.append("steering biased")
    if verilator_bad:
        failures.append(f"Verilator differs from the model from cycle {verilator_first}")
    if icarus_bad:
        failures.append(f"Icarus differs from the model from cycle {icarus_first}")
    if short_summary["unknown"]:
        failures.append("unknown outputs in Icarus")
    if integer and not (long_summary["hold"] and long_summary["tie"]):
        failures.append("integer mode without hold and tie")
    figures["failures"] = failures
    return figures


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--verilator", type=Path, required=True, help="the Verilator build of the bench")
    parser.add_argument("--vvp", type=Path, required=True, help="the Icarus build of the bench")
    parser.add_argument("--dir", type=Path, required=True)
    parser.add_argument("--cycles", type=int, default=1 << 22)
    parser.add_argument("--compare-cycles", type=int, default=1 << 16)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    args.dir.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    print(f"{'N.F':>11} {'max|e_cp|':>10} {'clipped':>7} {'mean s':>8} {'mean y':>12} "
          f"{'(y-a)/LSB':>10} {'diff V/I':>9} {'x':>3}  result")
    failed = 0
    with ThreadPoolExecutor(max_workers=2) as pool:
        for case in CASES:
            try:
                figures = check_case(case, args, pool)
            except (RuntimeError, OSError, ValueError) as error:
                print(f"{case.name:>11} could not run: {error}")
                failed += 1
                continue
            verdict = "pass" if not figures["failures"] else "FAIL: " + "; ".join(figures["failures"])
            failed += bool(figures["failures"])
            print(f"{case.name:>11} {figures['max_abs_e_cp']:10.6f} {figures['clipped']:7d} "
                  f"{figures['mean_s']:8.4f} {figures['mean_y']:12.8f} "
                  f"{figures['mean_y_minus_alpha_lsb']:10.3f} "
                  f"{figures['verilator_mismatches']:4d}/{figures['icarus_mismatches']:<4d} "
                  f"{figures['icarus_unknown']:3d}  {verdict}")
    print(f"{len(CASES)} cases, {args.cycles} cycles each in Verilator, the first {args.compare_cycles} "
          f"also in Icarus, both compared with model/logic_golden.py; {time.monotonic() - start:.0f} s")
    print(f"{len(CASES) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
