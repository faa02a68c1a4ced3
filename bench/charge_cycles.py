"""Reference cycles of pump, DAC and filter halves on transistors, and the ring's setting near the channel."""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from bench.simulation import BenchError, Corner, bits, instance, printed, standard_cells, subckt_ports  # noqa: E402
from bench.simulation import F_REF, F_TARGET, N_DIV, N_FRAC, N_INT, T_REF  # noqa: E402,F401
from bench.measure import edge_times  # noqa: E402

T_VCO = 1 / (21.9 * F_REF)
STEP = T_VCO / 50
# Cycle runs step at most T_VCO / 14 unless the bench passes its own step and trtol. At
# T_VCO / 7 the charges moved by up to 3 fC from cycle to cycle against T_VCO / 50. The spur
# bench's locked cycles keep this step; the cancel bench passes its CANCEL_STEP and
# CANCEL_TRTOL.
SURFACE_STEP = T_VCO / 14
VMID = 0.9
GAIN_STEP = 0.15
GAIN_COUNT_NOMINAL = 110
TRIM_NOMINAL = 16
EDGE = 80e-12
DRIVER = "sky130_fd_sc_hd__buf_2"
CLOCK_DRIVER = "sky130_fd_sc_hd__clkbuf_4"
MAGNITUDE_BITS = 6
BANDS = 8

WARM_CYCLES = 3
# The charge of a cycle is integrated from this long before the DAC window opens.
CYCLE_START = 2e-9

# ring tuning
# The ring starts about 7 ns after its enable, and its first periods are slow (370 MHz
# against 524 MHz settled at ss, band 0), so every run counts from 30 ns on. Its length
# holds the periods counted at RING_FLOOR, below any band at vmid at any corner.
RING_ENABLE = 0.5e-9
RING_COUNT_START = 30e-9
RING_FLOOR = 300e6
GAIN_FLOOR_SHARE = 0.7


# wiring

def has_block(cell: str) -> bool:
    return (ROOT / "spice" / f"{cell}.sp").is_file()


def bias_lines(enable: str, ring_load: bool = True) -> list[str]:
    """bias_gen, with each output loaded as its consumer would load it."""
    nets = {"en": enable, "ib_ring": "ib_ring", "ib_ota": "ib_ota", "ib_cmp": "ib_cmp", "ib_buf": "ib_buf",
            "ib_dump": "ib_dump", "ib_preset": "ib_preset", "vdd": "vdd", "vss": "0"}
    lines = [instance("bias", "bias_gen", nets)]
    # a diode-like 50 kohm stands for the window comparator, whose bench this is not
    lines.append("Xcmp_load ib_cmp 0 0 sky130_fd_pr__res_high_po_0p35 l=50")
    if ring_load:
        lines.append("Xring_load ib_ring 0 0 sky130_fd_pr__res_high_po_0p35 l=25")
    if "ib_preset" in subckt_ports("bias_gen") and not has_block("preset_block"):
        lines.append("Xpreset_load ib_preset 0 0 sky130_fd_pr__res_high_po_0p35 l=50")
    if "ib_dump" in subckt_ports("bias_gen") and not has_block("dump_follower"):
        lines.append("Xdump_load ib_dump 0 0 sky130_fd_pr__res_high_po_0p35 l=50")
    return lines


