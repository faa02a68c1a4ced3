"""Closed-loop bench: block measurements at the corner, then the loop with the logic co-simulated."""
import argparse
import contextlib
import fcntl
import os
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from bench import measure  # noqa: E402
from bench.simulation import BenchError, Corner, bits, printed  # noqa: E402,F401
from bench.simulation import F_REF, F_TARGET, N_DIV, N_FRAC, N_INT, T_REF  # noqa: E402,F401
from model import linear_loop  # noqa: E402

T_VCO = 1 / F_TARGET
STEP = T_VCO / 50
SETTLING_STEP = 250e-12
KVCO_NOMINAL = 250e6
TRIM_NOMINAL = 16
START_ERROR = 1e-9
PEDESTAL = 1.5 * T_VCO
# I_P for the model is the slope of the pump's charge between these leads, at the lock voltage
IP_LEADS = (1.0 * T_VCO, 2.0 * T_VCO)
# lock_us places a lock only where two 32-cycle windows and the 64 cycles of its final mean
# follow, so 256 cycles can show a lock as late as the 4 us limit (cycle 128).
RUN_CYCLES = 256
SLICE = 0.3e-6
CHECK_CYCLES = 10
CHECK_LEAD = 300e-12
RESET = (1.0e-9, 2.0e-9)
SHUNT_OHM = 1e9
TRANSISTOR_SLICE_LENGTH = 315e-9
SETTLE_CYCLES = 2
PFD_LAG = 2e-9
# The behavioural ring of the settling run is enabled this late. The pump's trimmed sources
# take 30 to 45 ns to come up once trim is driven, and a DAC window before then sinks its
# pedestal with only part of the UP pulse that balances it.
OSCILLATOR_START = 60e-9
# The DAC window opens 3 T_VCO before div_pfd (the divider bench's window row).
DAC_WINDOW_LEAD = 3 * T_VCO
# the settling run's halves at the first comparison, in common mode from the preset
START_COMMON_LIMIT = 1e-3
SLICE_LENGTH = 250e-9
LOGIC_POWER_FILE = ROOT / "flow" / "logic_power.txt"
CPU_AIM_MIN = 65.0

# ring fit and the core ring's frequency
# Every deck that holds the ring enables it from time zero, and its operating point holds the
# ring's start state (one error, at stage 0, as the ring's own start devices set it with en low)
# and the one-shot's timer high, so that the bias line's bypass is closed as in the first
# microseconds after an enable, through .ic, with the 1 Gohm shunt that lets the whole
# transistor deck's gmin stepping finish. The bias line then starts where it runs: a ring deck so
# started ran within 0.0005 % of its settled frequency from 10 ns on and its bias line moved by
# under 1 uV over 150 ns (tt), where an enable at 0.5 ns kicked the line and left 0.3 to 1.4 %
# to settle with 35 to 80 ns. With the bypass open the shunt's 0.75 nA through the line's
# filter resistor would hold the line 0.36 mV (about 0.1 %) below where the chip has it.
# So the fit is a set of short runs, each from its own control point's operating point, side
# by side, and no run waits for the bias line.
RING_START_STATE = (("p0", "n1", "p2", "n3"), ("n0", "p1", "n2", "p3"))
# The logic sets the band at its first div_clk, about 30 ns in, which kicks the bias line; the
# line settles with about 35 ns at tt and 76 ns at ss, so the core ring is read from 250 ns on
# (from 125 ns, a ring settling as at ss still moved 0.03 to 0.05 % between the window's halves).
# Halves of the window that differ show a ring still settling.
RING_WINDOW = (250e-9, 313e-9)
RING_SETTLE_LIMIT = 2e-4
# (length, settle) of one short run
BAND_RUN = (25e-9, 8e-9)
FIT_RUN = (50e-9, 10e-9)
TUNING_CONTROLS = (0.6, 0.75, 0.9, 1.05, 1.2)
PROBE = 0.01
FIT_TOLERANCE = 1e-4
FIT_ROUNDS = 3
BAND_DRIFT_LIMIT = 1e-2
TUNING_DRIFT_LIMIT = 1e-3
PROBE_DRIFT_LIMIT = FIT_TOLERANCE
# ngspice processes of one bench at a time (sign-off runs corners side by side)
MAX_PROCESSES = int(os.environ.get("LOOP_PROCESSES", "5"))
# Trapezoidal integration runs this ring slow by about 5e-6 of its frequency per ps squared of
# step. At one maximum step the whole core takes more small steps than the ring deck, and at
# the 28.5 ps maximum it also takes long ones, so the core ring read 0.12 % under the fit at ff.
# The ring runs and the transistor slice therefore share one maximum step, short enough that
# the two decks' different step patterns leave under 0.02 %. The check runs take 50 steps a
# VCO cycle, since the pair is judged by its difference, which cancels the ring's shift with
# the step (at tt the control difference read 4.433 mV at STEP and 4.411 at RING_STEP).
RING_STEP = 0.4 * STEP
RING_OFFSET_LIMIT_PCT = 0.05

LOGIC_PORTS = ("p3 p2 p1 p0 neg mag5 mag4 mag3 mag2 mag1 mag0 sel band2 band1 band0 "
               "trim4 trim3 trim2 trim1 trim0 tie hold lms_reset").split()
# Core ports after the logic's that the track state holds low through a kit tie cell.
TIED_LOW_PORTS: tuple[str, ...] = ("preset_en", "preset_sel1", "preset_sel0")
CORE_CONTROL_PORTS = (*LOGIC_PORTS, *TIED_LOW_PORTS)


# block step: the ring at the corner, with the core's loads

def bias_lines(enable: str, fed=("ib_ring",)) -> list[str]:
    """bias_gen with every current output not fed to a block loaded as a 10 uA input would load it."""
    text = (ROOT / "spice" / "bias_gen.sp").read_text()
    found = re.search(r"(?im)^\.subckt\s+bias_gen\s+(.*)$", text)
    if not found:
        raise BenchError("spice/bias_gen.sp has no subcircuit bias_gen")
    ports = found.group(1).split()
    if ports[0] != "en" or ports[-2:] != ["vdd", "vss"] or "ib_ring" not in ports:
        raise BenchError(f"bias_gen has ports {ports}, expected en, ib_ring, ..., vdd, vss")
    nets = [enable, *ports[1:-2], "vdd", "0"]
    lines = ["Xbias " + " ".join(nets) + " bias_gen"]
    lines += [f"Rload_{port} {port} 0 50k" for port in ports[1:-2] if port not in fed]
    return lines


def ring_start_ic(prefix: str, vdd: float) -> str:
    """The .ic line that holds the ring's start state through its operating point."""
    low, high = RING_START_STATE
    return ".ic " + " ".join([f"v({prefix}{node})=0" for node in low]
                             + [f"v({prefix}{node})={vdd:.4f}" for node in (*high, "timer")])


_process_slots = threading.BoundedSemaphore(MAX_PROCESSES)


