"""Closed-loop bench: block measurements at the corner, then the loop with the logic co-simulated."""
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402

F_REF = 32e6
T_REF = 1 / F_REF
N_INT = 21
N_FRAC = round(0.9 * 2**20)
N_DIV = N_INT + N_FRAC / 2**20
F_TARGET = N_DIV * F_REF
T_VCO = 1 / F_TARGET
STEP = T_VCO / 50
SETTLING_STEP = 250e-12
KVCO_NOMINAL = 250e6
TRIM_NOMINAL = 16
START_ERROR = 1e-9
PEDESTAL = 1.5 * T_VCO
RUN_CYCLES = 224
SLICE = 0.3e-6
FULL_LIMIT_MIN = 25.0
CHECK_CYCLES = 10
CHECK_LEAD = 300e-12
RESET = (1.0e-9, 2.0e-9)
TRANSIENT_FALLBACK = "Transient op started"
SHUNT_OHM = 1e9
# The logic takes a divider edge up to this late, with nanoseconds to spare before the window.
COSIM_SKEW_LIMIT = 20e-12
TRANSISTOR_SLICE_LENGTH = 130e-9
SETTLE_CYCLES = 2
PFD_LAG = 2e-9
SLICE_LENGTH = 250e-9
RING_START = 0.5e-9
LOGIC_POWER_ESTIMATE_MW = 3.0
STANDARD_CELLS = f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PORTS = ("p3 p2 p1 p0 neg mag5 mag4 mag3 mag2 mag1 mag0 sel band2 band1 band0 "
         "trim4 trim3 trim2 trim1 trim0 tie hold lms_reset")


class BenchError(RuntimeError):
    pass


def fallback_error(folder: str, name: str) -> BenchError:
    return BenchError(f"ngspice on {folder}/{name} reached its operating point only through the "
                      "transient fallback, which drops the filter and integrator presets")


