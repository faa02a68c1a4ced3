"""Bit-exact golden model of the loop logic in rtl/loop_logic.sv."""
from dataclasses import dataclass

import numpy as np

FRACTION_BITS = 20
ONE = 1 << FRACTION_BITS
DAC_SCALE = 30
CODE_MIN, CODE_MAX = -32, 31
RESIDUE_MIN, RESIDUE_MAX = -ONE, ONE - 1
REQUANT_DITHER_SHIFT = FRACTION_BITS - 8
LFSR_LENGTH = 32
LFSR_LAGS = (1, 2, 22, 32)
STEPS_PER_CYCLE = 16
SEED_DEFAULT = 1


@dataclass
class LogicRun:
    """One value a div_clk cycle, in the units of the RTL (e_cp in 2^-20 VCO periods)."""
    y: np.ndarray
    e_cp: np.ndarray
    code: np.ndarray
    sel: np.ndarray
    p: np.ndarray
    clipped: int


def lfsr_stream(seed: int, cycles: int) -> np.ndarray:
    """The LFSR's bits, oldest first: the 32 seed bits, then 16 new bits a cycle.

    The register shifts left and takes b[k] = b[k-1] ^ b[k-2] ^ b[k-22] ^ b[k-32].
    Squaring its polynomial over GF(2) gives the same recurrence with every lag
    times 1024, which lets numpy fill 1024 bits at a time.
    """
    state = seed if seed else SEED_DEFAULT
    total = LFSR_LENGTH + STEPS_PER_CYCLE * cycles
    bits = np.zeros(total, dtype=np.uint8)
    bits[:LFSR_LENGTH] = [(state >> (LFSR_LENGTH - 1 - i)) & 1 for i in range(LFSR_LENGTH)]

    block = 1024
    start = min(total, LFSR_LAGS[-1] * block)
    stream = bits[:start].tolist()
    for k in range(LFSR_LENGTH, start):
        stream[k] = stream[k - 1] ^ stream[k - 2] ^ stream[k - 22] ^ stream[k - 32]
    bits[:start] = stream
    for k in range(start, total, block):
        end = min(k + block, total)
        width = end - k
        bits[k:end] = (bits[k - block:k - block + width] ^ bits[k - 2 * block:k - 2 * block + width]
                       ^ bits[k - 22 * block:k - 22 * block + width]
                       ^ bits[k - 32 * block:k - 32 * block + width])
    return bits


def dither(seed: int, cycles: int):
    """Per cycle: the MASH dither bit, the random steering bit and the requantizer's 8-bit dither.

    After cycle n the register holds s[i] = b[32 + 16 (n + 1) - 1 - i], and the
    RTL takes s[0], s[1] and s[15:8].
    """
    bits = lfsr_stream(seed, cycles)[LFSR_LENGTH:].reshape(cycles, STEPS_PER_CYCLE).astype(np.int64)
    register = bits[:, ::-1]
    mash_dither = register[:, 0]
    steer_random = register[:, 1]
    requant_dither = register[:, 8:16] @ (1 << np.arange(8))
    return mash_dither, steer_random, requant_dither


