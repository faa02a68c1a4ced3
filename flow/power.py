"""Power of the routed logic at tt, from the activity of the locked loop."""
import argparse
import json
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import figures

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
LOGIC_BENCH = ROOT / "bench" / "logic"
WORK = ROOT / "build" / "flow"
FIGURE = HERE / "logic_power.txt"
TOP = "activity_top"
SCOPE = "activity_top/logic_under_test"
SEED = 1
STA_SECONDS = 900

sys.path.insert(0, str(LOGIC_BENCH))


class PowerError(RuntimeError):
    pass


def kit_file(*parts: str) -> Path:
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise PowerError("PDK_ROOT is not set")
    path = Path(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", *parts)
    if not path.is_file():
        raise PowerError(f"{path} is missing")
    return path


def flow_result(name: str, results: Path) -> Path:
    path = results / name
    if not path.is_file():
        raise PowerError(f"{path} is missing: run the flow first (make flow)")
    return path


def vcd_runner():
    """Icarus runner that lets the bench's own $dumpvars write."""
    from cocotb_tools.runner import Icarus

    # cocotb passes -none to vvp unless it dumps the whole run itself, and that
    # silences every $dumpvars. We drop the flag so the window alone is dumped.
    class VcdIcarus(Icarus):
        def _test_command(self):
            return [[part for part in command if part != "-none"] for command in super()._test_command()]

    return VcdIcarus()


def activity_run(netlist: Path, folder: Path) -> tuple[Path, dict]:
    """Gate-level cold start at N.F = 21.9, dumping 1024 reference cycles in track."""

    vcd = folder / "activity.vcd"
    window = folder / "activity_window.json"
    vcd.unlink(missing_ok=True)
    window.unlink(missing_ok=True)
    sources = [kit_file("verilog", "primitives.v"), kit_file("verilog", "sky130_fd_sc_hd.v"), netlist,
               LOGIC_BENCH / "activity_top.sv"]
    runner = vcd_runner()
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=folder / "build", always=True,
                     defines={"FUNCTIONAL": 1, "UNIT_DELAY": "#1"}, timescale=("1ps", "1fs"),
                     build_args=["-g2012"], log_file=folder / "build.log")
        runner.test(test_module="power_activity", hdl_toplevel=TOP, build_dir=folder / "build",
                    test_dir=LOGIC_BENCH, seed=SEED, plusargs=[f"+activity_vcd={vcd}"],
                    results_xml=str(folder / "activity.xml"), extra_env={"ACTIVITY_WINDOW": str(window)},
                    log_file=folder / "activity.log")
    except (Exception, SystemExit) as error:
        raise PowerError(f"the activity run failed: {error}")
    if not window.is_file() or not vcd.is_file():
        raise PowerError("the activity run left no window or no VCD: the loop did not stay locked in track")
    return vcd, json.loads(window.read_text())


def report_power(netlist: Path, vcd: Path, results: Path, folder: Path) -> float:
    environment = dict(os.environ,
                       POWER_LIBERTY=str(kit_file("lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")),
                       POWER_NETLIST=str(netlist), POWER_SDC=str(flow_result("6_final.sdc", results)),
                       POWER_SPEF=str(flow_result("6_final.spef", results)), POWER_VCD=str(vcd), POWER_SCOPE=SCOPE)
    try:
        done = subprocess.run(["sta", "-no_splash", "-exit", str(HERE / "power.tcl")], env=environment,
                              capture_output=True, text=True, timeout=STA_SECONDS)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise PowerError(f"OpenSTA did not finish: {error}")
    (folder / "power.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise PowerError(f"OpenSTA stopped with exit {done.returncode}:\n{done.stderr[-2000:]}")
    figures.check_annotation(done.stdout)
    return 1e3 * figures.read_power_total(done.stdout)


def run_name() -> str:
    """The last commit that changed the flow's inputs, marked when they differ from it."""
    inputs = ["rtl", "flow/config.mk", "flow/constraint.sdc"]
    try:
        commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", *inputs], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", *inputs], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise PowerError(f"git cannot name the run: {error}")
    if not commit:
        raise PowerError("git names no commit for the RTL and the flow's configuration")
    return f"commit {commit}" + (" with uncommitted changes to the RTL or the flow" if changed else "")


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=WORK, help="the flow's work folder")
    parser.add_argument("--results", type=Path, help="folder with 6_final.v, 6_final.sdc and 6_final.spef, "
                                                     "if not the work folder's results")
    arguments = parser.parse_args()
    work = arguments.work.resolve()
    results = (arguments.results or figures.flow_folder(work, "results")).resolve()
    folder = work / "power"

    started = time.time()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = flow_result("6_final.v", results)
    vcd, window = activity_run(netlist, folder)
    power_mw = report_power(netlist, vcd, results, folder)
    microseconds = (window["stop_ps"] - window["start_ps"]) / 1e6
    text = (
        f"{figures.POWER_FILE_HEADER} (flow/power.py) from the flow run of {run_name()}.\n"
        f"logic_power_mw = {power_mw:.4f}\n"
        f"Estimate from the routed netlist (6_final.v with its extracted 6_final.spef) at tt,\n"
        f"sky130_fd_sc_hd__tt_025C_1v80, with the activity of the logic bench's cold start at\n"
        f"N.F = {window['channel']} in Icarus on that netlist, {window['cycles']} reference cycles\n"
        f"({microseconds:.1f} us) in track after lock.\n")
    figures.read_power_figure(text)
    FIGURE.write_text(text)
    print(f"logic power {power_mw:.4f} mW, written to {FIGURE}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime
    print(f"logic_power_mw = {power_mw:.4f}")
    print(f"cpu_minutes = {cpu / 60:.2f}")
    print(f"wall_minutes = {(time.time() - started) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PowerError, figures.FlowReportError) as error:
        print(f"logic power cannot be estimated: {error}", file=sys.stderr)
        sys.exit(1)
