"""Cancel bench: the pump, DAC and filter transfer surface on transistors, then suppression after LMS."""
import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from bench.charge_cycles import (MAGNITUDE_BITS, N_FRAC, N_INT, T_VCO, TRIM_NOMINAL, WARM_CYCLES,  # noqa: E402
                                 Cycle, Record, surface_deck, write_kit_cells)
from bench.simulation import BenchError, Corner, netlist_source, printed  # noqa: E402
from model import cancellation, logic_golden  # noqa: E402
from model.linear_loop import Loop  # noqa: E402

# whole transfer surface
SURFACE_LEADS = np.linspace(-1.0, 1.0, 9)
INTERACTION_LEADS = np.array([-1.0, -0.5, 0.5, 1.0])
INTERACTION_CODES = np.array([-32, -16, 16, 31])
HALF_B_CODES = (1, 4, 16, 31, -1, -4, -16, -32)

# A mismatch sample measures each DAC bit alone, the codes that set every bit below one bit
# and every fifth code, beside the whole surface's pump sweeps, half B's codes and
# interaction grid. The other codes of half A are built from the bits (see dac_from_bits).
# Mismatch moves the bits' weights, and what the bits leave out is nearly the same in every
# sample, but a sample cannot read that from the run without mismatch, so it measures it at
# these codes. At ss samples 1 and 2 this set came within 0.2 dB of the whole surface (make
# cancel-compare). Picked from the cycles of those samples' whole surfaces at T_VCO / 28,
# every sixth code missed by up to 0.57 dB.
BIT_CODES = (1, 2, 4, 8, 16, -1, -2, -4, -8, -16, -32)
JOINT_CODES = tuple(code for code in range(-31, 32)
                    if code not in BIT_CODES and (code % 5 == 0 or abs(code) in (3, 7, 15, 31)) and code)

# The surface's steps follow ngspice's error control at trtol 1, at most T_VCO / 2 apart.
# A fixed T_VCO / 28 spends most of its steps where nothing switches. Against trtol 0.5 it
# read the charges of 14 cycles at ss 0.16 fC rms off (0.4 fC low at positive codes, 0.1 fC
# at negative ones), where trtol 1 read them 0.05 fC rms off at half the CPU. Without
# mismatch at ss, suppression_db read 23.06, 22.87 and 23.19 dB at T_VCO / 28, trtol 1
# and trtol 0.5, so the step leaves it uncertain by about 0.3 dB. At trtol 2 to 4 the
# charges moved by 0.6 to 1.1 fC, and device bypass moved them by several fC. At T_VCO / 14,
# two orders of the same cycles moved suppression_db by 2.0 dB at ss sample 1.
CANCEL_STEP = T_VCO / 2
CANCEL_TRTOL = 1.0
LOGIC_CYCLES = 1 << 16
SEED = 1
# The surface's cycles are cut into runs, one ngspice process each. A cycle's charge depends
# on the cycle before it by a few fC at the largest codes, so each run repeats the cycle that
# came before its first point in the whole order. Each run also repeats the set-up. Sign-off
# runs the mismatch samples side by side, one place of its pool each, so a sample keeps to
# one process. The run without mismatch is the one that planted faults repeat after every
# other bench, so it spreads its whole surface over three.
NOMINAL_WORKERS = 3
SAMPLE_WORKERS = 1
# Every worker reads the same mismatch sample, so their first warm-up cycles, which see the
# same stimulus, must carry the same charge. Anything above this says they did not.
WORKER_SPREAD_LIMIT = 0.05e-15


def balanced_order(cycles, charge) -> list:
    """Orders cycles so that the running sum of their expected charge stays near zero."""
    remaining = list(cycles)
    ordered, total = [], 0.0
    while remaining:
        pick = min(remaining, key=lambda c: abs(total + charge(c)))
        remaining.remove(pick)
        ordered.append(pick)
        total += charge(pick)
    return ordered


def surface_points(sample: bool = False) -> list:
    """The pump sweep at code 0, the DAC's codes and the interaction grid, each with its key.

    Half A gets every code, or for a mismatch sample its bits and joint codes. Half B gets a
    few of each sign, and the model takes its curve from A's.
    """
    codes_a = sorted(BIT_CODES + JOINT_CODES) if sample else [c for c in range(-32, 32) if c]
    wanted = []
    for sel, leads, codes in ((1, SURFACE_LEADS, codes_a), (0, SURFACE_LEADS[::2], HALF_B_CODES)):
        wanted += [(("pump", sel, lead), Cycle(lead, 0, sel)) for lead in leads]
        wanted += [(("dac", sel, code), Cycle(0.0, code, sel)) for code in codes]
    for lead in INTERACTION_LEADS:
        for code in INTERACTION_CODES:
            wanted += [(("cross", 1, lead, code), Cycle(lead, code, 1))]
    return wanted