def analog_lines(trim: int, vdd: float) -> list[str]:
    """Bias, references, PFD, pump, DAC at the LMS's nominal bias and the two filter halves.

    The pump and DAC steer into out_a and out_b, which reach each half through a
    0 V ammeter (Vmeter_a, Vmeter_b). Their dump port goes to the dump follower
    where the kit has one, else to vmid.
    """
    levels = bits("trim", trim, 5)
    lines = bias_lines("en")
    lines.append(instance("ref", "ref_buffer", {"en": "en", "ib_buf": "ib_buf", "vmid": "vmid", "iref_cp": "iref_cp",
                                                "iref_dac": "iref_dac", "iref_vtoi": "iref_vtoi", "vdd": "vdd",
                                                "vss": "0"}))
    lines.append(instance("refin", "ref_input_buffer", {"ref_in": "ref_in", "ref": "ref", "vdd": "vdd", "vss": "0"}))
    lines.append(instance("pfd", "pfd", {"ref": "ref", "div_pfd": "div_pfd", "rst_n": "rst_n", "up": "up",
                                         "dn": "dn", "vdd": "vdd", "vss": "0"}))

    dump = "vmid"
    if has_block("dump_follower"):
        dump = "vdump"
        lines.append(instance("dump", "dump_follower", {"out_a": "out_a", "out_b": "out_b", "ib_dump": "ib_dump",
                                                         "ib": "ib_dump", "vdump": "vdump", "vdd": "vdd",
                                                         "vss": "0"}))
    trim_nets = {f"trim{k}": f"trim{k}" for k in range(5)}
    common = {"sel": "sel", "vmid": dump, "vdump": dump, "out_a": "out_a", "out_b": "out_b", "vdd": "vdd",
              "vss": "0", **trim_nets}
    dac_stage = {"steer": "dac_steer", "output_bias": "dac_output_bias", "window": "window"}
    lines.append(instance("pump", "split_pump", {**common, **dac_stage, "up": "up", "dn": "dn", "iref_cp": "iref_cp"}))
    code_nets = {"neg": "neg", **{f"mag{k}": f"mag{k}" for k in range(MAGNITUDE_BITS)}}
    lines.append(instance("dac", "dac", {**common, **code_nets, **dac_stage, "iref_dac": "iref_dac",
                                         "bias_dac": "bias_dac"}))
    lines.append("Cw_dac_steer dac_steer 0 20f\nCw_dac_output_bias dac_output_bias 0 10f")
    for k in range(5):
        lines.append(f"Vtrim{k} trim{k} 0 {vdd * levels[f'trim{k}']}")

    # LMS held at its reset value, vint = vmid, so bias_dac is the nominal unit current
    lines.append(instance("int", "lms_integrator", {"sense_a": "sense_a", "sense_b": "sense_b", "vmid": "vmid",
                                                    "hold": "en", "reset": "en", "ib_ota": "ib_ota",
                                                    "vint": "vint", "vdd": "vdd", "vss": "0"}))
    lines.append(instance("vtoi", "lms_vtoi", {"vint": "vint", "vmid": "vmid", "iref_vtoi": "iref_vtoi",
                                               "bias_dac": "bias_dac", "vdd": "vdd", "vss": "0"}))

    # filter halves through the ammeters
    lines.append("Vmeter_a out_a in_a 0\nVmeter_b out_b in_b 0")
    for half in ("a", "b"):
        lines.append(instance(f"half_{half}", "loop_filter_half", {"in": f"in_{half}", "ctl": f"ctl_{half}",
                                                                   "sense": f"sense_{half}", "vdd": "vdd",
                                                                   "vss": "0"}))
    if has_block("preset_block"):
        lines.append(instance("preset", "preset_block", {"vmid": "vmid", "ib": "ib_preset", "ib_preset": "ib_preset",
                                                         "preset_sel1": "0", "preset_sel0": "0",
                                                         "preset_en": "0", "out_a": "in_a", "out_b": "in_b",
                                                         "vdd": "vdd", "vss": "0"}))
    # the ring's two control inputs, disabled, load the third poles
    lines.append(instance("ring", "ring_vco", {"va": "ctl_a", "vb": "ctl_b", "band2": "0", "band1": "0",
                                               "band0": "0", "ib_ring": "ib_ring", "en": "0",
                                               **{f"ph{k}": f"ph{k}" for k in range(8)}, "vdd": "vdd",
                                               "vss": "0"}))

    # estimated wire loads, as in the core
    for net, farad in (("ib_ota", "20f"), ("ib_cmp", "20f"), ("ib_buf", "10f"), ("vmid", "60f"),
                       ("iref_cp", "20f"), ("iref_dac", "20f"), ("iref_vtoi", "20f"), ("ref", "10f"),
                       ("up", "5f"), ("dn", "5f"), ("out_a", "40f"), ("out_b", "40f"), ("sense_a", "30f"),
                       ("sense_b", "30f"), ("ctl_a", "30f"), ("ctl_b", "30f"), ("div_pfd", "10f"),
                       ("window", "20f"), ("bias_dac", "20f"), ("vint", "20f")):
        lines.append(f"Cw_{net} {net} 0 {farad}")
    return lines


