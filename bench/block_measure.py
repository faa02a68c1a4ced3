"""Block measurements at the corner, for the model and the benches that feed it."""
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from bench.loop import STANDARD_CELLS, BenchError, Corner, bits, printed  # noqa: E402,F401

F_REF = 32e6
T_REF = 1 / F_REF
N_CHANNEL = 21.9
F_CHANNEL = N_CHANNEL * F_REF
T_CHANNEL = 1 / F_CHANNEL
CONTROL_LOW, CONTROL_HIGH = 0.45, 1.35
VMID = 0.9
RANGE_LOW, RANGE_HIGH = 600e6, 800e6
BANDS = 8
# 50 points a cycle at 1 GHz, ten periods after four of start-up, down to 450 MHz
RING_STEP = 1 / (1.0e9 * 50)
RING_SKIP = 4
RING_PERIODS = 10
RING_STOP = 36e-9
RING_START = 0.5e-9
PUMP_STEP = T_CHANNEL / 50
EDGE = 80e-12


# kit standard cells

def standard_cells(names) -> str:
    """The kit's subcircuits of the named standard cells, copied from its SPICE file.

    We copy only the cells a deck uses, because reading the whole library costs
    about 20 s of CPU in every ngspice process.
    """
    text = Path(STANDARD_CELLS).read_text()
    found = []
    for name in names:
        match = re.search(rf"(?ms)^\.subckt {re.escape(name)} .*?^\.ends", text)
        if not match:
            raise BenchError(f"{STANDARD_CELLS} holds no cell {name}")
        found.append(match.group(0))
    return "\n".join(found)


# block wiring, one function a block

def bias_lines(enable: str = "en") -> list[str]:
    """bias_gen with every output ended as its consumer would end it, bar ib_ring."""
    return [f"Xbias {enable} ib_ring ib_ota ib_cmp ib_buf vdd 0 bias_gen",
            "Rota_load ib_ota 0 50k", "Rcmp_load ib_cmp 0 50k",
            "Cw_ib_ring ib_ring 0 20f", "Cw_ib_ota ib_ota 0 20f", "Cw_ib_cmp ib_cmp 0 20f",
            "Cw_ib_buf ib_buf 0 10f"]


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


