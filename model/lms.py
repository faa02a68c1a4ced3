"""Cycle-by-cycle model of the sign-error LMS loop that trims the DAC gain."""
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm

from model.linear_loop import Filter, filter_matrices
from model.phase_noise import DAC_STEPS_PER_PERIOD, F_REF, Sequence

AVERAGE_CYCLES = 256
SETTLE_BAND = 0.02
TRIP_CYCLES = 64
# One cycle for the code pipeline and one for the V-to-I and the DAC bias to follow vint.
LOOP_DELAY_CYCLES = 2


@dataclass(frozen=True)
class Integrator:
    """The integrator as measured: vint - vmid = K_P (vd - offset) + K_I integral of (vd - offset)."""
    k_i: float
    k_p: float
    offset: float
    rail_low: float
    rail_high: float


@dataclass(frozen=True)
class VoltageToCurrent:
    """DAC bias as a share of its value at vmid, tabulated against vint - vmid."""
    vint: np.ndarray
    share: np.ndarray

    def __call__(self, v: float) -> float:
        return float(np.interp(v, self.vint, self.share))


@dataclass(frozen=True)
class Window:
    high: float
    low: float


@dataclass
class LmsRun:
    gain: np.ndarray
    vint: np.ndarray
    difference: np.ndarray
    trips: int


def half_period_matrices(half: Filter, f_ref: float = F_REF):
    """One reference period of one filter half, state (v_c1, v_c2, v_c3), charge into C2."""
    a, b = filter_matrices(half)
    return expm(a / f_ref), b


def simulate(sequence: Sequence, half: Filter, integrator: Integrator, vtoi: VoltageToCurrent,
             window: Window, i_p: float, t_vco: float, dac_gain: float, f_ref: float = F_REF,
             delay: int = LOOP_DELAY_CYCLES, vint_start: float = 0.0) -> LmsRun:
    """The halves' difference, the integrator and the DAC gain, one reference cycle a step.

    The charge left in the selected half is I_P T_VCO (e_cp - g code / 30), so the
    difference ramps with the sign of e_cp times the gain error, which the integrator
    turns into the DAC bias. vint is held within the integrator's rails.
    """
    cycles = len(sequence.e_cp)
    period, kick = half_period_matrices(half, f_ref)
    side = np.where(sequence.sel == 1, 1.0, -1.0)
    state = np.zeros(3)
    accumulated = vint_start
    gain = np.empty(cycles)
    vint = np.empty(cycles)
    difference = np.empty(cycles)
    history = [vint_start] * (delay + 1)
    trips = 0
    outside = 0
    for n in range(cycles):
        g = dac_gain * vtoi(history[-1 - delay])
        charge = i_p * t_vco * (sequence.e_cp[n] - g * sequence.code[n] / DAC_STEPS_PER_PERIOD)
        state = period @ (state + kick * charge * side[n])
        sensed = state[0] - integrator.offset
        accumulated += integrator.k_i * sensed / f_ref
        level = integrator.k_p * sensed + accumulated
        if level > integrator.rail_high or level < integrator.rail_low:
            # The OTA saturates, so the capacitor stops where the output stops.
            clipped = min(max(level, integrator.rail_low), integrator.rail_high)
            accumulated -= level - clipped
            level = clipped
        outside = outside + 1 if (level > window.high or level < window.low) else 0
        if outside == TRIP_CYCLES:
            trips += 1
        history.append(level)
        gain[n], vint[n], difference[n] = g, level, state[0]
    return LmsRun(gain=gain, vint=vint, difference=difference, trips=trips)


def averaged(values, cycles: int = AVERAGE_CYCLES) -> np.ndarray:
    """Mean over the last `cycles` cycles, from the cycle at which that many exist."""
    values = np.asarray(values, dtype=float)
    if len(values) < cycles:
        raise ValueError(f"{len(values)} cycles are fewer than the {cycles} averaged")
    sums = np.cumsum(np.concatenate([[0.0], values]))
    return (sums[cycles:] - sums[:-cycles]) / cycles


def settling_time(gain, f_ref: float = F_REF, band: float = SETTLE_BAND, cycles: int = AVERAGE_CYCLES,
                  tail: int = 4) -> float:
    """Time after which the averaged gain stays within band of its final value, in seconds.

    The final value is the mean of the last tail averaging windows. A run whose
    averaged gain is still outside the band at its end has not settled and fails.
    """
    mean = averaged(gain, cycles)
    if len(mean) < (tail + 1) * cycles:
        raise ValueError("the run is too short to read a final gain")
    final = float(np.mean(np.asarray(gain)[-tail * cycles:]))
    away = np.flatnonzero(np.abs(mean - final) > band * abs(final))
    if len(away) and away[-1] >= len(mean) - cycles:
        raise ValueError("the averaged gain has not settled by the end of the run")
    # index k of mean covers cycles k .. k + cycles - 1
    last = -1 if not len(away) else int(away[-1])
    return (last + cycles) / f_ref
