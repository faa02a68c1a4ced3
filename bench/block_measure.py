"""Block measurements at the corner, for the model and the benches that feed it."""
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from bench.simulation import BenchError, Corner, bits, printed, standard_cells  # noqa: E402,F401

F_REF = 32e6
T_REF = 1 / F_REF
N_CHANNEL = 21.9
F_CHANNEL = N_CHANNEL * F_REF
T_CHANNEL = 1 / F_CHANNEL
CONTROL_LOW, CONTROL_HIGH = 0.45, 1.35
VMID = 0.9
RANGE_LOW, RANGE_HIGH = 600e6, 800e6
BANDS = 8
# 50 points a cycle at 1 GHz, ten periods after four of start-up, down to 370 MHz
RING_STEP = 1 / (1.0e9 * 50)
RING_SKIP = 4
RING_PERIODS = 10
RING_STOP = 40e-9
RING_START = 0.5e-9
PUMP_STEP = T_CHANNEL / 50
EDGE = 80e-12
# one locked cycle of the pump and split benches: reference edge k at FIRST_EDGE + k T_REF,
# the divider LOCKED_LEAD after it and high for DIVIDER_HIGH
FIRST_EDGE = 10e-9
LOCKED_LEAD = 1.5 * T_CHANNEL
DIVIDER_HIGH = 4e-9


# block wiring, one function a block

def bias_outputs() -> list[str]:
    """bias_gen's current outputs in port order, read from its schematic."""
    path = ROOT / "spice" / "bias_gen.sp"
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    found = re.search(r"(?im)^\.subckt\s+bias_gen\s+(.*(?:\n\+.*)*)", path.read_text())
    if not found:
        raise BenchError(f"{path} has no subcircuit bias_gen")
    ports = [word for word in found.group(1).replace("\n+", " ").split() if "=" not in word]
    if len(ports) < 4 or ports[0] != "en" or ports[-2:] != ["vdd", "vss"] or "ib_ring" not in ports:
        raise BenchError(f"bias_gen has ports {ports}, not en, the outputs with ib_ring, vdd, vss")
    return ports[1:-2]


# stand-in load in kohm and wire load of each bias_gen output, where not the usual
BIAS_STAND_IN_KOHM = {"ib_ring": 25}
BIAS_WIRE = {"ib_buf": "10f"}


def bias_lines(enable: str = "en", fed: tuple = ("ib_ring",), wires: bool = True,
               kit_resistors: bool = False) -> list[str]:
    """bias_gen with each output that no block in the deck takes ended in a resistor.

    fed names the outputs that a block in the deck takes. wires adds each output's
    estimated wire load, which a deck that draws its own leaves off. kit_resistors
    ends the outputs in res_high_po at about 1 kohm per um instead of ideal resistors.
    """
    outputs = bias_outputs()
    unknown = sorted(set(fed) - set(outputs))
    if unknown:
        raise BenchError(f"bias_gen has no output {', '.join(unknown)}")
    lines = [f"Xbias {enable} {' '.join(outputs)} vdd 0 bias_gen"]
    for name in outputs:
        if wires:
            lines.append(f"Cw_{name} {name} 0 {BIAS_WIRE.get(name, '20f')}")
        if name in fed:
            continue
        kohm = BIAS_STAND_IN_KOHM.get(name, 50)
        if kit_resistors:
            lines.append(f"X{name}_load {name} 0 0 sky130_fd_pr__res_high_po_0p35 l={kohm}")
        else:
            lines.append(f"R{name}_load {name} 0 {kohm}k")
    return lines


def reference_lines(enable: str = "en", loaded: tuple = ()) -> list[str]:
    """ref_buffer fed from ib_buf, with the iref outputs that no block in the deck takes tied off."""
    lines = [f"Xref {enable} ib_buf vmid iref_cp iref_dac iref_vtoi vdd 0 ref_buffer",
             "Cw_vmid vmid 0 60f"]
    for name in ("iref_cp", "iref_dac", "iref_vtoi"):
        lines.append(f"Cw_{name} {name} 0 20f")
        if name not in loaded:
            lines.append(f"Rload_{name} vdd {name} 20k")
    return lines


def ring_lines(enable: str = "ring_en") -> list[str]:
    """ring_vco with the core's loads: output buffer into 250 fF and the divider chain on ph0."""
    return [f"Xring va vb band2 band1 band0 ib_ring {enable} ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring_vco",
            f"Xout ph4 {enable} clk_out vdd 0 output_buffer", "Cload clk_out 0 250f",
            # The divider's clock buffer is its first stage on ph0. Its own load stands for cell 0
            # and the retimer's clocked gates, which matched the whole chain
            # within 0.01 % at tt (band 2, 0.45 and 1.35 V) at a fifth of the CPU.
            "Xdivider_clock ph0 0 0 vdd vdd divider_clock sky130_fd_sc_hd__clkbuf_4",
            "Cdivider_clock divider_clock 0 85f",
            "Cw_ph0 ph0 0 10f", "Cw_ph4 ph4 0 10f", "Cw_va va 0 30f", "Cw_vb vb 0 30f"]


def dump_lines() -> list[str]:
    """The dump follower on the halves' common mode, taking ib_dump, for the pump's and DAC's dumps."""
    return ["Xdump out_a out_b ib_dump vdump vdd 0 dump_follower", "Cw_vdump vdump 0 40f"]


def pump_lines(dac: bool = False) -> list[str]:
    """split_pump. Without the rest of the DAC its output stage is idle, with the cascode off
    and the window low."""
    dac_side = "dac_steer dac_output_bias window" if dac else "0 0 0"
    return [f"Xpump up dn sel trim4 trim3 trim2 trim1 trim0 iref_cp {dac_side} vdump out_a out_b vdd 0 split_pump",
            "Cw_up up 0 5f", "Cw_dn dn 0 5f", "Cw_out_a out_a 0 40f", "Cw_out_b out_b 0 40f"]


def logic_level(name: str, level: int, vdd: float) -> list[str]:
    """A static logic input through a kit buffer, as the logic drives it."""
    return [f"V{name}_in {name}_in 0 {vdd * level}",
            f"X{name}_buffer {name}_in 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2"]


def clock_source(name: str, node: str, delay: float, vdd: float, width: float = 10e-9) -> list[str]:
    """A 32 MHz clock from a 50 ohm source with real edges, through a kit buffer."""
    return [f"V{name} {name}_source 0 pulse(0 {vdd} {delay:.6e} {EDGE} {EDGE} {width:.4e} {T_REF:.6e})",
            f"R{name} {name}_source {name}_pin 50",
            f"X{name}_buffer {name}_pin 0 0 vdd vdd {node} sky130_fd_sc_hd__buf_2"]