def surface_cycles(workers: int = NOMINAL_WORKERS, sample: bool = False) -> list[tuple[list, list]]:
    """The surface's points in one balanced order, cut into a run of cycles for each worker.

    Returns (cycles, keys) for each worker, with None as the key of a cycle that fills no
    point. Each part opens with the warm-up cycles and, after the first, with the cycle that
    precedes it in the whole order, so every point follows the same cycle as in one run.
    """
    if workers < 1:
        raise BenchError(f"{workers} surface workers")
    ordered = balanced_order(surface_points(sample), lambda item: item[1].lead - item[1].code / 30)
    warm = [Cycle(0.0, 0, 1 - k % 2) for k in range(WARM_CYCLES)]
    bounds = np.linspace(0, len(ordered), workers + 1).round().astype(int)
    parts = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        lead_in = warm + ([ordered[first - 1][1]] if first else [])
        cycles = lead_in + [cycle for _, cycle in ordered[first:last]]
        keys = [None] * len(lead_in) + [key for key, _ in ordered[first:last]]
        parts.append((cycles, keys))
    return parts


def magnitude_bits(magnitude: int) -> list[int]:
    return [(magnitude >> k) & 1 for k in range(MAGNITUDE_BITS)]


def dac_from_bits(dac: dict, pump: list) -> tuple[dict, float]:
    """Every code of one half from its single-bit codes and the joint codes measured beside them.

    dac maps a code to its (lead, charge) and pump lists the half's (lead, charge) at code 0.
    For each sign the DAC's own charge (less the pump's at the lead the PFD saw) is fitted as
    one charge a magnitude bit plus a term in the magnitude squared. What the fit leaves at
    the measured codes is carried to the codes between them by straight lines over the code,
    so measured codes keep their own charge. Returns the completed codes and the fit's rms
    residual over the measured codes.
    """
    points = sorted(pump)
    leads = np.array([p[0] for p in points])
    charges = np.array([p[1] for p in points])
    own = {code: charge - float(np.interp(lead, leads, charges)) for code, (lead, charge) in dac.items()}
    lead = float(np.mean([value[0] for value in dac.values()]))
    base = float(np.interp(lead, leads, charges))
    completed = dict(dac)
    residuals = []
    for sign in (1, -1):
        measured = sorted((code for code in own if code * sign > 0), key=abs)
        widest = max(abs(code) for code in range(-32, 32) if code * sign > 0)
        used = [k for k in range(MAGNITUDE_BITS) if 1 << k <= widest]
        if any(sign * (1 << k) not in own for k in used):
            raise BenchError(f"the DAC codes of sign {sign:+d} lack a single-bit code: {sorted(measured)}")

        def features(magnitude):
            return [magnitude_bits(magnitude)[k] for k in used] + [magnitude ** 2]

        matrix = np.array([features(abs(code)) for code in measured], dtype=float)
        if len(measured) <= matrix.shape[1]:
            raise BenchError(f"{len(measured)} DAC codes of sign {sign:+d} cannot fit {matrix.shape[1]} terms")
        values = np.array([own[code] for code in measured])
        weights, *_ = np.linalg.lstsq(matrix, values, rcond=None)
        left = values - matrix @ weights
        residuals += list(left)
        magnitudes = np.array([abs(code) for code in measured], dtype=float)
        for magnitude in range(1, widest + 1):
            code = sign * magnitude
            if code not in completed:
                rest = float(np.interp(magnitude, magnitudes, left))
                completed[code] = (lead, base + float(np.dot(features(magnitude), weights)) + rest)
    return completed, float(np.sqrt(np.mean(np.square(residuals))))


def build_surface(parts) -> tuple[cancellation.Surface, float]:
    """The measured surface, from the charge into the selected half of each cycle of each part.

    parts holds a (record, keys) pair for each worker's run. Half A's codes that were not
    measured come from its bits; the fit's rms residual is returned beside the surface,
    zero when every code was measured.
    """
    pump = {1: [], 0: []}
    dac = {1: {}, 0: {}}
    cross = {}
    for record, keys in parts:
        if len(keys) != len(record.charge_a):
            raise BenchError(f"{len(keys)} keys for a record of {len(record.charge_a)} cycles")
        for k, key in enumerate(keys):
            if key is None:
                continue
            sel = key[1]
            charge = record.charge_a[k] if sel else record.charge_b[k]
            lead = record.measured_lead[k]
            if key[0] == "pump":
                pump[sel].append((lead, charge))
            elif key[0] == "dac":
                dac[sel][key[2]] = (lead, charge)
            else:
                cross[(key[2], key[3])] = (lead, charge)
    residual = 0.0
    if any(code not in dac[1] for code in range(-32, 32) if code):
        dac[1], residual = dac_from_bits(dac[1], pump[1])
    return cancellation.Surface.from_measurements(pump, dac, cross, T_VCO), residual


