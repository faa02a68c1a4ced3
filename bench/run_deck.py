"""Run a bench deck outside signoff at one corner, with the same header that signoff writes."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
COMBINED = f"{PDK_ROOT}/sky130A/libs.tech/combined"

# name: process, vdd, temp, res, cap (the specification's corners)
CORNERS = {
    "tt": ("tt", 1.8, 27, "typical", "typical"),
    "ss": ("ss", 1.71, 125, "high", "high"),
    "ff": ("ff", 1.89, -40, "low", "low"),
}
RESCAP_SUFFIX = {"typical": "nom", "high": "high", "low": "low"}


def header(corner: str, vdd: float | None = None, temp: float | None = None, mismatch: bool = False) -> str:
    """The model lines of one corner, as signoff writes them into $SIGNOFF_HEADER."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}")
    process, cvdd, ctemp, res, cap = CORNERS[corner]
    vdd = cvdd if vdd is None else vdd
    temp = ctemp if temp is None else temp
    lines = [f"* {corner}, {vdd} V, {temp} C",
             f".param MC_MM_SWITCH={1 if mismatch else 0}",
             ".param MC_PR_SWITCH=0",
             ".param corner_factor=1",
             ".param process_mc_factor=1",
             ".param mismatch_factor=1",
             f".include {COMBINED}/continuous/parameters_fet_{process}.spice",
             f".include {COMBINED}/continuous/parameters_res_{RESCAP_SUFFIX[res]}.spice",
             f".include {COMBINED}/continuous/parameters_cap_{RESCAP_SUFFIX[cap]}.spice"]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {COMBINED}/continuous/models_{part}.spice")
    lines += [f".include {COMBINED}/corners/{process}.spice",
              f".include {COMBINED}/corners/{process}/specialized_cells.spice",
              f".include {COMBINED}/rescap/res_typical__cap_typical.spice",
              f".include {COMBINED}/rescap/res_typical__cap_typical__lin.spice",
              f".temp {temp}",
              f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def absolute_includes(text: str) -> str:
    """Make project-relative .include lines absolute, so the deck runs from any folder."""
    def fix(match):
        path = match.group(2).strip('"')
        if not os.path.isabs(path):
            path = str(ROOT / path)
        return f"{match.group(1)}{path}"
    return re.sub(r"(?im)^(\s*\.include\s+)(\S+)", fix, text)


def prepare(deck: Path, corner: str, workdir: Path, vdd=None, temp=None, seed=None) -> Path:
    text = deck.read_text()
    title, _, body = text.partition("\n")
    body = re.sub(r"(?im)^\s*\.lib\s.*$", "", body)
    workdir.mkdir(parents=True, exist_ok=True)
    run = workdir / "run.sp"
    head = header(corner, vdd, temp, mismatch=seed is not None)
    if seed is not None:
        head += f".option seed={seed}\n"
    run.write_text(f"{title}\n{head}{absolute_includes(body)}")
    return run


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--seed", type=int, help="mismatch on, with this seed")
    parser.add_argument("--dir", type=Path, help="run folder (default build/run/DECK/CORNER)")
    args = parser.parse_args(argv)
    workdir = args.dir or ROOT / "build" / "run" / args.deck.stem / args.corner
    run = prepare(args.deck.resolve(), args.corner, workdir, args.vdd, args.temp, args.seed)
    env = dict(os.environ, ROOT=str(ROOT))
    result = subprocess.run(["ngspice", "-b", run.name], cwd=workdir, env=env, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (workdir / "run.log").write_text(result.stdout)
    sys.stdout.write(result.stdout)
    failed = result.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)", result.stdout)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