# ring tuning

def ring_deck(corner: Corner, bands, controls, temperature: float | None = None, prefix: str = "ring") -> str:
    """One ngspice process that sweeps the control voltage of each band with alter."""
    vdd = corner.vdd
    lines = [corner.preamble("simsplit model bench: ring tuning")]
    lines.append(standard_cells(["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_4"]))
    lines.append(f"Ven en 0 {vdd}")
    # The ring starts on its own enable, after the bias is up from the operating point.
    lines.append(f"Vring_en ring_en 0 pwl(0 0 {RING_START} 0 {RING_START + 0.1e-9} {vdd})")
    lines += bias_lines()
    for k in range(3):
        lines += logic_level(f"band{k}", 0, vdd)
    lines.append(f"Vcontrol va 0 {VMID}\nRsame va vb 1")
    lines += ring_lines()
    lines.append(".options method=trap klu")
    lines.append(".control\nset num_threads=1")
    if temperature is not None:
        lines.append(f"option temp={temperature}")
    run = 0
    for band in bands:
        for name, level in bits("band", band, 3).items():
            lines.append(f"alter V{name}_in dc = {vdd * level}")
        for v in controls:
            lines.append(f"alter Vcontrol dc = {v}")
            lines.append(f"tran {RING_STEP:.4e} {RING_STOP:.4e} 0 {RING_STEP:.4e}")
            # The edges are read afterwards, because a measure that finds too few of them
            # in a slow or stalled ring would end the whole sweep.
            lines.append(f"wrdata {prefix}_{run}.txt v(ph0)")
            run += 1
    lines.append('echo "ring_done = 1"')
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def ring_frequency(t, v, vdd: float) -> float:
    """Frequency from the rising edges of ph0 after the start-up ones, zero when there are too few."""
    from bench import measure
    edges = measure.edge_times(t, v, vdd / 2)
    edges = edges[edges > RING_START][RING_SKIP:]
    if len(edges) < 4:
        return 0.0
    return (len(edges) - 1) / (edges[-1] - edges[0])


def ring_tuning(corner: Corner, bands, controls, temperature: float | None = None,
                folder: str = "blocks", allow_stalled: bool = False) -> np.ndarray:
    """Frequency in Hz of each band (rows) at each control voltage (columns), both inputs together.

    A run with too few edges reads zero, which fails unless allow_stalled is set.
    """
    bands, controls = list(bands), list(controls)
    suffix = "" if temperature is None else f"_t{temperature:+.0f}"
    name = "ring_bands" + "".join(str(b) for b in bands) + suffix
    output = corner.run(ring_deck(corner, bands, controls, temperature, name), folder, name)
    printed(output, "ring_done")
    freqs = []
    for run in range(len(bands) * len(controls)):
        data = read_columns(corner.workdir / folder / f"{name}_{run}.txt", 2)
        freqs.append(ring_frequency(data[:, 0], data[:, 1], corner.vdd))
    freqs = np.array(freqs).reshape(len(bands), len(controls))
    if not allow_stalled and np.any(freqs <= 0):
        raise BenchError(f"{name}: no steady oscillation somewhere in {freqs.tolist()}")
    return freqs


