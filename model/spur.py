"""Reference spur from one locked cycle's charge waveform on the split filter."""
import numpy as np


def harmonic(t, current, period: float, k: int = 1) -> complex:
    """Peak amplitude (complex) of harmonic k of a current that repeats every period.

    t runs from the cycle's start over one period, not necessarily evenly sampled.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.ndim != 1 or t.shape != current.shape or len(t) < 8:
        raise ValueError("need eight or more samples of time and current alike")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(current)):
        raise ValueError("time or current holds a value that is not a number")
    if np.any(np.diff(t) < 0):
        raise ValueError("time runs backwards")
    if t[0] < -1e-15 or t[-1] > period * (1 + 1e-9) or t[-1] - t[0] < 0.99 * period:
        raise ValueError("the samples do not span exactly one period")
    if k < 1:
        raise ValueError("harmonic number starts at 1")
    rotated = current * np.exp(-2j * np.pi * k * t / period)
    return complex(2 / period * np.sum(0.5 * (rotated[1:] + rotated[:-1]) * np.diff(t)))


def spur_dbc(current_amplitude: complex, transimpedance: complex, k_vco: float, frequency: float) -> float:
    """Sideband of the frequency modulation that a control ripple puts on the oscillator.

    The ripple is the current harmonic times the filter's transimpedance to the ring's
    control, and its peak deviation K_VCO |v| over twice the modulating frequency
    gives each sideband, in dBc.
    """
    if k_vco <= 0 or frequency <= 0:
        raise ValueError("K_VCO and the frequency must be positive")
    ripple = abs(current_amplitude * transimpedance)
    if ripple == 0:
        raise ValueError("no ripple: the waveform or the transimpedance is zero")
    return float(20 * np.log10(k_vco * ripple / (2 * frequency)))


def worst(figures) -> float:
    """The highest spur of several, in dBc."""
    values = [float(v) for v in figures]
    if not values or not all(np.isfinite(values)):
        raise ValueError("no spur figure, or one that is not a number")
    return max(values)
