"""Divider bench: the deck bench/divider.sp, its ring frequencies shared out over two ngspice runs."""
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from bench.simulation import TRANSIENT_FALLBACK, BenchError, Corner  # noqa: E402

DECK = ROOT / "bench" / "divider.sp"
FREQUENCY_LOOP = re.compile(r"(?m)^(\s*foreach fmhz)((?: \d+)+)\s*$")
LABELS = ("m17", "alternating", "m27")
# 500 MHz costs about as much CPU as 700 and 1300 MHz together, at 28 ps steps against T_VCO/50.
GROUPS = (("700", "1300"), ("500",))
# figures that the deck prints once a run for its frequencies, and the bench adds up
TOTALS = ("ratio_errors", "window_glitches", "failed_measures")
# every other line that the deck prints with echo
FIGURE = re.compile(r"^(ratio|window|p_sample|p_change|supply_current)\w* = \S+$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def group_deck(template: str, header: Path, netlist: Path, frequencies) -> str:
    """The deck for some of its ring frequencies, on the corner's header and netlist.

    The deck's own includes of the cells give way to the corner's netlist, as signoff
    does for a plain deck.
    """
    found = FREQUENCY_LOOP.findall(template)
    if len(found) != 1:
        raise BenchError(f"{DECK.name} must hold one foreach over fmhz, not {len(found)}")
    known = found[0][1].split()
    unknown = [f for f in frequencies if f not in known]
    if unknown or not frequencies:
        raise BenchError(f"{DECK.name} runs at {' '.join(known)} MHz, not at {' '.join(unknown) or 'none'}")
    lines = template.splitlines()
    title, body = lines[0], lines[1:]
    body = [line for line in body if not re.match(r"(?i)^\.include\s+spice/", line)]
    text = "\n".join([f"{title}, {' and '.join(frequencies)} MHz", f".include {header}",
                      f".include {netlist}"] + body) + "\n"
    return FREQUENCY_LOOP.sub(lambda m: f"{m.group(1)} {' '.join(frequencies)}", text)


def value(line: str) -> float:
    name, text = line.split(" = ")
    if not NUMBER.match(text):
        raise BenchError(f"{name} printed {text!r}, not a number")
    return float(text)


def group_figures(output: str, frequencies) -> tuple[list[str], dict]:
    """The figure lines of one run in the order printed, and its totals.

    A run must print a ratio count for each frequency and modulus, two window widths
    and two leads for each, and each total once.
    """
    # A node that the netlist lacks drops its .ic with a warning only, and the transient
    # fallback drops them all, so either would leave the runs' start-up state to chance.
    if "IC on non-existent node" in output:
        raise BenchError("the netlist lacks a node of the divider's .ic state")
    if TRANSIENT_FALLBACK in output:
        raise BenchError("the operating point fell back to the transient one, which drops the .ic state")
    lines = [line.strip() for line in output.splitlines()]
    figures = [line for line in lines if FIGURE.match(line) and line.split(" = ")[0] not in TOTALS]
    for line in figures:
        value(line)
    totals = {}
    for name in TOTALS:
        found = [line for line in lines if re.match(rf"^{name} = ", line)]
        if len(found) != 1:
            raise BenchError(f"the run at {' '.join(frequencies)} MHz printed {name} {len(found)} times")
        totals[name] = value(found[0])
    names = [line.split(" = ")[0] for line in figures]
    for frequency in frequencies:
        for label in LABELS:
            if names.count(f"ratio_errors_{frequency}_{label}") != 1:
                raise BenchError(f"the run printed no single ratio_errors_{frequency}_{label}")
    runs = len(frequencies) * len(LABELS)
    for name in ("window_width_tvco", "window_lead_tvco"):
        if names.count(name) != 2 * runs:
            raise BenchError(f"the run printed {names.count(name)} of {name}, not {2 * runs}")
    return figures, totals


def combine(results) -> tuple[list[str], dict]:
    """The bench's figure lines from each group's, and its totals added up.

    The groups come in the deck's order of frequencies, so the lines read as if
    one run had printed them.
    """
    lines, totals = [], dict.fromkeys(TOTALS, 0.0)
    for figures, group_totals in results:
        lines += figures
        for name in TOTALS:
            totals[name] += group_totals[name]
    lines += [f"{name} = {totals[name]:g}" for name in TOTALS]
    return lines, totals


def main() -> int:
    try:
        corner = Corner()
        template = DECK.read_text()
        decks = [group_deck(template, corner.header, corner.netlist, group) for group in GROUPS]
        with ThreadPoolExecutor(max_workers=len(GROUPS)) as pool:
            outputs = list(pool.map(lambda deck, group: corner.run(deck, "divider", "divider_" + "_".join(group)),
                                    decks, GROUPS))
        results = [group_figures(output, group) for output, group in zip(outputs, GROUPS)]
        lines, totals = combine(results)
        print("\n".join(lines), flush=True)
        if totals["failed_measures"]:
            raise BenchError(f"{totals['failed_measures']:g} measures found no crossing")
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    corner.print_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