class SharedSlot:
    """One of MAX_PROCESSES slots shared by every bench given the same LOOP_SLOT_DIR.

    Benches at several corners side by side then hold MAX_PROCESSES ngspice processes
    among them; each slot is a file locked while a run holds it.
    """

    def __init__(self, folder: Path, count: int = MAX_PROCESSES, poll: float = 1.0):
        self.folder, self.count, self.poll = Path(folder), count, poll
        self.handle = None

    def __enter__(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        while True:
            for index in range(self.count):
                handle = open(self.folder / f"slot{index}", "a")
                try:
                    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    handle.close()
                    continue
                self.handle = handle
                return self
            time.sleep(self.poll)

    def __exit__(self, *exc):
        fcntl.flock(self.handle, fcntl.LOCK_UN)
        self.handle.close()
        self.handle = None
        return False


def run_deck(corner: Corner, deck_text: str, folder: str, name: str) -> str:
    """corner.run, at most MAX_PROCESSES at a time, printing the run's CPU with the load beside it."""
    shared = os.environ.get("LOOP_SLOT_DIR")
    with _process_slots, (SharedSlot(Path(shared)) if shared else contextlib.nullcontext()):
        output = corner.run(deck_text, folder, name)
    key = f"{folder}/{name}"
    print(f"run {key}: {corner.cpu_by_run.get(key, 0.0) / 60:.2f} CPU min, "
          f"load {corner.load_by_run.get(key, '')}", flush=True)
    return output


def ring_deck(corner: Corner, points, length: float, name: str, step: float) -> str:
    """Short runs of the ring with the core's loads, one transient a (band, control) point.

    Each transient starts from its own operating point, with the ring enabled and held in
    its start state, and writes {name}_{k}_waves.txt.
    """
    vdd = corner.vdd
    lines = [corner.preamble("simsplit loop bench: ring runs with the core's loads")]
    lines.append(f".include {ROOT}/spice/divider_chain.sp")
    lines.append(f"Vbias_en bias_en 0 {vdd}")
    lines.append(f"Vring_en ring_en 0 {vdd}")
    lines += bias_lines("bias_en")
    first_band, first_control = points[0]
    for k in range(3):
        lines.append(f"Vband_source{k} band_source{k} 0 {vdd * bits('band', first_band, 3)[f'band{k}']:.4f}")
        lines.append(f"Xband_buffer{k} band_source{k} 0 0 vdd vdd band{k} sky130_fd_sc_hd__buf_2")
    lines.append(f"Vctl va 0 {first_control:.6f}")
    lines.append("Rsame va vb 1")
    lines.append("Xring va vb band2 band1 band0 ib_ring ring_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring_vco")
    lines.append("Xout ph4 ring_en clk_out vdd 0 output_buffer\nCload clk_out 0 250f")
    lines.append("Xdivider ph0 0 0 0 0 div_pfd dac_window div_clk vdd 0 divider_chain")
    # the core's wire loads around the ring
    lines.append("Cw_ib_ring ib_ring 0 20f\nCw_va va 0 30f\nCw_vb vb 0 30f\nCw_ph0 ph0 0 10f\nCw_ph4 ph4 0 10f")
    lines.append("Cw_div_pfd div_pfd 0 10f\nCw_window dac_window 0 20f")
    lines.append(ring_start_ic("xring.", vdd))
    lines.append(f".option rshunt={SHUNT_OHM:.0e}")
    lines.append(".options klu")
    lines.append(".control\nset num_threads=1")
    for index, (band, control) in enumerate(points):
        if index:
            for k in range(3):
                lines.append(f"alter Vband_source{k} dc = {vdd * bits('band', band, 3)[f'band{k}']:.4f}")
            lines.append(f"alter Vctl dc = {control:.6f}")
        lines.append(f"tran {step:.4e} {length:.4e} 0 {step:.4e}")
        lines.append(f"wrdata {name}_{index}_waves.txt v(ph0) v(xring.bias_line)")
    lines.append('echo "ring_done = 1"')
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def ring_runs(corner: Corner, name: str, points, run, step: float = RING_STEP,
              drift_limit: float = BAND_DRIFT_LIMIT) -> tuple[list[float], list[dict]]:
    """Frequency of the ring at every (band, control) point, each a short run of one process.

    run is (length, settle); each run is read from settle on and fails if the halves of
    its window differ by more than drift_limit.
    """
    length, _ = run
    # each process has a folder of its own, since each writes its standard cells there
    folder = f"fit/{name}"
    output = run_deck(corner, ring_deck(corner, points, length, name, step), folder, name)
    printed(output, "ring_done")
    freqs, decks = [], []
    for index, (band, control) in enumerate(points):
        path = corner.workdir / folder / f"{name}_{index}_waves.txt"
        if not path.is_file():
            raise BenchError(f"{folder} wrote no {path.name}")
        data = np.loadtxt(path)
        if data.ndim != 2 or data.shape[1] != 4:
            raise BenchError(f"{folder}/{path.name} has {data.shape} columns, expected ph0 and the bias line")
        edges = measure.edge_times(data[:, 0], data[:, 1], corner.vdd / 2)
        freqs.append(run_frequency(edges, run, drift_limit, f"{name}: ring band {band} at {control:.4f} V"))
        decks.append({"edges": edges, "t": data[:, 0], "bias_line": data[:, 3]})
    return freqs, decks


def run_frequency(edges, run, drift_limit: float, label: str) -> float:
    """The ring's frequency over one short run from its settle time on, checked for settling."""
    length, settle = run
    t0, t1 = settle, length - 0.2e-9
    try:
        frequency = measure.window_frequency(edges, t0, t1, minimum=6)
        drift = measure.window_drift(edges, t0, t1, minimum=3)
    except ValueError as err:
        raise BenchError(f"{label} shows no steady oscillation ({err})") from err
    if abs(drift) > drift_limit:
        raise BenchError(f"{label} still settles, its window's halves differ by {100 * drift:+.4f} % "
                         f"(limit {100 * drift_limit:.4f} %)")
    return frequency


def side_by_side(jobs: dict) -> dict:
    """Runs each job (a function of no argument) in its own thread and returns their results by name."""
    with ThreadPoolExecutor(max_workers=max(1, len(jobs))) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def lock_point(corner: Corner):
    """The band nearest the channel at vmid, its lock voltage, gain and tuning table.

    Each band at vmid runs in its own process; then each tuning point of the nearest band,
    and each point of a probe round around the fitted lock voltage, until the ring makes the
    channel there within 0.01 %. Every point is a short run from its own operating point,
    and the table takes the last probe round with the tuning points outside its span. The
    deck returned is the run at the lock voltage, whose bias line is set beside the core's.
    """
    vmid = corner.vdd / 2
    # the band pick needs 1 %, so it runs at the coarser step
    picks = side_by_side({band: (lambda band=band: ring_runs(corner, f"ring_band{band}", [(band, vmid)],
                                                            BAND_RUN, STEP, BAND_DRIFT_LIMIT)[0][0])
                          for band in range(8)})
    at_mid = [picks[band] for band in range(8)]
    for band, frequency in enumerate(at_mid):
        print(f"band{band}_vmid_mhz = {frequency / 1e6:.2f}")
    band = int(np.argmin([abs(f - F_TARGET) for f in at_mid]))
    tuned = side_by_side({k: (lambda k=k: ring_runs(corner, f"ring_tuning{k}", [(band, TUNING_CONTROLS[k])],
                                                    FIT_RUN, RING_STEP, TUNING_DRIFT_LIMIT)[0][0])
                          for k in range(len(TUNING_CONTROLS))})
    swept = [tuned[k] for k in range(len(TUNING_CONTROLS))]
    tuning = list(zip(TUNING_CONTROLS, swept))
    if not swept[0] < F_TARGET < swept[-1]:
        raise BenchError(f"band {band} spans {swept[0] / 1e6:.1f} to {swept[-1] / 1e6:.1f} MHz "
                         "and misses the channel")
    vlock = float(np.polyval(np.polyfit(swept, TUNING_CONTROLS, 2), F_TARGET))
    converged = False
    for round_number in range(FIT_ROUNDS):
        probe = [vlock, vlock - PROBE, vlock + PROBE]
        results = side_by_side({k: (lambda k=k: ring_runs(corner, f"ring_probe{round_number}_{k}",
                                                          [(band, probe[k])], FIT_RUN, RING_STEP,
                                                          PROBE_DRIFT_LIMIT))
                                for k in range(3)})
        measured = [results[k][0][0] for k in range(3)]
        deck = results[0][1][0]
        kvco = (measured[2] - measured[1]) / (2 * PROBE)
        if kvco <= 0:
            raise BenchError(f"the ring's frequency falls with its control at {vlock:.4f} V")
        probes = list(zip(probe, measured))
        error = measured[0] / F_TARGET - 1
        print(f"fit_round{round_number}_error_pct = {100 * error:.4f}")
        print(f"fit_round{round_number}_kvco_mhz_per_v = {kvco / 1e6:.1f}")
        if abs(error) < FIT_TOLERANCE:
            converged = True
            break
        vlock += (F_TARGET - measured[0]) / kvco
    print(f"fit_converged = {int(converged)}")
    if not converged:
        raise BenchError(f"the ring fit of band {band} did not reach the channel within "
                         f"{100 * FIT_TOLERANCE:.2f} % in {FIT_ROUNDS} rounds")
    if not 0.45 <= vlock <= 1.35:
        raise BenchError(f"lock voltage {vlock:.3f} V of band {band} is outside the control window")
    return band, vlock, kvco, fit_table(tuning, probes), deck


def fit_table(tuning, probes) -> tuple[np.ndarray, np.ndarray]:
    """One probe round's points, and the tuning points outside the span it covers."""
    if not probes:
        raise BenchError("the ring fit has no probe point")
    low, high = min(v for v, _ in probes), max(v for v, _ in probes)
    points = [point for point in tuning if not low <= point[0] <= high] + list(probes)
    controls, freqs = zip(*points)
    return tuning_table(controls, freqs)


def tuning_table(controls, freqs) -> tuple[np.ndarray, np.ndarray]:
    """Points sorted by control, dropping any within 1 mV of one kept, for the oscillator model."""
    order = np.argsort(controls, kind="stable")
    kept_v, kept_f = [], []
    for index in order:
        if kept_v and controls[index] - kept_v[-1] < 1e-3:
            continue
        kept_v.append(controls[index])
        kept_f.append(freqs[index])
    if np.any(np.diff(kept_f) <= 0):
        raise BenchError("the ring's frequency does not rise with its control voltage")
    return np.array(kept_v), np.array(kept_f)


def scaled_preset(table, offset: float):
    """The table scaled by the core ring's offset from it, and the control where it makes the channel."""
    controls, freqs = table
    scaled = np.asarray(freqs) * (1 + offset)
    if not scaled[0] < F_TARGET < scaled[-1]:
        raise BenchError("the scaled ring table misses the channel")
    return (controls, scaled), float(np.interp(F_TARGET, scaled, controls))


# block step: pump charge into each half, and the filter half as the kit models it

def pump_deck(corner: Corner, trim: int, lead: float = PEDESTAL, level: float = 0.9,
              with_filter: bool = True) -> str:
    """Charge of one UP pulse of the given lead into each half held at level, and the filter half's AC."""
    levels = bits("trim", trim, 5)
    vdd = corner.vdd
    lines = [corner.preamble("simsplit loop bench: pump charge into each half, filter half")]
    lines.append(f"Ven en 0 {vdd}")
    lines += bias_lines("en", fed=("ib_dump",))
    lines.append("Xref en ib_buf vmid iref_cp iref_dac iref_vtoi vdd 0 ref_buffer")
    lines.append("Rdac vdd iref_dac 20k\nRvtoi vdd iref_vtoi 20k")
    lines.append("Xdump out_a out_b ib_dump vdump vdd 0 dump_follower")
    for k in range(5):
        lines.append(f"Vtrim{k} trim{k} 0 {vdd * levels[f'trim{k}']}")
    # sel changes between the two pulses, outside both integration windows
    lines.append(f"Vsel sel_src 0 pwl(0 {vdd} 28n {vdd} 28.1n 0)\nRsel sel_src sel 1k")
    lines.append(f"Vrst rst_src 0 pwl(0 0 4n 0 4.1n {vdd})\nRrst rst_src rst_n 1k")
    lines.append(f"Vrefp ref_src 0 pulse(0 {vdd} 10n 80p 80p 10n {T_REF})")
    lines.append(f"Vdivp div_src 0 pulse(0 {vdd} {10e-9 + lead:.6e} 80p 80p 10n {T_REF})")
    lines.append("Rrefp ref_src ref 50\nRdivp div_src div 50")
    lines.append("Xpfd ref div rst_n up dn vdd 0 pfd")
    lines.append("Xpump up dn sel trim4 trim3 trim2 trim1 trim0 iref_cp 0 0 0 vdump out_a out_b vdd 0 split_pump")
    lines.append(f"Vout_a out_a 0 {level:.5f}\nVout_b out_b 0 {level:.5f}")
    # a filter half with the core's wire loads, for the AC fit of its values
    lines.append("Iac 0 filter_in dc 0 ac 1\nRfilter_bias filter_in filter_bias 1g")
    lines.append(f"Vfilter_bias filter_bias 0 {vdd / 2:.4f}")
    lines.append("Xfilter filter_in filter_ctl filter_sense vdd 0 loop_filter_half")
    lines.append("Cw_in filter_in 0 40f\nCw_sense filter_sense 0 30f\nCw_ctl filter_ctl 0 30f")
    # KLU serves the transient and the AC analysis alike (it breaks only .noise)
    lines.append(".options klu")
    lines.append(".control\nset num_threads=1")
    lines.append(f"tran {STEP} 75n 0 {STEP}")
    lines.append("let qa = integ(i(Vout_a))\nlet qb = integ(i(Vout_b))")
    lines.append("meas tran qa1 find qa at=8n\nmeas tran qa2 find qa at=25n")
    lines.append("meas tran qb1 find qb at=38n\nmeas tran qb2 find qb at=60n")
    lines.append("let q_a = (qa2 - qa1) * 1e15\nlet q_b = (qb2 - qb1) * 1e15")
    lines.append('echo "q_a_fc = $&q_a"\necho "q_b_fc = $&q_b"')
    if with_filter:
        lines.append("ac dec 10 1e4 1e8")
        lines.append("wrdata filter_ac.txt v(filter_in) v(filter_sense) v(filter_ctl)")
    lines.append('echo "filter_done = 1"')
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def filter_half(path: Path) -> dict:
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 9 or len(data) < 3:
        raise BenchError(f"{path} has {data.shape}, expected rows of three complex voltages")
    f = data[:, 0]
    voltages = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(3)]
    try:
        return measure.filter_half_values(f, *voltages)
    except ValueError as err:
        raise BenchError(f"filter half fit: {err}") from err


