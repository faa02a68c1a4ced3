"""Block measurements at the corner, for the model and the benches that feed it."""
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from bench.simulation import BenchError, Corner, bits, printed, standard_cells  # noqa: E402,F401
from model import phase_noise  # noqa: E402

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


# ring phase noise: impulse sensitivity, gate offsets and the device sources

# charge kicks
KICK_CHARGE = 2e-15
KICK_WIDTH = 20e-12
KICK_RAMP = 5e-12
KICKS = 24
RAIL_KICKS = 16
KICK_SPACING = 4
KICK_SETTLE = 8e-9
ISF_POINTS_PER_CYCLE = 200
# stage 0's output and rails; the other stages take these shifted by their own delay
KICKED_NODES = {"p0": KICKS, "top0": RAIL_KICKS, "bot0": RAIL_KICKS}
STAGES = 4
RAILS = ("vdd", "vss")

# gate offsets
# A window's frequency settles within four periods of its offset, so the first four are skipped.
OFFSET_VOLTS = 5e-3
OFFSET_RAMP = 20e-12
OFFSET_GUARD = 4
OFFSET_PERIODS = 6
OFFSET_POINTS_PER_CYCLE = 50

# held instants and .noise
HOLD_INSTANTS = 16
NOISE_START, NOISE_STOP = 1e3, 1e8
HOLD_PER_DECADE, LINE_PER_DECADE = 2, 10
WHITE_AT = 1e6


def stage_nodes() -> list[str]:
    """The ring's outputs and each stage's rails behind the starvers and latch switches."""
    return [f"{kind}{k}" for k in range(STAGES) for kind in ("p", "n", "top", "bot", "ltop", "lbot")]


