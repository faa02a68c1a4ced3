"""Run block benches at the crossings of the specification's ranges, outside signoff."""
import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import run_deck

ROOT = run_deck.ROOT

# name: process, vdd, temp, res, cap
CASES = {
    "slow_cold": ("ss", 1.71, -40, "high", "high"),
    "fast_hot_low_supply": ("ff", 1.71, 125, "low", "low"),
    "slow_low_passives": ("ss", 1.71, 125, "low", "low"),
    "fast_high_passives": ("ff", 1.89, -40, "high", "high"),
}

BENCHES = ["pfd", "ref_buffer", "ref_input_buffer", "divider", "lms_integrator", "lms_vtoi",
           "window_comparator", "tie_switch", "loop_filter_half", "preset"]


def case_header(case: str) -> str:
    process, vdd, temp, res, cap = CASES[case]
    text = run_deck.header(process, vdd, temp)
    text = re.sub(r"parameters_res_\w+\.spice", f"parameters_res_{res}.spice", text)
    text = re.sub(r"parameters_cap_\w+\.spice", f"parameters_cap_{cap}.spice", text)
    if f"parameters_res_{res}" not in text or f"parameters_cap_{cap}" not in text:
        raise RuntimeError(f"could not set the passives of case {case}")
    return text.replace(f"* {process},", f"* {case}, {process},", 1)


def run_one(bench: str, case: str, folder: Path) -> tuple[str, str, int, float]:
    deck = ROOT / "bench" / f"{bench}.sp"
    workdir = folder / bench / case
    workdir.mkdir(parents=True, exist_ok=True)
    title, _, body = deck.read_text().partition("\n")
    body = re.sub(r"(?im)^\s*\.lib\s.*$", "", body)
    (workdir / "run.sp").write_text(f"{title}\n{case_header(case)}{run_deck.absolute_includes(body)}")
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=workdir, text=True,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    output = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    (workdir / "run.log").write_text(output)
    failed = os.waitstatus_to_exitcode(status) != 0 or re.search(r"(?im)^\s*(error|fatal)", output)
    return bench, case, 1 if failed else 0, (usage.ru_utime + usage.ru_stime) / 60


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="*", default=BENCHES)
    parser.add_argument("--cases", nargs="*", default=list(CASES))
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--dir", type=Path, default=ROOT / "build" / "crossings")
    args = parser.parse_args(argv)
    jobs = [(bench, case) for bench in args.benches for case in args.cases]
    failures = 0
    started = time.time()
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        for bench, case, status, cpu in pool.map(lambda job: run_one(*job, args.dir), jobs):
            failures += status
            wall = (time.time() - started) / 60
            print(f"{bench} {case}: {'failed' if status else 'ran'}, {cpu:.2f} CPU minutes"
                  f" ({wall:.1f} wall minutes so far)", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