# loop decks

def logic_config(band: int, trim: int) -> list[str]:
    config = {"n_int": N_INT, "n_frac": N_FRAC, "seed": 1, "band": band, "trim": trim,
              "tie": 0, "hold": 0, "lms_reset": 0, "cancel": 1}
    first = True
    lines = []
    for key, value in config.items():
        lines.append(f"echo {key} {value} {'>' if first else '>>'} logic_config.txt")
        first = False
    return lines


def settling_core(workdir: Path) -> Path:
    """The core with ring, output buffer and divider replaced by the fitted behavioural block."""
    text = (ROOT / "spice" / "simsplit_core.sp").read_text()
    dropped = ("Xring ", "Xout ", "Xdivider ", "Cw_ph0 ", "Cw_ph4 ")
    lines = [line for line in text.splitlines() if not line.startswith(dropped)]
    end = lines.index(".ends simsplit_core")
    lines[end:end] = ["Xoscillator va vb p3 p2 p1 p0 div_pfd dac_window div_clk ring_en vdd vss oscillator_divider",
                      "Rclk_out clk_out vss 1meg"]
    if sum(line.startswith("Xoscillator") for line in lines) != 1 or len(lines) != len(text.splitlines()) - 3:
        raise BenchError("spice/simsplit_core.sp no longer has the ring, output buffer and divider lines "
                         "that the settling run replaces")
    path = workdir / "settling_core.sp"
    workdir.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def reference_source(vdd: str, t_first_ref, stop: float) -> str:
    """The reference: a 32 MHz pulse from its first edge, or rising edges at the times given.

    Given times, each edge rises over 100 ps and the reference stays high for half a period.
    """
    if np.isscalar(t_first_ref):
        return (f"Vref ref_src 0 pulse(0 {vdd} {float(t_first_ref):.6e} 100p 100p "
                f"{T_REF / 2 - 100e-12:.6e} {T_REF:.6e})")
    edges = np.asarray(t_first_ref, dtype=float)
    if edges.ndim != 1 or len(edges) < 1 or np.any(np.diff(edges) < T_REF / 2 + 0.3e-9) or edges[0] < 0.2e-9:
        raise BenchError("the reference's edges must be increasing, at least half a period apart and after 0.2 ns")
    points = ["0 0"]
    for edge in edges:
        points.append(f"{edge:.6e} 0 {edge + 100e-12:.6e} {vdd}")
        points.append(f"{edge + T_REF / 2:.6e} {vdd} {edge + T_REF / 2 + 100e-12:.6e} 0")
    return "Vref ref_src 0 pwl(" + " ".join(points) + ")"


