"""The logic bench's cases on the routed netlist, compared with the same cases on the RTL."""
import argparse
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))

import case_results  # noqa: E402
import run as logic_run  # noqa: E402

TOP = "simsplit_logic"
MODULES = ("test_cases", "test_reset")
NETLIST = ROOT / "build" / "flow" / "results" / "sky130hd" / "simsplit_logic" / "base" / "6_final.v"
SEED = 1

# Functional cell models with one time unit (1 ns) on every flop, so a flop's
# output moves after every clock in the zero-delay clock tree has arrived.
CELL_DEFINES = {"FUNCTIONAL": 1, "UNIT_DELAY": "#1"}


def cell_models() -> list[Path]:
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise logic_run.BenchError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    folder = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise logic_run.BenchError(f"{model} is missing")
    return models


def build(name: str, sources: list[Path], workdir: Path, defines: dict):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build_dir = workdir / f"build_{name}"
    log = workdir / f"build_{name}.log"
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=build_dir, always=True, defines=defines,
                     timescale=("1ps", "1fs"), build_args=["-g2012"], log_file=log)
    except (Exception, SystemExit) as error:
        tail = log.read_text()[-3000:] if log.is_file() else ""
        raise logic_run.BenchError(f"Icarus could not build the {name} run: {error}\n{tail}")
    return runner, build_dir


def simulate(name: str, runner, build_dir: Path, workdir: Path) -> dict:
    """Test outcomes and recorded checks of one run."""
    results = workdir / f"{name}_results.jsonl"
    results.unlink(missing_ok=True)
    outcomes = {}
    for module in MODULES:
        xml_path = workdir / f"{name}_{module}.xml"
        xml_path.unlink(missing_ok=True)
        try:
            runner.test(test_module=module, hdl_toplevel=TOP, build_dir=build_dir, test_dir=HERE, seed=SEED,
                        results_xml=str(xml_path), extra_env={"LOGIC_RESULTS": str(results)},
                        log_file=workdir / f"{name}_{module}.log")
        except (Exception, SystemExit) as error:
            print(f"{name} {module}: the simulator stopped ({error!r}); the results it left are read below",
                  flush=True)
        outcomes[module] = logic_run.testcases(xml_path, module)
        ran = [test for test, _, _ in outcomes[module]]
        missing = [test for test in logic_run.expected_tests(module) if test not in ran]
        if missing:
            raise logic_run.BenchError(f"{name} {module}: no result for {', '.join(missing)}")
    cases, resets = logic_run.read_results(results)
    tests = {(module, test): passed for module in MODULES for test, passed, _ in outcomes[module]}
    try:
        return case_results.recorded_run(tests, cases, resets)
    except case_results.ResultsError as error:
        raise logic_run.BenchError(f"{name} run: {error}")


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--dir", type=Path, default=ROOT / "build" / "gate_level")
    parser.add_argument("--workers", type=int, choices=(1, 2), default=2)
    arguments = parser.parse_args()

    started = time.time()
    if not arguments.netlist.is_file():
        raise logic_run.BenchError(f"{arguments.netlist} is missing: run the flow first (make flow)")
    workdir = arguments.dir.resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    builds = {"rtl": build("rtl", logic_run.rtl_sources(), workdir, {}),
              "gate": build("gate", cell_models() + [arguments.netlist.resolve()], workdir, CELL_DEFINES)}

    # RTL and gate runs side by side
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        futures = {name: pool.submit(simulate, name, runner, build_dir, workdir)
                   for name, (runner, build_dir) in builds.items()}
        runs = {name: future.result() for name, future in futures.items()}

    for (module, test), passed in sorted(runs["gate"]["tests"].items()):
        print(f"{'pass' if passed else 'MISS'}  gate {module}.{test}")
    found = case_results.differences(runs["rtl"], runs["gate"])
    for line in found:
        print(f"DIFFERS {line[:600]}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime
    print(f"gate_cases = {len(runs['gate']['tests'])}")
    print(f"gate_differences = {len(found)}")
    print(f"cpu_minutes = {cpu / 60:.2f}")
    print(f"wall_minutes = {(time.time() - started) / 60:.2f}")
    return 1 if found else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except logic_run.BenchError as error:
        print(f"gate-level run cannot run: {error}", file=sys.stderr)
        sys.exit(1)