# stimulus

class Cycle:
    """One reference cycle of the surface run: lead in VCO periods beyond 1.5, code, sel (1 = half A)."""

    def __init__(self, lead: float, code: int, sel: int):
        if not -32 <= code <= 31 or sel not in (0, 1):
            raise BenchError(f"cycle with code {code}, sel {sel}")
        self.lead, self.code, self.sel = float(lead), int(code), int(sel)


def first_divider_edge() -> float:
    return 10e-9 + 3 * T_VCO


def divider_edge(k: int) -> float:
    return first_divider_edge() + k * T_REF


def step_source(name: str, node: str, changes, vdd: float) -> str:
    """A PWL source stepping between 0 and vdd with EDGE-long edges; changes are (time, level)."""
    points = ["0", f"{vdd * changes[0][1]:.4g}"]
    level = changes[0][1]
    for at, new in changes[1:]:
        if new == level:
            continue
        points += [f"{at:.6e}", f"{vdd * level:.4g}", f"{at + EDGE:.6e}", f"{vdd * new:.4g}"]
        level = new
    return f"V{name} {node} 0 pwl({' '.join(points)})"


def stimulus_lines(cycles, vdd: float) -> list[str]:
    """ref through the input buffer, and div_pfd, window, code and sel through kit buffers.

    The window opens three VCO periods before div_pfd and closes one after, as the
    retimer times it. Code and sel change three VCO periods after div_pfd, while
    every pulse node is parked.
    """
    ref, div, window = [(0.0, 0)], [(0.0, 0)], [(0.0, 0)]
    code_levels = {f"mag{k}": [(0.0, 0)] for k in range(MAGNITUDE_BITS)}
    code_levels["neg"] = [(0.0, 0)]
    sel = [(0.0, cycles[0].sel)]
    for k, cycle in enumerate(cycles):
        t_div = divider_edge(k)
        rise = t_div - (1.5 + cycle.lead) * T_VCO
        # Every falling edge and every code change share one instant, so the solver
        # meets one burst of edges a cycle besides the pulses themselves.
        ref += [(rise, 1), (t_div + 3 * T_VCO, 0)]
        div += [(t_div, 1), (t_div + 3 * T_VCO, 0)]
        window += [(t_div - 3 * T_VCO, 1), (t_div + T_VCO, 0)]
        change = divider_edge(k - 1) + 3 * T_VCO if k else 2e-9
        magnitude = abs(cycle.code)
        levels = {"neg": int(cycle.code < 0), **bits("mag", magnitude, MAGNITUDE_BITS)}
        for name, level in levels.items():
            code_levels[name].append((change, level))
        if k + 1 < len(cycles):
            sel.append((t_div + 3 * T_VCO, cycles[k + 1].sel))
    lines = [step_source("ref_source", "ref_drive", ref, vdd), "Rref_source ref_drive ref_in 50",
             "Cref_in ref_in 0 200f"]
    # the PFD's dynamic nodes come up in any state, so rst_n holds it cleared at first
    reset = [(0.0, 0), (2e-9, 1)]
    for name, changes in (("div_pfd", div), ("window", window), ("sel", sel), ("rst_n", reset),
                          *code_levels.items()):
        lines.append(step_source(f"{name}_source", f"{name}_drive", changes, vdd))
        cell = CLOCK_DRIVER if name in ("div_pfd", "window") else DRIVER
        lines.append(f"Xdrive_{name} {name}_drive 0 0 vdd vdd {name} {cell}")
    return lines


