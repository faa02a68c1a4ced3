"""Stock OpenROAD flow on the simsplit logic, with its routed figures."""
import argparse
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import figures

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
WORK = ROOT / "build" / "flow"
CORES = 2
PROGRESS_SECONDS = 60


class FlowError(RuntimeError):
    pass


def flow_home() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the stock flow (no Makefile there)")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set, so the flow cannot find the slow and fast Liberty")
    return Path(home)


def latest_step(logs: Path) -> str:
    if not logs.is_dir():
        return "starting"
    logs_by_time = sorted(logs.glob("*.log"), key=lambda path: path.stat().st_mtime)
    return logs_by_time[-1].name.removesuffix(".log").removesuffix(".tmp") if logs_by_time else "starting"


def run_flow(home: Path, work: Path, cores: int) -> float:
    # Stale results must not be read as this run's
    for folder in ("logs", "objects", "reports", "results", "power"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # The final report, netlist and SDC, without the stock target's GDS merge,
    # which no figure and no later bench reads. elapsed prints each step's time.
    results = figures.flow_folder(work, "results")
    targets = [figures.flow_folder(work, "logs") / "6_report.log", results / "6_final.v",
               results / "6_final.sdc", "elapsed"]
    command = ["make", "-C", str(home), f"DESIGN_CONFIG={HERE / 'config.mk'}", f"WORK_HOME={work}",
               f"NUM_CORES={cores}", *map(str, targets)]
    started = time.time()
    log_path = work / "flow.log"
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, cwd=ROOT)
        while True:
            try:
                code = process.wait(timeout=PROGRESS_SECONDS)
                break
            except subprocess.TimeoutExpired:
                minutes = (time.time() - started) / 60
                print(f"flow: {minutes:.1f} min, step {latest_step(figures.flow_folder(work, 'logs'))}", flush=True)
    if code != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-40:]
        raise FlowError(f"the flow stopped with exit {code} in step "
                        f"{latest_step(figures.flow_folder(work, 'logs'))}:\n" + "\n".join(tail))
    return time.time() - started


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=WORK, help="the flow's work folder")
    parser.add_argument("--cores", type=int, default=CORES, help="threads of each OpenROAD step (NUM_CORES)")
    arguments = parser.parse_args()
    work = arguments.work.resolve()

    home = flow_home()
    wall = run_flow(home, work, arguments.cores)
    found = figures.flow_figures(work)
    for corner, (setup, hold) in found.corners.items():
        print(f"corner {corner}: worst setup slack {setup:.3f} ns, worst hold slack {hold:.3f} ns")
    print(f"drc_violations = {found.drc_violations}")
    print(f"setup_slack_ns = {found.setup_slack_ns:.4f}")
    print(f"hold_slack_ns = {found.hold_slack_ns:.4f}")

    for step in figures.step_times(work):
        print(f"step {step.step}: {step.wall_minutes:.2f} wall minutes, {step.cpu_minutes:.2f} CPU minutes")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime
    print(f"cpu_minutes = {cpu / 60:.2f}")
    print(f"wall_minutes = {wall / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, figures.FlowReportError) as error:
        print(f"flow bench fails: {error}", file=sys.stderr)
        sys.exit(1)
