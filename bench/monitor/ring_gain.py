"""The ring's frequency against control around a channel, from a few measured points."""
from dataclasses import dataclass

import numpy as np

CONTROL_LOW = 0.45
CONTROL_HIGH = 1.35


class RingGainError(ValueError):
    pass


@dataclass(frozen=True)
class RingFit:
    coefficients: tuple
    f_channel: float
    lock_voltage: float
    gain_at_lock: float

    def frequency(self, control: float) -> float:
        return float(np.polyval(self.coefficients, control))

    def control_for(self, offset: float) -> float:
        """Control that puts the output offset (a fraction) off the channel, by the gain at lock."""
        return self.lock_voltage + offset * self.f_channel / self.gain_at_lock

    def control_at(self, frequency: float) -> float:
        """Control at which the fitted curve makes a frequency, the root nearest the lock voltage."""
        roots = np.roots(np.asarray(self.coefficients) - np.array([0, 0, frequency]))
        real = [r.real for r in roots if abs(r.imag) < 1e-9 * max(1.0, abs(r.real))]
        if not real:
            raise RingGainError(f"the fit never makes {frequency / 1e6:.3f} MHz")
        return float(min(real, key=lambda r: abs(r - self.lock_voltage)))

    def as_dict(self) -> dict:
        return {"coefficients": list(self.coefficients), "f_channel": self.f_channel,
                "lock_voltage": self.lock_voltage, "gain_at_lock": self.gain_at_lock}

    @classmethod
    def from_dict(cls, data: dict) -> "RingFit":
        return cls(tuple(float(c) for c in data["coefficients"]), float(data["f_channel"]),
                   float(data["lock_voltage"]), float(data["gain_at_lock"]))


def fit_ring(controls, freqs, f_channel: float) -> RingFit:
    controls = np.asarray(controls, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if controls.shape != freqs.shape or len(controls) < 3:
        raise RingGainError(f"need three or more (control, frequency) pairs, got {len(controls)} and {len(freqs)}")
    if not (np.all(np.isfinite(controls)) and np.all(np.isfinite(freqs)) and np.all(freqs > 0)):
        raise RingGainError(f"frequencies {freqs} are not all positive numbers")
    order = np.argsort(controls)
    controls, freqs = controls[order], freqs[order]
    if np.any(np.diff(controls) <= 0):
        raise RingGainError(f"controls {controls} repeat")
    if np.any(np.diff(freqs) <= 0):
        raise RingGainError(f"frequency does not rise with control: {freqs}")
    if not freqs[0] <= f_channel <= freqs[-1]:
        raise RingGainError(f"{f_channel / 1e6:.1f} MHz lies outside the measured "
                            f"{freqs[0] / 1e6:.1f} to {freqs[-1] / 1e6:.1f} MHz")
    coefficients = np.polyfit(controls, freqs, 2)
    roots = np.roots(coefficients - np.array([0, 0, f_channel]))
    inside = [r.real for r in roots if abs(r.imag) < 1e-12 and controls[0] <= r.real <= controls[-1]]
    if len(inside) != 1:
        raise RingGainError(f"no single control reaches {f_channel / 1e6:.1f} MHz within the measured range")
    lock = inside[0]
    if not CONTROL_LOW <= lock <= CONTROL_HIGH:
        raise RingGainError(f"lock voltage {lock:.3f} V is outside the control window")
    gain = float(np.polyval(np.polyder(coefficients), lock))
    if gain <= 0:
        raise RingGainError(f"gain {gain / 1e6:.1f} MHz/V at lock is not positive")
    return RingFit(tuple(float(c) for c in coefficients), f_channel, float(lock), gain)