def mash(n_frac: int, mash_dither: np.ndarray):
    """MASH 1-1 from zero state: y[n] = c1[n] + c2[n] - c2[n-1], e_cp[n] = e2[n-1] - e2[n]."""
    if n_frac == 0:
        zero = np.zeros_like(mash_dither)
        return zero, zero.copy()
    sum1 = np.cumsum(n_frac + mash_dither)
    e1 = sum1 % ONE
    c1 = np.diff(sum1 // ONE, prepend=0)
    sum2 = np.cumsum(e1)
    e2 = sum2 % ONE
    c2 = np.diff(sum2 // ONE, prepend=0)
    y = c1 + c2 - np.concatenate(([0], c2[:-1]))
    e_cp = np.concatenate(([0], e2[:-1])) - e2
    return y, e_cp


def requantize(target: np.ndarray, requant_dither: np.ndarray):
    """First-order error feedback to the 6-bit code, with the code saturated and the residue clamped.

    target is 30 e_cp in 2^-20 LSB. Returns the codes and the number of clipped codes.
    """
    codes = np.zeros(len(target), dtype=np.int64)
    clipped = 0
    residue = 0
    for n, (value, noise) in enumerate(zip(target.tolist(), requant_dither.tolist())):
        total = value + residue
        code = (total + (noise << REQUANT_DITHER_SHIFT)) >> FRACTION_BITS
        if code > CODE_MAX or code < CODE_MIN:
            clipped += 1
            code = min(max(code, CODE_MIN), CODE_MAX)
        residue = min(max(total - code * ONE, RESIDUE_MIN), RESIDUE_MAX)
        codes[n] = code
    return codes, clipped


def steering(e_cp: np.ndarray, target: np.ndarray, steer_random: np.ndarray) -> np.ndarray:
    """s[n] = sgn(e_cp) as sel (1 = half A), or the LFSR bit where |e_cp| is below one DAC LSB."""
    return np.where(np.abs(target) < ONE, steer_random, (e_cp > 0).astype(np.int64))


def run(n_int: int, n_frac: int, seed: int, cycles: int, cancel: bool = True) -> LogicRun:
    """The first `cycles` div_clk cycles after reset, as the RTL presents them (CODE_DELAY = 0)."""
    mash_dither, steer_random, requant_dither = dither(seed, cycles)
    y, e_cp = mash(n_frac, mash_dither)
    target = DAC_SCALE * e_cp
    if cancel and n_frac != 0:
        code, clipped = requantize(target, requant_dither)
    else:
        code, clipped = np.zeros(cycles, dtype=np.int64), 0
    sel = steering(e_cp, target, steer_random)
    p = (n_int + y) % 16
    return LogicRun(y=y, e_cp=e_cp, code=code, sel=sel, p=p, clipped=clipped)


def read_trace(path) -> np.ndarray:
    """A logic trace (cycle y e_cp code sel p a line) as an integer array, one row a cycle."""
    rows = np.loadtxt(path, dtype=np.int64, comments="#", ndmin=2)
    if rows.shape[1] != 6:
        raise ValueError(f"{path}: expected 6 columns, found {rows.shape[1]}")
    if not np.array_equal(rows[:, 0], np.arange(len(rows))):
        raise ValueError(f"{path}: cycle column is not 0, 1, 2, ...")
    return rows


def as_trace(model: LogicRun) -> np.ndarray:
    """The model's run in the trace's column order."""
    cycles = np.arange(len(model.y))
    return np.column_stack([cycles, model.y, model.e_cp, model.code, model.sel, model.p])


# Sequencer arithmetic, as rtl/sequencer.sv does it
GAIN_COUNT_NOMINAL = 110
TRIM_MIN, TRIM_MAX = 1, 31
SEARCH_TARGET = 128


def _count(value, name: str) -> int:
    """An integer count; anything else is refused rather than rounded."""
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise TypeError(f"{name} must be an integer count, got {value!r}")
    return int(value)


def gain_trim(difference) -> int:
    """Pump trim from the gain count difference: round(16 GAIN_COUNT_NOMINAL / difference), clamped.

    Halves round up, as the RTL's comparison does (Python's round() would take
    2.5 to 2 at a difference of 704). A difference of zero or less means a dead
    or reversed gain, and the RTL gives it the largest trim.
    """
    difference = _count(difference, "difference")
    if difference <= 0:
        return TRIM_MAX
    trim = (32 * GAIN_COUNT_NOMINAL + difference) // (2 * difference)
    return min(max(trim, TRIM_MIN), TRIM_MAX)


def search_band(count_at) -> int:
    """The band the search keeps, given count_at(band), the divider edges in 128 reference cycles.

    A binary search from band 4 keeps a bit while its band counts 128 or fewer
    (too slow), then the neighbour past the last trial is counted and the band
    nearer 128 kept, the trial on a tie.
    """
    trial = 4
    for bit in (2, 1):
        if _count(count_at(trial), "count") > SEARCH_TARGET:
            trial &= ~(1 << bit)
        trial |= 1 << (bit - 1)
    trial_count = _count(count_at(trial), "count")
    if trial_count <= SEARCH_TARGET:
        if trial == 7:
            return 7
        neighbour = trial + 1
    else:
        neighbour = trial - 1
    neighbour_count = _count(count_at(neighbour), "count")
    if abs(neighbour_count - SEARCH_TARGET) < abs(trial_count - SEARCH_TARGET):
        return neighbour
    return trial