def surface_deck(corner: Corner, trim: int, control: float, cycles, record: str, title: str,
                 step: float = SURFACE_STEP, trtol: float | None = None) -> str:
    """The cycles' run, stepping at most step, with ngspice's own trtol unless trtol is given."""
    if trtol is not None and not trtol > 0:
        raise BenchError(f"trtol {trtol} is not positive")
    vdd = corner.vdd
    lines = [corner.preamble(f"simsplit charge cycles: {title}")]
    lines.append(".include kit_cells.sp")
    lines.append(f"Ven en 0 {vdd}")
    lines += analog_lines(trim, vdd)
    lines += stimulus_lines(cycles, vdd)
    nodes = [f"v({n}_{h})" for n in ("in", "sense", "ctl") for h in ("a", "b")]
    lines.append(".ic " + " ".join(f"{node}={control:.4f}" for node in nodes))
    stop = divider_edge(len(cycles) - 1) + T_REF - 3 * T_VCO - CYCLE_START
    lines.append(".options method=trap klu" + (f" trtol={trtol:g}" if trtol is not None else ""))
    lines.append(".control\nset num_threads=1")
    lines.append("save v(ref) v(div_pfd) v(window) i(Vmeter_a) i(Vmeter_b) v(sense_a) v(sense_b)")
    lines.append(f"tran {STEP:.4e} {stop:.6e} 0 {step:.4e}")
    lines.append(f"wrdata {record} v(ref) v(div_pfd) v(window) i(Vmeter_a) i(Vmeter_b) v(sense_a) v(sense_b)")
    lines.append('echo "surface_done = 1"')
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


class Record:
    """What a surface run wrote: per-cycle charges into each half and the lead the PFD saw."""

    def __init__(self, path: Path, cycles, vdd: float):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
        data = np.loadtxt(path)
        if data.ndim != 2 or data.shape[1] != 14:
            raise BenchError(f"{path} has shape {data.shape}, expected 14 columns")
        self.t = data[:, 0]
        self.ref, self.div, self.window = data[:, 1], data[:, 3], data[:, 5]
        self.current_a, self.current_b = data[:, 7], data[:, 9]
        self.voltage_a, self.voltage_b = data[:, 11], data[:, 13]
        ref_edges = edge_times(self.t, self.ref, vdd / 2)
        div_edges = edge_times(self.t, self.div, vdd / 2)
        count = len(cycles)
        if len(div_edges) != count or len(ref_edges) != count:
            raise BenchError(f"{path}: {len(ref_edges)} reference and {len(div_edges)} divider edges "
                             f"for {count} cycles")
        self.measured_lead = (div_edges - ref_edges) / T_VCO - 1.5
        self.charge_a, self.charge_b = np.empty(count), np.empty(count)
        self.starts = np.array([divider_edge(k) - 3 * T_VCO - CYCLE_START for k in range(count)])
        for k, start in enumerate(self.starts):
            self.charge_a[k] = self.integral(self.current_a, start, start + T_REF)
            self.charge_b[k] = self.integral(self.current_b, start, start + T_REF)

    def integral(self, current, start: float, stop: float) -> float:
        if start < self.t[0] or stop > self.t[-1] + 1e-12:
            raise BenchError(f"integration window {start * 1e9:.2f} to {stop * 1e9:.2f} ns is outside the run")
        inside = (self.t > start) & (self.t < stop)
        t = np.concatenate(([start], self.t[inside], [stop]))
        i = np.interp(t, self.t, current)
        return float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))

    def waveform(self, k: int):
        """Time from the cycle's start, and the current into each half, over cycle k."""
        start = self.starts[k]
        inside = (self.t >= start) & (self.t <= start + T_REF)
        return self.t[inside] - start, self.current_a[inside], self.current_b[inside]


