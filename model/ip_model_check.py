"""Run the IP model's cold start on Icarus and hold it to the RTL's."""
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "simsplit_logic_pkg.sv", ROOT / "model" / "simsplit_ip.sv",
           ROOT / "model" / "simsplit_ip_tb.sv"]
REFERENCE = ROOT / "tests" / "cases" / "ip_model_cold_start.json"
FIGURES = ("lock_cycles", "measure", "status", "clk_out_hz", "reference_hz", "refused_pslverr",
           "refused_status", "refused_freq", "refused_clk_out_hz", "pready")

# A lock time within 32 reference cycles (1 us) of the RTL's, and the output
# within 0.1 ppm of its channel.
LOCK_TOLERANCE_CYCLES = 32
FREQUENCY_TOLERANCE = 1e-7
BAD_WRITE = 1 << 7


class CheckError(Exception):
    pass


def run_model(workdir: Path) -> str:
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise CheckError(f"{tool} is not installed, so the IP model cannot run")
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / "simsplit_ip_tb.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-s", "simsplit_ip_tb", "-o", str(image), *map(str, SOURCES)],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise CheckError(f"Icarus could not build the IP model:\n{built.stderr[-2000:]}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    if ran.returncode != 0:
        raise CheckError(f"the IP model's run stopped (exit {ran.returncode}):\n{ran.stderr[-2000:]}")
    return ran.stdout


def parse(text: str) -> dict[str, float]:
    figures = {}
    for line in text.splitlines():
        if not line.strip() or re.match(r"^\S+:\d+: \$finish called at", line):
            continue
        match = re.fullmatch(r"(\w+) = (-?[0-9.]+)", line.strip())
        if not match or match.group(1) not in FIGURES:
            raise CheckError(f"unparsed line from the IP model: {line!r}")
        if match.group(1) in figures:
            raise CheckError(f"{match.group(1)} printed twice")
        figures[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise CheckError(f"the IP model printed no {', '.join(missing)}")
    return figures


def read_reference(path: Path = REFERENCE) -> dict:
    try:
        reference = json.loads(path.read_text())
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise CheckError(f"{path} is not JSON: {error}") from error
    for key in ("n_div", "reference_cycles_enable_to_lock", "status", "measure"):
        if not isinstance(reference.get(key), (int, float)):
            raise CheckError(f"{path} has no number '{key}'")
    return reference


def compare(figures: dict[str, float], reference: dict) -> list[str]:
    """Misses of the model against the RTL's cold start, empty when it agrees."""
    misses = []
    lock = figures["lock_cycles"] - reference["reference_cycles_enable_to_lock"]
    if abs(lock) > LOCK_TOLERANCE_CYCLES:
        misses.append(f"lock {lock:+.0f} reference cycles from the RTL's, past {LOCK_TOLERANCE_CYCLES}")
    for name in ("status", "measure"):
        if int(figures[name]) != int(reference[name]):
            misses.append(f"{name} reads 0x{int(figures[name]):08X}, the RTL 0x{int(reference[name]):08X}")
    channel = reference["n_div"] * figures["reference_hz"]
    for name in ("clk_out_hz", "refused_clk_out_hz"):
        error = figures[name] / channel - 1
        if abs(error) > FREQUENCY_TOLERANCE:
            misses.append(f"{name} {figures[name]:.1f} Hz is {error:+.2e} off the channel")
    if figures["refused_pslverr"] != 1 or not int(figures["refused_status"]) & BAD_WRITE:
        misses.append("a FREQ write of N.F = 26 was not refused with pslverr and bad_write")
    if int(figures["refused_freq"]) & 0x1FFFFFF != round(reference["n_div"] * (1 << 20)):
        misses.append("the refused write changed FREQ")
    if figures["pready"] != 1:
        misses.append("pready is low")
    return misses


def main() -> int:
    try:
        figures = parse(run_model(ROOT / "build" / "ip_model"))
        misses = compare(figures, read_reference())
    except CheckError as error:
        print(f"ip_model_check: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    for miss in misses:
        print(f"MISS {miss}")
    print(f"ip_model_check: {'agrees with' if not misses else 'differs from'} the RTL's cold start")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
