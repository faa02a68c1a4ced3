"""Tuning figures of the ring from the ring_freq.txt that bench/ring.sp writes."""
import os
import sys
from pathlib import Path

BANDS = range(8)
LOW_V = 0.45
HIGH_V = 1.35
VOLTAGE_TOLERANCE = 1e-3


class FigureError(Exception):
    pass


def voltage_key(text: str, line_number: int) -> float:
    try:
        volts = float(text)
    except ValueError:
        raise FigureError(f"line {line_number}: control voltage {text!r} is not a number")
    for window_end in (LOW_V, HIGH_V):
        if abs(volts - window_end) <= VOLTAGE_TOLERANCE:
            return window_end
    raise FigureError(f"line {line_number}: control voltage {volts} V is not {LOW_V} or {HIGH_V} V")


def parse_runs(text: str) -> dict:
    """Map (band, control voltage) to frequency in Hz, refusing anything doubtful."""
    runs = {}
    for line_number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise FigureError(f"line {line_number}: expected band, voltage and frequency, got {line!r}")
        band_text, volts_text, frequency_text = fields
        if not band_text.isdigit() or int(band_text) not in BANDS:
            raise FigureError(f"line {line_number}: band {band_text!r} is not 0 to 7")
        band = int(band_text)
        volts = voltage_key(volts_text, line_number)
        if frequency_text.lower() == "failed":
            raise FigureError(f"band {band} at {volts} V: the ring did not oscillate")
        try:
            frequency = float(frequency_text)
        except ValueError:
            raise FigureError(f"line {line_number}: frequency {frequency_text!r} is not a number")
        if not frequency > 0 or frequency == float("inf"):
            raise FigureError(f"band {band} at {volts} V: frequency {frequency_text} is not positive")
        if (band, volts) in runs:
            raise FigureError(f"band {band} at {volts} V appears twice")
        runs[(band, volts)] = frequency
    missing = [f"band {band} at {volts} V" for band in BANDS for volts in (LOW_V, HIGH_V)
               if (band, volts) not in runs]
    if missing:
        raise FigureError("missing runs: " + ", ".join(missing))
    return runs


def overlap_pct(runs: dict, band: int) -> float:
    """Overlap of band and band + 1, as a share of their mean frequency at the overlap."""
    top = runs[(band, HIGH_V)]
    bottom = runs[(band + 1, LOW_V)]
    return 100 * (top - bottom) / ((top + bottom) / 2)


def kvco_mhz_per_v(runs: dict, band: int) -> float:
    return (runs[(band, HIGH_V)] - runs[(band, LOW_V)]) / 1e6 / (HIGH_V - LOW_V)


def figures(runs: dict) -> list:
    """The figures as (name, value) pairs, in printing order."""
    result = [("fmin_mhz", runs[(0, LOW_V)] / 1e6),
              ("fmax_mhz", runs[(7, HIGH_V)] / 1e6)]
    result += [("band_overlap_pct", overlap_pct(runs, band)) for band in BANDS if band < 7]
    result += [("kvco_mhz_per_v", kvco_mhz_per_v(runs, band)) for band in BANDS]
    return result


def default_path() -> Path:
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder if folder else ".") / "ring_freq.txt"


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    path = Path(argv[0]) if argv else default_path()
    try:
        if not path.is_file():
            raise FigureError(f"{path} not found")
        runs = parse_runs(path.read_text())
    except FigureError as error:
        print(f"ring_figures: {error}", file=sys.stderr)
        return 1
    for name, value in figures(runs):
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