def tuning_gain(controls, freqs, at: float) -> float:
    """K_VCO in Hz/V at one control voltage, from a quadratic through the sweep."""
    controls = np.asarray(controls, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if len(controls) < 3 or len(controls) != len(freqs):
        raise ValueError("a tuning gain needs at least three points of control and frequency")
    if not controls.min() <= at <= controls.max():
        raise ValueError(f"{at} V lies outside the swept control range")
    fit = np.polyfit(controls, freqs, 2)
    return float(np.polyval(np.polyder(fit), at))


def reaches(freqs, low: float = RANGE_LOW, high: float = RANGE_HIGH) -> bool:
    """Whether a band's span over the control window overlaps the channel range."""
    freqs = np.asarray(freqs, dtype=float)
    return bool(freqs.max() >= low and freqs.min() <= high)


# pump charge into each half

def pump_deck(corner: Corner, runs, control: float = VMID, temperature: float | None = None) -> str:
    """The PFD and pump, both halves held at control, one pair of reference cycles for each
    (trim, lead) run. A run given as (trim, lead, voltage) moves both halves to that voltage."""
    vdd = corner.vdd
    lines = [corner.preamble("simsplit model bench: pump charge into each half")]
    lines.append(standard_cells(["sky130_fd_sc_hd__buf_2"]))
    lines.append(f"Ven en 0 {vdd}")
    lines += bias_lines(fed=("ib_buf", "ib_dump"))
    lines += reference_lines(loaded=("iref_cp",))
    for k in range(5):
        lines += logic_level(f"trim{k}", 0, vdd)
    # Half A takes the first comparison, half B the second, and sel moves between them.
    lines.append(f"Vsel_in sel_in 0 pwl(0 {vdd} 28n {vdd} 28.1n 0)")
    lines.append("Xsel_buffer sel_in 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2")
    lines.append(f"Vrst_in rst_in 0 pwl(0 0 4n 0 4.1n {vdd})")
    lines.append("Xrst_buffer rst_in 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2")
    lines += clock_source("ref", "ref", 10e-9, vdd)
    lines += clock_source("div", "div", 10e-9 + runs[0][1] * T_CHANNEL, vdd)
    lines.append("Cw_ref ref 0 10f\nCw_div div 0 10f")
    lines.append("Xpfd ref div rst_n up dn vdd 0 pfd")
    lines += pump_lines() + dump_lines()
    lines.append(f"Vhalf_a out_a 0 {control}\nVhalf_b out_b 0 {control}")
    lines.append(".options method=trap klu")
    lines.append(".control\nset num_threads=1")
    if temperature is not None:
        lines.append(f"option temp={temperature}")
    for run in runs:
        trim, lead = run[:2]
        for name, level in bits("trim", trim, 5).items():
            lines.append(f"alter V{name}_in dc = {vdd * level}")
        if len(run) > 2:
            lines.append(f"alter Vhalf_a dc = {run[2]}\nalter Vhalf_b dc = {run[2]}")
        delay = 10e-9 + lead * T_CHANNEL
        lines.append(f"alter @Vdiv[pulse] = [ 0 {vdd} {delay:.6e} {EDGE} {EDGE} 10n {T_REF:.6e} ]")
        lines.append(f"tran {PUMP_STEP:.4e} 62n 0 {PUMP_STEP:.4e}")
        # charge that leaves the pump into each half, in fC
        lines.append("let qa = integ(i(Vhalf_a))\nlet qb = integ(i(Vhalf_b))")
        lines.append("meas tran qa1 find qa at=8n\nmeas tran qa2 find qa at=25n")
        lines.append("meas tran qb1 find qb at=38n\nmeas tran qb2 find qb at=60n")
        lines.append(f"meas tran dn_width trig v(dn) val={vdd / 2} rise=1 targ v(dn) val={vdd / 2} fall=1")
        lines.append("let q_a = (qa2 - qa1) * 1e15\nlet q_b = (qb2 - qb1) * 1e15\nlet w = dn_width * 1e12")
        lines.append('echo "q_a_fc = $&q_a"\necho "q_b_fc = $&q_b"\necho "dn_width_ps = $&w"')
        lines.append("let dn_width = 0")
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def pump_charge(corner: Corner, trim: int, leads=(0.5, 1.5, 2.5), control: float = VMID,
                folder: str = "blocks", temperature: float | None = None) -> dict:
    """Charge into half A and half B for each lead in VCO periods of the channel, and the pump's I_P.

    The UP pulse lasts the lead plus the PFD's reset, the DN pulse the reset alone,
    so the slope of charge against lead is the UP current. The charge left at zero
    lead holds the UP/DN current difference over the reset and any skew of the two
    pulses, which the loop takes up as a static phase offset.
    """
    return pump_trims(corner, [trim], leads, control, folder, temperature)[trim]


def pump_trims(corner: Corner, trims, leads=(1.0, 2.0), control: float = VMID, folder: str = "blocks",
               temperature: float | None = None) -> dict:
    """pump_charge for several trims in one ngspice process, by trim."""
    trims, leads = list(trims), list(leads)
    q_a, q_b, widths = pump_runs(corner, [(trim, lead) for trim in trims for lead in leads], control, folder,
                                 temperature)
    result = {}
    for k, trim in enumerate(trims):
        part = slice(k * len(leads), (k + 1) * len(leads))
        result[trim] = pump_figures(leads, q_a[part], q_b[part], widths[part])
    return result


def pump_currents(corner: Corner, trims, reference: int, control: float = VMID, folder: str = "blocks") -> dict:
    """pump_charge at the reference trim, and I_P at every other trim from one 1.5 T_VCO lead.

    The charge left at zero lead scales with the trim like the sources, so it is taken
    from the reference trim's fit, which halves the runs.
    """
    others = [trim for trim in trims if trim != reference]
    runs = [(reference, 1.0), (reference, 2.0)] + [(trim, 1.5) for trim in others]
    q_a, q_b, widths = pump_runs(corner, runs, control, folder)
    result = {reference: pump_figures([1.0, 2.0], q_a[:2], q_b[:2], widths[:2])}
    base = result[reference]
    for k, trim in enumerate(others):
        offset = base["zero_lead_charge"] * trim / reference
        i_p = (q_a[2 + k] - offset) / (1.5 * T_CHANNEL)
        if i_p <= 0:
            raise BenchError(f"pump trim {trim}: no charge for a 1.5 T_VCO lead")
        result[trim] = {"i_p": float(i_p), "q_a": float(q_a[2 + k]), "q_b": float(q_b[2 + k]),
                        "reset_width": float(widths[2 + k])}
    return result


def pump_over_control(corner: Corner, trim: int, controls, leads=(1.0, 2.0), folder: str = "blocks") -> dict:
    """I_P of one trim with both halves at each control voltage, in one ngspice process, by voltage."""
    controls, leads = list(controls), list(leads)
    runs = [(trim, lead, v) for v in controls for lead in leads]
    name = f"pump_control_trim{trim}"
    output = corner.run(pump_deck(corner, runs, controls[0]), folder, name)
    q_a, q_b, widths = pump_printed(output, name, len(runs))
    size = len(leads)
    return {v: pump_figures(leads, q_a[k * size:(k + 1) * size], q_b[k * size:(k + 1) * size],
                            widths[k * size:(k + 1) * size])["i_p"] for k, v in enumerate(controls)}


def pump_runs(corner: Corner, runs, control: float, folder: str, temperature: float | None = None):
    """Charges into half A and half B and the DN width of each (trim, lead) run, in C and s."""
    suffix = "" if temperature is None else f"_t{temperature:+.0f}"
    name = "pump_trim" + "_".join(sorted({str(trim) for trim, _ in runs}, key=int)) + f"_{control:.2f}{suffix}"
    output = corner.run(pump_deck(corner, runs, control, temperature), folder, name)
    return pump_printed(output, name, len(runs))


def pump_printed(output: str, name: str, runs: int):
    q_a = np.array(printed(output, "q_a_fc")) * 1e-15
    q_b = np.array(printed(output, "q_b_fc")) * 1e-15
    widths = np.array(printed(output, "dn_width_ps")) * 1e-12
    if not len(q_a) == len(q_b) == len(widths) == runs:
        raise BenchError(f"{name}: {len(q_a)} charges for {runs} runs")
    return q_a, q_b, widths


def pump_figures(leads, q_a, q_b, widths) -> dict:
    """I_P from the slope of charge against lead, and the charges for a 1.5 T_VCO lead from the fits."""
    leads = np.asarray(leads, dtype=float)
    q_a, q_b, widths = (np.asarray(x, dtype=float) for x in (q_a, q_b, widths))
    if not len(leads) == len(q_a) == len(q_b) == len(widths) or len(leads) < 2:
        raise BenchError(f"pump charge: {len(q_a)} and {len(q_b)} charges for {len(leads)} leads")
    if np.any(widths <= 0) or np.any(widths > 2e-9):
        raise BenchError(f"pump charge: DN pulse widths {widths * 1e12} ps")
    fit_a = np.polyfit(leads * T_CHANNEL, q_a, 1)
    fit_b = np.polyfit(leads * T_CHANNEL, q_b, 1)
    if fit_a[0] <= 0 or fit_b[0] <= 0:
        raise BenchError(f"pump charge falls with lead ({fit_a[0] * 1e6:.1f} and {fit_b[0] * 1e6:.1f} uA)")
    charge_a = float(np.polyval(fit_a, 1.5 * T_CHANNEL))
    charge_b = float(np.polyval(fit_b, 1.5 * T_CHANNEL))
    return {"i_p": float(0.5 * (fit_a[0] + fit_b[0])), "zero_lead_charge": float(fit_a[1]),
            "reset_width": float(np.mean(widths)), "q_a": charge_a, "q_b": charge_b,
            "ab_mismatch": (charge_a - charge_b) / (0.5 * (charge_a + charge_b))}


def numbers(output: str, name: str) -> list[float]:
    """Every value echoed under name, failing on a line that does not parse."""
    lines = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(.*)$", output)
    if not lines:
        raise BenchError(f"the run printed no {name}")
    try:
        return [float(line.strip()) for line in lines]
    except ValueError as err:
        raise BenchError(f"garbled {name} line ({err})") from err


def read_columns(path: Path, columns: int) -> np.ndarray:
    """A wrdata file as rows of floats, failing on a missing, short or garbled file."""
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise BenchError(f"{path} is garbled ({err})") from err
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise BenchError(f"{path} holds {data.shape}, expected {columns} columns")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds a value that is not finite")
    return data


# loop filter and the ring's input, small signal

FILTER_WIRES = ["Cw_out_a in_a 0 40f", "Cw_sense_a sense_a 0 30f", "Cw_va va 0 30f"]


def filter_lines() -> list[str]:
    """Half A as the core loads it (wires and the ring's va), half B bare."""
    return ["Xhalf_a in_a va sense_a vdd 0 loop_filter_half",
            "Xhalf_b in_b ctl_b sense_b vdd 0 loop_filter_half"] + FILTER_WIRES


def filter_deck(corner: Corner, band: int, control: float) -> str:
    vdd = corner.vdd
    lines = [corner.preamble("simsplit model bench: loop filter half and ring input, small signal")]
    lines.append(standard_cells(["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_4"]))
    lines.append(f"Ven en 0 {vdd}\nVring_en ring_en 0 {vdd}")
    lines += bias_lines()
    for name, level in bits("band", band, 3).items():
        lines += logic_level(name, level, vdd)
    lines += filter_lines()
    # The ring's vb input sits at the same voltage from a source, so half A carries one input.
    lines.append(f"Vcontrol control 0 {control}\nVvb vb 0 {control}")
    lines += [line for line in ring_lines() if not line.startswith(("Cw_va", "Cw_vb"))]
    # A noiseless 100 Gohm sets each pump node's DC level, far above the filter's impedance.
    for half in ("a", "b"):
        lines.append(f"Rbias_{half} control in_{half} 1e11 noisy=0")
        lines.append(f"Idrive_{half} 0 in_{half} dc 0 ac 1")
    lines.append(".control\nset num_threads=1")
    lines.append("ac dec 10 1k 1g")
    lines.append("wrdata filter_ac.txt v(in_a) v(sense_a) v(va) v(in_b) v(sense_b) v(ctl_b)")
    # The ring at its balance point stalls the noise run's operating point, so the ring is
    # stopped for the noise run, which leaves the half's own resistors as the sources.
    lines.append("alter Vring_en dc = 0")
    lines.append("noise v(va) Idrive_a dec 10 1k 100meg")
    lines.append("wrdata filter_noise.txt noise1.onoise_spectrum")
    lines.append('echo "filter_done = 1"')
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def fit_half(f, v_in, v_sense, v_ctl) -> dict:
    """R, C1, C2, R3 and C3 of a half driven by 1 A at its pump node, by least squares.

    The node equations are linear in C2, 1/R, 1/R3, C1 and C3:
    1/R (v_in - v_sense) = s C1 v_sense, 1/R3 (v_in - v_ctl) = s C3 v_ctl,
    and s C2 v_in + 1/R (v_in - v_sense) + 1/R3 (v_in - v_ctl) = 1.
    """
    s = 2j * np.pi * np.asarray(f, dtype=float)
    v_in, v_sense, v_ctl = (np.asarray(v, dtype=complex) for v in (v_in, v_sense, v_ctl))
    zero = np.zeros_like(s)
    scale = np.array([1e-12, 1e-4, 1e-4, 1e-10, 1e-12])
    rows = [np.column_stack([zero, v_in - v_sense, zero, -s * v_sense, zero]),
            np.column_stack([zero, zero, v_in - v_ctl, zero, -s * v_ctl]),
            np.column_stack([s * v_in, v_in - v_sense, v_in - v_ctl, zero, zero])]
    rhs = np.concatenate([zero, zero, np.ones_like(s)])
    matrix = np.vstack(rows) * scale
    stacked = np.vstack([matrix.real, matrix.imag])
    target = np.concatenate([rhs.real, rhs.imag])
    solution, *_ = np.linalg.lstsq(stacked, target, rcond=None)
    c2, g, g3, c1, c3 = solution * scale
    if min(c2, g, g3, c1, c3) <= 0:
        raise BenchError(f"the filter fit gave a value that is not positive: {solution * scale}")
    residual = np.linalg.norm(stacked @ solution - target) / np.linalg.norm(target)
    return {"r": 1 / g, "c1": c1, "c2": c2, "r3": 1 / g3, "c3": c3, "fit_residual": float(residual)}


def filter_values(corner: Corner, band: int, control: float, folder: str = "filter") -> dict:
    """The half's values bare and as loaded in the core, the ring's input capacitance and the
    half's own noise at the ring input."""
    output = corner.run(filter_deck(corner, band, control), folder, "filter")
    printed(output, "filter_done")
    # wrdata repeats the frequency ahead of each complex vector
    data = read_columns(corner.workdir / folder / "filter_ac.txt", 18)
    f = data[:, 0]
    node = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(6)]
    loaded = fit_half(f, node[0], node[1], node[2])
    bare = fit_half(f, node[3], node[4], node[5])
    noise = read_columns(corner.workdir / folder / "filter_noise.txt", 2)
    wires = 30e-15
    return {"loaded": loaded, "bare": bare, "ring_input": loaded["c3"] - bare["c3"] - wires,
            "noise_f": noise[:, 0], "noise_v": noise[:, 1]}


