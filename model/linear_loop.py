"""Linear phase-domain model of the loop's common mode."""
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

from bench.measure import lock_us

F_REF = 32e6
N_NOMINAL = 21.9
I_P_NOMINAL = 100e-6
K_VCO_NOMINAL = 250e6
PEDESTAL_PERIODS = 1.5

# The model locks within 3 us to leave margin under the specification's 4 us on transistors.
LOCK_TARGET_US = 3.0


@dataclass(frozen=True)
class Filter:
    """The common-mode filter, the two halves in parallel."""
    c1: float = 160e-12
    r: float = 7.35e3
    c2: float = 2.66e-12
    r3: float = 5e3
    c3: float = 2.6e-12


@dataclass(frozen=True)
class Loop:
    i_p: float = I_P_NOMINAL
    k_vco: float = K_VCO_NOMINAL
    n: float = N_NOMINAL
    f_ref: float = F_REF
    network: Filter = Filter()

    @property
    def t_vco(self) -> float:
        return 1 / (self.n * self.f_ref)

    @property
    def lock_error(self) -> float:
        """Phase error at which the pump's UP charge cancels the pedestal."""
        return PEDESTAL_PERIODS * self.t_vco


def filter_matrices(network: Filter) -> tuple[np.ndarray, np.ndarray]:
    """State-space of the filter with state (v_c1, v_c2, v_c3) and the pump current as input.

    The pump drives the C2 node, which also carries R in series with C1 and
    feeds C3 through R3. The ring's control voltage is v_c3.
    """
    c1, r, c2, r3, c3 = network.c1, network.r, network.c2, network.r3, network.c3
    a = np.array([
        [-1 / (r * c1), 1 / (r * c1), 0],
        [1 / (r * c2), -(1 / r + 1 / r3) / c2, 1 / (r3 * c2)],
        [0, 1 / (r3 * c3), -1 / (r3 * c3)],
    ])
    b = np.array([0, 1 / c2, 0])
    return a, b


def transimpedance(network: Filter, f) -> np.ndarray:
    """Control voltage over pump current, v_c3 / i_p, at frequencies f in Hz."""
    a, b = filter_matrices(network)
    s = 2j * np.pi * np.atleast_1d(np.asarray(f, dtype=float))
    systems = s[:, None, None] * np.eye(3) - a
    rhs = np.broadcast_to(b[:, None], (len(s), 3, 1))
    return np.linalg.solve(systems, rhs)[:, 2, 0]


def open_loop(loop: Loop, f) -> np.ndarray:
    """Loop gain I_P K_VCO Z(s) / (N s), with the pump current I_P per unit of phase."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    s = 2j * np.pi * f
    return loop.i_p * loop.k_vco * transimpedance(loop.network, f) / (loop.n * s)


def closed_loop(loop: Loop, f) -> np.ndarray:
    """Reference-to-divider transfer, one at DC."""
    gain = open_loop(loop, f)
    return gain / (1 + gain)


def bandwidth_hz(loop: Loop) -> float:
    """The -3 dB frequency of the closed loop, above its peak."""
    f = np.logspace(3, 9, 6001)
    level = np.abs(closed_loop(loop, f)) ** 2 - 0.5
    above = np.flatnonzero(level > 0)
    if len(above) == 0 or above[-1] == len(f) - 1:
        raise ValueError("no -3 dB crossing between 1 kHz and 1 GHz")
    i = above[-1]

    def excess(frequency):
        return abs(closed_loop(loop, frequency)[0]) ** 2 - 0.5

    return brentq(excess, f[i], f[i + 1], xtol=1.0)


def peaking_db(loop: Loop) -> float:
    f = np.logspace(3, 9, 6001)
    return float(20 * np.log10(np.abs(closed_loop(loop, f)).max()))


def sampled_matrices(loop: Loop) -> tuple[np.ndarray, np.ndarray]:
    """One reference period of the filter and the divider's excess phase.

    The state is (v_c1, v_c2, v_c3, phase), where phase counts the divider's
    cycles gained on the reference, d phase / dt = K_VCO v_c3 / N. The matrix
    exponential carries it exactly over one period. The returned input vector
    takes the pump charge as an impulse into C2 at the cycle's edge.
    """
    a, b = filter_matrices(loop.network)
    augmented = np.zeros((4, 4))
    augmented[:3, :3] = a
    augmented[3, 2] = loop.k_vco / loop.n
    period = expm(augmented / loop.f_ref)
    kick = np.append(b, 0.0)
    return period, kick


def step_response(loop: Loop, start_error: float = 1e-9, cycles: int = 256,
                  lock_error: float | None = None) -> tuple[np.ndarray, np.ndarray]:
    """Per-cycle time and phase error at the PFD after a reference phase step.

    The filter starts at its lock voltage and the reference leads by
    start_error beyond the lock point. The phase error is the one phase_error
    gives on the bench, so it settles at lock_error (1.5 T_VCO by default).
    """
    times, errors, _ = cycle_run(loop, start_error, cycles, lock_error=lock_error)
    return times, errors


def cycle_run(loop: Loop, start_error: float, cycles: int, residual_charge=None,
              lock_error: float | None = None) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Time, phase error and control voltage of each cycle after a reference phase step.

    residual_charge adds a charge to each cycle's pump kick, such as the part
    of the quantization charge that the DAC leaves behind. The control voltage
    is the ring's, v_c3, taken at the cycle's comparison and counted from the
    lock voltage.
    """
    if lock_error is None:
        lock_error = loop.lock_error
    if residual_charge is None:
        residual_charge = np.zeros(cycles)
    residual_charge = np.asarray(residual_charge, dtype=float)
    if residual_charge.shape != (cycles,):
        raise ValueError(f"residual_charge needs {cycles} values")
    period, kick = sampled_matrices(loop)
    state = np.zeros(4)
    errors = np.empty(cycles)
    controls = np.empty(cycles)
    for n in range(cycles):
        errors[n] = lock_error + start_error - state[3] / loop.f_ref
        controls[n] = state[2]
        charge = loop.i_p * (errors[n] - lock_error) + residual_charge[n]
        state = period @ (state + kick * charge)
    times = np.arange(cycles) / loop.f_ref
    return times, errors, controls