# ring tuning and the logic's trim

def ring_stop(periods: int, floor: float) -> float:
    """End of a ring run that counts periods + 1 periods of a ring at floor after RING_COUNT_START."""
    if periods < 1 or floor <= 0:
        raise BenchError(f"ring run of {periods} periods with a floor of {floor:g} Hz")
    return RING_COUNT_START + (periods + 1) / floor


def ring_deck(corner: Corner, settings, periods: int, floor: float, step: float) -> str:
    """One ngspice process that steps the ring through (band, control) settings with alter."""
    stop = ring_stop(periods, floor)
    vdd = corner.vdd
    lines = [corner.preamble("simsplit charge cycles: ring tuning near the channel")]
    lines.append(".include kit_cells.sp")
    lines.append(f".include {ROOT}/spice/divider_chain.sp")
    lines.append(f"Vbias_en bias_en 0 {vdd}")
    lines.append(f"Ven ring_en 0 pwl(0 0 {RING_ENABLE:.4g} 0 {RING_ENABLE + EDGE:.4g} {vdd})")
    lines += bias_lines("bias_en", ring_load=False)
    lines.append("Xota_load ib_ota 0 0 sky130_fd_pr__res_high_po_0p35 l=50")
    lines.append("Xbuf_load ib_buf 0 0 sky130_fd_pr__res_high_po_0p35 l=50")
    band0, control0 = settings[0]
    levels = bits("band", band0, 3)
    for k in range(3):
        lines.append(f"Vband{k} band{k} 0 {vdd * levels[f'band{k}']}")
    lines.append(f"Vctl ctl 0 {control0}\nRctl_a ctl va 1k\nRctl_b ctl vb 1k")
    lines.append(instance("ring", "ring_vco", {"va": "va", "vb": "vb", "band2": "band2", "band1": "band1",
                                               "band0": "band0", "ib_ring": "ib_ring", "en": "ring_en",
                                               **{f"ph{k}": f"ph{k}" for k in range(8)}, "vdd": "vdd",
                                               "vss": "0"}))
    lines.append(instance("out", "output_buffer", {"ph": "ph4", "en": "ring_en", "clk_out": "clk_out",
                                                   "vdd": "vdd", "vss": "0"}))
    lines.append("Cload clk_out 0 250f")
    lines.append("Xdivider ph0 0 0 0 0 div_pfd dac_window div_clk vdd 0 divider_chain")
    lines.append(".options klu")
    lines.append(".control\nset num_threads=1")
    for band, control in settings:
        levels = bits("band", band, 3)
        for k in range(3):
            lines.append(f"alter Vband{k} dc = {vdd * levels[f'band{k}']}")
        lines.append(f"alter Vctl dc = {control}")
        lines.append(f"tran {step:.4e} {stop:.6e} 0 {step:.4e}")
        lines.append(f"meas tran period trig v(ph0) val={vdd / 2} td={RING_COUNT_START:.4e} rise=1 "
                     f"targ v(ph0) val={vdd / 2} td={RING_COUNT_START:.4e} rise={periods + 1}")
        lines.append(f'let f = {periods} / period\necho "frequency = $&f"')
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def ring_frequencies(corner: Corner, settings, name: str, periods: int, floor: float, step: float) -> np.ndarray:
    write_kit_cells(corner, "ring")
    output = corner.run(ring_deck(corner, settings, periods, floor, step), "ring", name)
    freqs = np.array(printed(output, "frequency"))
    if len(freqs) != len(settings) or not np.all(np.isfinite(freqs)) or freqs.min() <= 0:
        raise BenchError(f"ring: no steady oscillation at {settings}: {freqs}")
    return freqs


