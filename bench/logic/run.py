"""Logic bench around the analog model, with the Icarus reset test."""
import json
import os
import resource
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from analog_model import CONTROL_HIGH, CONTROL_LOW, F_REF, NOMINAL_BANDS, SLOW_BANDS, Ring
from case_results import seen_text
from sweep_results import (BOUNDARY_COUNTS, SEARCH_CHANNELS_MHZ, SEARCH_TABLES, SweepError, monitor_flags,
                           parse_monitor_windows, parse_search, parse_sweep)

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]

TOP = "simsplit_logic"
RUNS = ("test_cases", "test_reset")
SWEEP_CASE = "lock held over all 1024 phases of the monitor window"
SEARCH_RINGS = (Ring(bands=NOMINAL_BANDS), Ring(bands=SLOW_BANDS))
MONITOR_SOURCES = ("simsplit_logic_pkg.sv", "synchronizer.sv", "divider_edge_counter.sv", "frequency_monitor.sv")


class BenchError(RuntimeError):
    pass


def rtl_sources() -> list[Path]:
    package = ROOT / "rtl" / "simsplit_logic_pkg.sv"
    sources = sorted(p for p in (ROOT / "rtl").glob("*.sv") if p != package)
    if not package.is_file() or not (ROOT / "rtl" / "simsplit_logic.sv").is_file():
        raise BenchError("rtl/simsplit_logic.sv or rtl/simsplit_logic_pkg.sv is missing")
    return [package] + sources


def testcases(xml_path: Path, module: str) -> list[tuple[str, bool, str]]:
    """(name, passed, message) for each test of module that the results file lists."""
    if not xml_path.is_file():
        raise BenchError(f"{xml_path} is missing: the simulator did not finish")
    try:
        tree = ElementTree.parse(xml_path)
    except ElementTree.ParseError as error:
        raise BenchError(f"{xml_path} is not readable: {error}")
    found = []
    for case in tree.iter("testcase"):
        if case.get("classname", module) != module:
            continue
        problem = case.find("failure")
        if problem is None:
            problem = case.find("error")
        message = "" if problem is None else (problem.get("message") or problem.text or "").strip()
        found.append((case.get("name", "?"), problem is None, message))
    return found


def read_results(path: Path) -> tuple[list[dict], list[dict]]:
    cases, resets = [], []
    if not path.is_file():
        return cases, resets
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            entry = json.loads(line)
        except json.JSONDecodeError:
            raise BenchError(f"{path} line {number} is not a result: {line[:80]!r}")
        (resets if entry.get("reset_test") else cases).append(entry)
    return cases, resets


def expected_tests(module: str) -> list[str]:
    text = (HERE / f"{module}.py").read_text()
    lines = text.splitlines()
    return [lines[i + 1].split("def ")[1].split("(")[0] for i, line in enumerate(lines)
            if line.strip() == "@cocotb.test()" and i + 1 < len(lines) and "def " in lines[i + 1]]


def band_reaches(table: int, band: int, mhz: int) -> bool:
    ring = SEARCH_RINGS[table]
    return ring.frequency(band, CONTROL_LOW) <= mhz * 1e6 <= ring.frequency(band, CONTROL_HIGH)


def channel_word(mhz: int) -> int:
    """FREQ word of a channel, N.F rounded to the fraction's 20 bits."""
    n_div = mhz * 1e6 / F_REF
    n_int = int(n_div)
    return (n_int << 20) | round((n_div - n_int) * (1 << 20))


