"""Reads the printouts of the monitor-phase sweep, the band search sweep and the monitor boundary bench."""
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


# Monitor boundary windows

EXPECTED_COUNT = 1024
TOLERANCE = 12
BOUNDARY_COUNTS = (1011, 1012, 1036, 1037)
BOUNDARY_WINDOWS = 3

MONITOR_LINE = re.compile(r"monitor count (\d+) window (\d+) last_count (\d+) flag ([01]) pulses (\d+)")
MONITOR_END = re.compile(r"monitor_windows (\d+)")


def monitor_flags(count: int) -> bool:
    return abs(count - EXPECTED_COUNT) > TOLERANCE


def parse_monitor_windows(text: str, counts=BOUNDARY_COUNTS, windows: int = BOUNDARY_WINDOWS) -> dict:
    """Misses of each boundary count, keyed by count, from the monitor bench's printout."""
    seen = {}
    end = None
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line.startswith("monitor"):
            continue
        if match := MONITOR_LINE.fullmatch(line):
            key = (int(match[1]), int(match[2]))
            if key in seen:
                raise SweepError(f"count {key[0]} window {key[1]} appears twice")
            seen[key] = (int(match[3]), int(match[4]), int(match[5]))
        elif match := MONITOR_END.fullmatch(line):
            end = int(match[1])
        else:
            raise SweepError(f"line {number} is not a monitor result: {line!r}")
    if end != len(counts) * windows:
        raise SweepError(f"the monitor bench did not finish its {len(counts) * windows} windows (end line {end})")
    misses = {}
    for count in counts:
        wanted = int(monitor_flags(count))
        found = []
        for window in range(windows):
            if (count, window) not in seen:
                raise SweepError(f"no result for count {count} window {window}")
            last_count, flag, pulses = seen[(count, window)]
            if last_count != count or flag != wanted or pulses != wanted:
                found.append(f"window {window}: count {last_count}, flag {flag}, {pulses} flag pulses, "
                             f"expected flag {wanted}")
        misses[count] = found
    return misses


# Band search over the channels

SEARCH_CHANNELS_MHZ = tuple(range(600, 801, 2))
SEARCH_TABLES = ("nominal", "slow")

SEARCH_LINE = re.compile(r"search table (\d) channel_mhz (\d+) freq 0x([0-9a-fA-F]{8}) band (\d)")
SEARCH_NONE = re.compile(r"search table (\d) channel_mhz (\d+) freq 0x([0-9a-fA-F]{8}) "
                         r"no_band status 0x([0-9a-fA-F]{8})")
SEARCH_END = re.compile(r"search_channels (\d+)")


def parse_search(text: str, reaches, word, channels=SEARCH_CHANNELS_MHZ, tables: int = len(SEARCH_TABLES)) -> list:
    """Misses of the band search for each table.

    reaches(table, band, mhz) says whether a band holds a channel, and word(mhz)
    gives the FREQ word that the channel should have been run at.
    """
    seen = {}
    end = None
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line.startswith("search"):
            continue
        if match := SEARCH_LINE.fullmatch(line):
            key, freq, band = (int(match[1]), int(match[2])), int(match[3], 16), int(match[4])
        elif match := SEARCH_NONE.fullmatch(line):
            key, freq, band = (int(match[1]), int(match[2])), int(match[3], 16), None
        elif match := SEARCH_END.fullmatch(line):
            end = int(match[1])
            continue
        else:
            raise SweepError(f"line {number} is not a search result: {line!r}")
        if key in seen:
            raise SweepError(f"table {key[0]} channel {key[1]} MHz appears twice")
        seen[key] = (freq, band)
    if end != tables * len(channels):
        raise SweepError(f"the search sweep did not finish its {tables * len(channels)} channels (end line {end})")
    misses = [[] for _ in range(tables)]
    for table in range(tables):
        for mhz in channels:
            if (table, mhz) not in seen:
                raise SweepError(f"no search result for table {table} channel {mhz} MHz")
            freq, band = seen[(table, mhz)]
            if freq != word(mhz):
                misses[table].append(f"{mhz} MHz: run at FREQ 0x{freq:08X}, not 0x{word(mhz):08X}")
            elif band is None:
                misses[table].append(f"{mhz} MHz: search did not finish")
            elif not reaches(table, band, mhz):
                misses[table].append(f"{mhz} MHz: band {band} cannot reach it")
    return misses