# pump, DAC and bias noise at the lock bias point

def dac_lines() -> list[str]:
    return ["Xdac neg mag5 mag4 mag3 mag2 mag1 mag0 trim4 trim3 trim2 trim1 trim0",
            "+ iref_dac bias_dac dac_steer dac_output_bias vdump vdd 0 dac",
            "Cw_window window 0 20f", "Cw_bias_dac bias_dac 0 20f",
            "Cw_dac_steer dac_steer 0 20f", "Cw_dac_output_bias dac_output_bias 0 10f"]


def vtoi_lines(vint: str = "vint") -> list[str]:
    return [f"Xvtoi {vint} vmid iref_vtoi bias_dac vdd 0 lms_vtoi"]


NOISE_CASES = (("up", {"up": 1, "dn": 0, "window": 0}),
               ("dn", {"up": 0, "dn": 1, "window": 0}),
               ("dac", {"up": 0, "dn": 0, "window": 1}))
NOISE_CODE = 10


def noise_deck(corner: Corner, trim: int, control: float) -> str:
    """Pump and DAC into half A, each phase of a cycle held static, with the current sensed."""
    vdd = corner.vdd
    lines = [corner.preamble("simsplit model bench: pump and DAC noise at the lock bias point")]
    lines.append(standard_cells(["sky130_fd_sc_hd__buf_2"]))
    lines.append(f"Ven en 0 {vdd}")
    lines += bias_lines(fed=("ib_buf", "ib_dump"))
    lines += reference_lines(loaded=("iref_cp", "iref_dac", "iref_vtoi"))
    levels = {**bits("trim", trim, 5), **bits("mag", NOISE_CODE, 6), "neg": 0, "sel": 1}
    levels.update(NOISE_CASES[0][1])
    for name, level in levels.items():
        lines += logic_level(name, level, vdd)
    lines += pump_lines(dac=True) + dac_lines() + dump_lines() + vtoi_lines("vmid")
    lines.append(f"Vhalf_a out_a 0 dc {control} ac 1\nVhalf_b out_b 0 {control}")
    # a noiseless sense of the current into half A, 1 V per A
    lines.append("Hsense current 0 Vhalf_a 1")
    lines.append(".control\nset num_threads=1")
    for k, (case, setting) in enumerate(NOISE_CASES):
        for name, level in setting.items():
            lines.append(f"alter V{name}_in dc = {vdd * level}")
        lines.append("op")
        lines.append(f'let i = i(Vhalf_a) * 1e6\necho "current_{case}_ua = $&i"')
        lines.append("noise v(current) Vhalf_a dec 10 1k 1g")
        lines.append(f"wrdata noise_{case}.txt noise{2 * k + 1}.onoise_spectrum")
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def block_noise(corner: Corner, trim: int, control: float, folder: str = "noise") -> dict:
    """Noise current density in A/rtHz of the UP source, the DN source and the DAC (code 10
    with its pedestal), each while it drives half A, with its DC current."""
    output = corner.run(noise_deck(corner, trim, control), folder, "pump_dac")
    result = {}
    for case, _ in NOISE_CASES:
        data = read_columns(corner.workdir / folder / f"noise_{case}.txt", 2)
        current = printed(output, f"current_{case}_ua")[-1] * 1e-6
        result[case] = {"f": data[:, 0], "i": data[:, 1], "dc": current}
    if not result["up"]["dc"] > 0 > result["dn"]["dc"]:
        raise BenchError(f"UP and DN currents into half A of {result['up']['dc']} and {result['dn']['dc']} A")
    return result


