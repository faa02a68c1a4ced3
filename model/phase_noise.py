"""Phase-domain noise model of the locked loop, fed by the block measurements at one corner."""
from dataclasses import dataclass

import numpy as np
from scipy.signal import welch

from model import logic_golden
from model.linear_loop import Filter, Loop, closed_loop

F_REF = 32e6
GAIN_CYCLES = 1024
JITTER_LOW, JITTER_HIGH = 10e3, 16e6
DAC_STEPS_PER_PERIOD = 30


# trim and loop

def divider_count(f_vco: float, n: float, cycles: int = GAIN_CYCLES, f_ref: float = F_REF) -> int:
    """Divider edges counted over a number of reference cycles, the MASH running at N.F."""
    if f_vco <= 0 or n <= 0:
        raise ValueError(f"no count for {f_vco} Hz at N = {n}")
    return int(np.floor(cycles * f_vco / (n * f_ref)))


def tuning_at(controls, freqs, v: float) -> float:
    """Ring frequency at a control voltage, from a cubic through the sweep."""
    controls = np.asarray(controls, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if len(controls) != len(freqs) or len(controls) < 4:
        raise ValueError("a tuning curve needs at least four points of control and frequency")
    if not controls.min() <= v <= controls.max():
        raise ValueError(f"{v:.3f} V lies outside the swept control range")
    return float(np.polyval(np.polyfit(controls, freqs, 3), v))


def tuning_slope(controls, freqs, v: float) -> float:
    fit = np.polyfit(np.asarray(controls, dtype=float), np.asarray(freqs, dtype=float), 3)
    return float(np.polyval(np.polyder(fit), v))


def lock_voltage(controls, freqs, f_target: float) -> float:
    """Control voltage at which the ring makes f_target, failing outside the sweep."""
    controls = np.asarray(controls, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    fine = np.linspace(controls.min(), controls.max(), 2001)
    curve = np.polyval(np.polyfit(controls, freqs, 3), fine)
    if np.any(np.diff(curve) <= 0):
        raise ValueError("the tuning curve is not monotonic")
    if not curve[0] <= f_target <= curve[-1]:
        raise ValueError(f"{f_target / 1e6:.1f} MHz lies outside the band's {curve[0] / 1e6:.1f} to "
                         f"{curve[-1] / 1e6:.1f} MHz")
    return float(np.interp(f_target, curve, fine))


def common_mode(half: dict, ring_input: float = 0.0) -> Filter:
    """The two halves in parallel, each loaded by one ring input."""
    return Filter(c1=2 * half["c1"], r=half["r"] / 2, c2=2 * half["c2"], r3=half["r3"] / 2,
                  c3=2 * (half["c3"] + ring_input))


# noise transfer

def ring_phase_noise(f, phase, delay_per_charge, node_f, node_i, nodes: int, f0: float,
                     bias_f=None, bias_v=None, bias_gain: float = 0.0):
    """Free-running ring phase noise S_phi in rad^2/Hz, one-sided.

    A noise current i at a node moves the ring's timing by h(x) i dt, where h is the
    delay per unit charge at the phase x of the kick. Its mean upconverts the noise at
    the offset (flicker), and its spread folds the white noise near the carrier. The
    bias line adds frequency noise bias_gain v_n, with bias_gain in Hz/V.
    """
    f = np.asarray(f, dtype=float)
    phase = np.asarray(phase, dtype=float)
    h = np.asarray(delay_per_charge, dtype=float)
    if len(phase) < 8 or len(phase) != len(h):
        raise ValueError("the impulse sensitivity needs at least eight kicks")
    if np.any(np.diff(phase) < 0) or phase[0] < 0 or phase[-1] >= 1:
        raise ValueError("kick phases must be sorted within one period")
    wrapped_x = np.concatenate([phase, [phase[0] + 1]])
    wrapped_h = np.concatenate([h, [h[0]]])
    span = wrapped_x[-1] - wrapped_x[0]
    mean = np.trapezoid(wrapped_h, wrapped_x) / span
    mean_square = np.trapezoid(wrapped_h ** 2, wrapped_x) / span
    spread = max(mean_square - mean ** 2, 0.0)
    s_i = np.interp(np.log(f), np.log(node_f), np.asarray(node_i, dtype=float) ** 2)
    s_i_carrier = np.interp(np.log(f0), np.log(node_f), np.asarray(node_i, dtype=float) ** 2)
    s_tau = nodes * (mean ** 2 * s_i + spread * s_i_carrier) / (2 * np.pi * f) ** 2
    s_phi = (2 * np.pi * f0) ** 2 * s_tau
    if bias_f is not None:
        s_v = np.interp(np.log(f), np.log(bias_f), np.asarray(bias_v, dtype=float) ** 2)
        s_phi = s_phi + bias_gain ** 2 * s_v / f ** 2
    return s_phi


def from_vco(loop: Loop, f, s_phi_vco):
    """Output phase noise of a VCO-side source, high-passed by the loop."""
    return np.asarray(s_phi_vco) * np.abs(1 - closed_loop(loop, f)) ** 2


def from_current(loop: Loop, f, s_i):
    """Output phase noise, rad^2/Hz, of a noise current (A^2/Hz) into the common-mode filter."""
    return (2 * np.pi * loop.n / loop.i_p) ** 2 * np.asarray(s_i) * np.abs(closed_loop(loop, f)) ** 2


def from_control(loop: Loop, f, s_v):
    """Output phase noise of a noise voltage (V^2/Hz) at the ring's control input."""
    f = np.asarray(f, dtype=float)
    return (loop.k_vco / f) ** 2 * np.asarray(s_v) * np.abs(1 - closed_loop(loop, f)) ** 2


def from_edge(loop: Loop, f, sigma_t: float, f0: float):
    """Output phase noise of white edge jitter sigma_t at the PFD, sampled at f_ref."""
    s_t = 2 * sigma_t ** 2 / loop.f_ref
    return (2 * np.pi * f0) ** 2 * s_t * np.abs(closed_loop(loop, f)) ** 2 * np.ones_like(np.asarray(f, float))


def jitter_seconds(f, s_phi, f0: float, low: float = JITTER_LOW, high: float = JITTER_HIGH) -> float:
    """RMS jitter from a one-sided S_phi integrated between low and high."""
    f = np.asarray(f, dtype=float)
    s_phi = np.asarray(s_phi, dtype=float)
    if f[0] > low or f[-1] < high:
        raise ValueError(f"the spectrum spans {f[0]:.3g} to {f[-1]:.3g} Hz, not {low:.3g} to {high:.3g} Hz")
    if np.any(s_phi < 0) or not np.all(np.isfinite(s_phi)):
        raise ValueError("the phase noise holds a negative or non-finite value")
    grid = np.logspace(np.log10(low), np.log10(high), 4001)
    level = np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(s_phi, 1e-300))))
    return float(np.sqrt(np.trapezoid(level, grid)) / (2 * np.pi * f0))


