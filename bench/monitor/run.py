"""Monitor bench: the logic's frequency monitor around the corner's ring, 0.5 % and 2 % off the channel."""
import json
import os
import re
import resource
import sys
import time
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))
from bench.simulation import BenchError, Corner, bits  # noqa: E402
from ring_gain import CONTROL_HIGH, CONTROL_LOW, RingFit, RingGainError, fit_ring  # noqa: E402

F_REF = 32e6
N_DIV = 21.9
F_CHANNEL = N_DIV * F_REF
VMID = 0.9
STEP = 1 / F_CHANNEL / 50
RING_START = 0.5e-9
LOAD_OHM = 50e3
TOP = "monitor_harness"
# offset of the output from its channel, and the figure it is printed under
CASES = ((+0.02, "flagged_2pct"), (-0.02, "flagged_2pct"), (+0.005, "flagged_half_pct"), (-0.005, "flagged_half_pct"))
# Controls across the window at which the chosen band is measured before the cases.
WINDOW_GRID = (0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35)
# A case counts only where the ring makes its offset or a harder one, at most ACCEPTED
# beyond it: a flag case 1.95 to 2 % off and a silent case 0.5 to 0.55 % off. Readings
# scatter by about 0.03 %, so each round aims for the middle of that band.
ACCEPTED = 5e-4
CASE_ROUNDS = 4
FLAG_LIMIT = 0.01


@dataclass(frozen=True)
class Reading:
    """Two windows of some ph0 periods each from the first rise after delay, in a run to stop."""
    delay: float
    stop: float
    periods: int
    tolerance: float


# The ring's enable kicks va and ib_ring, and the ring then runs fast for a while: at ff
# 0.3 % after 20 ns and 0.01 % after 100 ns, at ss 0.16 % after 120 ns and 0.05 % after
# 200 ns. Locating the channel in a band needs a few percent at most, so those runs are
# short and accept 3 % between their windows. Each case is read from 200 ns on, where
# two windows of 20 periods must agree within 0.05 %, half a count in a 1024-cycle window.
# A control step inside one transient kicked the ring again, 0.07 % at ff 75 ns later,
# so every case starts from its own enable.
COARSE = Reading(delay=8e-9, stop=60e-9, periods=10, tolerance=3e-2)
PRECISE = Reading(delay=200e-9, stop=265e-9, periods=20, tolerance=5e-4)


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


def circuit_lines(corner: Corner, control_source: str) -> list[str]:
    """The ring fed by bias_gen, its control through the output network of a filter half."""
    vdd = corner.vdd
    outputs = bias_outputs(corner.netlist)
    lines = [corner.preamble("simsplit monitor bench: ring frequency around the channel")]
    lines.append(f"Vbias_en bias_en 0 {vdd}")
    lines.append(f"Ven en_src 0 pwl(0 0 {RING_START} 0 {RING_START + 0.1e-9} {vdd})\nRen en_src en 50")
    lines.append(f"Xbias bias_en {' '.join(outputs)} vdd 0 bias_gen")
    lines += [f"Rload_{name} {name} 0 {LOAD_OHM:.0f}" for name in outputs if name != "ib_ring"]
    lines.append(f"Vctl ctl_src 0 {control_source}\nRctl ctl_src va 10k\nCctl va 0 1.3p\nRsame va vb 1")
    for k in range(3):
        lines.append(f"Vband{k} band{k}_src 0 0\nRband{k} band{k}_src band{k} 50")
    lines.append("Xring va vb band2 band1 band0 ib_ring en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring_vco")
    lines.append("Cdivider ph0 0 15f")
    lines.append("Xout ph4 en clk_out vdd 0 output_buffer\nCload clk_out 0 250f")
    lines.append(".option method=trap")
    lines.append(".control\nset num_threads=1")
    return lines


def reading_lines(vdd: float, delay: float, periods: int) -> list[str]:
    """Two windows of ph0 periods from the first rise after delay, printed as one frequency line."""
    half = vdd / 2
    # A failed measure keeps its last value, so both are cleared first.
    lines = ["let early = 0\nlet late = 0"]
    for name, first in (("early", 1), ("late", 1 + periods)):
        lines.append(f"meas tran {name} trig v(ph0) val={half} td={delay:.4e} rise={first} "
                     f"targ v(ph0) val={half} td={delay:.4e} rise={first + periods}")
    lines.append(f"if early gt 0 and late gt 0\n  let f_early = {periods} / early\n  let f_late = {periods} / late\n"
                 '  echo "frequency = $&f_early $&f_late"\nelse\n  echo "frequency = 0 0"\nend')
    return lines


