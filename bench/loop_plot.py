"""Lock transient plot from a loop bench run folder."""
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import loop  # noqa: E402
import measure  # noqa: E402


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder with loop_waves.txt and logic_trace.txt")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--title", required=True, help="what made the run")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "lock_transient_tt.png")
    args = parser.parse_args()

    # the bench's own record of the run: its response and the first comparison's time
    response = np.loadtxt(args.run / "run_response.txt")
    header = (args.run / "start_halves.txt").read_text().splitlines()[0]
    found = re.search(r"first comparison at (\S+) s", header)
    if response.ndim != 2 or response.shape[1] != 2 or not found:
        raise SystemExit(f"{args.run} holds no settling response or no first comparison")
    start = float(found.group(1))
    cycle_times, error = response[:, 0], response[:, 1]
    lock = measure.lock_us(cycle_times, error)
    final = error[-measure.LOCK_FINAL:].mean()
    run = loop.Run(args.run, args.vdd, start)
    t_ref = cycle_times + start

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True, dpi=100)
    top.plot((t_ref - start) * 1e6, (error - final) * 1e12, ".-", markersize=3, linewidth=0.8,
             label="settling run")
    model_path = args.run / "model_response.txt"
    if model_path.is_file():
        model = np.loadtxt(model_path)
        top.plot(model[:, 0] * 1e6, (model[:, 1] - final) * 1e12, linewidth=1, color="tab:orange",
                 label="linear model, this corner's figures")
    top.axhspan(-150, 150, color="0.9", label="150 ps of the final mean")
    if lock is not None:
        top.axvline(lock, color="tab:red", linewidth=1, label=f"lock_us = {lock:.2f}")
    top.set_ylabel("phase error less e_cp T\nless final mean, ps")
    top.set_ylim(-400, 1200)
    top.legend(loc="upper right", fontsize=8)
    top.grid(alpha=0.3)

    keep = run.t >= start
    bottom.plot((run.t[keep] - start) * 1e6, run.va[keep] * 1e3, linewidth=0.8, label="va")
    bottom.plot((run.t[keep] - start) * 1e6, run.vb[keep] * 1e3, linewidth=0.8, label="vb")
    bottom.set_xlabel("time after the first comparison, us")
    bottom.set_ylabel("control, mV")
    bottom.legend(loc="upper right", fontsize=8)
    bottom.grid(alpha=0.3)
    figure.suptitle(args.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