WAVES = "v(xcore.ref) v(xcore.div_pfd) v(va) v(vb) v(vint) i(Vdd) v(ref_in) v(div_clk)"
SETTLING_WAVES = "v(xcore.sense_a) v(xcore.sense_b)"


def loop_lines(vdd: str, vint: float, band: int, trim: int, preset: tuple, t_first_ref: float,
               pfd_release: float, stop: float, step: float, extra_waves: str = "",
               ring: bool = False, ring_start: float = 0.0) -> list[str]:
    """Sources, logic, core, presets and transient of a loop deck, after its includes.

    ring: the deck holds the transistor ring, which starts from its operating point in its
    start state, as in the ring runs of the fit. t_first_ref may be a list of reference edge
    times in place of the first edge of a periodic reference.
    """
    lines = [reference_source(vdd, t_first_ref, stop),
             "Rref ref_src ref_in 50\nCref ref_in 0 200f",
             "Cload clk_out 0 250f",
             f"Ven en 0 {vdd}",
             (f"Vring_en ring_en 0 pwl(0 0 {ring_start:.4e} 0 {ring_start + 0.1e-9:.4e} {vdd})" if ring_start
              else f"Vring_en ring_en 0 {vdd}")]
    # A falling edge resets the logic, released before the divider's first edge so that band,
    # trim and the modulus are set from the first div_clk on.
    low, high = RESET
    lines.append(f"Vlogic_rst logic_rst_n 0 pwl(0 {vdd} {low} {vdd} {low + 0.1e-9} 0 {high} 0 {high + 0.1e-9} {vdd})")
    # The PFD is released after the DAC window of the cycle before the first comparison.
    lines.append(f"Vpfd_rst pfd_rst_n 0 pwl(0 0 {pfd_release:.6e} 0 {pfd_release + 0.1e-9:.6e} {vdd})")
    lines.append(f"Xlogic div_clk logic_rst_n {' '.join(LOGIC_PORTS)} vdd 0 simsplit_logic")
    for port in TIED_LOW_PORTS:
        lines.append(f"Xtie_{port} 0 0 vdd vdd {port}_high {port} sky130_fd_sc_hd__conb_1")
    lines.append(f"Xcore ref_in en ring_en pfd_rst_n {' '.join(CORE_CONTROL_PORTS)} div_clk clk_out "
                 "cal_high cal_low va vb vint vdd 0 simsplit_core")
    half_a, half_b = preset
    ic = (f"v(xcore.out_a)={half_a:.5f} v(xcore.sense_a)={half_a:.5f} v(va)={half_a:.5f} "
          f"v(xcore.out_b)={half_b:.5f} v(xcore.sense_b)={half_b:.5f} v(vb)={half_b:.5f}")
    lines.append(f".ic {ic} v(vint)={vint:.4f}")
    if ring:
        lines.append(ring_start_ic("xcore.xring.", float(vdd)))
    # The whole transistor deck has no operating point that gmin or source stepping reaches
    # unaided, and ngspice's transient fallback drops the presets above. A shunt of 1 Gohm on
    # every node lets dynamic gmin stepping finish. It draws about 1 nA from each filter node,
    # which moves both halves alike by about 0.03 mV/us, and the loop takes that up.
    lines.append(f".option rshunt={SHUNT_OHM:.0e}")
    lines.append(".options klu")
    lines.append(".control\nset num_threads=1")
    lines.append("shell ln -sf $ROOT/build/logic/logic_cosim.vvp logic_cosim.vvp")
    lines += logic_config(band, trim)
    waves = f"{WAVES} {extra_waves}".strip()
    lines.append(f"save {waves}")
    lines.append(f"tran {STEP:.4e} {stop:.6e} 0 {step:.4e}")
    lines.append(f"wrdata loop_waves.txt {waves}")
    return lines


def loop_deck(corner: Corner, form: str, setup: dict, stop: float, t_first_ref: float,
              step: float, core: Path, pfd_release: float, preset: tuple, trim: int | None = None,
              extra_waves: str = "") -> str:
    """preset: the voltages of half A and half B at time zero."""
    vdd = corner.vdd
    lines = [corner.preamble(f"simsplit closed loop, {form} run")]
    if form == "settling":
        controls, freqs = setup["table"]
        cntl = " ".join(f"{v:.5f}" for v in controls)
        freq = " ".join(f"{f:.7e}" for f in freqs)
        lines.append(f".include {ROOT}/bench/behavioural/divider_chain.sp")
        lines.append(f".include {ROOT}/bench/behavioural/oscillator_divider.sp")
        lines.append(f".model fitted_ring d_osc cntl_array=[{cntl}] freq_array=[{freq}] "
                     "duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p")
    else:
        lines.append(f".include {ROOT}/spice/divider_chain.sp")
    lines.append(f".include {core}")
    lines.append(f".include {ROOT}/bench/logic_cosim.sp")
    lines += loop_lines(str(vdd), vdd / 2, setup["band"], setup["trim"] if trim is None else trim, preset,
                        t_first_ref, pfd_release, stop, step, extra_waves, ring=form != "settling",
                        ring_start=OSCILLATOR_START if form == "settling" else 0.0)
    lines.append('echo "loop_done = 1"')
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


class Run:
    """What one loop run left in its folder: waveforms and the logic's cycle trace.

    shift is the trace line of the comparison that closes the first divider interval
    after start, as the run's slice predicts it. Without it the run reads the shift
    that the bench wrote into the folder before the run.
    """

    def __init__(self, folder: Path, vdd: float, start: float = 0.0, shift: int | None = None):
        waves = folder / "loop_waves.txt"
        if not waves.is_file():
            raise BenchError(f"{waves} is missing")
        data = np.loadtxt(waves)
        if data.ndim != 2 or data.shape[1] not in (12, 14, 16, 18, 20):
            raise BenchError(f"{waves} has {data.shape} columns, expected 12, 14, 16, 18 or 20")
        self.t = data[:, 0]
        self.ref = measure.edge_times(self.t, data[:, 1], vdd / 2)
        self.div = measure.edge_times(self.t, data[:, 3], vdd / 2)
        # divider edges before the first comparison still run at the reset modulus
        self.div = self.div[self.div > start - T_REF / 2]
        self.va, self.vb, self.vint = data[:, 5], data[:, 7], data[:, 9]
        self.current = -data[:, 11]
        # waves after the bench's own, such as the settling run's C1 nodes
        self.extra = data[:, 17::2] if data.shape[1] > 16 else np.empty((len(self.t), 0))
        self.vdd = vdd
        self.trace = read_trace(folder / "logic_trace.txt")
        self.shift = read_shift(folder) if shift is None else shift

    def mismatches(self, shift: int) -> tuple[int, int]:
        """Intervals whose count is not N + y of the trace line at this shift, and intervals compared."""
        counts = np.round(np.diff(self.div) / T_VCO).astype(int)
        y, known = self.trace["y"], self.trace["known"]
        index = np.arange(len(counts)) + shift
        valid = (index >= 0) & (index < len(y))
        valid[valid] &= known[index[valid]]
        return int(np.sum(counts[valid] != N_INT + y[index[valid]])), int(valid.sum())

    def better_shifts(self) -> list[int]:
        """Other shifts within 12 lines that fit the counts better than the predicted one."""
        expected, _ = self.mismatches(self.shift)
        better = []
        for shift in range(self.shift - 12, self.shift + 13):
            errors, compared = self.mismatches(shift)
            if shift != self.shift and compared >= 6 and errors < expected:
                better.append(shift)
        return better

    def aligned(self):
        """Divider edges with the e_cp of each comparison, at the predicted trace alignment.

        Each interval between divider edges counts N + y VCO periods, and e_cp of the
        same trace line belongs to the comparison that closes the interval, so the
        first edge takes the line before the shift.
        """
        mismatches, compared = self.mismatches(self.shift)
        if compared < 6:
            raise BenchError(f"only {compared} divider intervals meet the trace at its predicted alignment")
        index = np.arange(len(self.div)) - 1 + self.shift
        valid = (index >= 0) & (index < len(self.trace["y"]))
        valid[valid] &= self.trace["known"][index[valid]]
        return self.div[valid], self.trace["e_cp"][index[valid]], mismatches, compared

    def phase_error(self):
        t_div, e_cp, _, _ = self.aligned()
        inside = (self.ref > t_div[0] - T_REF / 2) & (self.ref < t_div[-1] + T_REF / 2)
        t_ref, paired = measure.pair_edges(self.ref[inside], t_div)
        return t_ref, measure.phase_error(t_ref, paired, e_cp[np.searchsorted(t_div, paired)], T_VCO)

    def common_mode(self, at: float) -> float:
        return float(np.interp(at, self.t, 0.5 * (self.va + self.vb)))

    def mean_common_mode(self, t0: float, t1: float) -> float:
        if not (self.t[0] <= t0 < t1 <= self.t[-1]):
            raise BenchError(f"the span {t0 * 1e9:.1f} to {t1 * 1e9:.1f} ns lies outside the run")
        inside = (self.t > t0) & (self.t < t1)
        times = np.concatenate(([t0], self.t[inside], [t1]))
        levels = np.concatenate(([self.common_mode(t0)], 0.5 * (self.va + self.vb)[inside], [self.common_mode(t1)]))
        return float(np.trapezoid(levels, times) / (t1 - t0))


