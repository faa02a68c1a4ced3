"""Tuning and drift figures of the ring from the files that bench/ring.sp writes."""
import os
import sys
from pathlib import Path

BANDS = range(8)
LOW_V = 0.45
HIGH_V = 1.35
VOLTAGE_TOLERANCE = 1e-3
COLD_C = -40.0
HOT_C = 125.0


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


def temperature_key(text: str, line_number: int) -> float:
    try:
        celsius = float(text)
    except ValueError:
        raise FigureError(f"line {line_number}: temperature {text!r} is not a number")
    for end in (COLD_C, HOT_C):
        if abs(celsius - end) <= 0.5:
            return end
    raise FigureError(f"line {line_number}: temperature {celsius} C is not {COLD_C:g} or {HOT_C:g} C")


def parse_drift(text: str) -> dict:
    """Map (band, temperature) to frequency in Hz at 0.9 V, refusing anything doubtful."""
    runs = {}
    for line_number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise FigureError(f"line {line_number}: expected band, temperature and frequency, got {line!r}")
        band_text, celsius_text, frequency_text = fields
        if not band_text.isdigit() or int(band_text) not in BANDS:
            raise FigureError(f"line {line_number}: band {band_text!r} is not 0 to 7")
        band = int(band_text)
        celsius = temperature_key(celsius_text, line_number)
        if frequency_text.lower() == "failed":
            raise FigureError(f"band {band} at {celsius:g} C: the ring did not oscillate")
        try:
            frequency = float(frequency_text)
        except ValueError:
            raise FigureError(f"line {line_number}: frequency {frequency_text!r} is not a number")
        if not frequency > 0 or frequency == float("inf"):
            raise FigureError(f"band {band} at {celsius:g} C: frequency {frequency_text} is not positive")
        if (band, celsius) in runs:
            raise FigureError(f"band {band} at {celsius:g} C appears twice")
        runs[(band, celsius)] = frequency
    missing = [f"band {band} at {celsius:g} C" for band in BANDS for celsius in (COLD_C, HOT_C)
               if (band, celsius) not in runs]
    if missing:
        raise FigureError("missing drift runs: " + ", ".join(missing))
    return runs


def drift_pct(drift: dict, band: int) -> float:
    """Change of the band's frequency at 0.9 V from -40 to 125 C, as a share of the cold one."""
    return 100 * (drift[(band, HOT_C)] / drift[(band, COLD_C)] - 1)


def overlap_pct(runs: dict, band: int) -> float:
    """Overlap of band and band + 1, as a share of their mean frequency at the overlap."""
    top = runs[(band, HIGH_V)]
    bottom = runs[(band + 1, LOW_V)]
    return 100 * (top - bottom) / ((top + bottom) / 2)


def kvco_mhz_per_v(runs: dict, band: int) -> float:
    return (runs[(band, HIGH_V)] - runs[(band, LOW_V)]) / 1e6 / (HIGH_V - LOW_V)


def figures(runs: dict, drift: dict | None) -> list:
    """The figures as (name, value) pairs, in printing order."""
    result = [("fmin_mhz", runs[(0, LOW_V)] / 1e6),
              ("fmax_mhz", runs[(7, HIGH_V)] / 1e6)]
    result += [("band_overlap_pct", overlap_pct(runs, band)) for band in BANDS if band < 7]
    result += [("kvco_mhz_per_v", kvco_mhz_per_v(runs, band)) for band in BANDS]
    if drift is not None:
        result += [("drift_pct", drift_pct(drift, band)) for band in BANDS]
    return result


def read(path: Path) -> str:
    if not path.is_file():
        raise FigureError(f"{path} not found")
    return path.read_text()


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (0, 2):
        print("usage: ring_figures.py [RING_FREQ_FILE RING_DRIFT_FILE]", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    tuning_path, drift_path = (Path(argv[0]), Path(argv[1])) if argv else \
        (folder / "ring_freq.txt", folder / "ring_drift.txt")
    # The bench runs the drift pair only in its run at -40 C, and the drift
    # row, judged at that temperature alone, fails when no drift is printed.
    drift_expected = bool(argv) or drift_path.exists()
    try:
        runs = parse_runs(read(tuning_path))
        drift = parse_drift(read(drift_path)) if drift_expected else None
    except FigureError as error:
        print(f"ring_figures: {error}", file=sys.stderr)
        return 1
    for name, value in figures(runs, drift):
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