def pump_lines() -> list[str]:
    return ["Xpump up dn sel trim4 trim3 trim2 trim1 trim0 iref_cp vmid out_a out_b vdd 0 charge_pump",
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

def ring_deck(corner: Corner, bands, controls, temperature: float | None = None) -> str:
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
    lines.append(".option method=trap")
    lines.append(".control\nset num_threads=1")
    if temperature is not None:
        lines.append(f"option temp={temperature}")
    for band in bands:
        for name, level in bits("band", band, 3).items():
            lines.append(f"alter V{name}_in dc = {vdd * level}")
        for v in controls:
            lines.append(f"alter Vcontrol dc = {v}")
            lines.append(f"tran {RING_STEP:.4e} {RING_STOP:.4e} 0 {RING_STEP:.4e}")
            lines.append(f"meas tran period trig v(ph0) val={vdd / 2} rise={RING_SKIP} "
                         f"targ v(ph0) val={vdd / 2} rise={RING_SKIP + RING_PERIODS}")
            lines.append(f'if period gt 0\n  let f = {RING_PERIODS} / period\n  echo "frequency = $&f"\nelse\n'
                         '  echo "frequency = 0"\nend\nlet period = 0')
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def ring_tuning(corner: Corner, bands, controls, temperature: float | None = None,
                folder: str = "blocks") -> np.ndarray:
    """Frequency in Hz of each band (rows) at each control voltage (columns), both inputs together."""
    bands = list(bands)
    suffix = "" if temperature is None else f"_t{temperature:+.0f}"
    name = "ring_bands" + "".join(str(b) for b in bands) + suffix
    output = corner.run(ring_deck(corner, bands, controls, temperature), folder, name)
    freqs = np.array(printed(output, "frequency"))
    if len(freqs) != len(bands) * len(controls):
        raise BenchError(f"{name}: {len(freqs)} frequencies for {len(bands)} bands at {len(controls)} voltages")
    freqs = freqs.reshape(len(bands), len(controls))
    if np.any(freqs <= 0):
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

def pump_deck(corner: Corner, trim: int, leads, control: float = VMID) -> str:
    """The PFD and pump, both halves held at control, one reference cycle a lead."""
    vdd = corner.vdd
    levels = bits("trim", trim, 5)
    lines = [corner.preamble("simsplit model bench: pump charge into each half")]
    lines.append(standard_cells(["sky130_fd_sc_hd__buf_2"]))
    lines.append(f"Ven en 0 {vdd}")
    lines += bias_lines()
    lines.append("Rring_load ib_ring 0 25k")
    lines += reference_lines(loaded=("iref_cp",))
    for k in range(5):
        lines += logic_level(f"trim{k}", levels[f"trim{k}"], vdd)
    # Half A takes the first comparison, half B the second, and sel moves between them.
    lines.append(f"Vsel_in sel_in 0 pwl(0 {vdd} 28n {vdd} 28.1n 0)")
    lines.append("Xsel_buffer sel_in 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2")
    lines.append(f"Vrst_in rst_in 0 pwl(0 0 4n 0 4.1n {vdd})")
    lines.append("Xrst_buffer rst_in 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2")
    lines += clock_source("ref", "ref", 10e-9, vdd)
    lines += clock_source("div", "div", 10e-9 + leads[0] * T_CHANNEL, vdd)
    lines.append("Cw_ref ref 0 10f\nCw_div div 0 10f")
    lines.append("Xpfd ref div rst_n up dn vdd 0 pfd")
    lines += pump_lines()
    lines.append(f"Vhalf_a out_a 0 {control}\nVhalf_b out_b 0 {control}")
    lines.append(".option method=trap")
    lines.append(".control\nset num_threads=1")
    for lead in leads:
        delay = 10e-9 + lead * T_CHANNEL
        lines.append(f"alter @Vdiv[pulse] = [ 0 {vdd} {delay:.6e} {EDGE} {EDGE} 10n {T_REF:.6e} ]")
        lines.append(f"tran {PUMP_STEP:.4e} 75n 0 {PUMP_STEP:.4e}")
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
                folder: str = "blocks") -> dict:
    """Charge into half A and half B for each lead in VCO periods of the channel, and the pump's I_P.

    The UP pulse lasts the lead plus the PFD's reset, the DN pulse the reset alone,
    so the slope of charge against lead is the UP current. The charge left at zero
    lead holds the UP/DN current difference over the reset and any skew of the two
    pulses, which the loop takes up as a static phase offset.
    """
    leads = list(leads)
    output = corner.run(pump_deck(corner, trim, leads, control), folder, f"pump_trim{trim}_{control:.2f}")
    q_a = np.array(printed(output, "q_a_fc")) * 1e-15
    q_b = np.array(printed(output, "q_b_fc")) * 1e-15
    widths = np.array(printed(output, "dn_width_ps")) * 1e-12
    return pump_figures(leads, q_a, q_b, widths)


def pump_figures(leads, q_a, q_b, widths) -> dict:
    leads = np.asarray(leads, dtype=float)
    q_a, q_b, widths = (np.asarray(x, dtype=float) for x in (q_a, q_b, widths))
    if not len(leads) == len(q_a) == len(q_b) == len(widths) or len(leads) < 2:
        raise BenchError(f"pump charge: {len(q_a)} and {len(q_b)} charges for {len(leads)} leads")
    if np.any(widths <= 0) or np.any(widths > 2e-9):
        raise BenchError(f"pump charge: DN pulse widths {widths * 1e12} ps")
    slope_a, intercept_a = np.polyfit(leads * T_CHANNEL, q_a, 1)
    slope_b, _ = np.polyfit(leads * T_CHANNEL, q_b, 1)
    if slope_a <= 0 or slope_b <= 0:
        raise BenchError(f"pump charge falls with lead ({slope_a * 1e6:.1f} and {slope_b * 1e6:.1f} uA)")
    i_up = 0.5 * (slope_a + slope_b)
    reset = float(np.mean(widths))
    at = int(np.argmin(np.abs(leads - 1.5)))
    return {"i_p": float(i_up), "zero_lead_charge": float(intercept_a), "reset_width": reset,
            "q_a": float(q_a[at]), "q_b": float(q_b[at]), "lead": float(leads[at]),
            "ab_mismatch": float((q_a[at] - q_b[at]) / (0.5 * (q_a[at] + q_b[at])))}


def numbers(output: str, name: str) -> list[float]:
    """Every value echoed under name, failing on a line that does not parse."""
    lines = re.findall(rf"(?m)^{re.escape(name)} = (.*)$", output)
    if not lines:
        raise BenchError(f"the run printed no {name}")
    try:
        return [float(line.strip()) for line in lines]
    except ValueError as err:
        raise BenchError(f"garbled {name} line ({err})") from err