# quantization

@dataclass(frozen=True)
class Sequence:
    e_cp: np.ndarray
    code: np.ndarray
    sel: np.ndarray


def channel_sequence(n: float, cycles: int, seed: int = 1) -> Sequence:
    """The logic's bit-exact e_cp, code and steering at a channel, e_cp in VCO periods."""
    n_int = int(np.floor(n))
    n_frac = int(round((n - n_int) * logic_golden.ONE))
    run = logic_golden.run(n_int, n_frac, seed, cycles)
    return Sequence(e_cp=run.e_cp / logic_golden.ONE, code=run.code.astype(float), sel=run.sel)


def residual_charge(sequence: Sequence, i_p: float, t_vco: float, dac_gain: float = 1.0,
                    ab_mismatch: float = 0.0, cancel: bool = True) -> np.ndarray:
    """Charge left each cycle by the pump and DAC in the selected half, pedestal included.

    The pump gives I_P T_VCO (1.5 + e_cp) scaled by half the A/B mismatch with the sign of
    the half, and the DAC takes the pedestal and its code.
    """
    side = np.where(sequence.sel == 1, 1.0, -1.0)
    pump = (1.5 + sequence.e_cp) * (1 + 0.5 * ab_mismatch * side)
    dac = 1.5 + (dac_gain * sequence.code / DAC_STEPS_PER_PERIOD if cancel else 0.0)
    return i_p * t_vco * (pump - dac)


def charge_spectrum(charge, f_ref: float = F_REF, segment: int = 8192):
    """One-sided PSD of the per-cycle charge as an equivalent current, A^2/Hz."""
    charge = np.asarray(charge, dtype=float)
    if len(charge) < 2 * segment:
        raise ValueError(f"{len(charge)} cycles are too few for segments of {segment}")
    f, s_q = welch(charge, fs=f_ref, nperseg=segment, detrend="constant")
    return f[1:], s_q[1:] * f_ref ** 2