def write_kit_cells(corner: Corner, folder: str) -> None:
    path = corner.workdir / folder / "kit_cells.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(standard_cells([DRIVER, CLOCK_DRIVER]) + "\n")


def logic_trim(f_high: float, f_low: float) -> tuple[int, int]:
    """The logic's trim from the two 1024-cycle divider counts at vmid + and - 0.15 V."""
    count_high = int(1024 * f_high / (N_DIV * F_REF))
    count_low = int(1024 * f_low / (N_DIV * F_REF))
    delta = count_high - count_low
    if delta <= 0:
        raise BenchError(f"gain count difference {delta}: the ring does not tune upward")
    return max(1, min(31, round(TRIM_NOMINAL * GAIN_COUNT_NOMINAL / delta))), delta


def nearest_band(frequency, target: float) -> tuple[int, dict]:
    """The band whose frequency lies nearest target, and the frequency of each band that was run.

    frequency(band) runs one band. The bands rise in frequency, so a bisection finds the
    first band above target, and the nearest is that one or the one below it. Of eight
    bands it runs three to five.
    """
    measured = {}

    def at(band):
        if band not in measured:
            measured[band] = float(frequency(band))
        return measured[band]

    low, high = 0, BANDS
    while low < high:
        middle = (low + high) // 2
        if at(middle) > target:
            high = middle
        else:
            low = middle + 1
    candidates = [band for band in (high - 1, high) if 0 <= band < BANDS]
    for band in candidates:
        at(band)
    rising = [measured[band] for band in sorted(measured)]
    if not all(np.isfinite(rising)) or any(b <= a for a, b in zip(rising, rising[1:])):
        raise BenchError(f"the ring's bands do not rise in frequency: {measured}")
    return min(candidates, key=lambda band: abs(measured[band] - target)), measured


def ring_setup(corner: Corner) -> dict:
    """Band nearest the channel at vmid, its K_VCO there, the lock voltage and the logic's trim."""
    # A band is picked from four periods at 20 steps each, because adjacent bands lie about
    # 10 % apart. The three points of the fit are read alike, over twenty periods at 50 steps.
    def band_frequency(band):
        return ring_frequencies(corner, [(band, VMID)], f"band{band}", 4, RING_FLOOR, T_VCO / 20)[0]

    band, mid = nearest_band(band_frequency, F_TARGET)
    points = np.array([VMID, VMID - GAIN_STEP, VMID + GAIN_STEP])
    # a 0.15 V step moves a band by well under the 30 % this floor leaves
    freqs = ring_frequencies(corner, [(band, c) for c in points], "gain", 20, GAIN_FLOOR_SHARE * mid[band], STEP)
    trim, delta = logic_trim(freqs[2], freqs[1])
    fit = np.polyfit(points, freqs, 2)
    roots = np.roots(fit - np.array([0, 0, F_TARGET]))
    real = [r.real for r in roots if abs(r.imag) < 1e-9 and 0.3 <= r.real <= 1.5]
    if not real:
        raise BenchError(f"band {band} does not reach {F_TARGET / 1e6:.1f} MHz near the control window")
    vlock = min(real, key=lambda r: abs(r - VMID))
    kvco = float(np.polyval(np.polyder(fit), vlock))
    if not 0.45 <= vlock <= 1.35:
        raise BenchError(f"lock voltage {vlock:.3f} V of band {band} is outside the control window")
    return {"band": band, "vlock": float(vlock), "kvco": kvco, "trim": trim, "delta": delta}


def print_setup(setup: dict) -> None:
    print(f"band = {setup['band']}")
    print(f"vlock_v = {setup['vlock']:.4f}")
    print(f"kvco_mhz_per_v = {setup['kvco'] / 1e6:.1f}")
    print(f"gain_count_difference = {setup['delta']}")
    print(f"trim = {setup['trim']}")
