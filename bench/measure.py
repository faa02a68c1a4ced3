"""Figures of the closed-loop bench, computed from its waveforms and edge lists."""
import re

import numpy as np

LOCK_WINDOW = 32
LOCK_FINAL = 64
LOCK_BAND = 150e-12
LOCK_WINDOW_STEP = 10e-12


def _array(name: str, values) -> np.ndarray:
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a non-finite value")
    return array


def _same_length(**arrays) -> None:
    lengths = {name: len(array) for name, array in arrays.items()}
    if len(set(lengths.values())) != 1:
        raise ValueError(f"lengths differ: {lengths}")


def _increasing(name: str, array: np.ndarray, strict: bool = True) -> None:
    steps = np.diff(array)
    if np.any(steps <= 0) if strict else np.any(steps < 0):
        raise ValueError(f"{name} is not sorted")


def edge_times(t, v, threshold: float, rising: bool = True) -> np.ndarray:
    """Times at which v crosses threshold, by linear interpolation between samples."""
    t = _array("t", t)
    v = _array("v", v)
    _same_length(t=t, v=v)
    if len(t) < 2:
        raise ValueError("need at least two samples")
    _increasing("t", t, strict=False)

    before, after = v[:-1], v[1:]
    if rising:
        crossing = (before < threshold) & (after >= threshold)
    else:
        crossing = (before > threshold) & (after <= threshold)
    i = np.flatnonzero(crossing)
    fraction = (threshold - v[i]) / (v[i + 1] - v[i])
    return t[i] + fraction * (t[i + 1] - t[i])


def pair_edges(t_ref, t_div) -> tuple[np.ndarray, np.ndarray]:
    """Pair every reference edge with the divider edge of the same cycle.

    The partner is the nearest divider edge, which must lie within half a
    reference period. Divider edges outside the span of the reference edges are
    dropped, but one left unpaired inside it means a slipped cycle.
    """
    t_ref = _array("t_ref", t_ref)
    t_div = _array("t_div", t_div)
    if len(t_ref) < 2 or len(t_div) < 2:
        raise ValueError("too few edges to pair")
    _increasing("t_ref", t_ref)
    _increasing("t_div", t_div)

    periods = np.diff(t_ref)
    period = np.median(periods)
    if np.any(np.abs(periods - period) > 0.25 * period):
        raise ValueError("reference edges are missing or irregular")

    # nearest divider edge
    right = np.clip(np.searchsorted(t_div, t_ref), 1, len(t_div) - 1)
    left = right - 1
    take_left = np.abs(t_div[left] - t_ref) <= np.abs(t_div[right] - t_ref)
    nearest = np.where(take_left, left, right)
    offset = t_div[nearest] - t_ref

    if np.any(np.abs(offset) >= period / 2):
        cycle = int(np.flatnonzero(np.abs(offset) >= period / 2)[0])
        raise ValueError(f"no divider edge within half a period of reference cycle {cycle}")
    if np.any(np.diff(nearest) != 1):
        raise ValueError("divider edges are missing or doubled")
    return t_ref, t_div[nearest]


def phase_error(t_ref, t_div, e_cp, t_vco: float) -> np.ndarray:
    """Phase error at the PFD less the quantization error, in seconds.

    Positive when the reference edge leads the divider edge. In lock it rests
    near the pedestal's 1.5 T_VCO.
    """
    t_ref = _array("t_ref", t_ref)
    t_div = _array("t_div", t_div)
    e_cp = _array("e_cp", e_cp)
    _same_length(t_ref=t_ref, t_div=t_div, e_cp=e_cp)
    if not np.isfinite(t_vco) or t_vco <= 0:
        raise ValueError("t_vco must be a positive period")
    return (t_div - t_ref) - e_cp * t_vco


def _window_means(err: np.ndarray, width: int) -> np.ndarray:
    sums = np.concatenate(([0.0], np.cumsum(err)))
    return (sums[width:] - sums[:-width]) / width


def lock_us(t_cycle, err, start: float = 0.0) -> float | None:
    """Lock time in microseconds after start, or None when the loop does not lock.

    Lock is placed at the start of the first of two consecutive 32-cycle
    windows whose means differ by less than 10 ps, from which on the error
    stays within 150 ps of its final mean (the mean of the last 64 cycles).
    Candidate windows start at every cycle. At least 64 cycles must follow the
    second window, so the final mean never comes from the windows themselves.
    Cycles before start are ignored.
    """
    t_cycle = _array("t_cycle", t_cycle)
    err = _array("err", err)
    _same_length(t_cycle=t_cycle, err=err)
    if not np.isfinite(start):
        raise ValueError("start must be finite")
    _increasing("t_cycle", t_cycle)

    kept = t_cycle >= start
    t_cycle, err = t_cycle[kept], err[kept]
    count = len(err)
    if count < 2 * LOCK_WINDOW + LOCK_FINAL:
        raise ValueError(f"{count} cycles after start, need {2 * LOCK_WINDOW + LOCK_FINAL}")

    final = err[-LOCK_FINAL:].mean()

    # worst excursion from each cycle to the end
    excursion = np.abs(err - final)
    worst_after = np.maximum.accumulate(excursion[::-1])[::-1]

    means = _window_means(err, LOCK_WINDOW)
    last_start = count - 2 * LOCK_WINDOW - LOCK_FINAL
    for k in range(last_start + 1):
        step = abs(means[k] - means[k + LOCK_WINDOW])
        if worst_after[k] <= LOCK_BAND and step < LOCK_WINDOW_STEP:
            return float((t_cycle[k] - start) * 1e6)
    return None


