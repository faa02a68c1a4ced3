"""Behavioural loop with one group of blocks swapped for its transistors, at tt."""
import argparse
import os
import re
import subprocess
import sys

import numpy as np
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import loop  # noqa: E402
import measure  # noqa: E402
import run_deck  # noqa: E402

GROUPS = {
    "behavioural": [],
    "bias": ["bias_gen", "ref_buffer", "ref_input_buffer"],
    "pump": ["pfd", "split_pump"],
    "dac": ["dac", "lms_vtoi"],
    "filter": ["loop_filter_half", "tie_switch"],
    "lms": ["lms_integrator", "window_comparator"],
    "ring": ["ring_vco", "output_buffer"],
    "divider": ["div23_cell", "retimer"],
}
CYCLES = 224


def behavioural_blocks(swapped: list[str]) -> str:
    """bench/behavioural/blocks.sp less the subcircuits that are swapped."""
    text = (ROOT / "bench" / "behavioural" / "blocks.sp").read_text()
    for name in swapped:
        text, count = re.subn(rf"(?s)\.subckt {name} .*?\.ends {name}\n", "", text)
        if name not in ("div23_cell", "retimer") and count != 1:
            raise SystemExit(f"bench/behavioural/blocks.sp has no subcircuit {name}")
    return text


def deck(group: str, band: int, preset: tuple, t_first_ref: float, stop: float, workdir: Path,
         release: float) -> Path:
    swapped = GROUPS[group]
    (workdir / "blocks.sp").write_text(behavioural_blocks(swapped))
    divider = "spice/divider_chain.sp" if group == "divider" else "bench/behavioural/divider_chain.sp"
    includes = [f".include {workdir}/blocks.sp", f".include {divider}", ".include spice/simsplit_core.sp",
                ".include bench/logic_cosim.sp"]
    includes += [f".include spice/{name}.sp" for name in swapped]
    lines = [f"simsplit behavioural loop with {group} on transistors", *includes, "Vdd vdd 0 {vdd}"]
    lines += loop.loop_lines("{vdd}", 0.9, band, 16, preset, t_first_ref, release, stop, 100e-12)
    lines += [".endc", ".end", ""]
    path = workdir / "deck.sp"
    path.write_text("\n".join(lines))
    return path


def simulate(path: Path, workdir: Path) -> None:
    run = run_deck.prepare(path, "tt", workdir)
    result = subprocess.run(["ngspice", "-b", run.name], cwd=workdir, text=True, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, env=dict(os.environ, ROOT=str(ROOT)))
    (workdir / "run.log").write_text(result.stdout)
    if result.returncode != 0:
        raise SystemExit(f"ngspice failed in {workdir} (exit {result.returncode})")


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("group", choices=sorted(GROUPS))
    parser.add_argument("--band", type=int, default=3)
    parser.add_argument("--vlock", type=float, default=0.793)
    args = parser.parse_args()
    base = ROOT / "build" / "run" / "loop_swap" / args.group

    # slice with the PFD held in reset, for the comparison edge
    slice_dir = base / "slice"
    slice_dir.mkdir(parents=True, exist_ok=True)
    vlock = args.vlock
    simulate(deck(args.group, args.band, (vlock, vlock), 5e-9, loop.SLICE_LENGTH, slice_dir, 10e-6), slice_dir)
    data = np.loadtxt(slice_dir / "loop_waves.txt")
    edges = measure.edge_times(data[:, 0], data[:, 3], 0.9)
    compare = edges[loop.SETTLE_CYCLES]
    release = edges[loop.SETTLE_CYCLES - 1] + loop.T_VCO + loop.PFD_LAG
    preset = (vlock, vlock)
    line = loop.comparison_line(edges, measure.edge_times(data[:, 0], data[:, 15], 0.9), args.group)
    e_cp = loop.read_trace(slice_dir / "logic_trace.txt")["e_cp"][line]

    run_dir = base / "loop"
    run_dir.mkdir(parents=True, exist_ok=True)
    t_first_ref = compare - e_cp * loop.T_VCO - loop.PEDESTAL - loop.START_ERROR
    simulate(deck(args.group, args.band, preset, t_first_ref, compare + CYCLES * loop.T_REF, run_dir, release),
             run_dir)
    run = loop.Run(run_dir, 1.8, compare, line + 1)
    t_ref, error = run.phase_error()
    _, _, mismatches, compared = run.aligned()
    better = run.better_shifts()
    lock = measure.lock_us(t_ref - t_ref[0], error)
    print(f"group = {args.group}")
    print(f"initial_error_ps = {1e12 * (error[0] - error[-64:].mean()):.1f}")
    print(f"count_errors = {mismatches} of {compared}")
    print(f"better_alignments = {len(better)}")
    print(f"final_phase_error_ps = {1e12 * error[-64:].mean():.1f}")
    print(f"final_phase_error_rms_ps = {1e12 * error[-64:].std():.2f}")
    print(f"lock_us = {'none' if lock is None else f'{lock:.3f}'}")
    return 0 if lock is not None and not mismatches and not better else 1


if __name__ == "__main__":
    sys.exit(main())
