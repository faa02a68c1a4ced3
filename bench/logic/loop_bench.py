"""Drives the logic's clocks, bus and comparator inputs from the analog model."""
import json
import math
import os
from dataclasses import dataclass, field

from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from analog_model import T_REF, AnalogModel, Controls
from case_results import seen_text

DIV_HIGH = 8e-9
RESET_CYCLES = 4
FRACTION_ONE = 1 << 20

# Registers
CTRL = 0x00
FREQ = 0x04
OVERRIDE = 0x08
STATUS = 0x0C
MEASURE = 0x10
SEED = 0x14

CTRL_ENABLE = 1 << 0
CTRL_CANCEL = 1 << 1
CTRL_LMS = 1 << 2
CTRL_TRIM_OVERRIDE = 1 << 4
CTRL_RUN = CTRL_ENABLE | CTRL_CANCEL | CTRL_LMS

STATE_NAMES = ("reset", "bias", "search", "gain", "acquire", "cancel", "track")
STATE_TRACK = 6

class BenchError(RuntimeError):
    pass


def freq_word(n_div: float) -> int:
    n_int = math.floor(n_div)
    n_frac = round((n_div - n_int) * FRACTION_ONE)
    if n_frac == FRACTION_ONE:
        n_int, n_frac = n_int + 1, 0
    if not 0 <= n_int < 32:
        raise BenchError(f"N.F = {n_div} has no 5-bit integer part")
    return (n_int << 20) | n_frac


def word_to_n(word: int) -> float:
    return ((word >> 20) & 0x1F) + (word & 0xFFFFF) / FRACTION_ONE


@dataclass
class Status:
    state: int
    locked: int
    loss_of_lock: int
    cal_out_of_range: int
    search_timeout: int
    bad_write: int
    near_integer: int

    @classmethod
    def decode(cls, word: int) -> "Status":
        return cls(word & 7, (word >> 3) & 1, (word >> 4) & 1, (word >> 5) & 1, (word >> 6) & 1,
                   (word >> 7) & 1, (word >> 8) & 1)


@dataclass
class Measure:
    band: int
    trim: int
    monitor_count: int
    gain_difference: int

    @classmethod
    def decode(cls, word: int) -> "Measure":
        return cls(word & 7, (word >> 3) & 0x1F, (word >> 8) & 0x7FF, (word >> 19) & 0x3FF)


def resolved(handle, name: str) -> int:
    value = handle.value
    if not value.is_resolvable:
        raise BenchError(f"{name} is {value} (unknown bits)")
    return int(value)


@dataclass
class Transfer:
    address: int
    write: bool
    data: int = 0
    phase: int = 0
    result: int | None = None
    error: bool = False


@dataclass
class Trace:
    """What a case looks at afterwards, one entry a reference cycle or a change."""
    states: list = field(default_factory=list)
    locked_rises: list = field(default_factory=list)
    locked_falls: list = field(default_factory=list)
    lms_reset_rises: list = field(default_factory=list)
    bands: list = field(default_factory=list)
    frequency: list = field(default_factory=list)
    vint: list = field(default_factory=list)
    mag_max_in_track: int = 0
    untied: list = field(default_factory=list)
    trims: list = field(default_factory=list)