def power_mw(t, i_supply, vdd: float, t0: float, t1: float) -> float:
    """Mean supply power over [t0, t1] in mW, with i_supply drawn from the supply."""
    t = _array("t", t)
    i_supply = _array("i_supply", i_supply)
    _same_length(t=t, i_supply=i_supply)
    if len(t) < 2:
        raise ValueError("need at least two samples")
    _increasing("t", t, strict=False)
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError("vdd must be a positive voltage")
    if not (np.isfinite(t0) and np.isfinite(t1)) or t1 <= t0:
        raise ValueError("the window is empty")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"window [{t0}, {t1}] lies outside the data [{t[0]}, {t[-1]}]")

    # window with interpolated ends
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    currents = np.concatenate(([np.interp(t0, t, i_supply)], i_supply[inside],
                               [np.interp(t1, t, i_supply)]))
    mean_current = np.trapezoid(currents, times) / (t1 - t0)

    # A negative mean means the source current was passed with the simulator's sign.
    if mean_current < 0:
        raise ValueError("mean supply current is negative, pass the current drawn")
    return vdd * mean_current * 1e3


def step_agreement_pct(t, transistor, model) -> float:
    """RMS difference of two phase-step responses as a share of the transistor's swing, in %.

    The swing is the RMS of the transistor response after its final mean (the
    mean of its last 10 % of samples) is removed. Dividing by the step instead
    would let a model with twice the bandwidth pass.
    """
    t = _array("t", t)
    transistor = _array("transistor", transistor)
    model = _array("model", model)
    _same_length(t=t, transistor=transistor, model=model)
    if len(t) < 10:
        raise ValueError("need at least ten samples")
    _increasing("t", t)

    tail = int(np.ceil(0.1 * len(transistor)))
    swing = np.sqrt(np.mean((transistor - transistor[-tail:].mean()) ** 2))
    if swing <= 1e-9 * np.max(np.abs(transistor)):
        raise ValueError("the transistor response is flat")
    difference = np.sqrt(np.mean((transistor - model) ** 2))
    return 100 * difference / swing


def residual_rms(t_cycle, err, lock_time: float) -> float:
    """RMS of the phase error about its final mean over the last 64 cycles, which must follow lock."""
    t_cycle = _array("t_cycle", t_cycle)
    err = _array("err", err)
    _same_length(t_cycle=t_cycle, err=err)
    _increasing("t_cycle", t_cycle)
    if len(err) < LOCK_FINAL:
        raise ValueError(f"{len(err)} cycles, need {LOCK_FINAL}")
    if not np.isfinite(lock_time) or t_cycle[-LOCK_FINAL] < lock_time:
        raise ValueError("the last cycles do not all lie after lock")
    tail = err[-LOCK_FINAL:]
    return float(np.sqrt(np.mean((tail - tail.mean()) ** 2)))


def window_frequency(edges, t0: float, t1: float, minimum: int = 10) -> float:
    """Mean frequency of the rising edges inside [t0, t1], from the first to the last of them."""
    edges = _array("edges", edges)
    _increasing("edges", edges)
    if not (np.isfinite(t0) and np.isfinite(t1)) or t1 <= t0:
        raise ValueError("the window is empty")
    inside = edges[(edges >= t0) & (edges <= t1)]
    if len(inside) < minimum:
        raise ValueError(f"{len(inside)} edges in [{t0:.3e}, {t1:.3e}], need {minimum}")
    return float((len(inside) - 1) / (inside[-1] - inside[0]))


def window_drift(edges, t0: float, t1: float, minimum: int = 4) -> float:
    """Relative change of frequency from the first half of [t0, t1] to the second."""
    middle = 0.5 * (t0 + t1)
    first = window_frequency(edges, t0, middle, minimum)
    second = window_frequency(edges, middle, t1, minimum)
    return second / first - 1


