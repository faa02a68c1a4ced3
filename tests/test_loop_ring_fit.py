"""The loop bench's ring sweeps, ring fit and core-ring offset on synthetic edges."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import loop  # noqa: E402
import measure  # noqa: E402

F = 700e6


def edges_of(frequency, stop: float, dt: float = 1e-12) -> np.ndarray:
    """Rising edges of a ring whose frequency follows frequency(t), from its integrated phase."""
    t = np.arange(0.0, stop, dt)
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (frequency(t[1:]) + frequency(t[:-1])) * dt)))
    cycles = np.arange(1, int(phase[-1]) + 1)
    return np.interp(cycles, phase, t)


def settling(start_error: float, tau: float, start: float = 0.0):
    """Relative frequency of a ring enabled at start whose bias settles from start_error."""
    return lambda t: 1 + start_error * np.exp(-np.maximum(t - start, 0.0) / tau)


def sweep_frequency(schedule, plateau, lead, ring, start_error=0.0, tau=70e-9):
    """Frequency against time of a ring deck stepping through the schedule's controls."""
    length, _ = plateau
    levels = [ring(control) for _, control in schedule]

    def frequency(t):
        index = np.clip(((t - lead) // length).astype(int), 0, len(levels) - 1)
        return np.asarray(levels)[index] * settling(start_error, tau)(t)
    return frequency


def linear_ring(control):
    return F + 500e6 * (control - 0.9)


# window_drift

def test_window_drift_reads_a_known_step():
    edges = np.concatenate((np.arange(1, 71) / F, 70 / F + np.arange(1, 71) / (1.001 * F)))
    assert measure.window_drift(edges, 0.5 / F, 140 / F) == pytest.approx(1e-3, rel=2e-2)


@pytest.mark.parametrize("ratio", [0.999, 1.002])
def test_window_drift_has_the_sign_and_size_of_the_change(ratio):
    edges = np.concatenate((np.arange(1, 71) / F, 70 / F + np.arange(1, 71) / (ratio * F)))
    assert measure.window_drift(edges, 0.5 / F, 140 / F) == pytest.approx(ratio - 1, rel=2e-2)


def test_window_drift_of_a_steady_ring_is_zero():
    edges = np.arange(1, 200) / F
    assert abs(measure.window_drift(edges, 10e-9, 200e-9)) < 1e-9


@pytest.mark.parametrize("edges", [np.arange(1, 4) / F, np.array([1e-9, np.nan, 3e-9, 4e-9, 5e-9, 6e-9]),
                                   np.arange(200, 0, -1) / F])
def test_window_drift_fails_on_too_few_or_garbled_edges(edges):
    with pytest.raises(ValueError):
        measure.window_drift(edges, 0.0, 1e-6)


# one short run of the ring

RUN = loop.FIT_RUN


def test_a_settled_run_gives_the_ring_at_its_control():
    for control in (0.89, 0.9, 0.91):
        edges = edges_of(lambda t, c=control: np.full_like(t, linear_ring(c)), RUN[0])
        frequency = loop.run_frequency(edges, RUN, loop.PROBE_DRIFT_LIMIT, "probe")
        assert frequency == pytest.approx(linear_ring(control), rel=3e-6)


def test_a_run_from_its_operating_point_as_the_ring_deck_showed_passes_the_probe_limit():
    # 3 % fast at the start, settled within 0.003 % by 10 ns (ring deck at tt, started at its operating point)
    edges = edges_of(lambda t: F * settling(0.03, 1.2e-9)(t), RUN[0])
    assert loop.run_frequency(edges, RUN, loop.PROBE_DRIFT_LIMIT, "probe") == pytest.approx(F, rel=2e-5)


@pytest.mark.parametrize("start_error", [0.014, -0.014])
def test_a_ring_settling_as_after_an_enable_kick_fails_either_way(start_error):
    edges = edges_of(lambda t: F * settling(start_error, 70e-9)(t), RUN[0])
    with pytest.raises(loop.BenchError, match="still settles"):
        loop.run_frequency(edges, RUN, loop.PROBE_DRIFT_LIMIT, "probe")


def test_a_stopped_ring_fails():
    edges = edges_of(lambda t: np.where(t < 20e-9, F, 1e3), RUN[0])
    with pytest.raises(loop.BenchError, match="no steady oscillation"):
        loop.run_frequency(edges, RUN, loop.PROBE_DRIFT_LIMIT, "probe")


def test_the_band_pick_reads_to_its_one_percent():
    edges = edges_of(lambda t: np.full_like(t, 650e6), loop.BAND_RUN[0], 2e-12)
    assert loop.run_frequency(edges, loop.BAND_RUN, loop.BAND_DRIFT_LIMIT, "band") == pytest.approx(650e6, rel=1e-4)


# the fitted table

def test_probes_replace_tuning_points_inside_their_span():
    tuning = [(0.6, 600e6), (0.75, 650e6), (0.9, 705e6), (1.05, 750e6), (1.2, 800e6)]
    probes = [(0.89, 696e6), (0.9, 701e6), (0.91, 706e6)]
    controls, freqs = loop.fit_table(tuning, probes)
    assert list(controls) == [0.6, 0.75, 0.89, 0.9, 0.91, 1.05, 1.2]
    assert freqs[3] == 701e6


def test_a_fit_without_probes_fails():
    with pytest.raises(loop.BenchError):
        loop.fit_table([(0.6, 600e6), (1.2, 800e6)], [])


def test_scaled_preset_scales_both_ways():
    controls = np.array([0.8, 0.9, 1.0])
    freqs = np.array([650e6, 700e6, 750e6])
    (_, faster), fast_preset = loop.scaled_preset((controls, freqs), 2e-3)
    (_, slower), slow_preset = loop.scaled_preset((controls, freqs), -2e-3)
    assert faster == pytest.approx(1.002 * freqs)
    assert slower == pytest.approx(0.998 * freqs)
    assert fast_preset < slow_preset


def test_scaled_preset_fails_when_the_channel_leaves_the_table():
    with pytest.raises(loop.BenchError):
        loop.scaled_preset((np.array([0.8, 1.0]), np.array([650e6, 702e6])), -0.01)


# the core ring against the fit

TABLE = (np.array([0.85, 0.9, 0.95]), np.array([linear_ring(0.85), linear_ring(0.9), linear_ring(0.95)]))


def core_reading(ratio, start_error, control=0.9, tau=27e-9):
    """The transistor slice's reading of a core ring ratio times the fit, settling from start_error."""
    frequency = lambda t: ratio * linear_ring(control) * settling(start_error, tau, 0.0)(t)  # noqa: E731
    edges = edges_of(frequency, loop.TRANSISTOR_SLICE_LENGTH)
    t = np.linspace(0, loop.TRANSISTOR_SLICE_LENGTH, 5000)
    return loop.window_reading(t, edges, np.full_like(t, control), "transistor slice")


@pytest.mark.parametrize("ratio", [1.0003, 0.9994])
def test_offset_of_a_settled_core_ring(ratio):
    offsets = loop.ring_offsets(core_reading(ratio, 0.001), TABLE)
    for part in ("window", "first", "second"):
        assert offsets[part] == pytest.approx(ratio - 1, abs=2e-5)


def test_offset_is_twice_as_large_for_twice_the_error():
    small = loop.ring_offsets(core_reading(1.0004, 0.0), TABLE)
    large = loop.ring_offsets(core_reading(1.0008, 0.0), TABLE)
    assert large["window"] == pytest.approx(2 * small["window"], rel=1e-2)


def test_a_core_ring_still_settling_splits_the_halves():
    # a time constant twice the one at ss
    offsets = loop.ring_offsets(core_reading(1.0, 0.014, tau=150e-9), TABLE)
    assert offsets["first"] > offsets["second"] > 0
    assert offsets["first"] - offsets["second"] > loop.RING_SETTLE_LIMIT
    rising = loop.ring_offsets(core_reading(1.0, -0.014, tau=150e-9), TABLE)
    assert rising["second"] - rising["first"] > loop.RING_SETTLE_LIMIT


@pytest.mark.parametrize("start_error", [0.006, -0.006])
def test_a_core_ring_settling_as_at_ss_has_settled_in_the_window(start_error):
    offsets = loop.ring_offsets(core_reading(1.0, start_error, tau=76e-9), TABLE)
    assert abs(offsets["second"] - offsets["first"]) < 0.5 * loop.RING_SETTLE_LIMIT
    assert abs(offsets["window"]) < 0.5 * loop.RING_OFFSET_LIMIT_PCT / 100


def test_offset_takes_the_control_the_core_saw():
    # the core ring sits 2 mV above the lock voltage and runs just as the fit predicts there
    reading = core_reading(1.0, 0.0, control=0.902)
    offsets = loop.ring_offsets(reading, TABLE)
    assert offsets["window"] == pytest.approx(0.0, abs=1e-6)
    assert reading["window"]["control"] == pytest.approx(0.902)
    assert reading["window"]["frequency"] / linear_ring(0.9) - 1 == pytest.approx(1e6 / F, rel=1e-3)


def test_a_slice_without_ring_edges_in_the_window_fails():
    t = np.linspace(0, loop.TRANSISTOR_SLICE_LENGTH, 100)
    with pytest.raises(loop.BenchError, match="transistor slice"):
        loop.window_reading(t, np.arange(1, 30) / F, np.full_like(t, 0.9), "transistor slice")


def test_a_slice_too_short_for_the_window_fails():
    t = np.linspace(0, 95e-9, 100)
    with pytest.raises(loop.BenchError, match="transistor slice"):
        loop.window_reading(t, np.arange(1, 60) / F, np.full_like(t, 0.9), "transistor slice")


def test_window_lies_inside_the_slice_and_after_the_start():
    assert 0.0 < loop.RING_WINDOW[0] < loop.RING_WINDOW[1] < loop.TRANSISTOR_SLICE_LENGTH


# the whole fit on a synthetic ring

def banded_ring(band, control):
    """A ring whose band 4 makes the channel at 0.885 V, with some curvature."""
    return 600e6 + 33e6 * band + 520e6 * (control - 0.9) - 150e6 * (control - 0.9) ** 2


def fake_runs(monkeypatch, start_error=0.0, tau=1.2e-9, calls=None):
    def ring_runs(corner, name, points, run, step=loop.RING_STEP, drift_limit=loop.BAND_DRIFT_LIMIT):
        if calls is not None:
            calls.append((name, list(points), run, step))
        freqs, decks = [], []
        for band, control in points:
            level = banded_ring(band, control)
            edges = edges_of(lambda t: level * settling(start_error, tau)(t), run[0], 2e-12)
            freqs.append(loop.run_frequency(edges, run, drift_limit, name))
            t = np.linspace(0.0, run[0], 100)
            decks.append({"edges": edges, "t": t, "bias_line": np.full_like(t, 0.7)})
        return freqs, decks
    monkeypatch.setattr(loop, "ring_runs", ring_runs)
    monkeypatch.setattr(loop, "Corner", None)


def test_fit_reaches_the_channel_from_short_runs(monkeypatch, capsys):
    calls = []
    fake_runs(monkeypatch, calls=calls)
    corner = type("FakeCorner", (), {"vdd": 1.71})()
    band, vlock, kvco, table, deck = loop.lock_point(corner)
    assert band == 4
    assert banded_ring(4, vlock) / loop.F_TARGET - 1 == pytest.approx(0.0, abs=loop.FIT_TOLERANCE)
    assert kvco == pytest.approx(520e6 - 300e6 * (vlock - 0.9), rel=5e-3)
    assert "fit_converged = 1" in capsys.readouterr().out
    assert np.interp(vlock, *table) == pytest.approx(banded_ring(4, vlock), rel=5e-5)
    # every run is one point of its own process, and only the band pick takes the coarse step
    assert all(len(points) == 1 for _, points, _, _ in calls)
    assert sorted(points[0][0] for name, points, _, _ in calls if name.startswith("ring_band")) == list(range(8))
    assert all(step == loop.RING_STEP for name, _, _, step in calls if not name.startswith("ring_band"))
    assert all(run == loop.FIT_RUN for name, _, run, _ in calls if not name.startswith("ring_band"))


def test_the_table_holds_one_probe_round(monkeypatch):
    fake_runs(monkeypatch)
    corner = type("FakeCorner", (), {"vdd": 1.71})()
    band, vlock, kvco, (controls, freqs), deck = loop.lock_point(corner)
    inside = controls[(controls > min(loop.TUNING_CONTROLS)) & (controls < max(loop.TUNING_CONTROLS))]
    probes = [v for v in inside if abs(v - vlock) <= loop.PROBE + 1e-9]
    assert len(probes) == 3
    assert vlock in list(controls)


def test_fit_fails_on_a_ring_that_still_settles(monkeypatch):
    fake_runs(monkeypatch, start_error=0.014, tau=70e-9)
    corner = type("FakeCorner", (), {"vdd": 1.71})()
    with pytest.raises(loop.BenchError, match="settles"):
        loop.lock_point(corner)


# the bias line of either deck

def test_bias_line_reading_gives_its_start_and_window_mean():
    t = np.linspace(0.0, loop.TRANSISTOR_SLICE_LENGTH, 3001)
    bias_line = 0.714 - 0.008 * np.exp(-t / 70e-9)
    reading = loop.bias_line_reading(t, bias_line, "ring deck")
    assert reading["start"] == pytest.approx(0.706)
    window = (t >= loop.RING_WINDOW[0]) & (t <= loop.RING_WINDOW[1])
    assert reading["window"] == pytest.approx(bias_line[window].mean(), abs=2e-6)
    assert 0.706 < reading["window"] < 0.714


def test_bias_lines_apart_read_apart_in_either_order():
    t = np.linspace(0.0, loop.TRANSISTOR_SLICE_LENGTH, 3001)
    low = loop.bias_line_reading(t, np.full_like(t, 0.7066), "ring deck")
    high = loop.bias_line_reading(t, np.full_like(t, 0.7145), "transistor slice")
    assert high["window"] - low["window"] == pytest.approx(7.9e-3)
    assert low["window"] - high["window"] == pytest.approx(-7.9e-3)


@pytest.mark.parametrize("case", ["nan", "short", "late", "length"])
def test_a_garbled_or_short_bias_line_fails(case):
    t = np.linspace(0.0, loop.TRANSISTOR_SLICE_LENGTH, 3001)
    bias_line = np.full_like(t, 0.71)
    if case == "nan":
        bias_line[500] = np.nan
    elif case == "short":
        t, bias_line = t[:200], bias_line[:200]
    elif case == "late":
        t = t + 1e-9
    else:
        bias_line = bias_line[:-1]
    with pytest.raises(loop.BenchError):
        loop.bias_line_reading(t, bias_line, "ring deck")


# one maximum step for the ring sweeps and the transistor runs

class DeckCorner:
    vdd = 1.89
    workdir = Path("/nonexistent")

    def __init__(self):
        self.decks = []

    def preamble(self, title):
        return f"{title}\n.include header.spice\n.include cells.spice\nVdd vdd 0 {self.vdd}\n"

    def run(self, deck_text, folder, name):
        self.decks.append(deck_text)
        raise StopIteration


def maximum_step(deck: str) -> float:
    lines = [line.split() for line in deck.splitlines() if line.startswith("tran ")]
    assert len(lines) == 1
    return float(lines[0][4])


def probe_deck() -> str:
    return loop.ring_deck(DeckCorner(), [(0, 0.83)], loop.FIT_RUN[0], "ring_probe0_0", loop.RING_STEP)


def test_a_ring_deck_starts_each_point_at_its_operating_point():
    deck = loop.ring_deck(DeckCorner(), [(3, 0.8), (3, 0.9)], loop.FIT_RUN[0], "ring_tuning", loop.RING_STEP)
    assert "Vring_en ring_en 0 1.89" in deck
    assert "pwl" not in deck
    assert ".ic v(xring.p0)=0" in deck and "v(xring.n0)=1.8900" in deck
    # the bias line's bypass closed, as in the first microseconds after an enable
    assert "v(xring.timer)=1.8900" in deck
    assert "rshunt=1e+09" in deck and ".options klu" in deck
    assert deck.count("\ntran ") == 2 and "alter Vctl dc = 0.900000" in deck
    assert "ring_tuning_1_waves.txt" in deck


def test_every_transient_deck_the_bench_writes_uses_klu():
    corner = DeckCorner()
    decks = [probe_deck(), loop.pump_deck(corner, 12)]
    for form in ("transistor", "settling"):
        decks.append(loop.slice_deck(corner, SETUP, Path("core.sp"), form)[0])
    for deck in decks:
        assert ".options klu" in deck.lower()
        assert ".noise" not in deck and "\nnoise " not in deck


def test_the_transistor_decks_start_the_ring_at_its_operating_point():
    deck, _ = loop.slice_deck(DeckCorner(), SETUP, Path("core.sp"), "transistor")
    assert "Vring_en ring_en 0 1.89" in deck
    assert ".ic v(xcore.xring.p0)=0" in deck
    settling, _ = loop.slice_deck(DeckCorner(), SETUP, Path("core.sp"), "settling")
    assert "xring" not in settling.split(".control")[0].replace("xcore.xring", "") or ".ic v(xcore.xring" not in settling


SETUP = {"band": 0, "vlock": 0.83, "trim": 9, "table": (np.array([0.7, 0.9]), np.array([650e6, 750e6]))}


def test_the_transistor_slice_runs_at_the_probe_sweeps_step():
    deck, extra = loop.slice_deck(DeckCorner(), SETUP, Path("core.sp"), "transistor")
    assert "xring.bias_line" in extra
    assert maximum_step(deck) == pytest.approx(maximum_step(probe_deck()), rel=1e-3)
    assert maximum_step(deck) < 0.5 * loop.STEP


def test_the_settling_slice_keeps_its_own_step_and_moves_no_charge():
    deck, extra = loop.slice_deck(DeckCorner(), SETUP, Path("core.sp"), "settling")
    assert extra == ""
    assert "echo trim 0 >> logic_config.txt" in deck
    # the behavioural ring is enabled after the pump's trimmed sources are up
    assert f"pwl(0 0 {loop.OSCILLATOR_START:.4e} 0" in deck
    assert maximum_step(deck) == pytest.approx(loop.SETTLING_STEP, rel=1e-3)
    assert maximum_step(deck) != pytest.approx(maximum_step(probe_deck()), rel=1e-3)



def test_each_ring_process_runs_in_a_folder_of_its_own():
    # processes side by side each write their standard cells into their folder
    class Recording(DeckCorner):
        folders = []

        def run(self, deck_text, folder, name):
            self.folders.append(folder)
            raise StopIteration
    corner = Recording()
    for name in ("ring_band0", "ring_band1"):
        with pytest.raises(StopIteration):
            loop.ring_runs(corner, name, [(0, 0.9)], loop.BAND_RUN, loop.STEP)
    assert len(set(corner.folders)) == 2