# LMS blocks

def integrator_lines() -> list[str]:
    return ["Xint sense_a sense_b vmid hold lms_reset ib_ota vint vdd 0 lms_integrator",
            "Cw_vint vint 0 20f", "Cw_sense_a sense_a 0 30f", "Cw_sense_b sense_b 0 30f"]


def comparator_lines() -> list[str]:
    return ["Xcmp vint vmid ib_cmp cal_high cal_low vdd 0 window_comparator",
            "Xhigh_load cal_high 0 0 vdd vdd high_load sky130_fd_sc_hd__inv_1",
            "Xlow_load cal_low 0 0 vdd vdd low_load sky130_fd_sc_hd__inv_1"]


INTEGRATOR_STEP = 2e-3
INTEGRATOR_DRIVE = 0.1


def integrator_deck(corner: Corner, control: float) -> str:
    """The integrator with its core loads, fed a small and then a large difference around control."""
    vdd = corner.vdd
    step, drive = INTEGRATOR_STEP, INTEGRATOR_DRIVE
    lines = [corner.preamble("simsplit model bench: LMS integrator gain, offset and rails")]
    lines.append(standard_cells(["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1"]))
    lines.append(f"Ven en 0 {vdd}")
    lines += bias_lines(fed=("ib_buf", "ib_ota", "ib_cmp"))
    lines += reference_lines(loaded=("iref_vtoi",))
    lines += logic_level("hold", 0, vdd)
    lines.append(f"Vlms_reset_in lms_reset_in 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)")
    lines.append("Xlms_reset_buffer lms_reset_in 0 0 vdd vdd lms_reset sky130_fd_sc_hd__buf_2")
    # a differential step around control, then a large one each way to reach both rails
    lines.append(f"Vsense_b sense_b 0 {control}")
    lines.append(f"Vsense_a sense_a 0 pwl(0 {control} 2u {control} 2.001u {control + step} "
                 f"12u {control + step} 12.001u {control - step} 22u {control - step} "
                 f"22.001u {control + drive} 52u {control + drive} 52.001u {control - drive} "
                 f"82u {control - drive})")
    lines += integrator_lines() + vtoi_lines() + comparator_lines()
    lines.append("Rbias_dac_load bias_dac 0 50k")
    lines.append(".options klu")
    lines.append(".control\nset num_threads=1")
    lines.append("tran 10n 82u 0 10n")
    lines.append("wrdata integrator.txt v(vint) v(vmid)")
    lines.append('echo "integrator_done = 1"')
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def integrator_figures(t, vint, vmid) -> dict:
    """K_I, K_P, input offset and output rails from the integrator's stepped run.

    dvint/dt = K_I (vd - offset) on each small step, so the two slopes give K_I and
    the offset, and the jump of vint where the step reverses gives K_P.
    """
    t, vint, vmid = (np.asarray(x, dtype=float) for x in (t, vint, vmid))
    step = INTEGRATOR_STEP

    def slope(start, stop):
        inside = (t >= start) & (t <= stop)
        if inside.sum() < 10:
            raise BenchError(f"the integrator run has too few points between {start} and {stop} s")
        return np.polyfit(t[inside], vint[inside], 1)

    rising, falling = slope(5e-6, 11.5e-6), slope(15e-6, 21.5e-6)
    k_i = (rising[0] - falling[0]) / (2 * step)
    if k_i <= 0:
        raise BenchError(f"vint falls with sense_a above sense_b (K_I {k_i:.3g} per s)")
    offset = -(rising[0] + falling[0]) / (2 * k_i)
    # both fitted lines at the reversal, 12 us
    jump = np.polyval(falling, 12e-6) - np.polyval(rising, 12e-6)
    k_p = -jump / (2 * step)
    middle = float(np.median(vmid))
    high = float(vint[(t > 45e-6) & (t < 52e-6)].max()) - middle
    low = float(vint[(t > 75e-6) & (t < 82e-6)].min()) - middle
    if not low < 0 < high:
        raise BenchError(f"integrator rails of {low:.3f} and {high:.3f} V around vmid")
    return {"k_i": float(k_i), "k_p": float(k_p), "offset": float(offset), "rail_high": high,
            "rail_low": low, "vmid": middle}


