"""Monitor bench: the logic's frequency monitor around the corner's ring, 0.5 % and 2 % off the channel."""
import json
import re
import resource
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(HERE))
from loop import BenchError, Corner, bits, printed  # noqa: E402
from ring_gain import RingFit, fit_ring  # noqa: E402

F_REF = 32e6
N_DIV = 21.9
F_CHANNEL = N_DIV * F_REF
VMID = 0.9
GAIN_GUESS = 250e6
PROBE_STEP = 0.05
STEP = 1 / F_CHANNEL / 50
STOP = 60e-9
RING_START = 0.5e-9
LOAD_OHM = 50e3
TOP = "monitor_harness"
# offset of the output from its channel, and the figure it is printed under
CASES = ((+0.02, "flagged_2pct"), (-0.02, "flagged_2pct"), (+0.005, "flagged_half_pct"), (-0.005, "flagged_half_pct"))


def bias_outputs(netlist: Path) -> list[str]:
    """bias_gen's ports, read from the netlist so that new outputs are loaded too."""
    text = netlist.read_text()
    match = re.search(r"(?im)^\.subckt\s+bias_gen\s+((?:.*\n\+.*)*.*)$", text)
    if not match:
        raise BenchError(f"{netlist} has no bias_gen")
    ports = " ".join(line.lstrip("+") for line in match[1].splitlines()).split()
    ports = [p for p in ports if "=" not in p]
    if ports[0] != "en" or ports[-2:] != ["vdd", "vss"] or "ib_ring" not in ports:
        raise BenchError(f"bias_gen ports {ports} are not en, the outputs with ib_ring, vdd, vss")
    return ports[1:-2]


def ring_deck(corner: Corner, runs: list[tuple[int, float]]) -> str:
    """The ring fed by bias_gen, one transient for each (band, control) in one ngspice process."""
    vdd = corner.vdd
    outputs = bias_outputs(corner.netlist)
    lines = [corner.preamble("simsplit monitor bench: ring frequency around the channel")]
    lines.append(f"Vbias_en bias_en 0 {vdd}")
    lines.append(f"Ven en_src 0 pwl(0 0 {RING_START} 0 {RING_START + 0.1e-9} {vdd})\nRen en_src en 50")
    lines.append(f"Xbias bias_en {' '.join(outputs)} vdd 0 bias_gen")
    lines += [f"Rload_{name} {name} 0 {LOAD_OHM:.0f}" for name in outputs if name != "ib_ring"]
    # control through the output network of a filter half
    lines.append("Vctl ctl_src 0 0.9\nRctl ctl_src va 10k\nCctl va 0 1.3p\nRsame va vb 1")
    for k in range(3):
        lines.append(f"Vband{k} band{k}_src 0 0\nRband{k} band{k}_src band{k} 50")
    lines.append("Xring va vb band2 band1 band0 ib_ring en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring_vco")
    lines.append("Cdivider ph0 0 15f")
    lines.append("Xout ph4 en clk_out vdd 0 output_buffer\nCload clk_out 0 250f")
    lines.append(".option method=trap")
    lines.append(".control\nset num_threads=1")
    for band, control in runs:
        levels = bits("band", band, 3)
        for k in range(3):
            lines.append(f"alter Vband{k} dc = {vdd * levels[f'band{k}']}")
        lines.append(f"alter Vctl dc = {control:.5f}")
        lines.append(f"tran {STEP:.4e} {STOP:.4e} 0 {STEP:.4e}")
        lines.append("let period = 0")
        lines.append(f"meas tran period trig v(ph0) val={vdd / 2} rise=6 targ v(ph0) val={vdd / 2} rise=26")
        lines.append(f'if period gt 0\n  let f = 20 / period\n  echo "frequency = $&f"\nelse\n'
                     f'  echo "frequency = 0"\nend\ndestroy all')
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def ring_runs(corner: Corner, runs: list[tuple[int, float]], name: str) -> list[float]:
    output = corner.run(ring_deck(corner, runs), "ring", name)
    freqs = printed(output, "frequency")
    if len(freqs) != len(runs) or min(freqs) <= 0:
        raise BenchError(f"ring runs {runs}: no steady oscillation ({freqs})")
    return freqs


