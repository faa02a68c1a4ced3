"""Behavioural model of the analog loop that the logic benches close around."""
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model.linear_loop import Filter, Loop, sampled_matrices  # noqa: E402

F_REF = 32e6
T_REF = 1 / F_REF
VDD = 1.8
VMID = 0.9
PRESET_STEP = 0.15
CONTROL_LOW = 0.45
CONTROL_HIGH = 1.35
PUMP_LOW = 0.2
PUMP_HIGH = 1.6
PUMP_UNIT = 6.25e-6
DIVIDER_BASE = 16
DAC_SCALE = 30
C1_HALF = 80e-12
VTOI_GAIN = 1.6
VTOI_MIN = 0.3
VTOI_MAX = 1.8
COMPARATOR_OFFSET = 0.40
COMPARATOR_HYSTERESIS = 0.02
INTEGRATOR_LOW = 0.05
INTEGRATOR_HIGH = VDD - 0.05
REFERENCE_TEMPERATURE = 27.0
GAIN_COUNT_NOMINAL = 110
GAIN_CYCLES = 1024

# The integrator's gain and its feedback zero give the LMS loop a natural
# frequency near 50 kHz with damping near 0.8 at the nominal band, taking the
# plan's ramp of 19 mV/us per unit of beta.
INTEGRATOR_GAIN = 3.25e6
INTEGRATOR_ZERO = 16.5

PRESET_LEVELS = {0: VMID, 1: VMID + PRESET_STEP, 2: VMID - PRESET_STEP}


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Band:
    f_mid: float
    k_vco: float
    drift_per_kelvin: float = 0.0


# Bands 55 MHz apart, near the ring bench's tuning at tt.
NOMINAL_BANDS = tuple(Band(582e6 + 55e6 * b, k) for b, k in
                      enumerate((240e6, 255e6, 270e6, 285e6, 295e6, 300e6, 290e6, 270e6)))

# Low-gain bands 90 MHz apart. A channel just below a band's vmid frequency is
# out of reach of the band below, where the binary search ends, so only the
# neighbour count finds the right band.
SLOW_BANDS = tuple(Band(560e6 + 90e6 * b, 150e6) for b in range(8))

# Bands for the heating case. A channel locks cold near the top of the control
# window in band 1. Heated by 100 K, band 1 falls 1 % and can no longer reach
# it, while band 2 falls 4 % and counts clearly nearer at vmid. Cold, bands 1
# and 2 leave a gap from 707.5 to 722.5 MHz that no band reaches.
DRIFT_BANDS = (Band(510e6, 150e6), Band(640e6, 150e6, -1e-4), Band(790e6, 150e6, -4e-4),
               Band(920e6, 150e6), Band(1050e6, 150e6), Band(1180e6, 150e6),
               Band(1310e6, 150e6), Band(1440e6, 150e6))


@dataclass
class Ring:
    bands: tuple = NOMINAL_BANDS
    temperature: float = REFERENCE_TEMPERATURE

    def heating(self, band: int) -> float:
        if not 0 <= band < len(self.bands):
            raise ModelError(f"band {band} is not in the table")
        return 1 + self.bands[band].drift_per_kelvin * (self.temperature - REFERENCE_TEMPERATURE)

    def frequency(self, band: int, control: float) -> float:
        heating = self.heating(band)
        b = self.bands[band]
        v = min(max(control, CONTROL_LOW), CONTROL_HIGH)
        return (b.f_mid + b.k_vco * (v - VMID)) * heating

    def gain(self, band: int) -> float:
        return self.bands[band].k_vco * self.heating(band)


class Divider:
    """Counts VCO cycles; each division cycle is DIVIDER_BASE + p of them."""

    def __init__(self):
        self.phase = 0.0
        self.modulus = DIVIDER_BASE + 5
        self.edges = 0

    def advance(self, seconds: float, f_vco: float):
        self.phase += f_vco * seconds

    def time_to_edge(self, f_vco: float) -> float:
        if f_vco <= 0:
            return math.inf
        return max(self.modulus - self.phase, 0.0) / f_vco

    def edge(self, p: int):
        if not 0 <= p < 16:
            raise ModelError(f"modulus control p = {p} is not a 4-bit value")
        self.phase -= self.modulus
        self.modulus = DIVIDER_BASE + p
        self.edges += 1

    def progress(self) -> float:
        """Division cycles completed, with the fraction of the current one."""
        return self.edges + self.phase / self.modulus


@dataclass
class Controls:
    """The logic's outputs as the analog sees them."""
    bias_en: int = 0
    ring_en: int = 0
    pfd_rst_n: int = 0
    band: int = 0
    trim: int = 16
    tie: int = 1
    hold: int = 1
    lms_reset: int = 1
    preset_en: int = 0
    preset_sel: int = 0
    mag: int = 0


def vtoi_gain(vint: float) -> float:
    return min(max(1 + VTOI_GAIN * (vint - VMID), VTOI_MIN), VTOI_MAX)


