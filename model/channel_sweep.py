"""Loop bandwidth and peaking over the channel range, at the band and trim that the logic picks."""
from dataclasses import dataclass

import numpy as np

from model import logic_golden, phase_noise
from model.linear_loop import Filter, Loop, bandwidth_hz, peaking_db

F_REF = phase_noise.F_REF
CHANNEL_LOW, CHANNEL_HIGH, CHANNEL_STEP = 600e6, 800e6, 5e6
BANDS = 8
SEARCH_CYCLES = 128
STRING_UNITS_A_SIDE = 6


def channels(low: float = CHANNEL_LOW, high: float = CHANNEL_HIGH, step: float = CHANNEL_STEP) -> np.ndarray:
    count = int(round((high - low) / step)) + 1
    return low + step * np.arange(count)


def preset_taps(vmid: float, vdd: float) -> tuple[float, float]:
    """The preset block's low and high taps, where the gain counts run.

    The taps sit one unit either side of vmid on a string of twelve equal units
    from vdd to vss whose middle is held on vmid, so they follow the supply.
    With vmid at vdd / 2 they are vmid - vdd / 12 and vmid + vdd / 12.
    """
    if not 0 < vmid < vdd:
        raise ValueError(f"vmid of {vmid} V does not lie between the rails of a {vdd} V supply")
    return vmid - vmid / STRING_UNITS_A_SIDE, vmid + (vdd - vmid) / STRING_UNITS_A_SIDE


def checked_table(controls, table) -> tuple[np.ndarray, np.ndarray]:
    """The ring's tuning table (a row a band, a column a control voltage) as floats, or a failure."""
    try:
        controls = np.asarray(controls, dtype=float)
        table = np.asarray(table, dtype=float)
    except (TypeError, ValueError) as err:
        raise ValueError(f"the tuning table does not read as numbers ({err})") from err
    if controls.ndim != 1 or len(controls) < 4 or np.any(np.diff(controls) <= 0):
        raise ValueError(f"the tuning table needs four or more rising control voltages, not {controls}")
    if table.shape != (BANDS, len(controls)):
        raise ValueError(f"the tuning table holds {table.shape}, not {BANDS} bands by {len(controls)} voltages")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ValueError("the tuning table holds a frequency that is not positive and finite")
    return controls, table


def logic_band(controls, table, vmid: float, n: float) -> int:
    """The band that the logic's search keeps at N.F, with the halves preset to vmid."""
    controls, table = checked_table(controls, table)
    return logic_golden.search_band(
        lambda band: phase_noise.divider_count(phase_noise.tuning_at(controls, table[band], vmid), n,
                                             SEARCH_CYCLES))


def gain_difference(controls, freqs, taps: tuple[float, float], n: float) -> int:
    """The count at the high tap less the count at the low tap, over the gain window at N.F."""
    low, high = taps
    return (phase_noise.divider_count(phase_noise.tuning_at(controls, freqs, high), n)
            - phase_noise.divider_count(phase_noise.tuning_at(controls, freqs, low), n))


@dataclass(frozen=True)
class Choice:
    """What the logic sets for one channel, and where the ring must sit to lock it."""
    channel: float
    n: float
    band: int
    difference: int
    trim: int
    v_lock: float | None


def logic_choice(controls, table, vmid: float, vdd: float, channel: float) -> Choice:
    """Band from the logic's search and trim from its gain counts at the preset taps.

    v_lock is None when the band the search keeps cannot make the channel inside
    the swept control window.
    """
    controls, table = checked_table(controls, table)
    n = channel / F_REF
    band = logic_band(controls, table, vmid, n)
    difference = gain_difference(controls, table[band], preset_taps(vmid, vdd), n)
    # A band that does not rise across the window fails here rather than reading as out of reach.
    ends = [phase_noise.tuning_at(controls, table[band], v) for v in (controls[0], controls[-1])]
    v_lock = phase_noise.lock_voltage(controls, table[band], channel) if ends[0] <= channel <= ends[1] else None
    return Choice(channel=float(channel), n=float(n), band=band, difference=difference,
                  trim=logic_golden.gain_trim(difference), v_lock=v_lock)


@dataclass(frozen=True)
class PumpTable:
    """I_P of each trim at a reference control, and one trim's I_P over the window as a share of it."""
    by_trim: dict
    controls: tuple
    shares: tuple

    def current(self, trim: int, v: float) -> float:
        if trim not in self.by_trim:
            raise KeyError(f"no pump current measured at trim {trim}")
        if not self.controls[0] <= v <= self.controls[-1]:
            raise ValueError(f"{v:.3f} V lies outside the pump's measured {self.controls[0]} to "
                             f"{self.controls[-1]} V")
        return float(self.by_trim[trim] * np.interp(v, self.controls, self.shares))


def pump_table(by_trim: dict, sweep: dict, reference: float) -> PumpTable:
    """A PumpTable from I_P by trim at the reference control and one trim's I_P by control.

    The sweep must hold the reference control, which sets the share to one.
    """
    if reference not in sweep:
        raise ValueError(f"the pump's control sweep lacks the reference {reference} V")
    controls = sorted(sweep)
    currents = np.array([sweep[v] for v in controls], dtype=float)
    if len(controls) < 2 or not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise ValueError(f"the pump's control sweep {sweep} holds too few or non-positive currents")
    if not by_trim or any(not np.isfinite(i) or i <= 0 for i in by_trim.values()):
        raise ValueError(f"pump currents by trim {by_trim} hold a non-positive one")
    return PumpTable(by_trim=dict(by_trim), controls=tuple(controls),
                     shares=tuple(currents / sweep[reference]))


@dataclass(frozen=True)
class Point:
    """A channel's loop as the logic leaves it, with K_VCO and I_P at its lock voltage."""
    choice: Choice
    k_vco: float
    i_p: float
    bandwidth: float
    peaking: float


def loop_point(choice: Choice, controls, table, pumps: PumpTable, network: Filter) -> Point:
    if choice.v_lock is None:
        raise ValueError(f"band {choice.band} cannot make {choice.channel / 1e6:.1f} MHz inside the window")
    k_vco = phase_noise.tuning_slope(controls, table[choice.band], choice.v_lock)
    if k_vco <= 0:
        raise ValueError(f"band {choice.band} falls with control at {choice.v_lock:.3f} V")
    i_p = pumps.current(choice.trim, choice.v_lock)
    loop = Loop(i_p=i_p, k_vco=k_vco, n=choice.n, network=network)
    return Point(choice=choice, k_vco=k_vco, i_p=i_p, bandwidth=bandwidth_hz(loop), peaking=peaking_db(loop))


def lowest(points, key: str) -> Point:
    if not points:
        raise ValueError("no channel to judge")
    return min(points, key=lambda point: getattr(point, key))


def highest(points, key: str) -> Point:
    if not points:
        raise ValueError("no channel to judge")
    return max(points, key=lambda point: getattr(point, key))
