"""Split bench: charge into half A against half B for one locked cycle of the split pump."""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from bench.block_measure import EDGE, FIRST_EDGE, T_REF  # noqa: E402,F401
from bench.block_measure import DIVIDER_HIGH as DIV_HIGH  # noqa: E402,F401
from bench.block_measure import LOCKED_LEAD as LEAD  # noqa: E402
from bench.block_measure import T_CHANNEL as T_VCO  # noqa: E402
from bench.simulation import BenchError, Corner, bits, netlist_source  # noqa: E402,F401

STEP = 50e-12
VOLTAGES = (0.45, 0.9, 1.35)
TRIM = 16
CODES = (31, -32)
NEIGHBOURS = ("bias_gen", "ref_buffer", "pfd", "dac", "lms_vtoi", "dump_follower")
SHARED = ["neg"] + [f"mag{b}" for b in range(6)] + [f"trim{k}" for k in range(5)]

# Reference cycle k compares at FIRST_EDGE + k T_REF, always at a 1.5 T_VCO lead, with code
# CYCLES[k]. Cycle 0 settles the PFD at code 0.
CYCLES = (0, 31, -32)
# Each voltage has one chain that steers every cycle to half A and one that steers it to half B,
# so the two halves see the same history. In one chain that sent code -32 first to B and then to
# A, A took 1.2 to 1.7 fC more than B at tt, while code +31 sent first to A agreed within 0.3 fC.
HALVES = ("a", "b")
# The retimer opens the window 3 T_VCO before div_pfd and closes it 1 T_VCO after.
WINDOW_OPEN = LEAD - 3 * T_VCO
WINDOW_CLOSE = LEAD + T_VCO
# The code moves only between charge windows.
CHARGE_WINDOW = (-4e-9, 10e-9)
CODE_DELAY = 14e-9
STOP = FIRST_EDGE + (len(CYCLES) - 1) * T_REF + 12e-9

# A half whose current still flows in the last 2 ns of its window has not settled.
TAIL = 2e-9
TAIL_SHARE = 1e-3
# Below this the cycle carries no code charge, and a share of it means nothing.
SMALLEST_CHARGE = 20e-15


def tag(voltage: float) -> str:
    return f"{voltage:.2f}".replace(".", "v")


def chain_tag(half: str, voltage: float) -> str:
    return f"{half}{tag(voltage)}"


def edge_time(k: int) -> float:
    return FIRST_EDGE + k * T_REF


def code_levels(code: int) -> dict:
    """Sign and magnitude lines of a DAC code."""
    return {"neg": int(code < 0), **bits("mag", abs(code), 6)}


def pwl(points, vdd: float) -> str:
    """A PWL of logic levels with EDGE transitions, from (time, level) steps."""
    text = [f"0 {vdd * points[0][1]}"]
    level = points[0][1]
    for time, new in points[1:]:
        if new == level:
            continue
        text.append(f"{time:.5e} {vdd * level} {time + EDGE:.5e} {vdd * new}")
        level = new
    return "pwl(" + " ".join(text) + ")"


def logic_waves() -> dict:
    """Each logic input as (time, level) steps."""
    waves = {"ref": [(0, 0)], "div": [(0, 0)], "window": [(0, 0)], "rst": [(0, 0), (4e-9, 1)]}
    for k in range(len(CYCLES)):
        t = edge_time(k)
        waves["ref"] += [(t, 1), (t + T_REF / 2, 0)]
        waves["div"] += [(t + LEAD, 1), (t + LEAD + DIV_HIGH, 0)]
        waves["window"] += [(t + WINDOW_OPEN, 1), (t + WINDOW_CLOSE, 0)]
    names = ["neg"] + [f"mag{b}" for b in range(6)]
    for name in names:
        waves[name] = [(0, code_levels(CYCLES[0])[name])]
    for k in range(1, len(CYCLES)):
        levels = code_levels(CYCLES[k])
        for name in names:
            waves[name].append((edge_time(k - 1) + CODE_DELAY, levels[name]))
    return waves


def sources(vdd: float) -> list[str]:
    """Every logic input from a 50 ohm source with real edges, through kit buffers."""
    lines = []
    for name, points in logic_waves().items():
        lines.append(f"V{name}_source {name}_source 0 {pwl(points, vdd)}")
        lines.append(f"R{name}_source {name}_source {name}_in 50")
    trim = bits("trim", TRIM, 5)
    for k in range(5):
        lines.append(f"Vtrim{k}_in trim{k}_in 0 {vdd * trim[f'trim{k}']}")
    lines.append(f"Vsel_a_in sel_a_in 0 {vdd}\nVsel_b_in sel_b_in 0 0")
    # The code and trim lines settle long before each window, so one buffer a line serves every
    # chain, which keeps 60 buffers out of the deck.
    for name in SHARED:
        lines.append(f"X{name}_buffer {name}_in 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2")
    lines.append(f"Ven en 0 {vdd}")
    return lines


