"""Tuning curves of every band at tt, from the ring bench swept over nine control voltages."""
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "ring.sp"
WORK = ROOT / "build" / "run" / "ring_plot"
FIGURE = ROOT / "doc" / "ring_tuning_tt.png"
VOLTAGES = [0.45 + 0.1125 * i for i in range(9)]


def sweep_deck(text: str) -> str:
    """The ring bench with its two control voltages replaced by nine."""
    line = "foreach vctl 0.45 1.35"
    if text.count(line) != 1:
        raise RuntimeError(f"{DECK} no longer holds the line {line!r}")
    return text.replace(line, "foreach vctl " + " ".join(f"{v:.4f}" for v in VOLTAGES))


def read_sweep(path: Path) -> dict:
    curves = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        band, volts, frequency = line.split()
        if frequency == "failed":
            raise RuntimeError(f"band {band} at {volts} V did not oscillate")
        curves.setdefault(int(band), []).append((float(volts), float(frequency) / 1e6))
    for band in range(8):
        if len(curves.get(band, [])) != len(VOLTAGES):
            raise RuntimeError(f"band {band} has {len(curves.get(band, []))} of {len(VOLTAGES)} points")
    return curves


def plot(curves: dict) -> None:
    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    for band in range(8):
        volts, megahertz = zip(*sorted(curves[band]))
        axes.plot(volts, megahertz, marker="o", markersize=3, label=f"band {band}")
    axes.axhspan(600, 800, color="0.9", zorder=0, label="600 to 800 MHz")
    axes.set_xlabel("control voltage (va = vb), V")
    axes.set_ylabel("frequency, MHz")
    axes.set_title("ring_vco tuning, fed by bias_gen (schematic, make ring-plot, tt, 27 C)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="upper left")
    figure.tight_layout()
    FIGURE.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(FIGURE)


def main() -> int:
    WORK.mkdir(parents=True, exist_ok=True)
    deck = WORK / "ring_sweep.sp"
    deck.write_text(sweep_deck(DECK.read_text()))
    run_folder = WORK / "tt"
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "run_deck.py"), str(deck),
                             "--corner", "tt", "--dir", str(run_folder)],
                            stdout=subprocess.DEVNULL)
    if result.returncode != 0:
        print(f"ring_plot: the sweep failed, see {run_folder / 'run.log'}", file=sys.stderr)
        return 1
    try:
        curves = read_sweep(run_folder / "ring_freq.txt")
    except (RuntimeError, ValueError) as error:
        print(f"ring_plot: {error}", file=sys.stderr)
        return 1
    plot(curves)
    print(f"wrote {FIGURE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