def read_shift(folder: Path) -> int:
    path = folder / "expected_shift.txt"
    if not path.is_file():
        raise BenchError(f"{path} is missing: the run has no predicted trace alignment")
    try:
        return int(path.read_text().strip())
    except ValueError as err:
        raise BenchError(f"{path}: garbled shift ({err})") from err


def read_trace(path: Path) -> dict:
    if not path.is_file():
        raise BenchError(f"{path} is missing: the logic wrote no trace")
    y, e_cp, known = [], [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 6:
            raise BenchError(f"{path}:{number}: expected 6 fields, got {len(fields)}")
        if "x" in fields[1:3] or "z" in fields[1:3]:
            y.append(0)
            e_cp.append(0.0)
            known.append(False)
            continue
        try:
            y.append(int(fields[1]))
            e_cp.append(int(fields[2]) / 2**20)
        except ValueError as err:
            raise BenchError(f"{path}:{number}: garbled line ({err})") from err
        known.append(True)
    if not y:
        raise BenchError(f"{path} holds no cycle")
    return {"y": np.array(y), "e_cp": np.array(e_cp), "known": np.array(known)}


def after_reset(clock) -> np.ndarray:
    """The div_clk edges after the logic leaves its reset."""
    clock = np.asarray(clock, dtype=float)
    return clock[clock > RESET[1] + 0.1e-9]


def lines_before_reset(clock, trace: dict) -> int:
    """Trace lines written before the logic's reset: the unknown lines that lead the trace,
    at most one for each div_clk before the reset.

    With the ring running from time zero the transistor divider gives a div_clk at about
    0.6 ns, before the reset, and the logic writes an unknown line for it; an edge read at
    the very start of a run from the divider's operating point writes none.
    """
    before = int(np.count_nonzero(np.asarray(clock, dtype=float) < RESET[0]))
    leading = 0
    while leading < len(trace["known"]) and not trace["known"][leading]:
        leading += 1
    return min(before, leading)


def comparison_line(edges, clock, form: str, logged_before: int = 0) -> int:
    """The trace line whose e_cp belongs to the comparison at the divider edge edges[SETTLE_CYCLES].

    The modulus written at a div_clk sets the cycle after the next, so the comparison's
    quantization error is that of the line written at the div_clk that follows the divider
    edge two before it. The transistor divider may put out a div_clk at start-up with no
    divider edge before it, which takes a trace line of its own, so the lines are counted
    from div_clk and not from the divider edges, after the logged_before lines written
    before the logic's reset.
    """
    clock = after_reset(clock)
    written = float(edges[SETTLE_CYCLES - 2])
    line = int(np.searchsorted(clock, written))
    if line >= len(clock) or clock[line] - written > 3 * T_VCO:
        raise BenchError(f"the {form} slice shows no div_clk within 3 VCO periods after its divider edge "
                         f"at {written * 1e9:.2f} ns")
    return line + logged_before


def first_comparison(edges, clock, trace: dict, form: str, tries: int = 4):
    """The divider edges from the one that opens the first comparison's count, and that comparison's line.

    The comparison is SETTLE_CYCLES edges on. Should the comparison's line be unknown (the
    logic not yet configured), edges are skipped from the start until it is known.
    """
    edges = np.asarray(edges, dtype=float)
    logged_before = lines_before_reset(clock, trace)
    for skip in range(tries):
        usable = edges[skip:]
        if len(usable) < SETTLE_CYCLES + 1:
            break
        try:
            line = comparison_line(usable, clock, form, logged_before)
        except BenchError:
            continue
        if line < len(trace["known"]) and trace["known"][line]:
            return usable, line
    raise BenchError(f"the {form} slice's trace has no known line for a comparison within its first "
                     f"{tries + SETTLE_CYCLES} divider edges ({len(edges)} in the slice)")


def slice_deck(corner: Corner, setup: dict, core: Path, form: str) -> tuple[str, str]:
    """The slice's deck, and the waves it adds to read the core ring (none for the settling form).

    The transistor slice runs at the ring sweeps' step, since the ring's frequency depends on it.
    """
    vlock = setup["vlock"]
    if form == "settling":
        length, step, trim, extra = SLICE_LENGTH, SETTLING_STEP, 0, ""
    else:
        length, step, trim, extra = TRANSISTOR_SLICE_LENGTH, RING_STEP, 0, "v(xcore.ph0) v(xcore.xring.bias_line)"
    return loop_deck(corner, form, setup, length, 5e-9, step, core, 10e-6, (vlock, vlock), trim, extra), extra


def start_slice(corner: Corner, setup: dict, core: Path, form: str) -> dict:
    """Runs the start of a loop deck with the PFD held in reset and returns where the loop should close.

    The comparison edge is the third divider edge, once band, trim and modulus have been set.
    Both slices run with trim 0, so that neither pump nor DAC moves the filter and the divider
    edges come at the ring's own frequency at the preset, as in a run whose windows are
    balanced. The transistor slice also gives the core ring's own frequency at the preset.
    """
    deck, extra = slice_deck(corner, setup, core, form)
    folder = f"{form}_slice"
    run_deck(corner, deck, folder, "loop")
    data = np.loadtxt(corner.workdir / folder / "loop_waves.txt")
    columns = 20 if extra else 16
    if data.ndim != 2 or data.shape[1] != columns:
        raise BenchError(f"the {form} slice wrote {data.shape} columns, expected {columns}")
    t, threshold = data[:, 0], corner.vdd / 2
    edges = measure.edge_times(t, data[:, 3], threshold)
    clock = measure.edge_times(t, data[:, 15], threshold)
    trace = read_trace(corner.workdir / folder / "logic_trace.txt")
    edges, line = first_comparison(edges, clock, trace, form)
    compare = float(edges[SETTLE_CYCLES])
    buffered = measure.edge_times(t, data[:, 1], threshold)
    source = measure.edge_times(t, data[:, 13], threshold)
    if len(buffered) < 2 or len(source) < 2:
        raise BenchError(f"the {form} slice shows no reference edge")
    delay = float(np.median(buffered[:2] - source[:2]))
    if not 0 < delay < 2e-9:
        raise BenchError(f"reference input buffer delay of {delay * 1e12:.0f} ps")
    start = {"compare": compare, "release": float(edges[SETTLE_CYCLES - 1]) + T_VCO + PFD_LAG,
             "delay": delay, "e_cp": float(trace["e_cp"][line]), "shift": line + 1,
             "edges": edges, "line": line, "trace": trace}
    if extra:
        start["ring"] = window_reading(t, measure.edge_times(t, data[:, 17], threshold),
                                       0.5 * (data[:, 5] + data[:, 7]), "transistor slice")
        start["ring"]["bias_line"] = bias_line_reading(t, data[:, 19], "transistor slice")
    return start


def window_halves():
    """RING_WINDOW and its two halves, over which the core ring is compared with the fit."""
    middle = 0.5 * (RING_WINDOW[0] + RING_WINDOW[1])
    return {"window": RING_WINDOW, "first": (RING_WINDOW[0], middle), "second": (middle, RING_WINDOW[1])}


def window_reading(t, edges, control, source: str) -> dict:
    """The ring's frequency over RING_WINDOW and each half, with the mean control over the same edges."""
    # The ring's start kicks the filter nodes by a few mV, which then decay, so the ring is
    # compared with the fit at the control it saw over the same edges.
    t = np.asarray(t, dtype=float)
    control = np.asarray(control, dtype=float)
    reading = {}
    for part, (t0, t1) in window_halves().items():
        try:
            frequency = measure.window_frequency(edges, t0, t1)
        except ValueError as err:
            raise BenchError(f"the {source} gives no ring frequency over {t0 * 1e9:.1f} to "
                             f"{t1 * 1e9:.1f} ns: {err}") from err
        counted = edges[(edges >= t0) & (edges <= t1)]
        inside = (t >= counted[0]) & (t <= counted[-1])
        if np.count_nonzero(inside) < 2:
            raise BenchError(f"the {source} has no samples between its ring edges")
        mean = float(np.trapezoid(control[inside], t[inside]) / (t[inside][-1] - t[inside][0]))
        reading[part] = {"frequency": frequency, "control": mean}
    reading["step"] = float(np.mean(np.diff(t[(t >= RING_WINDOW[0]) & (t <= RING_WINDOW[1])])))
    return reading


def bias_line_reading(t, bias_line, source: str) -> dict:
    """The ring's bias line at the start of a run and its mean over RING_WINDOW."""
    t = np.asarray(t, dtype=float)
    bias_line = np.asarray(bias_line, dtype=float)
    if t.ndim != 1 or t.shape != bias_line.shape or not np.all(np.isfinite(bias_line)):
        raise BenchError(f"the {source}'s bias line is garbled")
    inside = (t >= RING_WINDOW[0]) & (t <= RING_WINDOW[1])
    if t[0] > 0 or np.count_nonzero(inside) < 2:
        raise BenchError(f"the {source} does not cover its start and RING_WINDOW")
    mean = float(np.trapezoid(bias_line[inside], t[inside]) / (t[inside][-1] - t[inside][0]))
    return {"start": float(bias_line[0]), "window": mean}


def ring_offsets(core: dict, table) -> dict:
    """The core ring's offset from the fitted table at the control it saw, over the window and each half."""
    controls, freqs = table
    offsets = {}
    for part in ("window", "first", "second"):
        seen = core[part]
        offsets[part] = seen["frequency"] / float(np.interp(seen["control"], controls, freqs)) - 1
    return offsets


def pump_slope(near: tuple, far: tuple, leads=IP_LEADS) -> float:
    """The pump current from the charge of each half at two leads: (q_a, q_b) in fC at each."""
    short, long_ = leads
    slopes = [(far[k] - near[k]) * 1e-15 / (long_ - short) for k in range(2)]
    if not all(np.isfinite(slopes)) or min(slopes) <= 0:
        raise BenchError(f"the pump's charge does not grow with its lead: {near} fC at "
                         f"{short * 1e12:.0f} ps against {far} fC at {long_ * 1e12:.0f} ps")
    return 0.5 * (slopes[0] + slopes[1])


def model_loop(figures: dict) -> linear_loop.Loop:
    """The linear loop fed with what this corner's block step measured.

    I_P is the slope of the pump's charge between leads of 1.0 and 2.0 T_VCO with the halves
    at the lock voltage, so the pulse's fixed part (the pedestal's edges) stays out of it.
    """
    return linear_loop.loop_at(figures["kvco"], figures["i_p"], N_DIV, figures["filter"])


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--through-preset", action="store_true",
                        help="stop once the core ring's preset is measured, before the settling and check runs")
    args = parser.parse_args(argv)
    started = time.time()
    corner = Corner()
    # CPU and wall minutes are printed also when the bench stops early. A run through the
    # preset alone prints them under other names, since the bench's CPU row counts every run.
    prefix = "preset_" if args.through_preset else ""
    try:
        return run_bench(corner, args.through_preset)
    finally:
        corner.print_cpu(started, prefix)
        if corner.cpu / 60 > CPU_AIM_MIN:
            print(f"note: the bench took {corner.cpu / 60:.1f} CPU minutes, over its aim of {CPU_AIM_MIN:.0f}")