def chain(half: str, voltage: float) -> list[str]:
    """Bias, references, PFD, split pump, DAC, V-to-I and dump follower, both halves at one
    voltage and sel held on one half."""
    s = chain_tag(half, voltage)
    buffered = ["ref", "div", "rst", "window"]
    trims = " ".join(f"trim{k}" for k in range(4, -1, -1))
    mags = " ".join(f"mag{b}" for b in range(5, -1, -1))
    lines = [f"* chain with both halves at {voltage} V, sel on half {half.upper()}"]
    lines += [f"X{name}_buffer_{s} {name}_in 0 0 vdd vdd {name}_{s} sky130_fd_sc_hd__buf_2" for name in buffered]
    lines.append(f"Xsel_buffer_{s} sel_{half}_in 0 0 vdd vdd sel_{s} sky130_fd_sc_hd__buf_2")
    lines += [
        f"Xbias_{s} en ib_ring_{s} ib_ota_{s} ib_cmp_{s} ib_buf_{s} ib_dump_{s} ib_preset_{s} vdd 0 bias_gen",
        f"Xring_load_{s} ib_ring_{s} 0 0 sky130_fd_pr__res_high_po_0p35 l=25",
        f"Xota_load_{s} ib_ota_{s} 0 0 sky130_fd_pr__res_high_po_0p35 l=50",
        f"Xcmp_load_{s} ib_cmp_{s} 0 0 sky130_fd_pr__res_high_po_0p35 l=50",
        f"Xpreset_load_{s} ib_preset_{s} 0 0 sky130_fd_pr__res_high_po_0p35 l=50",
        f"Xref_{s} en ib_buf_{s} vmid_{s} iref_cp_{s} iref_dac_{s} iref_vtoi_{s} vdd 0 ref_buffer",
        f"Xpfd_{s} ref_{s} div_{s} rst_{s} up_{s} dn_{s} vdd 0 pfd",
        f"Xpump_{s} up_{s} dn_{s} sel_{s} {trims} iref_cp_{s} steer_{s} output_bias_{s} window_{s}",
        f"+ vdump_{s} out_a_{s} out_b_{s} vdd 0 split_pump",
        f"Xdac_{s} neg {mags} {trims} iref_dac_{s} bias_dac_{s} steer_{s} output_bias_{s}",
        f"+ vdump_{s} vdd 0 dac",
        # LMS integrator held at its reset value, so vint = vmid
        f"Xvtoi_{s} vmid_{s} vmid_{s} iref_vtoi_{s} bias_dac_{s} vdd 0 lms_vtoi",
        f"Xdump_{s} out_a_{s} out_b_{s} ib_dump_{s} vdump_{s} vdd 0 dump_follower",
        f"Vhalf_a_{s} out_a_{s} 0 {voltage}",
        f"Vhalf_b_{s} out_b_{s} 0 {voltage}",
    ]
    # estimated wire loads, as in the core
    # up, dn, sel, window, steer and output_bias load only split_pump, whose extraction carries
    # their wiring
    for net, load in (("vdump", "40f"), ("iref_cp", "20f"), ("iref_dac", "20f"), ("iref_vtoi", "20f"),
                      ("bias_dac", "20f"), ("vmid", "60f"), ("ib_dump", "20f")):
        lines.append(f"Cw_{net}_{s} {net}_{s} 0 {load}")
    return lines


def current_names() -> list[str]:
    """The current into each chain's selected half."""
    return [f"i(vhalf_{half}_{chain_tag(half, v)})" for v in VOLTAGES for half in HALVES]