def corner_ring(corner: Corner) -> tuple[int, RingFit]:
    mid = ring_runs(corner, [(band, VMID) for band in range(8)], "bands")
    band = int(np.argmin([abs(f - F_CHANNEL) for f in mid]))
    guess = min(max(VMID + (F_CHANNEL - mid[band]) / GAIN_GUESS, 0.5), 1.3)
    controls = [guess - PROBE_STEP, guess, guess + PROBE_STEP]
    freqs = ring_runs(corner, [(band, v) for v in controls], "probe")
    return band, fit_ring(controls, freqs, F_CHANNEL)


def run_monitor(workdir: Path, ring: RingFit) -> list[dict]:
    from cocotb_tools.runner import get_runner

    sources = [ROOT / "rtl" / "simsplit_logic_pkg.sv"] + sorted(
        p for p in (ROOT / "rtl").glob("*.sv") if p.name != "simsplit_logic_pkg.sv") + [HERE / "monitor_harness.sv"]
    runner = get_runner("icarus")
    build_dir = workdir / "build_monitor"
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=build_dir, always=True,
                     timescale=("1ps", "1fs"), build_args=["-g2012"], log_file=workdir / "build.log")
    except (Exception, SystemExit) as error:
        log = workdir / "build.log"
        raise BenchError(f"Icarus could not build {TOP}: {error}\n{log.read_text()[-3000:] if log.is_file() else ''}")

    setup = workdir / "monitor_setup.json"
    results = workdir / "monitor_results.jsonl"
    results.unlink(missing_ok=True)
    setup.write_text(json.dumps({"n_div": N_DIV, "cases": [offset for offset, _ in CASES],
                                 "ring": ring.as_dict()}))
    xml_path = workdir / "monitor.xml"
    xml_path.unlink(missing_ok=True)
    try:
        runner.test(test_module="test_monitor", hdl_toplevel=TOP, build_dir=build_dir, test_dir=HERE,
                    results_xml=str(xml_path), log_file=workdir / "monitor.log",
                    extra_env={"MONITOR_SETUP": str(setup), "MONITOR_RESULTS": str(results)})
    except (Exception, SystemExit) as error:
        raise BenchError(f"the monitor run stopped: {error!r}")
    if not xml_path.is_file():
        raise BenchError("the monitor run left no results file")
    for case in ElementTree.parse(xml_path).iter("testcase"):
        if case.find("failure") is not None or case.find("error") is not None:
            raise BenchError(f"the monitor run failed: {case.get('name')}, see {workdir / 'monitor.log'}")
    if not results.is_file():
        raise BenchError("the monitor run wrote no results")
    entries = [json.loads(line) for line in results.read_text().splitlines() if line.strip()]
    if sorted(e["offset"] for e in entries) != sorted(offset for offset, _ in CASES):
        raise BenchError(f"the monitor run covered {[e['offset'] for e in entries]}, not every case")
    return entries


def main() -> int:
    started = time.time()
    corner = Corner()
    band, ring = corner_ring(corner)
    print(f"ring at {corner.name}: band {band}, lock at {ring.lock_voltage:.4f} V, "
          f"K_VCO {ring.gain_at_lock / 1e6:.1f} MHz/V around {F_CHANNEL / 1e6:.1f} MHz (schematic)")
    entries = run_monitor(corner.workdir, ring)
    by_offset = {e["offset"]: e for e in entries}
    for offset, figure in CASES:
        e = by_offset[offset]
        print(f"output {100 * e['actual_offset']:+.3f} % off at {e['control']:.4f} V: window counts "
              f"{e['counts']}, flags {e['flags']}")
        print(f"{figure} = {1 if e['flags'] else 0}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime) / 60:.2f}")
    print(f"wall_minutes = {(time.time() - started) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"monitor bench cannot run: {error}", file=sys.stderr)
        sys.exit(1)