class LoopBench:
    """One event loop walks reference, divider and bus edges in time order."""

    def __init__(self, dut, model: AnalogModel, poll_cycles: int = 16):
        self.dut = dut
        self.model = model
        self.poll_cycles = poll_cycles
        # Cases share one simulation, so model time counts from this bench's start.
        self.origin = round(get_sim_time("ps"))
        self.now = 0.0
        self.cycle = 0
        self.next_ref_rise = T_REF
        self.next_ref_fall = T_REF * 1.5
        self.div_fall = math.inf
        self.transfers = []
        self.current = None
        self.trace = Trace()
        self.state = 0
        self.locked = 0
        self.lms_reset = 0
        self.status_word = None
        self.last_error = False
        for name in ("ref_clk", "div_clk", "psel", "penable", "pwrite", "cal_high", "cal_low"):
            getattr(dut, name).value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.rst_n.value = 0

    # time

    async def wait_until(self, t: float):
        target = self.origin + round(t * 1e12)
        now = round(get_sim_time("ps"))
        if target > now:
            await Timer(target - now, "ps")

    async def run(self, cycles: int, until=None):
        """Runs cycles reference cycles, or fewer when until(self) turns true."""
        end = self.cycle + cycles
        while self.cycle < end:
            f_vco = self.model.f_vco
            t_div = self.now + self.model.divider.time_to_edge(f_vco)
            events = ((self.next_ref_rise, 0), (self.next_ref_fall, 1), (t_div, 2), (self.div_fall, 3))
            t, kind = min(events)
            await self.wait_until(t)
            self.model.divider.advance(t - self.now, f_vco)
            self.now = t
            if kind == 0:
                self.reference_rise()
            elif kind == 1:
                self.reference_fall()
                if until is not None and until(self):
                    return True
            elif kind == 2:
                self.divider_rise()
            else:
                self.dut.div_clk.value = 0
                self.div_fall = math.inf
        return False

    async def run_until(self, condition, limit: int) -> bool:
        return await self.run(limit, condition)

    # edges

    def divider_rise(self):
        p = resolved(self.dut.p, "p")
        self.model.divider.edge(p)
        self.dut.div_clk.value = 1
        self.div_fall = self.now + DIV_HIGH

    def reference_rise(self):
        if self.current is not None and self.current.phase == 2:
            self.current.error = bool(resolved(self.dut.pslverr, "pslverr"))
            self.current.result = 0 if self.current.write else resolved(self.dut.prdata, "prdata")
            self.current.phase = 3
        self.dut.ref_clk.value = 1
        self.model.reference_edge()
        self.cycle += 1
        self.next_ref_rise += T_REF
        self.trace.frequency.append(self.model.f_vco)
        self.trace.vint.append(self.model.vint)

    def reference_fall(self):
        dut = self.dut
        dut.ref_clk.value = 0
        self.next_ref_fall += T_REF
        self.sample_controls()
        dut.cal_high.value = self.model.cal_high
        dut.cal_low.value = self.model.cal_low
        self.bus()
        if self.cycle % self.poll_cycles == 0 and self.current is None and not self.transfers:
            self.transfers.append(Transfer(STATUS, False))

    def sample_controls(self):
        dut = self.dut
        c = Controls(
            bias_en=resolved(dut.bias_en, "bias_en"),
            ring_en=resolved(dut.ring_en, "ring_en"),
            pfd_rst_n=resolved(dut.pfd_rst_n, "pfd_rst_n"),
            band=resolved(dut.band, "band"),
            trim=resolved(dut.trim, "trim"),
            tie=resolved(dut.tie, "tie"),
            hold=resolved(dut.hold, "hold"),
            lms_reset=resolved(dut.lms_reset, "lms_reset"),
            preset_en=resolved(dut.preset_en, "preset_en"),
            preset_sel=resolved(dut.preset_sel, "preset_sel"),
            mag=resolved(dut.mag, "mag"))
        self.model.controls = c
        if c.ring_en and (not self.trace.bands or self.trace.bands[-1] != c.band):
            self.trace.bands.append(c.band)
        locked = resolved(dut.locked, "locked")
        if locked and not self.locked:
            self.trace.locked_rises.append(self.cycle)
        if self.locked and not locked:
            self.trace.locked_falls.append(self.cycle)
        self.locked = locked
        if c.lms_reset and not self.lms_reset:
            self.trace.lms_reset_rises.append(self.cycle)
        self.lms_reset = c.lms_reset
        if self.state == STATE_TRACK:
            self.trace.mag_max_in_track = max(self.trace.mag_max_in_track, c.mag)
        if not (c.tie and c.hold):
            self.trace.untied.append((self.cycle, self.state, c.tie, c.hold))
        if c.ring_en and (not self.trace.trims or self.trace.trims[-1] != c.trim):
            self.trace.trims.append(c.trim)

    # bus

    def bus(self):
        dut = self.dut
        if self.current is not None and self.current.phase == 3:
            done = self.current
            self.current = None
            dut.psel.value = 0
            dut.penable.value = 0
            dut.pwrite.value = 0
            if done.address == STATUS and not done.write and not done.error:
                self.note_status(done.result)
        if self.current is None and self.transfers:
            self.current = self.transfers.pop(0)
            dut.psel.value = 1
            dut.penable.value = 0
            dut.pwrite.value = int(self.current.write)
            dut.paddr.value = self.current.address
            dut.pwdata.value = self.current.data
            self.current.phase = 1
        elif self.current is not None and self.current.phase == 1:
            dut.penable.value = 1
            self.current.phase = 2

    def note_status(self, word: int):
        self.status_word = word
        state = word & 7
        if state != self.state or not self.trace.states:
            self.trace.states.append((self.cycle, state))
        self.state = state

    async def transfer(self, address: int, write: bool, data: int = 0, refusal: bool = False) -> int:
        """One bus transfer; pslverr is an error unless the write may be refused."""
        item = Transfer(address, write, data)
        self.transfers.append(item)
        for _ in range(64):
            await self.run(1)
            if item.phase == 3 and item is not self.current:
                break
        else:
            raise BenchError(f"bus transfer to 0x{address:02X} never finished")
        if item.error and not refusal:
            raise BenchError(f"bus transfer to 0x{address:02X} answered with pslverr")
        self.last_error = item.error
        return item.result

    async def write(self, address: int, data: int, refusal: bool = False):
        await self.transfer(address, True, data, refusal)

    async def read(self, address: int) -> int:
        return await self.transfer(address, False)

    async def status(self) -> Status:
        word = await self.read(STATUS)
        self.note_status(word)
        return Status.decode(word)

    async def measure(self) -> Measure:
        return Measure.decode(await self.read(MEASURE))

    # sequences

    async def reset(self):
        self.dut.rst_n.value = 0
        await self.run(RESET_CYCLES)
        self.dut.rst_n.value = 1
        await self.run(2)

    async def start(self, n_div: float, seed: int = 1, control: int = CTRL_RUN):
        await self.reset()
        await self.write(FREQ, freq_word(n_div))
        await self.write(SEED, seed)
        await self.write(CTRL, control)

    async def wait_state(self, state: int, limit: int) -> bool:
        return await self.run_until(lambda bench: bench.state == state, limit)

    async def wait_tracking(self, limit: int = 16000) -> bool:
        return await self.run_until(lambda bench: bench.state == STATE_TRACK and bench.locked, limit)

    def mean_frequency(self, cycles: int = 1024) -> float:
        recent = self.trace.frequency[-cycles:]
        return sum(recent) / len(recent) if recent else 0.0