class Corner:
    def __init__(self):
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(k)]
        if missing:
            raise BenchError(f"missing {', '.join(missing)}: run it through signoff "
                             "(signoff sim signoff/simsplit.toml loop)")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.workdir = Path(os.environ["SIGNOFF_DIR"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        self.name = os.environ.get("SIGNOFF_CORNER", "tt")
        self.cpu = 0.0
        self.cpu_by_run = {}
        self.cosim_skew = 0.0

    def run(self, deck_text: str, folder: str, name: str) -> str:
        """Runs one deck in its own folder and returns ngspice's output."""
        workdir = self.workdir / folder
        workdir.mkdir(parents=True, exist_ok=True)
        (workdir / f"{name}.sp").write_text(deck_text)
        log_path = workdir / f"{name}.log"
        with open(log_path, "w") as log:
            process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=workdir, text=True,
                                       stdout=log, stderr=subprocess.STDOUT,
                                       env=dict(os.environ, ROOT=str(ROOT)))
            # A loop deck whose operating point falls back to the transient one has lost its
            # presets, so the run is stopped there instead of at the bench's time limit.
            while True:
                pid, status, usage = os.wait4(process.pid, os.WNOHANG)
                if pid:
                    break
                if name == "loop" and TRANSIENT_FALLBACK in log_path.read_text(errors="replace"):
                    process.kill()
                    os.wait4(process.pid, 0)
                    raise fallback_error(folder, name)
                time.sleep(2)
        process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu_by_run[f"{folder}/{name}"] = usage.ru_utime + usage.ru_stime
        self.cpu += usage.ru_utime + usage.ru_stime
        result = subprocess.CompletedProcess(process.args, process.returncode,
                                             (workdir / f"{name}.log").read_text())
        skews, rest = measure.cosim_skews(result.stdout)
        if skews:
            self.cosim_skew = max(self.cosim_skew, max(skews))
            if max(skews) > COSIM_SKEW_LIMIT:
                raise BenchError(f"the logic ran {max(skews) * 1e12:.1f} ps ahead of ngspice in {folder}/{name}")
        if result.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b", rest):
            tail = "\n".join(result.stdout.splitlines()[-30:])
            raise BenchError(f"ngspice failed on {folder}/{name} (exit {result.returncode}):\n{tail}")
        # a run that ends between two looks at its log
        if name == "loop" and TRANSIENT_FALLBACK in result.stdout:
            raise fallback_error(folder, name)
        return result.stdout

    def preamble(self, title: str) -> str:
        return (f"{title}\n.include {self.header}\n.include {self.netlist}\n"
                f"Vdd vdd 0 {self.vdd}\n")


def printed(output: str, name: str) -> list[float]:
    values = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", output)
    if not values:
        raise BenchError(f"the run printed no {name}")
    return [float(v) for v in values]


def bits(name: str, value: int, width: int) -> dict:
    if not 0 <= value < 2**width:
        raise BenchError(f"{name} = {value} does not fit {width} bits")
    return {f"{name}{k}": (value >> k) & 1 for k in range(width)}


# block step: the ring at the corner, with the core's loads

def ring_deck(corner: Corner, band: int, controls, stop: float = 60e-9) -> str:
    levels = bits("band", band, 3)
    vdd = corner.vdd
    lines = [corner.preamble("simsplit loop bench: ring tuning at the corner")]
    lines.append(f".include {STANDARD_CELLS}")
    lines.append(f".include {ROOT}/spice/divider_chain.sp")
    # bias on from the operating point, the ring started by its own enable
    lines.append(f"Vbias_en bias_en 0 {vdd}")
    lines.append(f"Ven en 0 pwl(0 0 {RING_START} 0 {RING_START + 0.1e-9} {vdd})")
    lines.append("Xbias bias_en ib_ring ib_ota ib_cmp ib_buf vdd 0 bias_gen")
    lines.append("Rota ib_ota 0 50k\nRcmp ib_cmp 0 50k\nRbuf ib_buf 0 50k")
    for k in range(3):
        lines.append(f"Vband{k} band{k} 0 {vdd * levels[f'band{k}']}")
    lines.append("Vctl va 0 0.9\nRsame va vb 1")
    lines.append("Xring va vb band2 band1 band0 ib_ring en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring_vco")
    lines.append("Xout ph4 en clk_out vdd 0 output_buffer\nCload clk_out 0 250f")
    lines.append("Xdivider ph0 0 0 0 0 div_pfd dac_window div_clk vdd 0 divider_chain")
    lines.append(".control\nset num_threads=1")
    for v in controls:
        lines.append(f"alter Vctl dc = {v}")
        lines.append(f"tran {STEP} {stop:.4e} 0 {STEP}")
        lines.append(f"meas tran period trig v(ph0) val={vdd / 2} rise=6 targ v(ph0) val={vdd / 2} rise=26")
        lines.append('if period gt 0\n  let f = 20 / period\n  echo "frequency = $&f"\nelse\n'
                     '  echo "frequency = 0"\nend\nlet period = 0')
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def ring_frequencies(corner: Corner, band: int, controls) -> list[float]:
    name = f"ring_band{band}_" + "_".join(f"{v:.3f}" for v in controls)
    output = corner.run(ring_deck(corner, band, controls), "blocks", name)
    freqs = printed(output, "frequency")
    if len(freqs) != len(controls) or min(freqs) <= 0:
        raise BenchError(f"ring band {band}: no steady oscillation at {controls}: {freqs}")
    return freqs


def lock_point(corner: Corner):
    """The band nearest the channel at mid-window, its lock voltage, gain and tuning table."""
    with ThreadPoolExecutor(max_workers=4) as pool:
        mid = list(pool.map(lambda b: ring_frequencies(corner, b, [0.9])[0], range(8)))
    band = int(np.argmin([abs(f - F_TARGET) for f in mid]))
    controls = [0.6, 0.75, 0.9, 1.05, 1.2]
    freqs = ring_frequencies(corner, band, controls)
    fit = np.polyfit(freqs, controls, 2)
    vlock = float(np.polyval(fit, F_TARGET))
    for _ in range(3):
        probe = [vlock - 0.01, vlock + 0.01]
        pair = ring_frequencies(corner, band, probe)
        kvco = (pair[1] - pair[0]) / 0.02
        step = (F_TARGET - 0.5 * (pair[0] + pair[1])) / kvco
        vlock += step
        controls += probe
        freqs += pair
        if abs(step) < 0.5e-3:
            break
    if not 0.45 <= vlock <= 1.35:
        raise BenchError(f"lock voltage {vlock:.3f} V of band {band} is outside the control window")
    order = np.argsort(controls)
    table = (np.array(controls)[order], np.array(freqs)[order])
    return band, vlock, kvco, table


# block step: pump charge into each half for a 1.5 T_VCO lead

def pump_deck(corner: Corner, trim: int) -> str:
    levels = bits("trim", trim, 5)
    vdd = corner.vdd
    lines = [corner.preamble("simsplit loop bench: pump charge into each half")]
    lines.append(f"Ven en 0 {vdd}")
    lines.append("Xbias en ib_ring ib_ota ib_cmp ib_buf vdd 0 bias_gen")
    lines.append("Rring ib_ring 0 25k\nRota ib_ota 0 50k\nRcmp ib_cmp 0 50k")
    lines.append("Xref en ib_buf vmid iref_cp iref_dac iref_vtoi vdd 0 ref_buffer")
    lines.append("Rdac vdd iref_dac 20k\nRvtoi vdd iref_vtoi 20k")
    for k in range(5):
        lines.append(f"Vtrim{k} trim{k} 0 {vdd * levels[f'trim{k}']}")
    # sel changes between the two pulses, outside both integration windows
    lines.append(f"Vsel sel_src 0 pwl(0 {vdd} 28n {vdd} 28.1n 0)\nRsel sel_src sel 1k")
    lines.append(f"Vrst rst_src 0 pwl(0 0 4n 0 4.1n {vdd})\nRrst rst_src rst_n 1k")
    lines.append(f"Vrefp ref_src 0 pulse(0 {vdd} 10n 80p 80p 10n {T_REF})")
    lines.append(f"Vdivp div_src 0 pulse(0 {vdd} {10e-9 + PEDESTAL} 80p 80p 10n {T_REF})")
    lines.append("Rrefp ref_src ref 50\nRdivp div_src div 50")
    lines.append("Xpfd ref div rst_n up dn vdd 0 pfd")
    lines.append("Xpump up dn sel trim4 trim3 trim2 trim1 trim0 iref_cp vmid out_a out_b vdd 0 charge_pump")
    lines.append("Vout_a out_a 0 0.9\nVout_b out_b 0 0.9")
    lines.append(".control\nset num_threads=1")
    lines.append(f"tran {STEP} 75n 0 {STEP}")
    lines.append("let qa = integ(i(Vout_a))\nlet qb = integ(i(Vout_b))")
    lines.append("meas tran qa1 find qa at=8n\nmeas tran qa2 find qa at=25n")
    lines.append("meas tran qb1 find qb at=38n\nmeas tran qb2 find qb at=60n")
    lines.append("let q_a = (qa2 - qa1) * 1e15\nlet q_b = (qb2 - qb1) * 1e15")
    lines.append('echo "q_a_fc = $&q_a"\necho "q_b_fc = $&q_b"')
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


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
    lines[end:end] = ["Xoscillator va vb p3 p2 p1 p0 div_pfd dac_window div_clk vdd vss oscillator_divider",
                      "Rclk_out clk_out vss 1meg"]
    if sum(line.startswith("Xoscillator") for line in lines) != 1 or len(lines) != len(text.splitlines()) - 3:
        raise BenchError("spice/simsplit_core.sp no longer has the ring, output buffer and divider lines "
                         "that the settling run replaces")
    path = workdir / "settling_core.sp"
    workdir.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def loop_lines(vdd: str, vint: float, band: int, trim: int, preset: tuple, t_first_ref: float,
               pfd_release: float, stop: float, step: float) -> list[str]:
    """Sources, logic, core, presets and transient of a loop deck, after its includes."""
    lines = [f"Vref ref_src 0 pulse(0 {vdd} {t_first_ref:.6e} 100p 100p {T_REF / 2 - 100e-12:.6e} {T_REF:.6e})",
             "Rref ref_src ref_in 50\nCref ref_in 0 200f",
             "Cload clk_out 0 250f",
             f"Ven en 0 {vdd}",
             f"Vring_en ring_en 0 pwl(0 0 {RING_START} 0 {RING_START + 0.1e-9} {vdd})"]
    # A falling edge resets the logic, released before the divider's first edge so that band,
    # trim and the modulus are set from the first div_clk on.
    low, high = RESET
    lines.append(f"Vlogic_rst logic_rst_n 0 pwl(0 {vdd} {low} {vdd} {low + 0.1e-9} 0 {high} 0 {high + 0.1e-9} {vdd})")
    # The PFD is released after the DAC window of the cycle before the first comparison.
    lines.append(f"Vpfd_rst pfd_rst_n 0 pwl(0 0 {pfd_release:.6e} 0 {pfd_release + 0.1e-9:.6e} {vdd})")
    lines.append(f"Xlogic div_clk logic_rst_n {PORTS} vdd 0 simsplit_logic")
    lines.append(f"Xcore ref_in en ring_en pfd_rst_n {PORTS} div_clk clk_out cal_high cal_low va vb vint vdd 0 "
                 "simsplit_core")
    half_a, half_b = preset
    ic = (f"v(xcore.out_a)={half_a:.5f} v(xcore.sense_a)={half_a:.5f} v(va)={half_a:.5f} "
          f"v(xcore.out_b)={half_b:.5f} v(xcore.sense_b)={half_b:.5f} v(vb)={half_b:.5f}")
    lines.append(f".ic {ic} v(vint)={vint:.4f}")
    # The whole transistor deck has no operating point that gmin or source stepping reaches
    # unaided, and ngspice's transient fallback drops the presets above. A shunt of 1 Gohm on
    # every node lets dynamic gmin stepping finish. It draws about 1 nA from each filter node,
    # which moves both halves alike by about 0.03 mV/us, and the loop takes that up.
    lines.append(f".option rshunt={SHUNT_OHM:.0e}")
    lines.append(".control\nset num_threads=1")
    lines.append("shell ln -sf $ROOT/build/logic/logic_cosim.vvp logic_cosim.vvp")
    lines += logic_config(band, trim)
    lines.append("save v(xcore.ref) v(xcore.div_pfd) v(va) v(vb) v(vint) i(Vdd) v(ref_in) v(div_clk)")
    lines.append(f"tran {STEP:.4e} {stop:.6e} 0 {step:.4e}")
    lines.append("wrdata loop_waves.txt v(xcore.ref) v(xcore.div_pfd) v(va) v(vb) v(vint) i(Vdd) v(ref_in) "
                 "v(div_clk)")
    return lines


def loop_deck(corner: Corner, form: str, setup: dict, stop: float, t_first_ref: float,
              step: float, core: Path, pfd_release: float, preset: tuple) -> str:
    """preset: the voltages of half A and half B at time zero."""
    vdd = corner.vdd
    lines = [corner.preamble(f"simsplit closed loop, {form} run")]
    if form == "settling":
        controls, freqs = setup["table"]
        cntl = " ".join(f"{v:.4f}" for v in controls)
        freq = " ".join(f"{f:.6e}" for f in freqs)
        lines.append(f".include {ROOT}/bench/behavioural/divider_chain.sp")
        lines.append(f".include {ROOT}/bench/behavioural/oscillator_divider.sp")
        lines.append(f".model fitted_ring d_osc cntl_array=[{cntl}] freq_array=[{freq}] "
                     "duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p")
    else:
        lines.append(f".include {ROOT}/spice/divider_chain.sp")
    lines.append(f".include {core}")
    lines.append(f".include {ROOT}/bench/logic_cosim.sp")
    lines += loop_lines(str(vdd), vdd / 2, setup["band"], setup["trim"], preset, t_first_ref, pfd_release,
                        stop, step)
    lines.append('echo "loop_done = 1"')
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


class Run:
    """What one loop run left in its folder: waveforms and the logic's cycle trace."""

    def __init__(self, folder: Path, vdd: float, start: float = 0.0):
        waves = folder / "loop_waves.txt"
        if not waves.is_file():
            raise BenchError(f"{waves} is missing")
        data = np.loadtxt(waves)
        if data.ndim != 2 or data.shape[1] not in (12, 14, 16):
            raise BenchError(f"{waves} has {data.shape} columns, expected 12, 14 or 16")
        self.t = data[:, 0]
        self.ref = measure.edge_times(self.t, data[:, 1], vdd / 2)
        self.div = measure.edge_times(self.t, data[:, 3], vdd / 2)
        # divider edges before the first comparison still run at the reset modulus
        self.div = self.div[self.div > start - T_REF / 2]
        self.va, self.vb, self.vint = data[:, 5], data[:, 7], data[:, 9]
        self.current = -data[:, 11]
        self.vdd = vdd
        self.trace = read_trace(folder / "logic_trace.txt")

    def aligned(self):
        """Divider edges with the e_cp of each comparison, the trace aligned by the measured counts.

        Each interval between divider edges counts N + y VCO periods, so the trace's y
        sequence is found in the measured one; e_cp of the same trace line belongs to
        the comparison that closes the interval.
        """
        counts = np.round(np.diff(self.div) / T_VCO).astype(int)
        y = self.trace["y"]
        known = self.trace["known"]
        best = None
        for shift in range(-12, 13):
            index = np.arange(len(counts)) + shift
            valid = (index >= 0) & (index < len(y))
            valid[valid] &= known[index[valid]]
            if valid.sum() < 6:
                continue
            mismatches = int(np.sum(counts[valid] != N_INT + y[index[valid]]))
            if best is None or mismatches < best[1] or (mismatches == best[1] and valid.sum() > best[2]):
                best = (shift, mismatches, int(valid.sum()))
        if best is None:
            raise BenchError("too few divider cycles to align with the logic's trace")
        shift, mismatches, compared = best
        index = np.arange(len(counts)) + shift
        valid = (index >= 0) & (index < len(y))
        valid[valid] &= known[index[valid]]
        t_div = self.div[1:][valid]
        e_cp = self.trace["e_cp"][index[valid]]
        return t_div, e_cp, mismatches, compared

    def phase_error(self):
        t_div, e_cp, _, _ = self.aligned()
        inside = (self.ref > t_div[0] - T_REF / 2) & (self.ref < t_div[-1] + T_REF / 2)
        t_ref, paired = measure.pair_edges(self.ref[inside], t_div)
        return t_ref, measure.phase_error(t_ref, paired, e_cp[np.searchsorted(t_div, paired)], T_VCO)

    def common_mode(self, at: float) -> float:
        return float(np.interp(at, self.t, 0.5 * (self.va + self.vb)))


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


def comparison_line(edges, clock, form: str) -> int:
    """The trace line whose e_cp belongs to the comparison at the divider edge edges[SETTLE_CYCLES].

    The modulus written at a div_clk sets the cycle after the next, so the comparison's
    quantization error is that of the line written at the div_clk that follows the divider
    edge two before it. The transistor divider may put out a div_clk at start-up with no
    divider edge before it, which takes a trace line of its own, so the lines are counted
    from div_clk and not from the divider edges.
    """
    clock = np.asarray(clock)
    clock = clock[clock > RESET[1] + 0.1e-9]
    written = float(edges[SETTLE_CYCLES - 2])
    line = int(np.searchsorted(clock, written))
    if line >= len(clock) or clock[line] - written > 3 * T_VCO:
        raise BenchError(f"the {form} slice shows no div_clk within 3 VCO periods after its divider edge "
                         f"at {written * 1e9:.2f} ns")
    return line


def start_slice(corner: Corner, setup: dict, core: Path, form: str) -> dict:
    """Runs the start of a loop deck with the PFD held in reset and returns where the loop should close.

    The comparison edge is the third divider edge, once band, trim and modulus have been set.
    The DAC window before it sinks a pedestal from one half, a ripple of about 35 mV on its
    control voltage that has decayed to a few mV by the comparison.
    """
    vlock = setup["vlock"]
    if form == "settling":
        length, step = SLICE_LENGTH, SETTLING_STEP
    else:
        length, step = TRANSISTOR_SLICE_LENGTH, STEP
    folder = f"{form}_slice"
    deck = loop_deck(corner, form, setup, length, 5e-9, step, core, 10e-6, (vlock, vlock))
    corner.run(deck, folder, "loop")
    data = np.loadtxt(corner.workdir / folder / "loop_waves.txt")
    if data.ndim != 2 or data.shape[1] != 16:
        raise BenchError(f"the {form} slice wrote no reference input or div_clk")
    t, threshold = data[:, 0], corner.vdd / 2
    edges = measure.edge_times(t, data[:, 3], threshold)
    if len(edges) < SETTLE_CYCLES + 1:
        raise BenchError(f"the {form} slice shows {len(edges)} divider edges")
    compare = float(edges[SETTLE_CYCLES])
    buffered = measure.edge_times(t, data[:, 1], threshold)
    source = measure.edge_times(t, data[:, 13], threshold)
    if len(buffered) < 2 or len(source) < 2:
        raise BenchError(f"the {form} slice shows no reference edge")
    delay = float(np.median(buffered[:2] - source[:2]))
    if not 0 < delay < 2e-9:
        raise BenchError(f"reference input buffer delay of {delay * 1e12:.0f} ps")
    line = comparison_line(edges, measure.edge_times(t, data[:, 15], threshold), form)
    trace = read_trace(corner.workdir / folder / "logic_trace.txt")
    if line >= len(trace["known"]) or not trace["known"][line]:
        raise BenchError(f"the {form} slice's trace has no known line for the first comparison")
    return {"compare": compare, "release": float(edges[SETTLE_CYCLES - 1]) + T_VCO + PFD_LAG,
            "delay": delay, "preset": (vlock, vlock), "e_cp": float(trace["e_cp"][line])}


def main() -> int:
    started = time.time()
    corner = Corner()

    # block step
    band, vlock, kvco, table = lock_point(corner)
    trim = max(1, min(31, round(TRIM_NOMINAL * KVCO_NOMINAL / kvco)))
    print(f"band = {band}")
    print(f"vlock_v = {vlock:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"trim = {trim}")
    output = corner.run(pump_deck(corner, trim), "blocks", "pump")
    q_a, q_b = printed(output, "q_a_fc")[0], printed(output, "q_b_fc")[0]
    print(f"q_a_fc = {q_a:.2f}")
    print(f"q_b_fc = {q_b:.2f}")
    print(f"q_ab_mismatch_pct = {100 * (q_a - q_b) / (0.5 * (q_a + q_b)):.4f}")
    setup = {"band": band, "vlock": vlock, "trim": trim, "table": table}

    # A slice of each deck with the PFD held in reset gives its comparison edge, the preset
    # and the reference input buffer's delay, which the reference source leads by so that
    # the PFD sees the intended error. The transistor divider leaves its operating point in
    # another state than the behavioural one, so its first edges fall elsewhere and the
    # transistor runs take their times from a slice of their own.
    transistor_core = ROOT / "spice" / "simsplit_core.sp"
    settling = settling_core(corner.workdir / "settling")
    with ThreadPoolExecutor(max_workers=2) as pool:
        slices = {form: pool.submit(start_slice, corner, setup, deck_core, form)
                  for form, deck_core in (("settling", settling), ("transistor", transistor_core))}
        starts = {form: future.result() for form, future in slices.items()}
    print(f"ref_buffer_delay_ps = {starts['transistor']['delay'] * 1e12:.1f}")
    print(f"first_comparison_ns = {starts['transistor']['compare'] * 1e9:.2f}")

    def first_reference(form: str, lead: float) -> float:
        """Time of the reference source's first edge that puts the first comparison lead ahead."""
        start = starts[form]
        # the reference grid that makes the error at the first comparison e_cp T_VCO
        grid = start["compare"] - start["e_cp"] * T_VCO
        return grid - start["delay"] - PEDESTAL - lead

    jobs = {}
    for sign, name in ((1, "check_lead"), (-1, "check_lag")):
        jobs[name] = ("transistor", transistor_core, STEP, first_reference("transistor", sign * CHECK_LEAD),
                      starts["transistor"]["compare"] + SLICE)
    jobs["settling"] = ("settling", settling, SETTLING_STEP, first_reference("settling", START_ERROR),
                        starts["settling"]["compare"] + RUN_CYCLES * T_REF)

    def launch(name):
        kind, deck_core, deck_step, t_first, stop = jobs[name]
        start = starts[kind]
        deck = loop_deck(corner, kind, setup, stop, t_first, deck_step, deck_core, start["release"],
                         start["preset"])
        corner.run(deck, name, "loop")
        return Run(corner.workdir / name, corner.vdd, start["compare"]), corner.cpu_by_run[f"{name}/loop"]

    # The two checks are the timed 0.3 us slices of the transistor deck; the settling run goes
    # alongside them and is used only where the slice projects the whole run past the limit.
    compare = starts["transistor"]["compare"]
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {name: pool.submit(launch, name) for name in ("check_lead", "check_lag", "settling")}
        runs = {name: futures[name].result()[0] for name in ("check_lead", "check_lag")}
        slice_cpu = futures["check_lead"].result()[1]
        projected_min = slice_cpu / SLICE * (compare + RUN_CYCLES * T_REF) / 60
        print(f"slice_cpu_minutes = {slice_cpu / 60:.2f}")
        print(f"full_run_projected_minutes = {projected_min:.1f}")
        full = projected_min <= FULL_LIMIT_MIN or os.environ.get("LOOP_FORM") == "full"
        runs["settling"], settle_cpu = futures["settling"].result()
        print(f"settling_cpu_minutes = {settle_cpu / 60:.2f}")
    if full:
        jobs["transistor"] = ("transistor", transistor_core, STEP, first_reference("transistor", START_ERROR),
                              compare + RUN_CYCLES * T_REF)
        runs["transistor"] = launch("transistor")[0]
    form = "transistor" if full else "settling"
    print(f"note: lock_us comes from the {form} run"
          + ("" if full else " (ring and divider behavioural, fitted at this corner)"))

    main_run = runs[form]
    t_ref, error = main_run.phase_error()
    lock = measure.lock_us(t_ref - t_ref[0], error)
    print(f"initial_error_ps = {1e12 * (error[0] - error[-64:].mean()):.1f}")
    print(f"final_phase_error_ps = {1e12 * error[-64:].mean():.1f}")
    print(f"final_phase_error_rms_ps = {1e12 * error[-64:].std():.2f}")
    if lock is None:
        raise BenchError("the loop did not lock within the run")
    print(f"lock_us = {lock:.3f}")

    # ten cycles on transistors: counts, the sign of the correction and the power
    for name in ("check_lead", "check_lag"):
        _, _, mismatches, compared = runs[name].aligned()
        print(f"{name}_count_errors = {mismatches}")
        print(f"{name}_cycles_counted = {compared}")
    t_end = compare + SLICE - 0.5 * T_REF
    moves = {name: runs[name].common_mode(t_end) - runs[name].common_mode(compare - 5e-9)
             for name in ("check_lead", "check_lag")}
    print(f"check_lead_control_move_mv = {1e3 * moves['check_lead']:.3f}")
    print(f"check_lag_control_move_mv = {1e3 * moves['check_lag']:.3f}")
    print(f"check_right_sign = {int(moves['check_lead'] > moves['check_lag'])}")
    power_run = runs["transistor"] if full else runs["check_lead"]
    window = (compare + 2 * T_REF, compare + SLICE - T_REF)
    power = measure.power_mw(power_run.t, power_run.current, corner.vdd, *window)
    print(f"power_core_mw = {power:.2f}")
    print(f"power_logic_estimate_mw = {LOGIC_POWER_ESTIMATE_MW:.2f}")
    print(f"power_mw = {power + LOGIC_POWER_ESTIMATE_MW:.2f}")
    print(f"cosim_skew_ps = {corner.cosim_skew * 1e12:.1f}")
    print(f"cpu_minutes = {corner.cpu / 60:.2f}")
    print(f"wall_minutes = {(time.time() - started) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as err:
        print(f"loop bench failed: {err}", file=sys.stderr)
        sys.exit(1)