def settling_start(start: dict, lead: float, release_margin: float = PFD_LAG) -> dict:
    """The settling run's reference edges and PFD release, from its slice.

    The PFD is released before the DAC window of every divider edge before the first
    comparison, so no window's pedestal lands in a half without the UP pulse that balances it.
    The window at divider edge j sinks the pedestal and the code that cancels e_cp of the
    trace line of the comparison at j. Lines before the logic's first are its reset state,
    whose code is 0. Each such edge gets a reference edge at the lead that balances it. From
    the first comparison on the reference runs on the grid of that comparison moved by lead,
    so the start error is a jump of the reference's phase.
    """
    edges, line, trace = start["edges"], start["line"], start["trace"]
    pre = []
    for j in range(SETTLE_CYCLES):
        index = line - (SETTLE_CYCLES - j)
        if index >= 0 and not trace["known"][index]:
            raise BenchError(f"the slice's trace line {index} before the first comparison is unknown")
        e_cp = float(trace["e_cp"][index]) if index >= 0 else 0.0
        pre.append(float(edges[j]) - start["delay"] - PEDESTAL - e_cp * T_VCO)
    release = float(edges[0]) - DAC_WINDOW_LEAD - release_margin
    if release <= RESET[1] + 0.1e-9:
        raise BenchError(f"the PFD would be released at {release * 1e9:.2f} ns, before the logic's reset ends")
    grid = start["compare"] - start["e_cp"] * T_VCO
    return {"pre_edges": pre, "first_grid_edge": grid - start["delay"] - PEDESTAL - lead,
            "release": release, "balanced_windows": len(pre)}


def settling_reference(plan: dict, cycles: int) -> list[float]:
    """Reference edges: the balancing edges before the first comparison, then the moved grid."""
    return plan["pre_edges"] + [plan["first_grid_edge"] + k * T_REF for k in range(cycles + 2)]


def start_halves(run: "Run", at: float, preset: float) -> dict:
    """Each half's C1 node and their common mode, against the preset at a time, in volts.

    The settling run saves the C1 nodes (sense_a, sense_b) after the bench's own waves. They
    hold almost all of a half's charge, where out and ctl still carry the last window's
    ripple, which decays through R C2 in about 100 ns.
    """
    if run.extra.shape[1] < 2:
        raise BenchError("the settling run saved no C1 nodes of the halves")
    va = float(np.interp(at, run.t, run.extra[:, 0]))
    vb = float(np.interp(at, run.t, run.extra[:, 1]))
    return {"va": va - preset, "vb": vb - preset, "common": 0.5 * (va + vb) - preset}


