"""What the benches share: decks on the corner's header and netlist, ngspice runs and their figures."""
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from bench import measure  # noqa: E402

# the channel every bench runs at, N.F = 21.9 from 32 MHz
F_REF = 32e6
T_REF = 1 / F_REF
N_INT = 21
N_FRAC = round(0.9 * 2**20)
N_DIV = N_INT + N_FRAC / 2**20
F_TARGET = N_DIV * F_REF

STANDARD_CELLS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                  / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
STANDARD_CELL = re.compile(r"\bsky130_fd_sc_hd__\w+")
TRANSIENT_FALLBACK = "Transient op started"
# The logic takes a divider edge up to this late, with nanoseconds to spare before the window.
COSIM_SKEW_LIMIT = 20e-12
PROGRESS_SECONDS = 60.0


class BenchError(RuntimeError):
    pass


def fallback_error(folder: str, name: str) -> BenchError:
    return BenchError(f"ngspice on {folder}/{name} reached its operating point only through the "
                      "transient fallback, which drops the filter and integrator presets")


def load_average() -> str:
    """The machine's load over 1, 5 and 15 minutes, printed beside CPU figures."""
    return " ".join(f"{value:.2f}" for value in os.getloadavg())


class Corner:
    """The corner a bench runs at, from the environment that signoff sets."""

    def __init__(self):
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(k)]
        if missing:
            raise BenchError(f"missing {', '.join(missing)}: run it through signoff "
                             "(signoff sim signoff/simsplit.toml BENCH)")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.workdir = Path(os.environ["SIGNOFF_DIR"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        self.name = os.environ.get("SIGNOFF_CORNER", "tt")
        self.cpu = 0.0
        self.cpu_by_run = {}
        self.load_by_run = {}
        self.cosim_skew = 0.0
        self.started = time.time()
        self._cpu_lock = threading.Lock()

    def run(self, deck_text: str, folder: str, name: str) -> str:
        """Runs one deck in its own folder and returns ngspice's output."""
        workdir = self.workdir / folder
        workdir.mkdir(parents=True, exist_ok=True)
        (workdir / f"{name}.sp").write_text(localize_standard_cells(deck_text, workdir))
        log_path = workdir / f"{name}.log"
        started = time.time()
        reported = started
        with open(log_path, "w") as log:
            process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=workdir, text=True,
                                       stdout=log, stderr=subprocess.STDOUT,
                                       env=dict(os.environ, ROOT=str(ROOT)))
            # A loop deck whose operating point falls back to the transient one has lost its
            # presets, so the run is stopped there instead of at the bench's time limit.
            while True:
                pid, status, usage = os.wait4(process.pid, os.WNOHANG)
                if pid:
                    break
                if name == "loop" and TRANSIENT_FALLBACK in log_path.read_text(errors="replace"):
                    process.kill()
                    os.wait4(process.pid, 0)
                    raise fallback_error(folder, name)
                if time.time() - reported >= PROGRESS_SECONDS:
                    reported = time.time()
                    print(f"progress: {folder}/{name} running for {(reported - started) / 60:.1f} min, "
                          f"{running_cpu(process.pid) / 60:.1f} CPU min, load {load_average()}", flush=True)
                time.sleep(2)
        process.returncode = os.waitstatus_to_exitcode(status)
        seconds = usage.ru_utime + usage.ru_stime
        with self._cpu_lock:
            self.cpu_by_run[f"{folder}/{name}"] = seconds
            self.load_by_run[f"{folder}/{name}"] = load_average()
            self.cpu += seconds
        output = log_path.read_text()
        skews, rest = measure.cosim_skews(output)
        if skews:
            with self._cpu_lock:
                self.cosim_skew = max(self.cosim_skew, max(skews))
            if max(skews) > COSIM_SKEW_LIMIT:
                raise BenchError(f"the logic ran {max(skews) * 1e12:.1f} ps ahead of ngspice in {folder}/{name}")
        if process.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b", rest):
            tail = "\n".join(output.splitlines()[-30:])
            raise BenchError(f"ngspice failed on {folder}/{name} (exit {process.returncode}):\n{tail}")
        # a run that ends between two looks at its log
        if name == "loop" and TRANSIENT_FALLBACK in output:
            raise fallback_error(folder, name)
        return output

    def preamble(self, title: str) -> str:
        return (f"{title}\n.include {self.header}\n.include {self.netlist}\n"
                f"Vdd vdd 0 {self.vdd}\n")

    def print_cpu(self, started: float | None = None, prefix: str = "") -> None:
        """Each run's CPU minutes with the load when it ended, then the bench's CPU and wall minutes."""
        started = self.started if started is None else started
        for run_name, seconds in sorted(self.cpu_by_run.items()):
            label = run_name.replace("/", "_")
            print(f"cpu_by_run_{label} = {seconds / 60:.2f}")
            print(f"# load at the end of {run_name}: {self.load_by_run[run_name]}")
        print(f"# load average now: {load_average()}")
        print(f"{prefix}cpu_minutes = {self.cpu / 60:.2f}")
        print(f"{prefix}wall_minutes = {(time.time() - started) / 60:.2f}", flush=True)


def running_cpu(pid: int) -> float:
    """User and system seconds of a running process, zero once it has gone."""
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    except OSError:
        return 0.0
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


# printed figures

def printed(output: str, name: str) -> list[float]:
    values = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", output)
    if not values:
        raise BenchError(f"the run printed no {name}")
    return [float(v) for v in values]


def bits(name: str, value: int, width: int) -> dict:
    if not 0 <= value < 2**width:
        raise BenchError(f"{name} = {value} does not fit {width} bits")
    return {f"{name}{k}": (value >> k) & 1 for k in range(width)}


# blocks and netlists

def subckt_ports(cell: str) -> list[str]:
    """The port names of spice/CELL.sp, in order."""
    path = ROOT / "spice" / f"{cell}.sp"
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    text = path.read_text()
    match = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*(?:\n\+.*)*)", text)
    if not match:
        raise BenchError(f"{path} defines no subcircuit {cell}")
    words = match.group(1).replace("\n+", " ").split()
    return [w for w in words if "=" not in w]