def integrator(corner: Corner, control: float, folder: str = "lms") -> dict:
    output = corner.run(integrator_deck(corner, control), folder, "integrator")
    printed(output, "integrator_done")
    data = read_columns(corner.workdir / folder / "integrator.txt", 4)
    return integrator_figures(data[:, 0], data[:, 1], data[:, 3])


VTOI_LOW, VTOI_HIGH = 0.3, 1.5
VTOI_RATE = 0.05e6


def vtoi_deck(corner: Corner, trim: int) -> str:
    """The V-to-I from the reference buffer into the DAC's bias input, vint ramped.

    A DC sweep of this deck took about 2 s of CPU a point, so vint is ramped at
    0.05 V/us instead, slow against the V-to-I's own settling.
    """
    vdd = corner.vdd
    lines = [corner.preamble("simsplit model bench: V-to-I gain and clamps")]
    lines.append(standard_cells(["sky130_fd_sc_hd__buf_2"]))
    lines.append(f"Ven en 0 {vdd}")
    lines += bias_lines(fed=("ib_buf", "ib_dump"))
    lines += reference_lines(loaded=("iref_cp", "iref_dac", "iref_vtoi"))
    levels = {**bits("trim", trim, 5), **bits("mag", 0, 6), "neg": 0, "sel": 1, "window": 0, "up": 0, "dn": 0}
    for name, level in levels.items():
        lines += logic_level(name, level, vdd)
    lines.append(f"Vint vint_source 0 pwl(0 {VTOI_LOW} 1u {VTOI_LOW} "
                 f"{1 + (VTOI_HIGH - VTOI_LOW) / VTOI_RATE * 1e6:.3f}u {VTOI_HIGH})")
    lines.append("Vint_sense vint_source vint 0")
    lines.append("Xvtoi vint vmid iref_vtoi bias_source vdd 0 lms_vtoi\nVbias_sense bias_source bias_dac 0")
    lines += pump_lines(dac=True) + dac_lines() + dump_lines()
    lines.append(f"Vhalf_a out_a 0 {VMID}\nVhalf_b out_b 0 {VMID}")
    lines.append(".options klu")
    lines.append(".control\nset num_threads=1")
    lines.append("op")
    lines.append('let m = v(vmid)\necho "vmid_v = $&m"')
    lines.append(f"tran 20n {1 + (VTOI_HIGH - VTOI_LOW) / VTOI_RATE * 1e6:.3f}u 0 20n")
    lines.append("wrdata vtoi.txt v(vint) i(Vbias_sense)")
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def vtoi_figures(vint, current, vmid: float) -> dict:
    """Gain per volt of the nominal current at vmid, and both clamps as shares of it."""
    vint, current = np.asarray(vint, dtype=float), np.asarray(current, dtype=float)
    if len(vint) < 10 or np.any(np.diff(vint) <= 0):
        raise BenchError("the V-to-I sweep is short or out of order")
    if not vint[0] < vmid - 0.1 and vmid + 0.1 < vint[-1]:
        raise BenchError(f"the V-to-I sweep does not span vmid {vmid:.3f} V")
    nominal = float(np.interp(vmid, vint, current))
    if nominal <= 0:
        raise BenchError(f"the V-to-I gives {nominal * 1e6:.2f} uA at vmid")
    gain = (np.interp(vmid + 0.1, vint, current) - np.interp(vmid - 0.1, vint, current)) / 0.2 / nominal
    if np.any(np.diff(current) < -1e-9):
        raise BenchError("the V-to-I current is not monotonic in vint")
    return {"nominal": nominal, "gain_per_v": float(gain), "clamp_low": float(current[0] / nominal),
            "clamp_high": float(current[-1] / nominal), "vint": vint, "share": current / nominal}


def vtoi(corner: Corner, trim: int, folder: str = "lms") -> dict:
    output = corner.run(vtoi_deck(corner, trim), folder, "vtoi")
    vmid = printed(output, "vmid_v")[0]
    data = read_columns(corner.workdir / folder / "vtoi.txt", 4)
    ramp = data[:, 0] > 1e-6
    return vtoi_figures(data[ramp, 1], data[ramp, 3], vmid)


COMPARATOR_SWING = 0.55


def comparator_deck(corner: Corner) -> str:
    """The window comparator on vint ramped at 20 mV/us through the integrator's 530 kohm."""
    vdd = corner.vdd
    mid, swing = vdd / 2, COMPARATOR_SWING
    lines = [corner.preamble("simsplit model bench: window comparator thresholds")]
    lines.append(standard_cells(["sky130_fd_sc_hd__inv_1"]))
    lines.append(f"Ven en 0 {vdd}")
    lines += bias_lines(fed=("ib_buf", "ib_cmp"))
    lines += reference_lines()
    lines.append(f"Vramp ramp 0 pwl(0 {mid} 2u {mid} {2 + swing / 0.02:.3f}u {mid + swing} "
                 f"{2 + 3 * swing / 0.02:.3f}u {mid - swing})")
    lines.append("Rsource ramp vint 530k")
    lines += comparator_lines()
    lines.append(".options klu")
    lines.append(".control\nset num_threads=1")
    lines.append(f"tran 20n {2 + 3 * swing / 0.02:.3f}u 0 20n")
    lines.append("wrdata comparator.txt v(vint) v(vmid) v(cal_high) v(cal_low)")
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def comparator_figures(t, vint, vmid, high, low, vdd: float) -> dict:
    """Trip levels of cal_high rising and cal_low rising, relative to vmid."""
    from bench import measure
    t, vint, vmid, high, low = (np.asarray(x, dtype=float) for x in (t, vint, vmid, high, low))
    up = measure.edge_times(t, high, vdd / 2)
    down = measure.edge_times(t, low, vdd / 2)
    if len(up) != 1 or len(down) != 1:
        raise BenchError(f"cal_high rose {len(up)} times and cal_low {len(down)} times, expected once each")
    middle = float(np.median(vmid))
    if not up[0] < down[0]:
        raise BenchError("cal_low rose before cal_high on the rising ramp")
    trip_high = float(np.interp(up[0], t, vint - vmid))
    trip_low = float(np.interp(down[0], t, vint - vmid))
    if not trip_low < 0 < trip_high:
        raise BenchError(f"comparator thresholds {trip_low:.3f} and {trip_high:.3f} V around vmid")
    return {"high": trip_high, "low": trip_low, "vmid": middle}


def comparator(corner: Corner, folder: str = "lms") -> dict:
    corner.run(comparator_deck(corner), folder, "comparator")
    data = read_columns(corner.workdir / folder / "comparator.txt", 8)
    return comparator_figures(data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7], corner.vdd)


# ring phase noise: impulse sensitivity and the device sources

