"""Output phase noise by source, from the spectra the model bench saves when MODEL_PLOT names a file."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FIGURE = ROOT / "doc" / "phase_noise_tt.png"
SOURCES = ("ring", "pump", "dac", "filter", "reference", "divider", "quantization")


def plot(spectra: Path, figure: Path = FIGURE) -> None:
    data = np.load(spectra)
    missing = [name for name in SOURCES + ("f", "corner") if name not in data.files]
    if missing:
        raise ValueError(f"{spectra} lacks {', '.join(missing)}")
    f = data["f"]
    total = sum(data[name] for name in SOURCES)
    fig, ax = plt.subplots(figsize=(7, 4.5))
    for name in SOURCES:
        ax.semilogx(f, 10 * np.log10(data[name] / 2), label=name)
    ax.semilogx(f, 10 * np.log10(total / 2), "k", linewidth=2, label="total")
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("L(f) at the output (dBc/Hz)")
    ax.set_title(f"Output phase noise by source, N.F = 21.9, {data['corner']}\n"
                 "bench model (model estimate from schematic block runs)", fontsize=10)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8, ncol=2)
    fig.tight_layout()
    fig.savefig(figure, dpi=110)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 model/phase_noise_plot.py SPECTRA.npz")
    plot(Path(sys.argv[1]))