def settling_figures(run: "Run", form: str, model, corner: Corner, failures: list) -> None:
    """Counts, lock, residual and agreement with the model of the run that stands for the whole loop."""
    _, _, settling_errors, settling_compared = run.aligned()
    print(f"settling_count_errors = {settling_errors}")
    print(f"settling_cycles_counted = {settling_compared}")
    if settling_errors or run.better_shifts():
        failures.append(f"the {form} run's divider counts miss the trace at the slice's alignment")
    t_ref, error = run.phase_error()
    cycle_times = t_ref - t_ref[0]
    lock = measure.lock_us(cycle_times, error)
    final = error[-measure.LOCK_FINAL:].mean()
    print(f"settling_cycles = {len(error)}")
    print(f"initial_error_ps = {1e12 * (error[0] - final):.1f}")
    print(f"final_phase_error_ps = {1e12 * final:.1f}")
    if lock is None:
        failures.append(f"the {form} run did not lock")
    else:
        print(f"lock_us = {lock:.3f}")
        print(f"residual_rms_ps = {1e12 * measure.residual_rms(cycle_times, error, lock * 1e-6):.2f}")
    _, predicted = linear_loop.step_response(model, error[0] - final, len(error))
    predicted = predicted - model.lock_error + final
    agreement = measure.step_agreement_pct(cycle_times, error, predicted)
    print(f"step_agreement_pct = {agreement:.2f}")
    np.savetxt(corner.workdir / form / "model_response.txt", np.column_stack((cycle_times, predicted)),
               header="written by bench/loop.py: time after the first comparison (s), phase error of the "
                      "linear model fed with this corner's figures (s)")
    np.savetxt(corner.workdir / form / "run_response.txt", np.column_stack((cycle_times, error)),
               header="written by bench/loop.py: time after the first comparison (s), phase error of the run (s)")