def expected_trim(delta: int) -> int:
    if delta <= 0:
        raise ModelError(f"gain count difference {delta} is not positive")
    return min(max(int(math.floor(16 * GAIN_COUNT_NOMINAL / delta + 0.5)), 1), 31)


def gain_count_delta(k_vco: float, n_div: float) -> float:
    """Divider edges gained over the gain count window between the two presets."""
    return GAIN_CYCLES * k_vco * 2 * PRESET_STEP / (F_REF * n_div)


def nearest_band(ring: Ring, f_channel: float) -> int:
    distances = [abs(ring.frequency(b, VMID) - f_channel) for b in range(len(ring.bands))]
    return int(np.argmin(distances))


def lock_voltage(ring: Ring, band: int, f_channel: float) -> float:
    b = ring.bands[band]
    return VMID + (f_channel / ring.heating(band) - b.f_mid) / b.k_vco


@dataclass
class AnalogModel:
    """The loop's analog side, stepped once a reference cycle at the reference edge."""
    ring: Ring = field(default_factory=Ring)
    dac_strength: float = 1.0
    vint: float = VMID
    network: Filter = field(default_factory=Filter)

    def __post_init__(self):
        self.period, self.kick = sampled_matrices(Loop(k_vco=1.0, n=1.0, f_ref=F_REF, network=self.network))
        self.state = np.array([VMID, VMID, VMID, 0.0])
        self.controls = Controls()
        self.divider = Divider()
        self.f_vco = 0.0
        self.difference = 0.0
        self.difference_last = 0.0
        self.cal_high = 0
        self.cal_low = 0
        self.references = 0
        self.closed = False
        self.reference_base = 0
        self.divider_base = 0.0
        self.phase_error = 0.0
        self.errors = []
        self.update_comparator()

    @property
    def control(self) -> float:
        return float(self.state[2])

    @property
    def beta(self) -> float:
        return 1 - self.dac_strength * vtoi_gain(self.vint)

    def pump_current(self) -> float:
        return PUMP_UNIT * self.controls.trim

    def free_frequency(self, control: float) -> float:
        c = self.controls
        if not (c.bias_en and c.ring_en):
            return 0.0
        return self.ring.frequency(c.band, control)

    def reference_edge(self):
        """One reference cycle: preset or pump kick, filter, ring, LMS."""
        c = self.controls
        self.references += 1

        # preset block
        if c.preset_en:
            if c.preset_sel not in PRESET_LEVELS:
                self.errors.append(f"preset_sel = {c.preset_sel} selects no tap")
                level = VMID
            else:
                level = PRESET_LEVELS[c.preset_sel]
            self.state[:3] = level

        # phase-frequency detector and pump
        charge = 0.0
        if c.pfd_rst_n and not c.preset_en and self.f_vco > 0:
            if not self.closed:
                self.closed = True
                self.reference_base = self.references
                self.divider_base = self.divider.progress()
            lag = (self.references - self.reference_base) - (self.divider.progress() - self.divider_base)
            # A tristate detector never holds more than one cycle of error, so a
            # larger error slips a cycle and the reference base moves instead.
            while lag >= 1:
                self.divider_base -= 1
                lag -= 1
            while lag <= -1:
                self.divider_base += 1
                lag += 1
            self.phase_error = lag
            charge = self.pump_current() * lag * T_REF
        else:
            self.closed = False
            self.phase_error = 0.0

        # common-mode filter over the cycle
        start = self.state.copy()
        start[3] = 0.0
        after = self.period @ (start + self.kick * charge)
        average = after[3] * F_REF
        after[:3] = np.clip(after[:3], PUMP_LOW, PUMP_HIGH)
        self.state = after
        self.f_vco = self.free_frequency(average)

        self.lms_step()

    def lms_step(self):
        c = self.controls
        if c.tie:
            self.difference = 0.0
        else:
            e_cp = c.mag / DAC_SCALE
            t_vco = 1 / self.f_vco if self.f_vco > 0 else 0.0
            self.difference += self.beta * e_cp * t_vco * self.pump_current() / C1_HALF
            self.difference = min(max(self.difference, -VDD / 2), VDD / 2)
        if c.lms_reset:
            self.vint = VMID
        elif not c.hold:
            self.vint += (INTEGRATOR_GAIN * self.difference * T_REF
                          + INTEGRATOR_ZERO * (self.difference - self.difference_last))
        self.vint = min(max(self.vint, INTEGRATOR_LOW), INTEGRATOR_HIGH)
        self.difference_last = self.difference
        self.update_comparator()

    def update_comparator(self):
        half = COMPARATOR_HYSTERESIS / 2
        high = VMID + COMPARATOR_OFFSET
        low = VMID - COMPARATOR_OFFSET
        if self.vint > high + half:
            self.cal_high = 1
        elif self.vint < high - half:
            self.cal_high = 0
        if self.vint < low - half:
            self.cal_low = 1
        elif self.vint > low + half:
            self.cal_low = 0