KICK_CHARGE = 2e-15
KICK_WIDTH = 20e-12
KICKS = 24
KICK_SPACING = 4
KICK_SETTLE = 8e-9
ISF_POINTS_PER_CYCLE = 200
BIAS_PROBE = 0.5e-6


def kick_times(period: float, kicks: int = KICKS, spacing: int = KICK_SPACING,
               settle: float = KICK_SETTLE) -> np.ndarray:
    """Kick k falls k/kicks of a period later in its cycle than kick 0."""
    return settle + np.arange(kicks) * (spacing + 1 / kicks) * period


def isf_deck(corner: Corner, band: int, control: float, period: float) -> str:
    """Three transients of the ring at the lock point: plain, kicked at p0, and with a small
    current added to its bias line."""
    vdd = corner.vdd
    times = kick_times(period)
    stop = times[-1] + (KICK_SPACING + 1) * period
    step = period / ISF_POINTS_PER_CYCLE
    ramp = 5e-12
    amplitude = KICK_CHARGE / (KICK_WIDTH - ramp)
    points = ["0 0"]
    for t in times:
        points.append(f"{t:.6e} 0 {t + ramp:.6e} {amplitude:.4e} {t + KICK_WIDTH - ramp:.6e} {amplitude:.4e} "
                      f"{t + KICK_WIDTH:.6e} 0")
    lines = [corner.preamble("simsplit model bench: ring impulse sensitivity")]
    lines.append(standard_cells(["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_4"]))
    lines.append(f"Ven en 0 {vdd}")
    lines.append(f"Vring_en ring_en 0 pwl(0 0 {RING_START} 0 {RING_START + 0.1e-9} {vdd})")
    lines += bias_lines()
    for name, level in bits("band", band, 3).items():
        lines += logic_level(name, level, vdd)
    lines.append(f"Vcontrol va 0 {control}\nRsame va vb 1")
    lines += ring_lines()
    # probes into inner nodes of the ring: charge kicks and a bias-line current
    lines.append(f"Ikick 0 xring.p0 pwl({' '.join(points)})")
    lines.append("Iprobe 0 xring.pbias dc 0")
    lines.append(".options method=trap klu")
    lines.append(".control\nset num_threads=1")
    lines.append(f"alter @Ikick[pwl] = [ 0 0 {stop:.6e} 0 ]")
    lines.append(f"tran {step:.4e} {stop:.6e} 0 {step:.4e}")
    lines.append("wrdata isf_plain.txt v(ph0)")
    lines.append(f"alter @Ikick[pwl] = [ {' '.join(points)} ]")
    lines.append(f"tran {step:.4e} {stop:.6e} 0 {step:.4e}")
    lines.append("wrdata isf_kicked.txt v(ph0)")
    lines.append(f"alter @Ikick[pwl] = [ 0 0 {stop:.6e} 0 ]")
    lines.append(f"alter Iprobe dc = {BIAS_PROBE}")
    lines.append(f"tran {RING_STEP:.4e} {RING_STOP:.4e} 0 {RING_STEP:.4e}")
    lines.append(f"meas tran period trig v(ph0) val={vdd / 2} rise={RING_SKIP} "
                 f"targ v(ph0) val={vdd / 2} rise={RING_SKIP + RING_PERIODS}")
    lines.append(f'let f = {RING_PERIODS} / period\necho "probe_frequency = $&f"')
    lines.append(f"alter Iprobe dc = 0")
    lines.append(f"tran {RING_STEP:.4e} {RING_STOP:.4e} 0 {RING_STEP:.4e}")
    lines.append(f"meas tran period trig v(ph0) val={vdd / 2} rise={RING_SKIP} "
                 f"targ v(ph0) val={vdd / 2} rise={RING_SKIP + RING_PERIODS}")
    lines.append(f'let f = {RING_PERIODS} / period\necho "plain_frequency = $&f"')
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def impulse_sensitivity(t_plain, t_kicked, times, charge: float = KICK_CHARGE):
    """Phase of each kick in its cycle (0 to 1) and the delay it added per unit charge, in s/C.

    Edges are compared between the kicks, from the second edge after one kick to the last
    before the next, so no edge is read while a kick is still settling.
    """
    t_plain, t_kicked, times = (np.asarray(x, dtype=float) for x in (t_plain, t_kicked, times))
    if len(t_plain) != len(t_kicked):
        raise BenchError(f"the kicked ring made {len(t_kicked)} edges against {len(t_plain)}: a slip")
    period = float(np.median(np.diff(t_plain)))
    shift = t_kicked - t_plain
    bounds = np.append(times, np.inf)
    before = shift[t_plain < times[0]]
    previous = float(before[-3:].mean()) if len(before) else 0.0
    phases, delays = [], []
    for k, t in enumerate(times):
        inside = np.flatnonzero((t_plain > t) & (t_plain < bounds[k + 1]))[1:]
        if len(inside) < 2:
            raise BenchError(f"too few ring edges after kick {k}")
        level = float(shift[inside].mean())
        last = t_plain[t_plain <= t]
        if not len(last):
            raise BenchError(f"kick {k} comes before the first ring edge")
        phases.append(((t - last[-1]) / period) % 1.0)
        delays.append((level - previous) / charge)
        previous = level
    order = np.argsort(phases)
    return np.array(phases)[order], np.array(delays)[order]


def ring_isf(corner: Corner, band: int, control: float, frequency: float, folder: str = "ring_noise") -> dict:
    from bench import measure
    period = 1 / frequency
    output = corner.run(isf_deck(corner, band, control, period), folder, "isf")
    plain = read_columns(corner.workdir / folder / "isf_plain.txt", 2)
    kicked = read_columns(corner.workdir / folder / "isf_kicked.txt", 2)
    edges_plain = measure.edge_times(plain[:, 0], plain[:, 1], corner.vdd / 2)
    edges_kicked = measure.edge_times(kicked[:, 0], kicked[:, 1], corner.vdd / 2)
    start = RING_START + 3 * period
    phases, delays = impulse_sensitivity(edges_plain[edges_plain > start], edges_kicked[edges_kicked > start],
                                         kick_times(period))
    probe = printed(output, "probe_frequency")[0]
    base = printed(output, "plain_frequency")[0]
    return {"phase": phases, "delay_per_charge": delays, "frequency": 1 / float(np.median(np.diff(edges_plain))),
            "bias_sensitivity": (probe - base) / BIAS_PROBE}