class Verdict:
    """A case's checks, each kept with what was seen.

    Events that follow a divider count (lock, loss of lock and everything the
    sequencer does after them) may land a few reference cycles apart on gates,
    where a divider edge close to a reference edge is taken one cycle later. A
    case names their cycles apart from what it saw, so the gate-level
    comparison can tell them from values that must match exactly.
    """

    def __init__(self, name: str):
        self.name = name
        self.checks = []

    def check(self, what: str, ok: bool, seen="", counted: dict | None = None):
        """counted gives the reference cycles of events that follow a divider count, by event."""
        events = {event: [int(cycle) for cycle in cycles] for event, cycles in (counted or {}).items()}
        self.checks.append((what, bool(ok), str(seen), events))
        return ok

    @property
    def passed(self) -> bool:
        return bool(self.checks) and all(ok for _, ok, _, _ in self.checks)

    def record(self, cycles: int = 0, end_follows_count: bool = True):
        path = os.environ.get("LOGIC_RESULTS")
        if path:
            entry = {"case": self.name, "passed": self.passed, "cycles": cycles,
                     "end_follows_count": end_follows_count,
                     "checks": [{"check": w, "ok": ok, "seen": s, "counted": events}
                                for w, ok, s, events in self.checks]}
            with open(path, "a") as out:
                out.write(json.dumps(entry) + "\n")

    def finish(self, cycles: int = 0, end_follows_count: bool = True):
        self.record(cycles, end_follows_count)
        misses = [f"{w} (seen {seen_text(s, events)})" for w, ok, s, events in self.checks if not ok]
        if not self.checks:
            raise AssertionError(f"{self.name}: no check ran")
        if misses:
            raise AssertionError(f"{self.name}: " + "; ".join(misses))