def sweep(sources: list[Path], workdir: Path) -> list[tuple[str, bool, str]]:
    """The band search and monitor-phase sweeps on Verilator, which runs them about 25 times faster than Icarus."""
    folder = workdir / "sweep"
    command = ["verilator", "--binary", "--timing", "-O2", "-j", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", "sweep_bench", "-Mdir", str(folder), "-o", "sweep",
               *map(str, sources), str(HERE / "sweep_harness.sv"), str(HERE / "sweep_bench.sv")]
    try:
        built = subprocess.run(command, capture_output=True, text=True, timeout=900)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"Verilator could not build the sweep: {error}")
    (workdir / "sweep_build.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise BenchError(f"Verilator could not build the sweep:\n{built.stderr[-3000:]}")
    try:
        ran = subprocess.run([str(folder / "sweep")], capture_output=True, text=True, timeout=1800, cwd=folder)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"the sweep did not finish: {error}")
    (workdir / "sweep.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"the sweep stopped (exit {ran.returncode}):\n{ran.stderr[-2000:]}")
    try:
        result = parse_sweep(ran.stdout)
        search = parse_search(ran.stdout, band_reaches, channel_word)
    except SweepError as error:
        raise BenchError(f"sweep printout: {error}")
    print(f"sweep: {result.phases} phases, {len(result.phases_at_lock)} distinct window phases at lock, "
          f"{len(result.misses)} misses")
    for miss in result.misses[:16]:
        print(f"    MISS {miss}")
    cases = []
    low, high = SEARCH_CHANNELS_MHZ[0], SEARCH_CHANNELS_MHZ[-1]
    for table, misses in zip(SEARCH_TABLES, search):
        print(f"search on the {table} table: {len(SEARCH_CHANNELS_MHZ)} channels, {len(misses)} misses")
        cases.append((f"band search holds every channel from {low} to {high} MHz on the {table} table",
                      not misses, "; ".join(misses[:8])))
    return [(SWEEP_CASE, not result.misses, "; ".join(result.misses[:8]))] + cases


def monitor_boundary(workdir: Path) -> list[tuple[str, bool, str]]:
    """The monitor and Gray edge counter alone in Icarus, at counts 1011, 1012, 1036 and 1037."""
    sources = [ROOT / "rtl" / name for name in MONITOR_SOURCES]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise BenchError(f"the monitor bench's sources are missing: {', '.join(missing)}")
    image = workdir / "monitor_window.vvp"
    command = ["iverilog", "-g2012", "-s", "monitor_window_bench", "-o", str(image),
               *map(str, sources), str(HERE / "monitor_window_bench.sv")]
    try:
        built = subprocess.run(command, capture_output=True, text=True, timeout=300)
        if built.returncode != 0:
            raise BenchError(f"Icarus could not build the monitor bench:\n{built.stderr[-3000:]}")
        ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"the monitor bench did not run: {error}")
    (workdir / "monitor_window.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"the monitor bench stopped (exit {ran.returncode}):\n{ran.stderr[-2000:]}")
    try:
        misses = parse_monitor_windows(ran.stdout)
    except SweepError as error:
        raise BenchError(f"monitor bench printout: {error}")
    cases = []
    for count in BOUNDARY_COUNTS:
        verdict = "flagged" if monitor_flags(count) else "not flagged"
        cases.append((f"monitor window of {count} divider edges is {verdict}", not misses[count],
                      "; ".join(misses[count])))
    return cases


def main() -> int:
    started = time.time()
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench").resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    results = workdir / "logic_results.jsonl"
    results.unlink(missing_ok=True)

    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        raise BenchError("cocotb is not installed (python3 -m pip install cocotb)")

    sources = rtl_sources()
    runner = get_runner("icarus")
    build_dir = workdir / f"build_{TOP}"
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=build_dir, always=True,
                     timescale=("1ps", "1fs"), build_args=["-g2012"], log_file=workdir / "build.log")
    except (Exception, SystemExit) as error:
        log = workdir / "build.log"
        tail = log.read_text()[-3000:] if log.is_file() else ""
        raise BenchError(f"Icarus could not build {TOP}: {error}\n{tail}")

    outcomes = {}
    for module in RUNS:
        xml_path = workdir / f"{module}.xml"
        xml_path.unlink(missing_ok=True)
        try:
            runner.test(test_module=module, hdl_toplevel=TOP, build_dir=build_dir, test_dir=HERE,
                        results_xml=str(xml_path), extra_env={"LOGIC_RESULTS": str(results)},
                        log_file=workdir / f"{module}.log")
        except (Exception, SystemExit) as error:
            print(f"{module}: the simulator stopped ({error!r}); the results it left are read below")
        outcomes[module] = testcases(xml_path, module)
        ran = [name for name, _, _ in outcomes[module]]
        missing = [name for name in expected_tests(module) if name not in ran]
        if missing:
            raise BenchError(f"{module}: no result for {', '.join(missing)}")
        print(f"{module}: {len(ran)} results, {(time.time() - started) / 60:.1f} minutes in")

    outcomes["monitor"] = monitor_boundary(workdir)
    print(f"monitor boundary bench done, {(time.time() - started) / 60:.1f} minutes in")
    outcomes["sweep"] = sweep(sources, workdir)

    cases, resets = read_results(results)
    by_name = {entry["case"]: entry for entry in cases}
    failures = 0
    count = 0
    for module in ("test_cases", "monitor", "sweep"):
        for name, passed, message in outcomes[module]:
            count += 1
            failures += not passed
            line = f"{'pass' if passed else 'MISS'}  {name}"
            print(line if passed else f"{line}: {message[:600]}")
    for entry in by_name.values():
        for check in entry["checks"]:
            mark = "ok  " if check["ok"] else "MISS"
            print(f"    {mark} {entry['case']}: {check['check']} ({seen_text(check['seen'], check['counted'])[:200]})")

    if len(resets) != 1:
        raise BenchError(f"the reset test left {len(resets)} results, not one")
    reset = resets[0]
    print(f"reset test: unknown outputs {reset['outputs']}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime
    print(f"failures = {failures}")
    print(f"cases = {count}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"cpu_minutes = {cpu / 60:.2f}")
    print(f"wall_minutes = {(time.time() - started) / 60:.2f}")
    print(f"# load average: {' '.join(f'{value:.2f}' for value in os.getloadavg())}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"logic bench cannot run: {error}", file=sys.stderr)
        sys.exit(1)