def ring_noise_deck(corner: Corner, band: int, control: float) -> str:
    """The ring held at the switching point of stage 1 by forcing p0 and n0, which stops it.

    The noise current at p1 is then the current of a stage in its transition, and the
    noise at pbias that of the whole bias line.
    """
    vdd = corner.vdd
    lines = [corner.preamble("simsplit model bench: ring noise at the switching point")]
    lines.append(standard_cells(["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_4"]))
    lines.append(f"Ven en 0 {vdd}\nVring_en ring_en 0 {vdd}")
    lines += bias_lines()
    for name, level in bits("band", band, 3).items():
        lines += logic_level(name, level, vdd)
    lines.append(f"Vcontrol va 0 {control}\nRsame va vb 1")
    lines += ring_lines()
    lines.append(f"Vforce xring.p0 0 {vdd / 2}\nVforce_same xring.n0 xring.p0 0")
    lines.append("Inode 0 xring.p1 dc 0 ac 1\nIbias_line 0 xring.pbias dc 0 ac 0")
    lines.append(".control\nset num_threads=1")
    lines.append(f"dc Vforce {0.3 * vdd:.3f} {0.7 * vdd:.3f} 0.005")
    lines.append("meas dc trip find v(xring.p0) when v(xring.p1)=v(xring.p0)")
    lines.append('echo "trip_v = $&trip"')
    lines.append("alter Vforce dc = $&trip")
    lines.append("ac dec 10 1k 1g")
    lines.append("wrdata node_ac.txt v(xring.p1)")
    lines.append("noise v(xring.p1) Inode dec 10 1k 1g")
    lines.append("wrdata node_noise.txt noise1.onoise_spectrum")
    lines.append("alter @Inode[acmag] = 0\nalter @Ibias_line[acmag] = 1")
    lines.append("ac dec 10 1k 1g")
    lines.append("wrdata bias_ac.txt v(xring.pbias)")
    lines.append("noise v(xring.pbias) Ibias_line dec 10 1k 1g")
    lines.append("wrdata bias_noise.txt noise3.onoise_spectrum")
    lines.append('echo "ring_noise_done = 1"')
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def ring_sources(corner: Corner, band: int, control: float, folder: str = "ring_noise") -> dict:
    """Noise current density at a ring node in transition, and noise voltage and impedance of
    the bias line."""
    output = corner.run(ring_noise_deck(corner, band, control), folder, "sources")
    printed(output, "ring_noise_done")
    result = {"trip": printed(output, "trip_v")[0]}
    for name in ("node", "bias"):
        ac = read_columns(corner.workdir / folder / f"{name}_ac.txt", 3)
        noise = read_columns(corner.workdir / folder / f"{name}_noise.txt", 2)
        if len(ac) != len(noise) or not np.allclose(ac[:, 0], noise[:, 0]):
            raise BenchError(f"the {name} AC and noise runs have different frequencies")
        impedance = np.abs(ac[:, 1] + 1j * ac[:, 2])
        result[name] = {"f": noise[:, 0], "v": noise[:, 1], "z": impedance, "i": noise[:, 1] / impedance}
    return result


# edge jitter of the reference input buffer and the divider's clock buffer

def edge_lines() -> list[str]:
    """The reference input buffer loaded by the PFD, and the divider's clock buffer by its load."""
    return ["Xrefin ref_in ref vdd 0 ref_input_buffer", "Cw_ref ref 0 10f",
            "Xpfd ref 0 0 up dn vdd 0 pfd",
            "Xclock clock_in 0 0 vdd vdd clock_out sky130_fd_sc_hd__clkbuf_4",
            "Cclock clock_out 0 85f"]


def edge_noise_deck(corner: Corner) -> str:
    """Each buffer held at its switching point, its noise integrated to 10 GHz.

    The reference buffer's noise is read at its output. The clock buffer has two stages,
    whose gain at the switching point is far above what an edge sees, so its noise is read
    at its input and set against the input edge.
    """
    vdd = corner.vdd
    lines = [corner.preamble("simsplit model bench: edge noise at the switching points")]
    lines.append(standard_cells(["sky130_fd_sc_hd__clkbuf_4"]))
    lines.append(f"Vref_in ref_in 0 0\nVclock_in clock_in 0 dc {vdd / 2} ac 1")
    # The Schmitt trigger has no continuous switching point, so its output inverter is held there.
    lines.append(f"Vtrigger xrefin.trigger 0 dc {vdd / 2} ac 1")
    lines += edge_lines()
    lines.append(".control\nset num_threads=1")
    for k, (source, node, side) in enumerate((("Vtrigger", "ref", "onoise"), ("Vclock_in", "clock_out", "inoise"))):
        lines.append(f"dc {source} {0.2 * vdd:.3f} {0.8 * vdd:.3f} 0.005")
        lines.append(f"meas dc trip when v({node})={vdd / 2}")
        lines.append(f"alter {source} dc = $&trip")
        lines.append(f"noise v({node}) {source} dec 10 10k 10g")
        lines.append(f"let total = noise{2 * k + 2}.{side}_total")
        lines.append(f'echo "noise_{node}_v = $&total"')
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def edge_slew_deck(corner: Corner) -> str:
    vdd = corner.vdd
    lines = [corner.preamble("simsplit model bench: edge slew at the switching points")]
    lines.append(standard_cells(["sky130_fd_sc_hd__clkbuf_4"]))
    lines.append(f"Vref_source ref_source 0 pulse(0 {vdd} 1n 100p 100p 5n 10n)\nRref_source ref_source ref_in 50")
    # a ring phase's edge into the clock buffer
    lines.append(f"Vclock_in clock_in 0 pulse(0 {vdd} 1n 150p 150p 5n 10n)")
    lines += edge_lines()
    lines.append(".options klu")
    lines.append(".control\nset num_threads=1")
    lines.append("tran 2p 12n 0 2p")
    for node, at in (("ref", "ref"), ("clock_out", "clock_in")):
        lines.append(f"let slope_{node} = deriv(v({at}))")
        lines.append(f"meas tran edge_{node} when v({at})={vdd / 2} rise=1")
        lines.append(f"meas tran slew_{node}_v_per_s find slope_{node} at=edge_{node}")
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def edge_jitter(corner: Corner, folder: str = "edges") -> dict:
    """Edge jitter in s rms of the reference input buffer and the divider's clock buffer."""
    noise = corner.run(edge_noise_deck(corner), folder, "noise")
    slew = corner.run(edge_slew_deck(corner), folder, "slew")
    result = {}
    for node, name in (("ref", "reference"), ("clock_out", "divider")):
        v_rms = printed(noise, f"noise_{node}_v")[-1]
        rate = numbers(slew, f"slew_{node}_v_per_s")[-1]
        if not v_rms > 0 or not rate > 0:
            raise BenchError(f"{name} edge: noise {v_rms} V rms, slew {rate} V/s")
        result[name] = v_rms / rate
    return result
