"""Spur bench: the reference spur from one locked cycle of pump and DAC current on the split filter."""
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from bench.cancel_bench import (F_REF, T_REF, WARM_CYCLES, Cycle, Record, bias_lines, instance,  # noqa: E402
                                print_setup, ring_setup, surface_deck, write_kit_cells)
from bench.simulation import BenchError, Corner, bits, netlist_source, printed  # noqa: E402
from model import spur  # noqa: E402

HARMONICS = (1, 2, 3)
CALIBRATION_LEADS = (-0.3, 0.0, 0.3)
LOCK_CYCLES = 3
# The loop settles where the net charge of a cycle is zero. The lead we pick from a straight
# line through three leads leaves up to 2 fC at ss, which moves the first harmonic by at most
# 2 Q / T_REF, about 0.3 uA for 5 fC, so 5 fC is allowed.
LOCK_CHARGE_LIMIT = 5e-15


def locked_cycles(corner: Corner, setup: dict, lead: float, count: int, folder: str) -> Record:
    """Warm-up cycles, then count cycles at the lead, code 0, steering to half A."""
    cycles = [Cycle(0.0, 0, 1 - k % 2) for k in range(WARM_CYCLES)] + [Cycle(lead, 0, 1)] * count
    write_kit_cells(corner, folder)
    deck = surface_deck(corner, setup["trim"], setup["vlock"], cycles, "locked.txt", "locked cycles")
    printed(corner.run(deck, folder, "locked"), "surface_done")
    return Record(corner.workdir / folder / "locked.txt", cycles, corner.vdd)


def lock_lead(corner: Corner, setup: dict) -> float:
    """The lead beyond 1.5 T_VCO at which pump and pedestal leave no net charge at code 0."""
    cycles = [Cycle(0.0, 0, 1 - k % 2) for k in range(WARM_CYCLES)]
    cycles += [Cycle(lead, 0, 1) for lead in CALIBRATION_LEADS]
    write_kit_cells(corner, "calibration")
    deck = surface_deck(corner, setup["trim"], setup["vlock"], cycles, "calibration.txt", "lock lead")
    printed(corner.run(deck, "calibration", "calibration"), "surface_done")
    record = Record(corner.workdir / "calibration" / "calibration.txt", cycles, corner.vdd)
    charge = record.charge_a[WARM_CYCLES:]
    nominal = np.array(CALIBRATION_LEADS)
    if np.any(np.diff(charge) <= 0):
        raise BenchError(f"pump charge does not rise with lead: {charge * 1e15} fC")
    slope, intercept = np.polyfit(nominal, charge, 1)
    return float(-intercept / slope)


def transimpedance_deck(corner: Corner, setup: dict) -> str:
    """AC run of both filter halves with the running ring's control inputs as their load."""
    vdd = corner.vdd
    lines = [corner.preamble("simsplit spur bench: filter transimpedance with the ring's load")]
    lines.append(f"Ven en 0 {vdd}")
    lines += bias_lines("en", ring_load=False)
    lines.append("Xota_load ib_ota 0 0 sky130_fd_pr__res_high_po_0p35 l=50")
    lines.append("Xbuf_load ib_buf 0 0 sky130_fd_pr__res_high_po_0p35 l=50")
    levels = bits("band", setup["band"], 3)
    for k in range(3):
        lines.append(f"Vband{k} band{k} 0 {vdd * levels[f'band{k}']}")
    for half in ("a", "b"):
        lines.append(instance(f"half_{half}", "loop_filter_half", {"in": f"in_{half}", "ctl": f"ctl_{half}",
                                                                   "sense": f"sense_{half}", "vdd": "vdd",
                                                                   "vss": "0"}))
        # 1 Gohm holds the halves' DC level at the lock voltage and is nothing at f_ref
        lines.append(f"Rhold_{half} sense_{half} hold 1g")
        lines.append(f"Cw_ctl_{half} ctl_{half} 0 30f")
        lines.append(f"Cw_in_{half} in_{half} 0 40f")
    lines.append(f"Vhold hold 0 {setup['vlock']:.4f}")
    lines.append("Iprobe 0 in_a dc 0 ac 1")
    lines.append(instance("ring", "ring_vco", {"va": "ctl_a", "vb": "ctl_b", "band2": "band2", "band1": "band1",
                                               "band0": "band0", "ib_ring": "ib_ring", "en": "en",
                                               **{f"ph{k}": f"ph{k}" for k in range(8)}, "vdd": "vdd",
                                               "vss": "0"}))
    lines.append(".control\nset num_threads=1")
    for k in HARMONICS:
        lines.append(f"ac lin 1 {k * F_REF:.6e} {k * F_REF:.6e}")
        for half in ("a", "b"):
            lines.append(f"let z_re = real(v(ctl_{half}))\nlet z_im = imag(v(ctl_{half}))")
            lines.append(f'echo "z_{half}_{k} = $&z_re $&z_im"')
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def transimpedances(corner: Corner, setup: dict) -> dict:
    """Control voltage of each half for 1 A into half A, at each harmonic of f_ref."""
    output = corner.run(transimpedance_deck(corner, setup), "filter", "transimpedance")
    result = {}
    for k in HARMONICS:
        for half in ("a", "b"):
            lines = [line for line in output.splitlines() if line.startswith(f"z_{half}_{k} = ")]
            if len(lines) != 1:
                raise BenchError(f"the AC run printed {len(lines)} lines of z_{half}_{k}")
            try:
                real, imaginary = (float(v) for v in lines[0].split("=")[1].split())
            except ValueError as err:
                raise BenchError(f"garbled line {lines[0]!r}") from err
            result[(half, k)] = complex(real, imaginary)
    return result


def main() -> int:
    started = time.time()
    corner = Corner()
    form = netlist_source(corner.netlist)
    setup = ring_setup(corner)
    print_setup(setup)
    lead = lock_lead(corner, setup)
    print(f"lock_lead_tvco = {1.5 + lead:.4f}")
    record = locked_cycles(corner, setup, lead, LOCK_CYCLES, "locked")
    last = WARM_CYCLES + LOCK_CYCLES - 1
    net = record.charge_a[last] + record.charge_b[last]
    print(f"locked_net_charge_fc = {1e15 * net:.3f}")
    if abs(net) > LOCK_CHARGE_LIMIT:
        raise BenchError(f"{1e15 * net:.2f} fC left in the locked cycle: the lead is not the lock lead")
    t, current_a, current_b = record.waveform(last)
    z = transimpedances(corner, setup)
    figures = []
    for k in HARMONICS:
        # The ring follows (va + vb) / 2, and 1 A into half A gives z_a on va and z_b on vb.
        ripple = 0.5 * (spur.harmonic(t, current_a, T_REF, k) * (z[("a", k)] + z[("b", k)])
                        + spur.harmonic(t, current_b, T_REF, k) * (z[("a", k)] + z[("b", k)]))
        level = spur.spur_dbc(ripple, 1.0, setup["kvco"], k * F_REF)
        figures.append(level)
        print(f"ripple_{k}_uv = {1e6 * abs(ripple):.3f}")
        if k > 1:
            print(f"ref_spur_{k}_dbc = {level:.2f}")
    print(f"note: ref_spur_dbc comes from the {form} split_pump with the DAC and filter schematics")
    print(f"ref_spur_dbc = {figures[0]:.2f}")
    print(f"cpu_minutes = {corner.cpu / 60:.2f}")
    print(f"wall_minutes = {(time.time() - started) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as err:
        print(f"spur bench failed: {err}", file=sys.stderr)
        sys.exit(1)