def instance(label: str, cell: str, nets: dict) -> str:
    """An instance line with every port named from nets; a port nets lacks is an error."""
    ports = subckt_ports(cell)
    missing = [p for p in ports if p not in nets]
    if missing:
        raise BenchError(f"{cell} has ports {', '.join(missing)} that the bench does not wire")
    return f"X{label} " + " ".join(nets[p] for p in ports) + f" {cell}"


def netlist_source(path: Path) -> str:
    """Whether the netlist holds split_pump as extracted or as its schematic.

    The schematic has no plain capacitors, and an extraction always has some.
    """
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    found = re.search(r"(?ims)^\.subckt\s+split_pump\s(.*?)^\.ends", path.read_text())
    if not found:
        raise BenchError(f"{path} holds no subcircuit split_pump")
    return "extracted" if re.search(r"(?im)^C\S*\s", found.group(1)) else "schematic"


# the kit's standard cells

_cell_libraries: dict[Path, dict[str, str]] = {}
_cell_lock = threading.Lock()


def read_cell_library(path: Path) -> dict[str, str]:
    """Every subcircuit of a standard cell library by name, each from .subckt to .ends."""
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    cells = {}
    name, body = None, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if name is not None or len(words) < 2:
                raise BenchError(f"{path} line {number}: .subckt inside {name} or without a name")
            name, body = words[1], []
        elif keyword == ".ends" and name is None:
            raise BenchError(f"{path} line {number}: .ends outside a subcircuit")
        if name is None:
            continue
        body.append(line)
        if keyword == ".ends":
            if name in cells:
                raise BenchError(f"{path} defines {name} twice")
            cells[name] = "\n".join(body)
            name = None
    if name is not None:
        raise BenchError(f"{path} ends inside {name}")
    if not cells:
        raise BenchError(f"{path} holds no subcircuit")
    return cells


def standard_cells(names, library: Path | None = None) -> str:
    """The kit's subcircuits of the named standard cells, copied from its SPICE file.

    We copy only the cells a deck uses, because ngspice still reads the whole library
    in every process that includes it.
    """
    path = Path(STANDARD_CELLS if library is None else library)
    # Decks are built from several threads, and one that saw the table half filled
    # reported the kit's cells missing, so the table is filled under a lock.
    with _cell_lock:
        if path not in _cell_libraries:
            _cell_libraries[path] = read_cell_library(path)
        cells = _cell_libraries[path]
    missing = [name for name in names if name not in cells]
    if missing:
        raise BenchError(f"{path} holds no cell {', '.join(missing)}")
    return "\n".join(cells[name] for name in names)


def localize_standard_cells(deck_text: str, workdir: Path) -> str:
    """The deck with the standard cells it uses copied from the kit's library into its folder.

    Each run folder gets standard_cells.sp with just the cells that the deck and the
    project files it includes instantiate. A project file that includes the whole
    library itself is copied into the folder without that line.
    """
    whole = re.compile(r"(?im)^\.include\s+\S*sky130_fd_sc_hd\.spice\s*$")
    used = set(STANDARD_CELL.findall(deck_text.split(".control")[0]))
    lines = []
    for line in deck_text.splitlines():
        if whole.match(line):
            continue
        match = re.match(r"(?i)^\.include\s+(\S+)\s*$", line)
        if match:
            path = Path(match.group(1))
            if path.is_file() and ROOT in path.resolve().parents:
                text = path.read_text()
                used |= set(STANDARD_CELL.findall(text))
                if whole.search(text):
                    local = workdir / f"local_{path.name}"
                    local.write_text(whole.sub("", text))
                    line = f".include {local}"
        lines.append(line)
    if not used:
        return "\n".join(lines) + "\n"
    (workdir / "standard_cells.sp").write_text(standard_cells(sorted(used)) + "\n")
    lines.insert(1, ".include standard_cells.sp")
    return "\n".join(lines) + "\n"
