"""Residual quantization charge after cancellation, the LMS's settled gain and the suppression it gives."""
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq
from scipy.signal import welch

from model.linear_loop import Loop, closed_loop

DAC_SCALE = 30
CODES = np.arange(-32, 32)
GAIN_LIMITS = (0.3, 1.8)
BAND_HZ = (1e4, 16e6)
SEGMENT = 8192


def _extrapolated(x, xp, fp):
    """np.interp, continued past both ends along the end segments."""
    x = np.asarray(x, dtype=float)
    y = np.interp(x, xp, fp)
    low, high = x < xp[0], x > xp[-1]
    y[low] = fp[0] + (x[low] - xp[0]) * (fp[1] - fp[0]) / (xp[1] - xp[0])
    y[high] = fp[-1] + (x[high] - xp[-1]) * (fp[-1] - fp[-2]) / (xp[-1] - xp[-2])
    return y


class Surface:
    """Net charge into the selected half for a lead of (1.5 + e) T_VCO and a DAC code.

    The charge is split as Q = P_sel(e) + g (D_sel(code) + X(e, code)). P is the pump
    and pedestal at code 0, D the DAC's charge for each code at e = 0 and X what the
    DAC's early sink does to the pump pulse away from e = 0, on a coarse grid. g is
    the DAC gain that the LMS sets through bias_dac, 1 at the nominal bias; the
    pedestal has its own sources and is not scaled.
    """

    def __init__(self, pump_leads: dict, pump_charge: dict, dac_charge: dict, t_vco: float,
                 cross_leads=None, cross_codes=None, cross_charge=None):
        self.t_vco = t_vco
        self.pump_leads, self.pump_charge, self.dac_charge = {}, {}, {}
        for sel in (0, 1):
            leads = np.asarray(pump_leads[sel], dtype=float)
            charge = np.asarray(pump_charge[sel], dtype=float)
            if leads.ndim != 1 or len(leads) < 2 or leads.shape != charge.shape:
                raise ValueError(f"pump sweep of sel {sel} needs two or more leads, one charge each")
            if np.any(np.diff(leads) <= 0):
                raise ValueError(f"pump sweep of sel {sel} has leads out of order")
            dac = np.asarray(dac_charge[sel], dtype=float)
            if dac.shape != CODES.shape:
                raise ValueError(f"DAC charge of sel {sel} needs {len(CODES)} codes, got {dac.shape}")
            if not np.all(np.isfinite(np.concatenate([leads, charge, dac]))):
                raise ValueError(f"sel {sel} holds a charge or lead that is not a number")
            self.pump_leads[sel], self.pump_charge[sel], self.dac_charge[sel] = leads, charge, dac
        self.cross = None
        if cross_charge is not None:
            grid = np.asarray(cross_charge, dtype=float)
            if grid.shape != (len(cross_leads), len(cross_codes)) or not np.all(np.isfinite(grid)):
                raise ValueError("interaction grid does not match its leads and codes")
            self.cross = RegularGridInterpolator((np.asarray(cross_leads, float), np.asarray(cross_codes, float)),
                                                 grid, bounds_error=False, fill_value=None)

    @classmethod
    def ideal(cls, i_p: float, t_vco: float, dac_gain: float = 1.0, weights=None, pump_gain_b: float = 1.0):
        """A pump of I_P exactly linear in lead and a DAC of I_P T_VCO / 30 a code.

        weights gives the magnitude bits' weights (LSB first), so a slipped cell can be modelled.
        """
        leads = np.array([-2.0, 2.0])
        dac = -dac_gain * i_p * t_vco * weighted(CODES, weights) / DAC_SCALE
        return cls({1: leads, 0: leads}, {1: i_p * t_vco * leads, 0: pump_gain_b * i_p * t_vco * leads},
                   {1: dac, 0: pump_gain_b * dac}, t_vco)

    @classmethod
    def from_measurements(cls, pump: dict, dac: dict, cross: dict, t_vco: float):
        """From measured cycles.

        pump[sel] is a list of (lead, charge) at code 0, dac[sel][code] a (lead, charge) near
        e = 0, cross[(lead, code)] a (lead, charge) for half A on the coarse grid, with the
        nominal lead as key and the lead the PFD saw in the value. One half's sweep holds
        every code; the other's may hold a few of each sign, and its curve is then the
        first's, corrected by their difference interpolated over the code.
        """
        leads, charges, dac_charge, own = {}, {}, {}, {}
        for sel in (0, 1):
            points = sorted(pump[sel])
            leads[sel] = np.array([p[0] for p in points])
            charges[sel] = np.array([p[1] for p in points])
            own[sel] = {code: value[1] - float(_extrapolated([value[0]], leads[sel], charges[sel])[0])
                        for code, value in dac[sel].items()}
        full = [sel for sel in (0, 1) if all(code in own[sel] for code in CODES if code)]
        if not full:
            raise ValueError("neither half's DAC sweep holds every code")
        for sel in (0, 1):
            if sel in full:
                dac_charge[sel] = np.array([own[sel].get(code, 0.0) for code in CODES])
                continue
            # the other half's curve, corrected by the difference at the codes measured here
            other = own[full[0]]
            known = sorted(set(own[sel]) | {0})
            if len([code for code in known if code < 0]) < 2 or len([code for code in known if code > 0]) < 2:
                raise ValueError(f"DAC sweep of sel {sel} needs two codes or more of each sign")
            difference = [own[sel][code] - other[code] if code else 0.0 for code in known]
            dac_charge[sel] = (np.array([other.get(code, 0.0) for code in CODES])
                               + _extrapolated(CODES, np.array(known, float), np.array(difference)))
        surface = cls(leads, charges, dac_charge, t_vco)
        if cross:
            nominal = sorted({key[0] for key in cross} | {0.0})
            codes = sorted({key[1] for key in cross} | {0})
            offset = np.mean([value[0] for value in dac[1].values()])
            grid = np.zeros((len(nominal), len(codes)))
            for (lead, code), (measured, charge) in cross.items():
                pump_part = float(_extrapolated([measured], leads[1], charges[1])[0])
                grid[nominal.index(lead), codes.index(code)] = charge - pump_part - dac_charge[1][code + 32]
            surface = cls(leads, charges, dac_charge, t_vco, np.array(nominal) + offset, codes, grid)
        return surface

    def charge(self, e, code, sel, gain: float = 1.0) -> np.ndarray:
        e = np.asarray(e, dtype=float)
        code = np.asarray(code, dtype=np.int64)
        sel = np.asarray(sel, dtype=np.int64)
        if np.any((code < CODES[0]) | (code > CODES[-1])):
            raise ValueError("code outside -32 to 31")
        result = np.empty(e.shape)
        for s in (0, 1):
            mine = sel == s
            dac = self.dac_charge[s][code[mine] + 32]
            if self.cross is not None:
                dac = dac + self.cross(np.column_stack([e[mine], code[mine]]))
            result[mine] = _extrapolated(e[mine], self.pump_leads[s], self.pump_charge[s]) + gain * dac
        return result

    @property
    def pump_current(self) -> float:
        """I_P, from the slope of half A's pump charge against lead within half a VCO period of e = 0."""
        leads, charge = self.pump_leads[1], self.pump_charge[1]
        near = np.abs(leads) <= 0.51
        if near.sum() < 2:
            near = np.ones_like(leads, dtype=bool)
        return float(np.polyfit(leads[near], charge[near], 1)[0] / self.t_vco)

    def summary(self) -> dict:
        unit = self.pump_current * self.t_vco
        codes = CODES[CODES != 0]
        lsb = {s: -np.polyfit(codes, self.dac_charge[s][CODES != 0], 1)[0] for s in (0, 1)}
        lead_a = brentq(lambda x: _extrapolated([x], self.pump_leads[1], self.pump_charge[1])[0], -1.5, 1.5)
        figures = {
            "pump_current_ua": 1e6 * self.pump_current,
            "pump_lock_lead_tvco": 1.5 + lead_a,
            "pump_ab_ratio": float(np.polyfit(self.pump_leads[0], self.pump_charge[0], 1)[0]
                                   / np.polyfit(self.pump_leads[1], self.pump_charge[1], 1)[0]),
            "dac_lsb_fc_a": 1e15 * lsb[1],
            "dac_lsb_fc_b": 1e15 * lsb[0],
            "dac_to_pump_gain": DAC_SCALE * lsb[1] / unit,
            "dac_nonlinearity_lsb": float(np.max(np.abs(self.dac_charge[1] + lsb[1] * CODES)) / lsb[1]),
        }
        if self.cross is not None:
            figures["interaction_max_fc"] = 1e15 * float(np.max(np.abs(self.cross.values)))
        return figures