def filter_half_values(f, v_in, v_sense, v_ctl) -> dict:
    """R, C1, C2, R3 and C3 of a filter half from its AC response to one ampere into the pump node.

    The ratios sense/in and ctl/in give the time constants R C1 and R3 C3 at
    every frequency. With those known, the input admittance is linear in the
    three capacitors, which a least-squares fit over all frequencies gives.
    """
    f = _array("f", f)
    v_in, v_sense, v_ctl = (np.asarray(v, dtype=complex) for v in (v_in, v_sense, v_ctl))
    for name, v in (("v_in", v_in), ("v_sense", v_sense), ("v_ctl", v_ctl)):
        if v.ndim != 1 or len(v) != len(f) or not np.all(np.isfinite(v)):
            raise ValueError(f"{name} must be finite and as long as f")
    if len(f) < 3 or np.any(f <= 0):
        raise ValueError("need three or more positive frequencies")
    s = 2j * np.pi * f

    # time constants from the two transfer ratios
    tau1 = np.median(((v_in / v_sense - 1) / s).real)
    tau3 = np.median(((v_in / v_ctl - 1) / s).real)
    if not (tau1 > 0 and tau3 > 0):
        raise ValueError("the sense and control nodes do not lag the pump node")

    # capacitors from the admittance
    admittance = 1 / v_in
    basis = np.column_stack((s / (1 + s * tau1), s, s / (1 + s * tau3)))
    stacked = np.vstack((basis.real, basis.imag))
    target = np.concatenate((admittance.real, admittance.imag))
    weights = 1 / np.abs(np.concatenate((admittance, admittance)))
    (c1, c2, c3), *_ = np.linalg.lstsq(stacked * weights[:, None], target * weights, rcond=None)
    if min(c1, c2, c3) <= 0:
        raise ValueError("the fit gives a capacitor that is not positive")
    return {"r": tau1 / c1, "c1": c1, "c2": c2, "r3": tau3 / c3, "c3": c3}


def pair_check(control_lead: float, control_lag: float, error_lead, error_lag, predicted) -> dict:
    """Judges the two ten-cycle runs by their difference.

    control_lead and control_lag are each run's mean control voltage over the
    judged cycles less its value before them. The run with the reference ahead
    must raise the control more than the run with it behind, and the difference of their phase errors at the divider
    edges must fall from its start by the model's prediction for the same
    cycles within a factor of two. A dead ring keeps the start difference, a
    reversed ring makes it grow, and swapped UP and DN turn the control
    difference negative.
    """
    error_lead = _array("error_lead", error_lead)
    error_lag = _array("error_lag", error_lag)
    predicted = _array("predicted", predicted)
    _same_length(error_lead=error_lead, error_lag=error_lag, predicted=predicted)
    if len(predicted) < 2:
        raise ValueError("need at least two cycles")
    if not (np.isfinite(control_lead) and np.isfinite(control_lag)):
        raise ValueError("the control moves must be finite")
    difference = error_lead - error_lag
    predicted_fall = predicted[0] - predicted[-1]
    if not predicted_fall > 0:
        raise ValueError("the model predicts no fall of the difference")
    ratio = float((difference[0] - difference[-1]) / predicted_fall)
    control_difference = float(control_lead - control_lag)
    return {"control_difference": control_difference, "start_difference": float(difference[0]),
            "end_difference": float(difference[-1]), "fall_ratio": ratio,
            "passed": bool(control_difference > 0 and 0.5 <= ratio <= 2.0)}


_REVERSAL = re.compile(r"^Error: time reversal \((\S+)->(\S+)\) in Icarus Shim VPI!\s*$")
_BEHIND = "XSPICE time is behind vtime:"


def cosim_skews(log: str) -> tuple[list[float], str]:
    """Times by which the co-simulated logic ran ahead of ngspice, and the log without those lines.

    d_cosim cannot take the logic back when ngspice rejects a time step, so the
    logic may run ahead by up to one rejected step. The Icarus shim then prints a
    time reversal, and d_cosim reports both times on the lines after its message.
    """
    skews = []
    kept = []
    lines = log.splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.startswith("Error: time reversal"):
            match = _REVERSAL.match(line)
            if not match:
                raise ValueError(f"unparsed co-simulation line: {line!r}")
            skews.append(float(match.group(1)) - float(match.group(2)))
            index += 1
            continue
        if line.rstrip().endswith(_BEHIND):
            pair = lines[index + 1:index + 3]
            found = [re.match(rf"^{name}\s+(\S+)\s*$", text) for name, text in zip(("XSPICE", "Cosim"), pair)]
            if len(pair) < 2 or not all(found):
                raise ValueError(f"the co-simulation report after line {index + 1} has no XSPICE and Cosim times")
            spice_time, logic_time = (float(match.group(1)) for match in found)
            skews.append(logic_time - spice_time)
            kept.append(line)
            kept.extend(pair)
            index += 3
            continue
        kept.append(line)
        index += 1
    if not all(np.isfinite(skews)):
        raise ValueError("a co-simulation report has a time that is not a number")
    if any(skew < 0 for skew in skews):
        raise ValueError("a co-simulation report has the logic behind ngspice")
    return skews, "\n".join(kept)