def ring_subcircuit(netlist: Path) -> tuple[list[str], list[list[str]]]:
    """ring_vco's ports and its element lines split into words, from the corner's netlist."""
    if not netlist.is_file():
        raise BenchError(f"{netlist} is missing")
    found = re.search(r"(?ims)^\.subckt\s+ring_vco\s+(.*?)^\.ends", netlist.read_text())
    if not found:
        raise BenchError(f"{netlist} holds no subcircuit ring_vco")
    joined = re.sub(r"\n\+", " ", found.group(1))
    rows = [line.split() for line in joined.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    ports = [word for word in rows[0] if "=" not in word]
    return ports, rows[1:]


def ring_devices(rows) -> dict:
    """The ring's elements by instance name, with their nodes, and for transistors the
    drain, gate and source, whether the device is on while the ring runs and whether it
    sits in a stage."""
    held = set(stage_nodes())
    devices = {}
    for words in rows:
        if not words[0].upper().startswith("X"):
            continue
        model = next((k for k, word in enumerate(words) if word.startswith("sky130_fd_pr__")), None)
        if model is None or model < 3:
            raise BenchError(f"ring_vco element {words[0]} has no kit model")
        entry = {"nodes": words[1:model], "model": words[model]}
        if "fet" in words[model]:
            if model != 5:
                raise BenchError(f"ring_vco transistor {words[0]} has {model - 1} nodes, not four")
            drain, gate, source = words[1:4]
            p_type = "pfet" in words[model]
            entry.update(drain=drain, gate=gate, source=source, p_type=p_type,
                         on=gate != ("en" if p_type else "en_b"),
                         stage={drain, source} <= held | set(RAILS) and bool({drain, source} & held))
        devices[words[0].lower()] = entry
    stage = [name for name, entry in devices.items() if entry.get("stage")]
    if not stage:
        raise BenchError("ring_vco has no transistor between its stage nodes")
    return devices


def control_devices(devices) -> list[str]:
    """The control legs: transistors gated by va or vb and what shares their sources."""
    legs = {name: entry for name, entry in devices.items() if entry.get("gate") in ("va", "vb")}
    if not legs:
        raise BenchError("ring_vco has no transistor gated by va or vb")
    nodes = {"va", "vb"} | {entry["source"] for entry in legs.values()}
    return sorted(name for name, entry in devices.items() if set(entry["nodes"]) & nodes)


def ring_testbench(corner: Corner, band: int, control: float, start: bool = True, offsets: tuple = ()) -> list[str]:
    """Bias, band and control for the ring with the core's loads, started on its enable
    after the operating point, or on from the start for a small-signal run."""
    vdd = corner.vdd
    lines = [standard_cells(["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_4"]), f"Ven en 0 {vdd}"]
    lines.append(f"Vring_en ring_en 0 pwl(0 0 {RING_START} 0 {RING_START + 0.1e-9} {vdd})" if start
                 else f"Vring_en ring_en 0 {vdd}")
    lines += bias_lines()
    for name, level in bits("band", band, 3).items():
        lines += logic_level(name, level, vdd)
    lines.append(f"Vcontrol va 0 {control}\nRsame va vb 1")
    ring = ring_lines()
    if offsets:
        words = ring[0].split()
        ring[0] = " ".join(words[:-1] + [f"offset_{label}" for label in offsets] + ["ring_vco_offset"])
    return lines + ring


def kick_times(period: float, kicks: int = KICKS, spacing: int = KICK_SPACING,
               settle: float = KICK_SETTLE) -> np.ndarray:
    """Kick k falls k/kicks of a period later in its cycle than kick 0."""
    return settle + np.arange(kicks) * (spacing + 1 / kicks) * period


def kick_schedule(period: float) -> dict:
    """Kick times at each kicked node, the nodes one after another."""
    schedule, start = {}, KICK_SETTLE
    for node, kicks in KICKED_NODES.items():
        schedule[node] = kick_times(period, kicks, settle=start)
        start = schedule[node][-1] + (KICK_SPACING + 1 / kicks) * period
    return schedule


def isf_deck(corner: Corner, band: int, control: float, period: float) -> str:
    """The ring at the lock point twice from the same start: plain, then kicked at stage 0's
    output and rails in turn. The plain run also gives each node's delay and the node
    voltages at HOLD_INSTANTS points of one cycle."""
    vdd = corner.vdd
    schedule = kick_schedule(period)
    stop = max(times[-1] for times in schedule.values()) + (KICK_SPACING + 1) * period
    step = period / ISF_POINTS_PER_CYCLE
    amplitude = KICK_CHARGE / (KICK_WIDTH - KICK_RAMP)
    lines = [corner.preamble("simsplit model bench: ring impulse sensitivity")]
    lines += ring_testbench(corner, band, control)
    shapes = {}
    for node, times in schedule.items():
        shapes[node] = " ".join(["0 0"] + [f"{t:.6e} 0 {t + KICK_RAMP:.6e} {{a}} {t + KICK_WIDTH - KICK_RAMP:.6e} {{a}} "
                                           f"{t + KICK_WIDTH:.6e} 0" for t in times])
        # The plain run keeps every kick's breakpoints, so both runs step alike until the first kick.
        lines.append(f"Ikick_{node} 0 xring.{node} pwl({shapes[node].format(a=0)})")
    lines.append(".options method=trap klu")
    lines.append(".control\nset num_threads=1")
    lines.append(f"tran {step:.4e} {stop:.6e} 0 {step:.4e}")
    lines.append("wrdata isf_plain.txt v(ph0)")
    anchor = stop - 3 * period
    lines.append(f"meas tran anchor when v(ph0)={vdd / 2} rise=1 td={anchor:.6e}")
    lines.append(f"meas tran anchor_next when v(ph0)={vdd / 2} rise=2 td={anchor:.6e}")
    lines.append('echo "cycle_start = $&anchor"\necho "cycle_end = $&anchor_next"')
    for node in stage_nodes()[::6] + stage_nodes()[1::6]:
        lines.append(f"meas tran c_{node} when v(xring.{node})={vdd / 2} rise=1 td={anchor:.6e}")
        lines.append(f'echo "cross_{node} = $&c_{node}"')
    for j in range(HOLD_INSTANTS):
        lines.append(f"let instant = anchor + {j} * (anchor_next - anchor) / {HOLD_INSTANTS}")
        for node in stage_nodes():
            lines.append(f"meas tran h_{j}_{node} find v(xring.{node}) at=$&instant")
            lines.append(f'echo "hold_{j}_{node} = $&h_{j}_{node}"')
    for node, shape in shapes.items():
        lines.append(f"alter @Ikick_{node}[pwl] = [ {shape.format(a=amplitude)} ]")
    lines.append(f"tran {step:.4e} {stop:.6e} 0 {step:.4e}")
    lines.append("wrdata isf_kicked.txt v(ph0)")
    lines.append('echo "isf_done = 1"')
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def kick_delays(t_plain, t_kicked, times, charge: float = KICK_CHARGE):
    """Phase of each kick in its cycle (0 to 1) and the delay it added per unit charge, in s/C,
    in the order of the kicks.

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
    return np.array(phases), np.array(delays)


def ring_isf(corner: Corner, band: int, control: float, frequency: float, folder: str = "ring_noise") -> dict:
    """Impulse sensitivity at stage 0's output and rails, each node's delay behind ph0 as a
    share of the period, and the stage node voltages at the hold instants."""
    from bench import measure
    period = 1 / frequency
    output = corner.run(isf_deck(corner, band, control, period), folder, "isf")
    printed(output, "isf_done")
    plain = read_columns(corner.workdir / folder / "isf_plain.txt", 2)
    kicked = read_columns(corner.workdir / folder / "isf_kicked.txt", 2)
    edges_plain = measure.edge_times(plain[:, 0], plain[:, 1], corner.vdd / 2)
    edges_kicked = measure.edge_times(kicked[:, 0], kicked[:, 1], corner.vdd / 2)
    start = RING_START + 3 * period
    schedule = kick_schedule(period)
    phases, delays = kick_delays(edges_plain[edges_plain > start], edges_kicked[edges_kicked > start],
                                 np.concatenate(list(schedule.values())))
    isf, first = {}, 0
    for node, times in schedule.items():
        order = np.argsort(phases[first:first + len(times)]) + first
        isf[node] = (phases[order], delays[order])
        first += len(times)
    cycle_start = numbers(output, "cycle_start")[-1]
    cycle = numbers(output, "cycle_end")[-1] - cycle_start
    if not 0.5 * period < cycle < 2 * period:
        raise BenchError(f"the plain ring's last cycle is {cycle * 1e12:.1f} ps against {period * 1e12:.1f} ps")
    shifts = {node: ((numbers(output, f"cross_{node}")[-1] - cycle_start) / cycle) % 1.0
              for node in stage_nodes()[::6] + stage_nodes()[1::6]}
    holds = [{node: numbers(output, f"hold_{j}_{node}")[-1] for node in stage_nodes()} for j in range(HOLD_INSTANTS)]
    return {"isf": isf, "shifts": shifts, "holds": holds, "instants": np.arange(HOLD_INSTANTS) / HOLD_INSTANTS,
            "frequency": 1 / cycle}


def node_isf(measured: dict, node: str, x) -> np.ndarray:
    """Impulse sensitivity of any stage node at phases x, from stage 0's kicked node of the
    same kind, shifted by the node's stage delay."""
    found = re.fullmatch(r"(p|n|top|bot|ltop|lbot)(\d)", node)
    if not found:
        raise BenchError(f"{node} is not a stage node")
    kind, stage = found.groups()
    # The latch switches are on while the ring runs, so ltop and lbot take their rail's sensitivity.
    kicked = {"p": "p0", "n": "p0", "top": "top0", "ltop": "top0", "bot": "bot0", "lbot": "bot0"}[kind]
    reference = node if kind in ("p", "n") else f"p{stage}"
    shift = measured["shifts"][reference] - measured["shifts"]["p0"]
    phase, h = measured["isf"][kicked]
    return phase_noise.periodic_value(phase, h, np.asarray(x, dtype=float) - shift)


# gate offsets

def offset_windows(devices) -> list[tuple[str, list[str]]]:
    """One window for each stage transistor that conducts, one for each bias line's
    starvers together, and a last one with no offset that shows how far the runs have
    drifted apart."""
    stage = [name for name, entry in devices.items() if entry.get("stage") and entry["on"]]
    windows = [(name, [name]) for name in stage]
    for line in ("pbias", "nbias"):
        members = [name for name in stage if devices[name]["gate"] == line]
        if not members:
            raise BenchError(f"no stage transistor of ring_vco is gated by {line}")
        windows.append((line, members))
    return windows + [("none", [])]


def offset_ring(ports, rows, windows) -> str:
    """ring_vco with a voltage source in series with each offset gate, one port a window."""
    labels = [label for label, members in windows if members]
    lines = [".subckt ring_vco_offset " + " ".join(ports + [f"offset_{label}" for label in labels])]
    sources = []
    for words in rows:
        feeding = [label for label, members in windows if words[0].lower() in members]
        gate = words[2] if feeding else None
        for label in feeding:
            node = f"gate_{words[0]}_{label}"
            sources.append(f"E{words[0]}_{label} {node} {gate} offset_{label} 0 1")
            gate = node
        lines.append(" ".join(words[:2] + [gate] + words[3:] if feeding else words))
    return "\n".join(lines + sources + [".ends ring_vco_offset"])


def window_times(period: float, count: int) -> np.ndarray:
    """Start and end of each offset window, the first after the ring has settled."""
    width = (OFFSET_GUARD + OFFSET_PERIODS) * period
    starts = KICK_SETTLE + width * np.arange(count)
    return np.column_stack([starts, starts + width])


def offset_deck(corner: Corner, band: int, control: float, period: float, ring_text: str, windows) -> str:
    """The ring three times from the same start: plain, then with each window's gates
    offset in turn up and down by OFFSET_VOLTS."""
    times = window_times(period, len(windows))
    stop = times[-1, 1] + period
    step = period / OFFSET_POINTS_PER_CYCLE
    labels = [label for label, members in windows if members]
    lines = [corner.preamble("simsplit model bench: ring gate offsets"), ring_text]
    lines += ring_testbench(corner, band, control, offsets=tuple(labels))
    shapes = {}
    for k, (label, members) in enumerate(windows):
        if not members:
            continue
        start, end = times[k]
        shapes[label] = (f"0 0 {start:.6e} 0 {start + OFFSET_RAMP:.6e} {{v}} {end - OFFSET_RAMP:.6e} {{v}} "
                         f"{end:.6e} 0")
        lines.append(f"Voffset_{label} offset_{label} 0 pwl({shapes[label].format(v=0)})")
    lines.append(".options method=trap klu")
    lines.append(".control\nset num_threads=1")
    for run, volts in (("plain", 0.0), ("up", OFFSET_VOLTS), ("down", -OFFSET_VOLTS)):
        if volts:
            for label, shape in shapes.items():
                lines.append(f"alter @Voffset_{label}[pwl] = [ {shape.format(v=volts)} ]")
        lines.append(f"tran {step:.4e} {stop:.6e} 0 {step:.4e}")
        lines.append(f"wrdata offset_{run}.txt v(xring.p0)")
    lines.append('echo "offset_done = 1"')
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def offset_sensitivities(edges_plain, edges_up, edges_down, times, period: float, labels,
                         volts: float = OFFSET_VOLTS) -> dict:
    """Each window's frequency against the gate offset: its slope in Hz/V, from the runs
    offset up and down, and its curvature in Hz/V^2, against the plain run.

    Each window's frequency is read after OFFSET_GUARD periods, over the same span in
    every run.
    """
    from bench import measure
    times = np.asarray(times, dtype=float)
    if times.ndim != 2 or times.shape != (len(labels), 2):
        raise BenchError(f"{len(labels)} windows against {times.shape} window times")
    slope, curvature = {}, {}
    for label, (start, end) in zip(labels, times):
        try:
            plain, up, down = (measure.window_frequency(edges, start + OFFSET_GUARD * period, end, OFFSET_PERIODS - 1)
                               for edges in (edges_plain, edges_up, edges_down))
        except ValueError as err:
            raise BenchError(f"offset window {label}: {err}") from err
        # At 5 mV a starver's bend moves the frequency about as much as its slope does, so
        # one offset against the plain run would read the bend as slope. The slope comes
        # from the two offset runs, and the plain run gives the bend.
        slope[label] = (up - down) / (2 * volts)
        curvature[label] = (up + down - 2 * plain) / (2 * volts ** 2)
    return {"slope": slope, "curvature": curvature}


def ring_offsets(corner: Corner, band: int, control: float, frequency: float, folder: str = "ring_noise") -> dict:
    """Frequency against gate offset for each stage transistor and each bias line's starvers."""
    from bench import measure
    ports, rows = ring_subcircuit(corner.netlist)
    windows = offset_windows(ring_devices(rows))
    period = 1 / frequency
    output = corner.run(offset_deck(corner, band, control, period, offset_ring(ports, rows, windows), windows),
                        folder, "offsets")
    printed(output, "offset_done")
    edges = []
    for name in ("plain", "up", "down"):
        data = read_columns(corner.workdir / folder / f"offset_{name}.txt", 2)
        edges.append(measure.edge_times(data[:, 0], data[:, 1], corner.vdd / 2))
    labels = [label for label, _ in windows]
    return offset_sensitivities(*edges, window_times(period, len(windows)), period, labels)


# device noise with the ring held

def read_ascii_raw(path: Path) -> tuple[str, dict]:
    """An ngspice ASCII rawfile of one real plot: its plot name and each vector by name."""
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    text = path.read_text(errors="replace")
    try:
        head, values = text.split("\nValues:\n", 1)
        header, variables = head.split("\nVariables:\n", 1)
        fields = dict(line.split(":", 1) for line in header.splitlines() if ":" in line)
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        names = [line.split()[1] for line in variables.splitlines() if line.strip()]
        if "complex" in fields.get("Flags", ""):
            raise BenchError(f"{path} holds a complex plot")
        numbers_found = np.array(values.split(), dtype=float)
    except (ValueError, KeyError, IndexError) as err:
        raise BenchError(f"{path} is garbled ({err})") from err
    if len(names) != count or points < 1 or numbers_found.size != points * (count + 1):
        raise BenchError(f"{path} holds {len(names)} of {count} variables and {numbers_found.size} numbers "
                         f"for {points} points")
    table = numbers_found.reshape(points, count + 1)
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise BenchError(f"{path} has misnumbered points")
    # The kit gives some switched devices a noise generator of nan, so values are checked
    # where they are used, not here.
    return fields["Plotname"].strip(), {name: table[:, k + 1] for k, name in enumerate(names)}


def instance_noise(vectors: dict) -> dict:
    """Noise density of each subcircuit instance in a .noise plot, by path ("xring.xmp0p"),
    its total and its flicker part as V/rtHz at each frequency, and whether every generator
    of the instance read as a number.

    A device's total is its own vector and its generators are vectors named below it, after
    a dot for transistors (onoise.m.PATH.1overf) and after an underscore for resistors
    (onoise_r.PATH_1overf). The 1overf generator is the flicker.
    """
    totals, flicker, spoiled = {}, {}, set()
    for name, values in vectors.items():
        found = re.fullmatch(r"onoise[._]\w+?\.(\w+\.\w+)\..*", name)
        if not found:
            continue
        generator = next((parent for parent in (name.rpartition(".")[0], name.rpartition("_")[0])
                          if parent in vectors), None)
        if generator is not None:
            if not np.all(np.isfinite(values)):
                spoiled.add(generator)
            elif name.endswith("1overf"):
                flicker[generator] = values
            continue
        if not np.all(np.isfinite(values)):
            raise BenchError(f"the noise of {name} is not finite")
        totals[name] = (found.group(1), values)
    if not totals:
        raise BenchError("the noise plot holds no device of a subcircuit")
    result, complete = {}, {}
    for name, (key, values) in totals.items():
        entry = result.setdefault(key, {"total": np.zeros_like(values), "flicker": np.zeros_like(values)})
        entry["total"] = entry["total"] + values ** 2
        entry["flicker"] = entry["flicker"] + flicker.get(name, np.zeros_like(values)) ** 2
        complete[key] = complete.get(key, True) and name not in spoiled
    return {key: {"total": np.sqrt(entry["total"]), "flicker": np.sqrt(entry["flicker"]), "complete": complete[key]}
            for key, entry in result.items()}


def hold_gains() -> dict:
    """A distinct current gain for each held node, so any device's share of the summed
    output names the pair of nodes it sits between."""
    return {node: k + 1 for k, node in enumerate(stage_nodes())}


def transistor_path(name: str, entry: dict) -> str:
    return f"@m.xring.{name}.m{entry['model']}"


def hold_deck(corner: Corner, band: int, control: float, voltages: dict, devices: dict, name: str,
              line_gains: tuple | None = None) -> str:
    """The ring's stage nodes held at one instant of the cycle, which breaks the loop, and
    .noise of either the held nodes' currents each with its own gain, or the two bias lines
    weighted by their frequency sensitivities."""
    lines = [corner.preamble("simsplit model bench: ring held at one instant of its cycle")]
    lines += ring_testbench(corner, band, control, start=False)
    missing = [node for node in stage_nodes() if node not in voltages]
    if missing:
        raise BenchError(f"no hold voltage for {', '.join(missing)}")
    for node in stage_nodes():
        lines.append(f"Vhold_{node} xring.{node} 0 {voltages[node]:.6f}")
    if line_gains is None:
        for node, gain in hold_gains().items():
            lines.append(f"Fsum_{node} 0 summed Vhold_{node} {gain}")
        lines.append("Rsummed summed 0 1")
        output = "summed"
    else:
        k_p, k_n = line_gains
        lines.append(f"Blines lines 0 v = {k_p:.6e} * v(xring.pbias) + {k_n:.6e} * v(xring.nbias)")
        output = "lines"
    lines.append("Iprobe probe 0 dc 0 ac 1\nRprobe probe 0 1")
    lines.append(".control\nset num_threads=1\nop")
    for device, entry in devices.items():
        if entry.get("stage") and entry["on"]:
            lines.append(f"let gm = {transistor_path(device, entry)}[gm]")
            lines.append(f'echo "gm_{device} = $&gm"')
    per_decade = HOLD_PER_DECADE if line_gains is None else LINE_PER_DECADE
    lines.append(f"noise v({output}) Iprobe dec {per_decade} {NOISE_START:g} {NOISE_STOP:g} 1")
    lines.append(f"setplot noise1\nset filetype=ascii\nwrite {name}.raw")
    lines.append('echo "hold_done = 1"')
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def noise_plot(corner: Corner, folder: str, name: str) -> tuple[np.ndarray, dict]:
    plot, vectors = read_ascii_raw(corner.workdir / folder / f"{name}.raw")
    if "noise" not in plot.lower() or "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise BenchError(f"{folder}/{name}.raw holds the plot {plot}, not the noise spectra")
    if not (np.all(np.isfinite(vectors["frequency"])) and np.all(np.isfinite(vectors["onoise_spectrum"]))):
        raise BenchError(f"{folder}/{name}.raw holds a total noise that is not finite")
    return vectors["frequency"], vectors


def ring_stage_noise(corner: Corner, band: int, control: float, holds, folder: str = "ring_noise") -> dict:
    """Each stage transistor's drain noise current at every hold instant: white (A^2/Hz at
    WHITE_AT), flicker (A^2/Hz over frequency) and gm, with the nodes it sits between."""
    _, rows = ring_subcircuit(corner.netlist)
    devices = ring_devices(rows)
    gains = hold_gains()
    stage = {name: entry for name, entry in devices.items() if entry.get("stage")}
    result = {name: {"drain": entry["drain"], "source": entry["source"], "on": entry["on"],
                     "p_type": entry["p_type"], "gate": entry["gate"], "white": [], "flicker": [], "gm": []}
              for name, entry in stage.items()}
    f = None
    for j, voltages in enumerate(holds):
        name = f"hold{j:02d}"
        output = corner.run(hold_deck(corner, band, control, voltages, devices, name), folder, name)
        printed(output, "hold_done")
        f, vectors = noise_plot(corner, folder, name)
        noise = instance_noise(vectors)
        at = int(np.argmin(np.abs(np.log(f / WHITE_AT))))
        for device, entry in result.items():
            key = f"xring.{device}"
            if key not in noise or not noise[key]["complete"]:
                raise BenchError(f"{folder}/{name}.raw has no noise, or a generator of nan, for {key}")
            factor = (gains.get(entry["drain"], 0) - gains.get(entry["source"], 0)) ** 2
            total, flicker = noise[key]["total"] ** 2 / factor, noise[key]["flicker"] ** 2 / factor
            entry["white"].append(max(float(total[at] - flicker[at]), 0.0))
            entry["flicker"].append(flicker)
            entry["gm"].append(numbers(output, f"gm_{device}")[-1] if entry["on"] else 0.0)
    for entry in result.values():
        entry.update(white=np.array(entry["white"]), flicker=np.array(entry["flicker"]), gm=np.abs(entry["gm"]))
    return {"f": f, "devices": result}


def ring_line_noise(corner: Corner, band: int, control: float, voltages: dict, k_p: float, k_n: float,
                    folder: str = "ring_noise") -> dict:
    """Frequency noise in Hz^2/Hz of the ring from its two bias lines together, k_p v(pbias)
    + k_n v(nbias), in one .noise so their correlation stays, and each instance's share."""
    _, rows = ring_subcircuit(corner.netlist)
    devices = ring_devices(rows)
    output = corner.run(hold_deck(corner, band, control, voltages, devices, "lines", (k_p, k_n)), folder, "lines")
    printed(output, "hold_done")
    f, vectors = noise_plot(corner, folder, "lines")
    noise = instance_noise(vectors)
    # The ring's own devices and bias_gen feed the lines, so a generator of nan there is refused.
    spoiled = [key for key, entry in noise.items() if not entry["complete"] and key.startswith(("xring.", "xbias."))]
    if spoiled:
        raise BenchError(f"{folder}/lines.raw has a generator of nan in {', '.join(spoiled)}")
    shares = {key: entry["total"] ** 2 for key, entry in noise.items()}
    return {"f": f, "total": vectors["onoise_spectrum"] ** 2, "shares": shares,
            "control": [f"xring.{name}" for name in control_devices(devices)]}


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