def weighted(codes, weights=None) -> np.ndarray:
    """Signed code values as the DAC's magnitude bits weigh them."""
    codes = np.asarray(codes, dtype=np.int64)
    if weights is None:
        return codes.astype(float)
    magnitude = np.abs(codes)
    value = sum(w * ((magnitude >> k) & 1) for k, w in enumerate(weights))
    return np.sign(codes) * value


@dataclass
class Suppression:
    gain: float
    offset: float
    jitter_off: float
    jitter_on: float

    @property
    def suppression_db(self) -> float:
        return 20 * np.log10(self.jitter_off / self.jitter_on)


def sequence(run) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """e_cp in VCO periods, code and sel of a logic run."""
    e = np.asarray(run.e_cp, dtype=float) / 2**20
    code = np.asarray(run.code, dtype=np.int64)
    sel = np.asarray(run.sel, dtype=np.int64)
    if not (e.shape == code.shape == sel.shape) or e.ndim != 1 or len(e) < 2 * SEGMENT:
        raise ValueError(f"the logic run needs {2 * SEGMENT} or more cycles of e_cp, code and sel alike")
    if np.any(np.abs(e) >= 1) or np.any((sel != 0) & (sel != 1)):
        raise ValueError("the logic run holds an e_cp outside (-1, 1) or a sel other than 0 or 1")
    return e, code, sel