def run_bench(corner: Corner, through_preset: bool = False) -> int:
    failures = []

    # The settling run is the longest chain of a whole sign-off run, so its ngspice runs take the
    # CPU ahead of the others.
    try:
        os.nice(-5)
    except PermissionError:
        print("note: the loop bench runs at normal priority, since this user cannot raise it")

    # The logic's power is read before the runs, so a missing figure stops the bench at once.
    if not through_preset:
        from flow import figures as flow_figures
        logic_power = flow_figures.read_power_file(LOGIC_POWER_FILE)

    # block step
    band, vlock, kvco, table, deck = lock_point(corner)
    trim = max(1, min(31, round(TRIM_NOMINAL * KVCO_NOMINAL / kvco)))
    print(f"band = {band}")
    print(f"vlock_v = {vlock:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"trim = {trim}")
    setup = {"band": band, "vlock": vlock, "trim": trim, "table": table}
    # the behavioural ring is the fit itself, so the settling run's preset is where the fit
    # makes the channel
    settling_preset = float(np.interp(F_TARGET, table[1], table[0]))

    transistor_core = ROOT / "spice" / "simsplit_core.sp"
    settling = settling_core(corner.workdir / "settling")
    pool = ThreadPoolExecutor(max_workers=8)

    def launch(name, kind, deck_core, deck_step, reference, stop, release, preset, start, extra_waves=""):
        deck_text = loop_deck(corner, kind, setup_for[kind], stop, reference, deck_step, deck_core, release,
                              preset if isinstance(preset, tuple) else (preset, preset), extra_waves=extra_waves)
        (corner.workdir / name).mkdir(parents=True, exist_ok=True)
        (corner.workdir / name / "expected_shift.txt").write_text(f"{start['shift']}\n")
        run_deck(corner, deck_text, name, "loop")
        return Run(corner.workdir / name, corner.vdd, start["compare"])

    setup_for = {"settling": setup}

    def settling_chain():
        # the settling run goes as soon as its own slice is done
        start = start_slice(corner, setup, settling, "settling")
        plan = settling_start(start, START_ERROR)
        stop = start["compare"] + (RUN_CYCLES + 0.5) * T_REF
        run = launch("settling", "settling", settling, SETTLING_STEP, settling_reference(plan, RUN_CYCLES),
                     stop, plan["release"], settling_preset, start, SETTLING_WAVES)
        return start, plan, run

    # the pump at the pedestal for the A/B figures and the filter half, and at two leads with the
    # halves at the lock voltage for I_P
    # each in a folder of its own, since each writes its standard cells there
    pumps = {name: pool.submit(run_deck, corner, pump_deck(corner, trim, lead, level, with_filter), name, "pump")
             for name, lead, level, with_filter in (("pump", PEDESTAL, 0.9, True),
                                                    ("pump_lead1", IP_LEADS[0], vlock, False),
                                                    ("pump_lead2", IP_LEADS[1], vlock, False))}
    transistor_slice = pool.submit(start_slice, corner, setup, transistor_core, "transistor")
    settling_future = None if through_preset else pool.submit(settling_chain)

    # The fit and the preset follow the core ring, which the fit must already match closely.
    starts = {"transistor": transistor_slice.result()}
    core = starts["transistor"]["ring"]
    offsets = ring_offsets(core, table)
    print(f"ref_buffer_delay_ps = {starts['transistor']['delay'] * 1e12:.1f}")
    print(f"first_comparison_ns = {starts['transistor']['compare'] * 1e9:.2f}")
    print(f"core_ring_mhz = {core['window']['frequency'] / 1e6:.4f}")
    print(f"core_ring_control_v = {core['window']['control']:.5f}")
    print(f"core_bias_line_start_v = {core['bias_line']['start']:.5f}")
    print(f"core_bias_line_window_v = {core['bias_line']['window']:.5f}")
    print(f"ring_deck_bias_line_start_v = {float(deck['bias_line'][0]):.5f}")
    print(f"ring_deck_bias_line_end_v = {float(deck['bias_line'][-1]):.5f}")
    print(f"transistor_step_ps = {core['step'] * 1e12:.2f}")
    print(f"ring_fit_step_ps = {RING_STEP * 1e12:.2f}")
    print(f"ring_offset_window_pct = {100 * offsets['window']:.4f}")
    # each half of the window is judged, and a ring still settling would split them
    for part in ("first", "second"):
        print(f"ring_offset_pct = {100 * offsets[part]:.4f}")
    drift = offsets["second"] - offsets["first"]
    print(f"core_ring_window_drift_pct = {100 * drift:.4f}")
    scaled, preset = scaled_preset(table, offsets["window"])
    print(f"preset_v = {preset:.5f}")
    print(f"settling_preset_v = {settling_preset:.5f}")
    # The check runs start at the core ring's own lock point, which the scaled table gives, so a
    # miss here fails its row and the bench goes on.
    if abs(drift) > RING_SETTLE_LIMIT:
        failures.append(f"the core ring still settles in its window: its offset moves {100 * drift:+.4f} % "
                        f"from the first half to the second (limit {100 * RING_SETTLE_LIMIT:.3f} %)")
    missed = [part for part in ("first", "second") if abs(100 * offsets[part]) > RING_OFFSET_LIMIT_PCT]
    if missed:
        failures.append("the core ring runs " + ", ".join(f"{100 * offsets[part]:+.4f} %" for part in missed)
                        + " off the fit at the preset over the " + " and ".join(missed) + " half of its window")
    setup_for["transistor"] = dict(setup, table=scaled)

    def first_reference(lead: float) -> float:
        """Time of the reference source's first edge that puts the first comparison lead ahead."""
        start = starts["transistor"]
        # the reference grid that makes the error at the first comparison e_cp T_VCO
        grid = start["compare"] - start["e_cp"] * T_VCO
        return grid - start["delay"] - PEDESTAL - lead

    compare = starts["transistor"]["compare"]
    checks = {}
    if not through_preset:
        # the two checks go as soon as the preset is known
        for sign, name in ((1, "check_lead"), (-1, "check_lag")):
            checks[name] = pool.submit(launch, name, "transistor", transistor_core, STEP,
                                       first_reference(sign * CHECK_LEAD), compare + SLICE,
                                       starts["transistor"]["release"], preset, starts["transistor"])

    outputs = {name: future.result() for name, future in pumps.items()}
    for output in outputs.values():
        printed(output, "filter_done")
    q_a, q_b = printed(outputs["pump"], "q_a_fc")[0], printed(outputs["pump"], "q_b_fc")[0]
    print(f"q_a_fc = {q_a:.2f}")
    print(f"q_b_fc = {q_b:.2f}")
    print(f"q_ab_mismatch_pct = {100 * (q_a - q_b) / (0.5 * (q_a + q_b)):.4f}")
    leads = [(printed(outputs[name], "q_a_fc")[0], printed(outputs[name], "q_b_fc")[0])
             for name in ("pump_lead1", "pump_lead2")]
    i_p = pump_slope(*leads)
    print(f"pump_lead1_q_a_fc = {leads[0][0]:.2f}")
    print(f"pump_lead1_q_b_fc = {leads[0][1]:.2f}")
    print(f"pump_lead2_q_a_fc = {leads[1][0]:.2f}")
    print(f"pump_lead2_q_b_fc = {leads[1][1]:.2f}")
    print(f"pump_current_ua = {i_p * 1e6:.3f}")
    print(f"pump_current_pedestal_ua = {0.5 * (q_a + q_b) * 1e-15 / PEDESTAL * 1e6:.3f}")
    half = filter_half(corner.workdir / "pump" / "filter_ac.txt")
    print(f"filter_r_kohm = {half['r'] / 1e3:.3f}")
    print(f"filter_c1_pf = {half['c1'] * 1e12:.3f}")
    print(f"filter_c2_pf = {half['c2'] * 1e12:.4f}")
    print(f"filter_r3_kohm = {half['r3'] / 1e3:.3f}")
    print(f"filter_c3_pf = {half['c3'] * 1e12:.4f}")
    model = model_loop({"i_p": i_p, "kvco": kvco, "filter": half})
    print(f"model_bandwidth_mhz = {linear_loop.bandwidth_hz(model) / 1e6:.3f}")
    if through_preset:
        pool.shutdown()
        if failures:
            raise BenchError("; ".join(failures))
        print("note: the bench stops at the preset; the settling and check runs are left out")
        return 0

    runs = {}
    full = os.environ.get("LOOP_FORM") == "full"
    settling_slice, plan, runs["settling"] = settling_future.result()
    # the settling run's start: the halves at the preset at the first comparison
    print(f"settling_balanced_windows = {plan['balanced_windows']}")
    print(f"settling_pfd_release_ns = {plan['release'] * 1e9:.2f}")
    # read before the comparison's own window opens
    halves = start_halves(runs["settling"], settling_slice["compare"] - DAC_WINDOW_LEAD - PFD_LAG, settling_preset)
    print(f"settling_start_va_mv = {1e3 * halves['va']:.3f}")
    print(f"settling_start_vb_mv = {1e3 * halves['vb']:.3f}")
    print(f"settling_start_common_mode_mv = {1e3 * halves['common']:.3f}")
    if abs(halves["common"]) > START_COMMON_LIMIT:
        failures.append(f"the settling run's halves sit {1e3 * halves['common']:+.3f} mV in common mode from "
                        f"their preset at the first comparison (limit {1e3 * START_COMMON_LIMIT:.1f} mV)")
    run = runs["settling"]
    inside = (run.t >= settling_slice["compare"] - 2 * T_REF) & (run.t <= settling_slice["compare"] + 2 * T_REF)
    np.savetxt(corner.workdir / "settling" / "start_halves.txt",
               np.column_stack((run.t[inside], run.va[inside], run.vb[inside])),
               header=f"written by bench/loop.py: time (s), va (V), vb (V) around the first comparison at "
                      f"{settling_slice['compare']:.6e} s; preset {settling_preset:.5f} V")
    # the settling run's figures are printed as soon as it is done, before the checks end
    if not full:
        settling_figures(runs["settling"], "settling", model, corner, failures)

    runs.update({name: future.result() for name, future in checks.items()})
    pool.shutdown()
    check_cpu = corner.cpu_by_run["check_lead/loop"]
    projected_min = check_cpu / (compare + SLICE) * (compare + RUN_CYCLES * T_REF) / 60
    print(f"full_run_projected_minutes = {projected_min:.1f}")
    if full:
        runs["transistor"] = launch("transistor", "transistor", transistor_core, RING_STEP,
                                    first_reference(START_ERROR), compare + (RUN_CYCLES + 0.5) * T_REF,
                                    starts["transistor"]["release"], preset, starts["transistor"])
        settling_figures(runs["transistor"], "transistor", model, corner, failures)
    form = "transistor" if full else "settling"
    print(f"note: lock_us comes from the {form} run"
          + ("" if full else " (ring and divider behavioural, fitted at this corner)"))

    # ten cycles on transistors: counts at the predicted alignment, then the pair's difference
    sequences = {}
    for name in ("check_lead", "check_lag"):
        run = runs[name]
        _, _, mismatches, compared = run.aligned()
        better = run.better_shifts()
        print(f"check_count_errors = {mismatches}")
        print(f"check_cycles_counted = {compared}")
        print(f"check_better_alignments = {len(better)}")
        if mismatches or better:
            failures.append(f"{name} counts {mismatches} errors at the predicted alignment, "
                            f"{len(better)} other alignments fit better")
        sequences[name] = run.phase_error()[1]
    cycles = min(len(sequences["check_lead"]), len(sequences["check_lag"]), CHECK_CYCLES)
    _, model_pair = linear_loop.step_response(model, 2 * CHECK_LEAD, cycles)
    span = (compare, compare + (cycles - 1) * T_REF)
    moves = {name: runs[name].mean_common_mode(*span) - runs[name].common_mode(compare - 5e-9)
             for name in ("check_lead", "check_lag")}
    check = measure.pair_check(moves["check_lead"], moves["check_lag"], sequences["check_lead"][:cycles],
                               sequences["check_lag"][:cycles], model_pair - model.lock_error)
    model_control = (linear_loop.mean_control(model, CHECK_LEAD, cycles)
                     - linear_loop.mean_control(model, -CHECK_LEAD, cycles))
    print(f"check_lead_control_move_mv = {1e3 * moves['check_lead']:.3f}")
    print(f"check_lag_control_move_mv = {1e3 * moves['check_lag']:.3f}")
    print(f"check_control_difference_mv = {1e3 * check['control_difference']:.3f}")
    print(f"check_model_control_difference_mv = {1e3 * model_control:.3f}")
    print(f"check_cycles_judged = {cycles}")
    print(f"check_start_difference_ps = {1e12 * check['start_difference']:.1f}")
    print(f"check_end_difference_ps = {1e12 * check['end_difference']:.1f}")
    print(f"check_model_end_difference_ps = {1e12 * (model_pair[-1] - model.lock_error):.1f}")
    print(f"check_fall_ratio = {check['fall_ratio']:.3f}")
    if not check["passed"]:
        failures.append("the ten-cycle pair shows no correction of the right sign and size")

    # power of the core in lock, and the logic's share as an estimate
    window = (compare + 2 * T_REF, compare + SLICE - T_REF)
    power = np.mean([measure.power_mw(runs[name].t, runs[name].current, corner.vdd, *window)
                     for name in ("check_lead", "check_lag")])
    print(f"power_core_mw = {power:.2f}")
    print(f"logic power: estimate from the synthesized and routed netlist ({LOGIC_POWER_FILE.relative_to(ROOT)})")
    print(f"power_logic_estimate_mw = {logic_power:.2f}")
    print(f"power_mw = {power + logic_power:.2f}")
    print(f"cosim_skew_ps = {corner.cosim_skew * 1e12:.1f}")
    if failures:
        raise BenchError("; ".join(failures))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as err:
        print(f"loop bench failed: {err}", file=sys.stderr)
        sys.exit(1)
