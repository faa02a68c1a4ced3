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

def periodic_value(phase, values, x) -> np.ndarray:
    """A quantity sampled at sorted phases within one period, read at phases x by straight
    lines that wrap from the last sample to the first."""
    phase = np.asarray(phase, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(phase) < 8 or len(phase) != len(values):
        raise ValueError("a periodic quantity needs at least eight samples, one for each phase")
    if np.any(np.diff(phase) <= 0) or phase[0] < 0 or phase[-1] >= 1:
        raise ValueError("phases must be sorted within one period")
    if not np.all(np.isfinite(values)):
        raise ValueError("the samples hold a value that is not finite")
    return np.interp(np.asarray(x, dtype=float) % 1.0, np.concatenate([phase - 1, phase, phase + 1]),
                     np.tile(values, 3))


def _spectrum(name: str, values, length: int | None = None) -> np.ndarray:
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or (length is not None and len(values) != length):
        raise ValueError(f"{name} has shape {values.shape}")
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ValueError(f"{name} holds a negative or non-finite value")
    return values


def _at(f, grid, density) -> np.ndarray:
    """A density read at f by straight lines in log-log."""
    grid = _spectrum("the frequency grid", grid)
    density = _spectrum("the density", density, len(grid))
    if len(grid) < 2 or np.any(np.diff(grid) <= 0) or grid[0] <= 0:
        raise ValueError("the frequency grid must rise from above zero")
    f = np.asarray(f, dtype=float)
    if np.any(f < grid[0] * 0.999) or np.any(f > grid[-1] * 1.001):
        raise ValueError(f"{f.min():.3g} to {f.max():.3g} Hz lies outside the grid's {grid[0]:.3g} to {grid[-1]:.3g} Hz")
    return np.exp(np.interp(np.log(f), np.log(grid), np.log(np.maximum(density, 1e-300))))


def white_coefficient(h_drain, h_source, s_white) -> float:
    """Cycle mean of (h_drain - h_source)^2 S_i over the held instants, in 1/Hz.

    A device's white drain current (A^2/Hz at each instant) enters its drain and leaves its
    source, each weighted by that node's impulse sensitivity h in s/C.
    """
    s_white = _spectrum("the white noise", s_white)
    h_drain = np.asarray(h_drain, dtype=float)
    h_source = np.asarray(h_source, dtype=float)
    if len(s_white) < 12 or h_drain.shape != s_white.shape or h_source.shape != s_white.shape:
        raise ValueError("the white noise needs at least twelve instants, each with both sensitivities")
    if not (np.all(np.isfinite(h_drain)) and np.all(np.isfinite(h_source))):
        raise ValueError("a sensitivity is not finite")
    return float(np.mean((h_drain - h_source) ** 2 * s_white))


def white_phase_noise(f, coefficient: float, f0: float) -> np.ndarray:
    """S_phi in rad^2/Hz of a white source with the given white_coefficient."""
    if not np.isfinite(coefficient) or coefficient < 0:
        raise ValueError(f"white coefficient {coefficient} is negative or not finite")
    f = np.asarray(f, dtype=float)
    return f0 ** 2 * coefficient / f ** 2


def gate_referred_flicker(s_drain, gm) -> np.ndarray:
    """Gate-referred flicker density over frequency, V^2/Hz, over the device's conducting
    window: the drain flicker (A^2/Hz, one row an instant) summed over the held instants,
    over the sum of gm^2 at the same instants."""
    s_drain = np.asarray(s_drain, dtype=float)
    gm = np.asarray(gm, dtype=float)
    if s_drain.ndim != 2 or gm.shape != (s_drain.shape[0],) or s_drain.shape[0] < 12:
        raise ValueError(f"drain flicker of shape {s_drain.shape} against gm of shape {gm.shape}, "
                         "twelve instants or more")
    if not (np.all(np.isfinite(s_drain)) and np.all(np.isfinite(gm))) or np.any(s_drain < 0) or np.any(gm < 0):
        raise ValueError("the drain flicker or gm holds a negative or non-finite value")
    if not np.sum(gm ** 2) > 0:
        raise ValueError("the device never conducts at the held instants")
    return s_drain.sum(axis=0) / np.sum(gm ** 2)


def flicker_phase_noise(f, sensitivity: float, grid, s_gate) -> np.ndarray:
    """S_phi in rad^2/Hz of a gate-referred density s_gate (V^2/Hz on grid) through the
    device's frequency sensitivity in Hz/V."""
    if not np.isfinite(sensitivity):
        raise ValueError("the frequency sensitivity is not finite")
    f = np.asarray(f, dtype=float)
    return sensitivity ** 2 * _at(f, grid, s_gate) / f ** 2


def line_phase_noise(f, grid, s_frequency) -> np.ndarray:
    """S_phi in rad^2/Hz of a frequency noise density (Hz^2/Hz on grid)."""
    f = np.asarray(f, dtype=float)
    return _at(f, grid, s_frequency) / f ** 2


def checked_sensitivity(name: str, value: float, sign: int) -> float:
    """A measured frequency sensitivity, refused unless finite and of the expected sign."""
    if not np.isfinite(value) or value * sign <= 0:
        raise ValueError(f"{name} sensitivity {value:.4g} Hz/V is not {'positive' if sign > 0 else 'negative'}")
    return float(value)


def dbc(s_phi) -> np.ndarray:
    """Single-sideband L(f) in dBc/Hz of a one-sided S_phi."""
    return 10 * np.log10(np.asarray(s_phi, dtype=float) / 2)


RING_PARTS = ("bias", "control", "stage_white", "stage_flicker")


def ring_spectra(sources: dict, f, f0: float, by_device: bool = False) -> dict:
    """The free-running ring's S_phi by part, and by device if asked."""
    spectra = {"bias": line_phase_noise(f, sources["line_f"], sources["bias"]),
               "control": line_phase_noise(f, sources["line_f"], sources["control"]),
               "stage_white": np.zeros(len(f)), "stage_flicker": np.zeros(len(f))}
    for name, device in sources["devices"].items():
        white = white_phase_noise(f, device["white"], f0)
        flicker = (flicker_phase_noise(f, device["sensitivity"], sources["stage_f"], device["gate_flicker"])
                   if "sensitivity" in device else np.zeros(len(f)))
        spectra["stage_white"] = spectra["stage_white"] + white
        spectra["stage_flicker"] = spectra["stage_flicker"] + flicker
        if by_device:
            spectra[f"xring.{name}"] = white + flicker
    if by_device:
        for key, share in sources["line_shares"].items():
            spectra[key] = spectra.get(key, 0) + line_phase_noise(f, sources["line_f"], share)
    return spectra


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
