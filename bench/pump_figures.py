"""Charges and figures of the pump bench, from the ammeter currents into the filter halves."""
import numpy as np


def read_columns(path, count: int) -> tuple[np.ndarray, list[np.ndarray]]:
    """Time and count currents from an ngspice wrdata file (a time column before each value)."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count:
        raise ValueError(f"{path} has {data.shape[1]} columns, expected {2 * count}")
    if len(data) < 2:
        raise ValueError(f"{path} holds fewer than two samples")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a non-finite value")
    time = data[:, 0]
    for k in range(1, count):
        if not np.array_equal(data[:, 2 * k], time):
            raise ValueError(f"{path}: column {2 * k} is not the same time axis")
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time goes backwards")
    return time, [data[:, 2 * k + 1] for k in range(count)]


def window_charge(time, current, start: float, stop: float) -> float:
    """Charge in coulombs over [start, stop], trapezoids on the samples plus both end points."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.ndim != 1:
        raise ValueError("time and current must be one-dimensional and of one length")
    if not stop > start:
        raise ValueError(f"window [{start}, {stop}] is empty")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window [{start}, {stop}] is outside the run [{time[0]}, {time[-1]}]")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.interp(t, time, current)
    return float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))


def shift_pct(charge: float, reference: float) -> float:
    """Charge at a test voltage against the charge at mid-supply, in percent."""
    if reference <= 0 or charge <= 0:
        raise ValueError(f"pump charges must be positive: {charge}, {reference}")
    return 100.0 * (charge / reference - 1.0)


def up_down_pct(up_charge: float, down_charge: float) -> float:
    """UP against DN: a lead's charge against a lag's, which must be of opposite signs."""
    if not (up_charge > 0 and down_charge < 0):
        raise ValueError(f"a lead must pump in and a lag out: {up_charge}, {down_charge}")
    return 200.0 * (up_charge + down_charge) / (up_charge - down_charge)


def kick(into_new: float, into_old: float) -> tuple[float, float]:
    """Charge a sel change moves between the halves, and the share both halves get alike."""
    return 0.5 * (into_new - into_old), 0.5 * (into_new + into_old)


def side_capacitance(time, current, voltage, start: float, stop: float) -> float:
    """Capacitance on the pump's side of an ammeter, from a stretch where that side only discharges.

    With no pump current flowing, the ammeter carries what the output node's own capacitance gives up
    as the node relaxes, so that capacitance is the charge over the voltage change.
    """
    change = float(np.interp(stop, time, voltage) - np.interp(start, time, voltage))
    if abs(change) < 1e-4:
        raise ValueError(f"the output moved only {change * 1e3:.3f} mV over [{start}, {stop}]")
    capacitance = -window_charge(time, current, start, stop) / change
    if capacitance < 0:
        raise ValueError(f"negative capacitance {capacitance:.3e} F on the pump's side")
    return capacitance


def settled_charge(time, current, voltage, start: float, stop: float, capacitance: float) -> float:
    """Charge into the half over [start, stop] plus what still sits on the pump's side of the ammeter."""
    change = float(np.interp(stop, time, voltage) - np.interp(start, time, voltage))
    return window_charge(time, current, start, stop) + capacitance * change