def band_lines(band: int, vdd: float) -> list[str]:
    levels = bits("band", band, 3)
    return [f"alter Vband{k} dc = {vdd * levels[f'band{k}']}" for k in range(3)]


def ring_deck(corner: Corner, runs: list[tuple[int, float]], reading: Reading) -> str:
    """One transient for each (band, control) in one ngspice process."""
    lines = circuit_lines(corner, f"{VMID}")
    for band, control in runs:
        lines += band_lines(band, corner.vdd)
        lines.append(f"alter Vctl dc = {control:.5f}")
        lines.append(f"tran {STEP:.4e} {reading.stop:.4e} 0 {STEP:.4e}")
        lines += reading_lines(corner.vdd, reading.delay, reading.periods)
        lines.append("destroy all")
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def frequency_pairs(output: str) -> list[tuple[float, float]]:
    """The (first half, second half) frequency of every run, from the deck's printout."""
    pairs = []
    for line in re.findall(r"(?m)^frequency = (.*)$", output):
        try:
            early, late = (float(word) for word in line.split())
        except ValueError:
            raise BenchError(f"unreadable ring frequency line: {line!r}")
        pairs.append((early, late))
    return pairs


def steady_frequencies(pairs, runs, tolerance: float) -> list[float]:
    """Frequencies over both windows of each run; a run that stalled or still settles fails."""
    if len(pairs) != len(runs):
        raise BenchError(f"{len(pairs)} ring frequencies for {len(runs)} runs")
    freqs = []
    for (band, control), (early, late) in zip(runs, pairs):
        if not (early > 0 and late > 0):
            raise BenchError(f"band {band} at {control:.4f} V: no steady oscillation")
        if abs(early / late - 1) > tolerance:
            raise BenchError(f"band {band} at {control:.4f} V still settles: {early / 1e6:.3f} MHz "
                             f"then {late / 1e6:.3f} MHz")
        freqs.append(2 / (1 / early + 1 / late))
    return freqs


def ring_runs(corner: Corner, runs: list[tuple[int, float]], name: str, reading: Reading = COARSE) -> list[float]:
    output = corner.run(ring_deck(corner, runs, reading), "ring", name)
    freqs = steady_frequencies(frequency_pairs(output), runs, reading.tolerance)
    for (band, control), (early, late) in zip(runs, frequency_pairs(output)):
        if reading.delay + reading.periods * (1 / early + 1 / late) + 1 / late > reading.stop:
            raise BenchError(f"band {band} at {control:.4f} V: {2 * reading.periods} periods at "
                             f"{early / 1e6:.1f} MHz do not fit the run")
    return printed_frequencies(runs, freqs)


def printed_frequencies(runs, freqs) -> list[float]:
    for (band, control), f in zip(runs, freqs):
        print(f"ring band {band} at {control:.4f} V: {f / 1e6:.3f} MHz")
    return freqs


def nearest_band(freqs_at_mid) -> int:
    """The band the logic's search keeps: the one whose count at vmid lies nearest the channel's."""
    return int(np.argmin([abs(f - F_CHANNEL) for f in freqs_at_mid]))


def window_estimate(controls, freqs, band: int) -> RingFit:
    """The lock voltage and gain from the three window points nearest the channel."""
    order = np.argsort(controls)
    controls, freqs = np.asarray(controls)[order], np.asarray(freqs)[order]
    if np.any(np.diff(freqs) <= 0):
        raise BenchError(f"band {band}: frequency does not rise with control over the window: {freqs}")
    if not freqs[0] <= F_CHANNEL <= freqs[-1]:
        raise BenchError(f"band {band} spans {freqs[0] / 1e6:.1f} to {freqs[-1] / 1e6:.1f} MHz over "
                         f"{controls[0]:.2f} to {controls[-1]:.2f} V and misses the {F_CHANNEL / 1e6:.1f} MHz channel")
    above = int(np.searchsorted(freqs, F_CHANNEL))
    first = min(max(above - 1, 0), len(freqs) - 3)
    chosen = slice(first, first + 3)
    return fit_ring(controls[chosen], freqs[chosen], F_CHANNEL)