def mean_control(loop: Loop, start_error: float, cycles: int) -> float:
    """Mean of the ring's control voltage from the first comparison to the last of cycles.

    The mean, not the end value, shows which way the pump corrected, because the
    control has often turned back within ten cycles. The integral over each period
    is exact, from the matrix exponential of the system bordered by an identity.
    """
    if cycles < 2:
        raise ValueError("need at least two cycles")
    period, kick = sampled_matrices(loop)
    a, _ = filter_matrices(loop.network)
    system = np.zeros((4, 4))
    system[:3, :3] = a
    system[3, 2] = loop.k_vco / loop.n
    bordered = np.zeros((8, 8))
    bordered[:4, :4] = system
    bordered[:4, 4:] = np.eye(4)
    integral = expm(bordered / loop.f_ref)[:4, 4:]
    state = np.zeros(4)
    total = 0.0
    for _ in range(cycles - 1):
        error = start_error - state[3] / loop.f_ref
        state = state + kick * loop.i_p * error
        total += (integral @ state)[2]
        state = period @ state
    return float(total * loop.f_ref / (cycles - 1))


def loop_at(k_vco: float, i_p: float, n: float, half: dict) -> Loop:
    """The loop from measured figures, with the filter half's values made common-mode."""
    network = Filter(c1=2 * half["c1"], r=half["r"] / 2, c2=2 * half["c2"], r3=half["r3"] / 2,
                     c3=2 * half["c3"])
    return Loop(i_p=i_p, k_vco=k_vco, n=n, network=network)


def averaged_response(loop: Loop, start_error: float, times) -> np.ndarray:
    """Phase error beyond the lock point of the continuous-time loop.

    Here the pump delivers its mean current, I_P f_ref times the error.
    """
    a, b = filter_matrices(loop.network)

    # state (v_c1, v_c2, v_c3, error)
    system = np.zeros((4, 4))
    system[:3, :3] = a
    system[:3, 3] = b * loop.i_p * loop.f_ref
    system[3, 2] = -loop.k_vco / (loop.n * loop.f_ref)

    start = np.array([0.0, 0.0, 0.0, start_error])
    return np.array([(expm(system * t) @ start)[3] for t in np.atleast_1d(times)])


def lock_cases() -> list[tuple[str, Loop]]:
    nominal_gain = I_P_NOMINAL * K_VCO_NOMINAL / N_NOMINAL
    cases = [(f"K_VCO {k / 1e6:.0f} MHz/V, untrimmed", Loop(k_vco=k)) for k in (150e6, 250e6, 400e6)]
    for share in (0.8, 1.0, 1.2):
        i_p = share * nominal_gain * N_NOMINAL / K_VCO_NOMINAL
        cases.append((f"trimmed, gain {share:.1f} of nominal", Loop(i_p=i_p)))
    return cases


def lock_table(cycles: int = 256) -> list[tuple[str, Loop, float, float, float | None]]:
    rows = []
    for name, loop in lock_cases():
        times, errors = step_response(loop, 1e-9, cycles)
        rows.append((name, loop, bandwidth_hz(loop), peaking_db(loop), lock_us(times, errors)))
    return rows


def main() -> int:
    print(f"{'case':<32}{'I_P uA':>8}{'K_VCO MHz/V':>13}{'BW MHz':>8}{'peak dB':>9}{'lock us':>9}")
    failed = False
    for name, loop, bandwidth, peaking, lock in lock_table():
        shown = "none" if lock is None else f"{lock:.3f}"
        print(f"{name:<32}{loop.i_p * 1e6:>8.1f}{loop.k_vco / 1e6:>13.0f}"
              f"{bandwidth / 1e6:>8.3f}{peaking:>9.2f}{shown:>9}")
        failed |= lock is None or lock > LOCK_TARGET_US
    return 1 if failed else 0


# Run from the project root as python3 -m model.linear_loop, so bench.measure imports.
if __name__ == "__main__":
    raise SystemExit(main())