def worker_spread(records) -> float:
    """Largest difference between the workers' charges in the warm-up cycles they all share.

    The last warm-up cycle is left out, because the first surface cycle's code and sel
    change inside it.
    """
    if not records:
        raise BenchError("no surface records")
    shared = WARM_CYCLES - 1
    if any(len(record.charge_a) < WARM_CYCLES for record in records):
        raise BenchError("a surface record is shorter than its warm-up")
    charges = np.array([np.concatenate([record.charge_a[:shared], record.charge_b[:shared]]) for record in records])
    return float(np.max(charges.max(axis=0) - charges.min(axis=0)))


def surface_plan(choice: str, seed: str) -> tuple[bool, int]:
    """Whether the run measures a sample's set of cycles, and over how many workers.

    choice "auto" measures the whole surface without mismatch and the sample's set under a
    mismatch seed; "whole" and "sample" force one or the other, for the comparison of the two.
    """
    if choice not in ("auto", "whole", "sample"):
        raise BenchError(f"unknown surface choice {choice!r}")
    sample = choice == "sample" or (choice == "auto" and seed.strip() != "")
    return sample, SAMPLE_WORKERS if sample else NOMINAL_WORKERS


def measure_part(corner: Corner, setup: dict, index: int, count: int, cycles) -> Record:
    folder = f"surface{index}"
    write_kit_cells(corner, folder)
    deck = surface_deck(corner, setup["trim"], setup["vlock"], cycles, "surface.txt",
                        f"cancel transfer surface, part {index + 1} of {count}", CANCEL_STEP, CANCEL_TRTOL)
    printed(corner.run(deck, folder, "surface"), "surface_done")
    return Record(corner.workdir / folder / "surface.txt", cycles, corner.vdd)


def measure_surface(corner: Corner, setup: dict, sample: bool, workers: int) -> cancellation.Surface:
    parts = surface_cycles(workers, sample)
    print(f"surface_cycles = {sum(len(cycles) for cycles, _ in parts)}")
    with ThreadPoolExecutor(workers) as pool:
        jobs = [pool.submit(measure_part, corner, setup, index, workers, cycles)
                for index, (cycles, _) in enumerate(parts)]
        records = [job.result() for job in jobs]
    spread = worker_spread(records)
    print(f"surface_worker_spread_fc = {1e15 * spread:.4f}")
    if spread > WORKER_SPREAD_LIMIT:
        raise BenchError(f"the surface workers' shared warm-up cycles differ by {1e15 * spread:.3f} fC, "
                         "so they did not simulate the same circuit")
    voltages = np.concatenate([np.concatenate([r.voltage_a, r.voltage_b]) for r in records])
    print(f"surface_half_drift_mv = {1e3 * np.abs(voltages - setup['vlock']).max():.2f}")
    surface, residual = build_surface([(record, keys) for record, (_, keys) in zip(records, parts)])
    if sample:
        print(f"dac_bit_fit_residual_fc = {1e15 * residual:.3f}")
    return surface


def main(arguments=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--surface", choices=("auto", "whole", "sample"), default="auto",
                        help="whole surface, a mismatch sample's set of cycles, or auto: whole without mismatch")
    options = parser.parse_args(arguments)
    started = time.time()
    corner = Corner()
    sample, workers = surface_plan(options.surface, os.environ.get("SIGNOFF_SEED", ""))
    # After trim the loop gain is nominal, and pump, pedestal and DAC all scale with the trim
    # code, so we measure at trim 16 with the halves at vmid and shape the residual with the
    # nominal loop. The ratio that gives suppression does not depend on either.
    setup = {"trim": TRIM_NOMINAL, "vlock": corner.vdd / 2}
    form = netlist_source(corner.netlist)
    print(f"trim = {setup['trim']}")
    print(f"note: {'a mismatch sample' if sample else 'the whole'} set of surface cycles over {workers} "
          f"ngspice process{'es' if workers > 1 else ''}")
    surface = measure_surface(corner, setup, sample, workers)
    for name, value in surface.summary().items():
        print(f"{name} = {value:.4g}")

    run = logic_golden.run(N_INT, N_FRAC, SEED, LOGIC_CYCLES)
    loop = Loop()
    result = cancellation.suppression(surface, run, loop)
    floor = cancellation.requantizer_floor_db(run, loop)
    print(f"lms_gain = {result.gain:.4f}")
    print(f"lms_lead_offset_tvco = {result.offset:.4f}")
    print(f"jitter_dac_off_ps = {1e12 * result.jitter_off:.2f}")
    print(f"jitter_after_lms_ps = {1e12 * result.jitter_on:.3f}")
    print(f"note: suppression_db is the model's, on the transfer surface of the {form} split_pump "
          "with the DAC and filter schematics")
    print(f"requantizer_floor_db = {floor:.2f}")
    print(f"suppression_db = {result.suppression_db:.2f}")
    corner.print_cpu(started)
    print(f"load_average = {os.getloadavg()[0]:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as err:
        print(f"cancel bench failed: {err}", file=sys.stderr)
        sys.exit(1)
