"""Reads the monitor-phase sweep's printout."""
import re
from dataclasses import dataclass

WINDOW = 1024
TRACK = 6

LOCKED_LINE = re.compile(r"phase (\d+) lock_cycle (\d+) drops (\d+) status 0x([0-9a-fA-F]{8})")
UNLOCKED_LINE = re.compile(r"phase (\d+) no_lock status 0x([0-9a-fA-F]{8})")
END_LINE = re.compile(r"sweep_phases (\d+)")


class SweepError(ValueError):
    pass


@dataclass
class Sweep:
    phases: int
    misses: list
    phases_at_lock: set


def parse_sweep(text: str, phases: int = WINDOW) -> Sweep:
    seen = {}
    end = None
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line.startswith(("phase ", "sweep_phases")):
            continue
        if match := LOCKED_LINE.fullmatch(line):
            phase, lock_cycle, drops, status = (int(match[1]), int(match[2]), int(match[3]), int(match[4], 16))
            entry = (lock_cycle, drops, status)
        elif match := UNLOCKED_LINE.fullmatch(line):
            phase, entry = int(match[1]), (None, 0, int(match[2], 16))
        elif match := END_LINE.fullmatch(line):
            end = int(match[1])
            continue
        else:
            raise SweepError(f"line {number} is not a sweep result: {line!r}")
        if phase in seen:
            raise SweepError(f"phase {phase} appears twice")
        seen[phase] = entry
    if end != phases:
        raise SweepError(f"the sweep did not finish its {phases} phases (end line {end})")
    missing = [p for p in range(phases) if p not in seen]
    if missing or len(seen) != phases:
        raise SweepError(f"no result for phases {missing[:8]}")

    misses = []
    at_lock = set()
    for phase in range(phases):
        lock_cycle, drops, status = seen[phase]
        state, locked, loss = status & 7, (status >> 3) & 1, (status >> 4) & 1
        if lock_cycle is None:
            misses.append(f"phase {phase}: no lock (state {state})")
            continue
        at_lock.add(lock_cycle % WINDOW)
        if drops or not locked or loss or state != TRACK:
            misses.append(f"phase {phase}: {drops} drops, state {state}, locked {locked}, loss_of_lock {loss}")
    return Sweep(phases, misses, at_lock)
