"""Record the logic bench's cold start at N.F = 21.9 on the RTL, for the IP model's check."""
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOGIC_BENCH = ROOT / "bench" / "logic"
OUTPUT = ROOT / "tests" / "cases" / "ip_model_cold_start.json"
N_DIV = 21.9
TOP = "simsplit_logic"

sys.path.insert(0, str(LOGIC_BENCH))


def rtl_sources() -> list[Path]:
    package = ROOT / "rtl" / "simsplit_logic_pkg.sv"
    return [package] + sorted(p for p in (ROOT / "rtl").glob("*.sv") if p != package)


try:
    import cocotb
except ImportError:
    cocotb = None

if cocotb is not None:
    @cocotb.test()
    async def cold_start_record(dut):
        from analog_model import AnalogModel
        from loop_bench import LoopBench, MEASURE
        from test_cases import Verdict, cold_start

        bench = LoopBench(dut, AnalogModel())
        verdict = Verdict("cold start at N.F = 21.9")

        # Same sequence as the logic bench's case, noting when enable lands
        original_start = bench.start
        enabled = {}

        async def start(n_div, seed=1, control=7):
            await original_start(n_div, seed, control)
            enabled["cycle"] = bench.cycle

        bench.start = start
        await cold_start(bench, verdict, N_DIV)
        measure = await bench.read(MEASURE)
        if not verdict.passed or not bench.trace.locked_rises:
            raise AssertionError(f"the RTL cold start failed: {verdict.checks}")
        record = {
            "generated_by": "model/cold_start_reference.py from the logic bench's cold start "
                            "(bench/logic/test_cases.py) on the RTL in Icarus; do not edit",
            "n_div": N_DIV,
            "reference_cycles_enable_to_lock": bench.trace.locked_rises[0] - enabled["cycle"],
            "status": bench.status_word,
            "measure": measure,
            "states_polled": [[cycle - enabled["cycle"], state] for cycle, state in bench.trace.states],
        }
        Path(os.environ["REFERENCE_OUTPUT"]).write_text(json.dumps(record, indent=1) + "\n")


def main() -> int:
    from cocotb_tools.runner import get_runner

    workdir = ROOT / "build" / "ip_model_reference"
    workdir.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=rtl_sources(), hdl_toplevel=TOP, build_dir=workdir, always=True,
                 timescale=("1ps", "1fs"), build_args=["-g2012"], log_file=workdir / "build.log")
    results = workdir / "results.xml"
    results.unlink(missing_ok=True)
    OUTPUT.unlink(missing_ok=True)
    runner.test(test_module="cold_start_reference", hdl_toplevel=TOP, build_dir=workdir,
                test_dir=Path(__file__).resolve().parent, results_xml=str(results),
                extra_env={"REFERENCE_OUTPUT": str(OUTPUT)}, log_file=workdir / "run.log")
    if not OUTPUT.is_file():
        print(f"cold_start_reference: no record written; see {workdir / 'run.log'}", file=sys.stderr)
        return 1
    print(f"cold_start_reference: wrote {OUTPUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
