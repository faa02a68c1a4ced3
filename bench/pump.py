"""Pump bench: charge against the halves' voltage, UP against DN, and the charge a sel change moves."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))
from bench.block_measure import (EDGE, FIRST_EDGE, T_REF, BenchError, Corner, bits, printed,  # noqa: E402
                                 standard_cells)
from bench.block_measure import DIVIDER_HIGH as DIV_HIGH  # noqa: E402
from bench.block_measure import LOCKED_LEAD as LEAD  # noqa: E402
import pump_figures  # noqa: E402
STEP = 100e-12
VOLTAGES = (0.45, 0.9, 1.35)
TRIMS = (16, 31)
CELLS = ("sky130_fd_sc_hd__buf_2",)

# Reference cycle k compares at FIRST_EDGE + k T_REF. Cycle 0 settles the PFD, cycles 1 and 2
# pump into half A and cycles 4 and 5 into half B, a lead and then a lag each.
LEADS = (0.0, LEAD, -LEAD, 0.0, LEAD, -LEAD, 0.0)
HALF_OF_CYCLE = ("a", "a", "a", "a", "b", "b", "b")
# sel moves in the aligned cycles 3 and 6, after the last pulse has mostly left the output node
SEL_CHANGES = ((3, "a", "b"), (6, "b", "a"))
SEL_DELAY = 12e-9
PULSE_WINDOW = (-4e-9, 10e-9)
KICK_WINDOW = (-2e-9, 6e-9)
# The output node still relaxes into the half after a pulse. Its own capacitance is read from the
# last part of each lead's window, where only that relaxation flows through the ammeter.
TAIL_WINDOW = (5e-9, 10e-9)
STOP = FIRST_EDGE + 6 * T_REF + SEL_DELAY + 10e-9


def tag(voltage: float) -> str:
    return f"{voltage:.2f}".replace(".", "v").lstrip("0")


def edge_time(k: int) -> float:
    return FIRST_EDGE + k * T_REF


def pwl(points, vdd: float) -> str:
    """A PWL of logic levels with EDGE transitions, from (time, level) steps."""
    text = ["0 0" if points[0][1] == 0 else f"0 {vdd}"]
    level = points[0][1]
    for time, new in points[1:]:
        if new == level:
            continue
        text.append(f"{time:.5e} {vdd * level} {time + EDGE:.5e} {vdd * new}")
        level = new
    return "pwl(" + " ".join(text) + ")"


def write_standard_cells(workdir: Path) -> Path:
    """Copies the few kit standard cells the deck uses, so ngspice does not parse all 437."""
    path = workdir / "standard_cells.sp"
    workdir.mkdir(parents=True, exist_ok=True)
    path.write_text("* copied from the kit's sky130_fd_sc_hd SPICE\n" + standard_cells(CELLS) + "\n")
    return path


def sources(vdd: float) -> list[str]:
    ref = [(0, 0)]
    div = [(0, 0)]
    for k, lead in enumerate(LEADS):
        ref += [(edge_time(k), 1), (edge_time(k) + T_REF / 2, 0)]
        div += [(edge_time(k) + lead, 1), (edge_time(k) + lead + DIV_HIGH, 0)]
    div.sort()
    sel = [(0, 1)]
    for cycle, _, new in SEL_CHANGES:
        sel.append((edge_time(cycle) + SEL_DELAY, 1 if new == "a" else 0))
    # Each logic input comes from a 50 ohm source with real edges into a kit buffer, as from the logic.
    return [f"Vref_source ref_source 0 {pwl(ref, vdd)}",
            f"Vdiv_source div_source 0 {pwl(div, vdd)}",
            f"Vsel_source sel_source 0 {pwl(sel, vdd)}",
            f"Vrst_source rst_source 0 {pwl([(0, 0), (4e-9, 1)], vdd)}",
            "Rref_source ref_source ref_in 50\nRdiv_source div_source div_in 50",
            "Rsel_source sel_source sel_in 50\nRrst_source rst_source rst_in 50",
            f"Ven en 0 {vdd}"]


def chain(voltage: float, vdd: float, trim: int) -> list[str]:
    """Bias, references, PFD, pump, dump follower and two filter halves at one voltage."""
    s = tag(voltage)
    levels = bits("trim", trim, 5)
    trims = " ".join(f"trim{k}_{s}" for k in range(4, -1, -1))
    lines = [f"* chain with both halves at {voltage} V"]
    lines += [f"Vtrim{k}_{s} trim{k}_{s} 0 {vdd * levels[f'trim{k}']}" for k in range(5)]
    lines += [
        f"Xbias_{s} en ib_ring_{s} ib_ota_{s} ib_cmp_{s} ib_buf_{s} ib_dump_{s} ib_preset_{s} vdd 0 bias_gen",
        f"Rring_{s} ib_ring_{s} 0 25k\nRota_{s} ib_ota_{s} 0 50k\nRcmp_{s} ib_cmp_{s} 0 50k",
        f"Rpreset_{s} ib_preset_{s} 0 50k\nRdac_{s} vdd iref_dac_{s} 20k\nRvtoi_{s} vdd iref_vtoi_{s} 20k",
        f"Xref_{s} en ib_buf_{s} vmid_{s} iref_cp_{s} iref_dac_{s} iref_vtoi_{s} vdd 0 ref_buffer",
        f"Xref_buffer_{s} ref_in 0 0 vdd vdd ref_{s} sky130_fd_sc_hd__buf_2",
        f"Xdiv_buffer_{s} div_in 0 0 vdd vdd div_{s} sky130_fd_sc_hd__buf_2",
        f"Xsel_buffer_{s} sel_in 0 0 vdd vdd sel_{s} sky130_fd_sc_hd__buf_2",
        f"Xrst_buffer_{s} rst_in 0 0 vdd vdd rst_{s} sky130_fd_sc_hd__buf_2",
        f"Xpfd_{s} ref_{s} div_{s} rst_{s} up_{s} dn_{s} vdd 0 pfd",
        # the DAC output stage idle: no DAC here, so its cascode is off and its window low
        f"Xpump_{s} up_{s} dn_{s} sel_{s} {trims} iref_cp_{s} 0 0 0 vdump_{s} out_a_{s} out_b_{s} vdd 0 split_pump",
        f"Xdump_{s} out_a_{s} out_b_{s} ib_dump_{s} vdump_{s} vdd 0 dump_follower",
        f"Vsense_a_{s} out_a_{s} in_a_{s} 0\nVsense_b_{s} out_b_{s} in_b_{s} 0",
        f"Xhalf_a_{s} in_a_{s} ctl_a_{s} sense_a_{s} vdd 0 loop_filter_half",
        f"Xhalf_b_{s} in_b_{s} ctl_b_{s} sense_b_{s} vdd 0 loop_filter_half",
    ]
    # estimated wire loads, as in the core
    for net, load in (("up", "5f"), ("dn", "5f"), ("sel", "10f"), ("out_a", "40f"), ("out_b", "40f"),
                      ("vdump", "40f"), ("iref_cp", "20f"),
                      ("ib_dump", "20f"), ("ctl_a", "30f"), ("ctl_b", "30f")):
        lines.append(f"Cw_{net}_{s} {net}_{s} 0 {load}")
    nodes = ("out_a", "in_a", "sense_a", "ctl_a", "out_b", "in_b", "sense_b", "ctl_b", "vdump")
    lines.append(".ic " + " ".join(f"v({node}_{s})={voltage}" for node in nodes))
    return lines


def deck(corner: Corner, cells: Path) -> str:
    vdd = corner.vdd
    lines = [corner.preamble("simsplit pump bench: charge, UP against DN and sel kick")]
    lines.append(f".include {cells}")
    lines += sources(vdd)
    for voltage in VOLTAGES:
        lines += chain(voltage, vdd, TRIMS[0])
    ammeters = " ".join(f"i(Vsense_{half}_{tag(v)})" for v in VOLTAGES for half in "ab")
    ammeters += " " + " ".join(f"v(out_{half}_{tag(v)})" for v in VOLTAGES for half in "ab")
    lines.append(".options method=trap klu")
    lines.append(".control\nset num_threads=1\nset wr_singlescale=false")
    for n, trim in enumerate(TRIMS):
        if n:
            levels = bits("trim", trim, 5)
            for voltage in VOLTAGES:
                for k in range(5):
                    lines.append(f"alter Vtrim{k}_{tag(voltage)} dc = {vdd * levels[f'trim{k}']}")
        lines.append(f"tran 2p {STOP:.5e} 0 {STEP:.3e}")
        lines.append(f"wrdata pump_trim{trim}.txt {ammeters}")
        lines.append(f'echo "run_done = {trim}"')
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def figures(workdir: Path, output: str) -> dict:
    done = printed(output, "run_done")
    if sorted(done) != sorted(float(t) for t in TRIMS):
        raise BenchError(f"the deck finished runs {done}, not trims {TRIMS}")
    names = [(v, half) for v in VOLTAGES for half in "ab"]
    result = {"up": {}, "dn": {}, "kick": {}, "kick_common": {}, "side_pf": {}}
    for trim in TRIMS:
        time, columns = pump_figures.read_columns(workdir / f"pump_trim{trim}.txt", 2 * len(names))
        current = dict(zip(names, columns[:len(names)]))
        voltage = dict(zip(names, columns[len(names):]))
        for v in VOLTAGES:
            side = {}
            for k, lead in enumerate(LEADS):
                half = HALF_OF_CYCLE[k]
                if lead > 0 and half not in side:
                    start, stop = (edge_time(k) + offset for offset in TAIL_WINDOW)
                    side[half] = pump_figures.side_capacitance(time, current[(v, half)], voltage[(v, half)],
                                                               start, stop)
                    result["side_pf"][(v, half, trim)] = side[half] * 1e12
            for k, lead in enumerate(LEADS):
                if lead == 0:
                    continue
                half = HALF_OF_CYCLE[k]
                start, stop = (edge_time(k) + offset for offset in PULSE_WINDOW)
                charge = pump_figures.settled_charge(time, current[(v, half)], voltage[(v, half)],
                                                     start, stop, side[half])
                result["up" if lead > 0 else "dn"][(v, half, trim)] = charge * 1e15
            for cycle, old, new in SEL_CHANGES:
                start, stop = (edge_time(cycle) + SEL_DELAY + offset for offset in KICK_WINDOW)
                into = {half: pump_figures.settled_charge(time, current[(v, half)], voltage[(v, half)],
                                                          start, stop, side[half]) * 1e15 for half in "ab"}
                moved, common = pump_figures.kick(into[new], into[old])
                result["kick"][(v, new, trim)] = moved
                result["kick_common"][(v, new, trim)] = common
    return result


def report(result: dict) -> None:
    for (voltage, half, trim), charge in sorted(result["up"].items()):
        print(f"q_up_fc_{half}_{tag(voltage)}_trim{trim} = {charge:.3f}")
    for (voltage, half, trim), charge in sorted(result["dn"].items()):
        print(f"q_dn_fc_{half}_{tag(voltage)}_trim{trim} = {charge:.3f}")
    for (voltage, half, trim), capacitance in sorted(result["side_pf"].items()):
        print(f"output_side_pf_{half}_{tag(voltage)}_trim{trim} = {capacitance:.4f}")

    # rows: charge at the ends of the window against 0.9 V, trim 16
    for half in "ab":
        reference = result["up"][(0.9, half, 16)]
        for voltage in (0.45, 1.35):
            shift = pump_figures.shift_pct(result["up"][(voltage, half, 16)], reference)
            print(f"# charge into {half} at {voltage} V against 0.9 V, trim 16")
            print(f"charge_shift_pct = {shift:.3f}")

    # rows: UP against DN at the ends of the window, trims 16 and 31
    for trim in TRIMS:
        for half in "ab":
            for voltage in VOLTAGES:
                mismatch = pump_figures.up_down_pct(result["up"][(voltage, half, trim)],
                                                    result["dn"][(voltage, half, trim)])
                name = "up_down_pct" if voltage != 0.9 else "up_down_mid_pct"
                print(f"# UP against DN into {half} at {voltage} V, trim {trim}")
                print(f"{name} = {mismatch:.3f}")

    # rows: charge moved between the halves by each sel change
    for (voltage, new, trim), moved in sorted(result["kick"].items()):
        print(f"# sel change to {new} at {voltage} V, trim {trim}")
        print(f"sel_kick_fc = {moved:.4f}")
        print(f"sel_kick_common_fc = {result['kick_common'][(voltage, new, trim)]:.4f}")


def main() -> int:
    try:
        corner = Corner()
        workdir = corner.workdir / "pump"
        cells = write_standard_cells(workdir)
        output = corner.run(deck(corner, cells), "pump", "pump")
        report(figures(workdir, output))
    except (BenchError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    corner.print_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