def lock_offset(surface: Surface, e, code, sel, gain: float) -> float:
    """The shift of lead at which the loop's mean charge is zero."""
    def mean(offset):
        return float(np.mean(surface.charge(e + offset, code, sel, gain)))

    low, high = -1.0, 1.0
    if mean(low) > 0 or mean(high) < 0:
        raise ValueError("the loop finds no lead at which pump, pedestal and DAC balance")
    return brentq(mean, low, high, xtol=1e-9)


def lms_gradient(surface: Surface, e, code, sel, gain: float) -> float:
    """Mean drift of va - vb a cycle, as charge: positive when the DAC is too weak."""
    offset = lock_offset(surface, e, code, sel, gain)
    return float(np.mean((2 * sel - 1) * surface.charge(e + offset, code, sel, gain)))


def lms_gain(surface: Surface, e, code, sel, limits=GAIN_LIMITS) -> float:
    """The gain where the sign-error LMS settles, or the clamp it runs into."""
    low, high = limits
    at_low = lms_gradient(surface, e, code, sel, low)
    at_high = lms_gradient(surface, e, code, sel, high)
    if at_low > 0 > at_high:
        return brentq(lambda g: lms_gradient(surface, e, code, sel, g), low, high, xtol=1e-6)
    if at_low > 0 and at_high > 0:
        return high
    if at_low < 0 and at_high < 0:
        return low
    # an unstable balance: the LMS leaves it from the nominal gain towards a clamp
    return high if lms_gradient(surface, e, code, sel, 1.0) > 0 else low


def jitter_rms(charge, i_p: float, loop: Loop, band=BAND_HZ) -> float:
    """RMS output jitter of a per-cycle charge sequence, in seconds.

    The charge acts as a reference timing error of charge / I_P, which the closed
    loop passes to the output; its spectrum is integrated over band.
    """
    charge = np.asarray(charge, dtype=float)
    if charge.ndim != 1 or len(charge) < 2 * SEGMENT or not np.all(np.isfinite(charge)):
        raise ValueError(f"the charge sequence needs {2 * SEGMENT} or more finite values")
    if i_p <= 0:
        raise ValueError("I_P must be positive")
    timing = (charge - charge.mean()) / i_p
    f, density = welch(timing, fs=loop.f_ref, window="hann", nperseg=SEGMENT, detrend=False)
    inside = (f >= band[0]) & (f <= band[1])
    if inside.sum() < 8:
        raise ValueError("too few spectral lines inside the band")
    shaped = density[inside] * np.abs(closed_loop(loop, f[inside])) ** 2
    return float(np.sqrt(np.trapezoid(shaped, f[inside])))


def suppression(surface: Surface, run, loop: Loop, limits=GAIN_LIMITS) -> Suppression:
    """Jitter of the run's quantization charge with the DAC off, and with it on at the LMS's gain."""
    e, code, sel = sequence(run)
    zero = np.zeros_like(code)
    off = surface.charge(e + lock_offset(surface, e, zero, sel, 1.0), zero, sel)
    gain = lms_gain(surface, e, code, sel, limits)
    offset = lock_offset(surface, e, code, sel, gain)
    on = surface.charge(e + offset, code, sel, gain)
    i_p = surface.pump_current
    return Suppression(gain, offset, jitter_rms(off, i_p, loop), jitter_rms(on, i_p, loop))


def requantizer_floor_db(run, loop: Loop) -> float:
    """Suppression with an ideal pump and DAC, set by the 6-bit requantizer alone."""
    e, code, _ = sequence(run)
    unit = loop.i_p * loop.t_vco
    off = jitter_rms(unit * e, loop.i_p, loop)
    on = jitter_rms(unit * (e - code / DAC_SCALE), loop.i_p, loop)
    return float(20 * np.log10(off / on))