def aim(offset: float) -> float:
    """The offset a round aims for, inside the accepted band on the hard side of the case."""
    harder = 1 if abs(offset) < FLAG_LIMIT else -1
    return offset + np.sign(offset) * harder * ACCEPTED / 2


def accepted(offset: float, actual: float) -> bool:
    """True where the output lies at the case's offset or up to ACCEPTED harder, on the same side."""
    if np.sign(actual) != np.sign(offset):
        return False
    beyond = abs(actual) - abs(offset) if abs(offset) < FLAG_LIMIT else abs(offset) - abs(actual)
    return 0 <= beyond <= ACCEPTED


def corner_ring(corner: Corner) -> tuple[int, RingFit, list[dict]]:
    """The band, the fit around the channel, and the ring measured at each case's offset."""
    mid = ring_runs(corner, [(band, VMID) for band in range(8)], "bands")
    band = nearest_band(mid)
    grid = [v for v in WINDOW_GRID if v != VMID]
    window = ring_runs(corner, [(band, v) for v in grid], "window")
    fit = window_estimate(grid + [VMID], window + [mid[band]], band)

    # The fit from the window sets each case's control, and the ring measured there decides
    # the case. Later rounds refit on every case point until each case lies in its band.
    offsets = [offset for offset, _ in CASES]
    near_controls, near_freqs = [], []
    for round_number in range(CASE_ROUNDS):
        controls = [fit.control_at(F_CHANNEL * (1 + aim(offset))) for offset in offsets]
        if not all(CONTROL_LOW <= v <= CONTROL_HIGH for v in controls):
            raise BenchError(f"band {band}: case controls {controls} leave the control window")
        measured = ring_runs(corner, [(band, v) for v in controls], f"cases{round_number}", PRECISE)
        near_controls += controls
        near_freqs += measured
        actual = [f / F_CHANNEL - 1 for f in measured]
        print(f"case round {round_number}: output {', '.join(f'{100 * a:+.4f}' for a in actual)} % off the channel")
        fit = fit_ring(near_controls, near_freqs, F_CHANNEL)
        if all(accepted(offset, a) for offset, a in zip(offsets, actual)):
            cases = [{"offset": offset, "control": v, "frequency": f}
                     for offset, v, f in zip(offsets, controls, measured)]
            return band, fit, cases
    raise BenchError(f"band {band}: the cases did not reach their offsets in {CASE_ROUNDS} rounds")


def run_monitor(workdir: Path, cases: list[dict]) -> list[dict]:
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
    setup.write_text(json.dumps({"n_div": N_DIV, "f_channel": F_CHANNEL, "cases": cases}))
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


def figure_value(figure: str, entry: dict) -> int:
    """1 when the monitor behaved as a flag: at 2 % every window flags, at 0.5 % any window does."""
    if figure == "flagged_2pct":
        return int(len(entry["flags"]) == len(entry["counts"]) > 0)
    return int(len(entry["flags"]) > 0)


def main() -> int:
    started = time.time()
    corner = Corner()
    band, ring, cases = corner_ring(corner)
    print(f"ring at {corner.name}: band {band}, lock at {ring.lock_voltage:.4f} V, "
          f"K_VCO {ring.gain_at_lock / 1e6:.1f} MHz/V around {F_CHANNEL / 1e6:.1f} MHz (schematic)")
    entries = run_monitor(corner.workdir, cases)
    by_offset = {e["offset"]: e for e in entries}
    for offset, figure in CASES:
        e = by_offset[offset]
        print(f"output {100 * e['actual_offset']:+.3f} % off at {e['control']:.4f} V: window counts "
              f"{e['counts']}, {len(e['flags'])} of {len(e['counts'])} windows flagged")
        print(f"{figure} = {figure_value(figure, e)}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime) / 60:.2f}")
    print(f"wall_minutes = {(time.time() - started) / 60:.2f}")
    print(f"# load average: {' '.join(f'{value:.2f}' for value in os.getloadavg())}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, RingGainError) as error:
        print(f"monitor bench cannot run: {error}", file=sys.stderr)
        sys.exit(1)