def deck(corner: Corner) -> str:
    lines = [corner.preamble("simsplit split bench: charge into each half for one locked cycle")]
    lines += [f".include {ROOT / 'spice' / f'{cell}.sp'}" for cell in NEIGHBOURS]
    lines += sources(corner.vdd)
    for voltage in VOLTAGES:
        for half in HALVES:
            lines += chain(half, voltage)
    lines.append(".options method=trap klu")
    lines.append(".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames")
    lines.append(f"tran 2p {STOP:.5e} 0 {STEP:.3e}")
    lines.append(f"wrdata split_currents.txt {' '.join(current_names())}")
    lines.append('echo "run_done = 1"')
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def read_currents(path: Path, names: list[str]):
    """Time and one current column for each name, from wrdata with one scale and a header."""
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    rows = path.read_text().splitlines()
    if not rows:
        raise BenchError(f"{path} is empty")
    header = rows[0].split()
    if [h.lower() for h in header] != ["time"] + [n.lower() for n in names]:
        raise BenchError(f"{path} has columns {header}, not time and {names}")
    try:
        data = np.array([[float(x) for x in row.split()] for row in rows[1:] if row.strip()])
    except ValueError as error:
        raise BenchError(f"{path} has a line that is not numbers: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header) or len(data) < 10:
        raise BenchError(f"{path} has {data.shape} values, not rows of {len(header)}")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise BenchError(f"{path} has time out of order")
    return time, {name: data[:, k + 1] for k, name in enumerate(names)}


def charge(time, current, start: float, stop: float) -> float:
    """Integral of the current from start to stop, with the ends interpolated."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise BenchError(f"window {start:.4e} to {stop:.4e} s lies outside the run's {time[0]:.4e} to {time[-1]:.4e} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.interp(t, time, current)
    return float(np.sum((i[1:] + i[:-1]) / 2 * np.diff(t)))


def cycle_charge(time, current, k: int) -> float:
    """Charge into one half in cycle k, which must have settled by the end of its window."""
    start, stop = (edge_time(k) + offset for offset in CHARGE_WINDOW)
    total = charge(time, current, start, stop)
    tail = charge(time, current, stop - TAIL, stop)
    if abs(tail) > TAIL_SHARE * max(abs(total), SMALLEST_CHARGE):
        raise BenchError(f"the half still takes {tail * 1e15:.3f} fC in the last {TAIL * 1e9:.0f} ns "
                         f"of cycle {k} ({total * 1e15:.3f} fC in all)")
    return total


def mismatch_pct(charge_a: float, charge_b: float) -> float:
    """The difference of the two halves' charges as a share of their mean magnitude."""
    if charge_a * charge_b <= 0:
        raise BenchError(f"the halves took {charge_a * 1e15:.3f} and {charge_b * 1e15:.3f} fC, "
                         "not charges of one sign")
    mean = (abs(charge_a) + abs(charge_b)) / 2
    if mean < SMALLEST_CHARGE:
        raise BenchError(f"the halves took {charge_a * 1e15:.3f} and {charge_b * 1e15:.3f} fC, "
                         "too little for a full-scale code")
    return 100 * abs(charge_a - charge_b) / mean


def worst(values: dict):
    """The key and value of the largest figure."""
    if not values:
        raise BenchError("no figure to take the worst of")
    key = max(values, key=lambda k: values[k])
    return key, values[key]


def figures(time, currents: dict) -> dict:
    """Charges of each half and code, and the mismatch at each voltage and code."""
    charges, mismatch = {}, {}
    for voltage in VOLTAGES:
        for half in HALVES:
            current = currents[f"i(vhalf_{half}_{chain_tag(half, voltage)})"]
            for k, code in enumerate(CYCLES):
                if code:
                    charges[(voltage, half, code)] = cycle_charge(time, current, k)
        for code in CODES:
            mismatch[(voltage, code)] = mismatch_pct(charges[(voltage, "a", code)], charges[(voltage, "b", code)])
    by_voltage = {v: worst({c: mismatch[(v, c)] for c in CODES})[1] for v in VOLTAGES}
    return {"charges": charges, "mismatch": mismatch, "by_voltage": by_voltage}


def report(result: dict, source: str) -> None:
    for (voltage, half, code), value in sorted(result["charges"].items()):
        print(f"q_{half}_fc_{tag(voltage)}_code{code:+d} = {value * 1e15:.3f}")
    for (voltage, code), value in sorted(result["mismatch"].items()):
        print(f"ab_mismatch_pct_{tag(voltage)}_code{code:+d} = {value:.4f}")
    for voltage, value in result["by_voltage"].items():
        print(f"ab_mismatch_pct_{tag(voltage)} = {value:.4f}")
    voltage, value = worst(result["by_voltage"])
    print(f"# worst of the three voltages at {voltage} V, from the {source} split_pump")
    print(f"ab_mismatch_pct = {value:.4f}")


def main() -> int:
    try:
        corner = Corner()
        source = netlist_source(corner.netlist)
        output = corner.run(deck(corner), "split", "split")
        if "run_done = 1" not in output:
            raise BenchError("the split deck did not finish its transient")
        time, currents = read_currents(corner.workdir / "split" / "split_currents.txt", current_names())
        report(figures(time, currents), source)
    except BenchError as error:
        print(f"error: {error}", flush=True)
        return 1
    finally:
        if "corner" in locals():
            corner.print_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
