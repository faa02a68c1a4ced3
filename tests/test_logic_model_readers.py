import sys
from importlib import util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "bench" / "logic"))
sys.path.insert(0, str(ROOT / "bench" / "monitor"))

from ring_gain import RingGainError, fit_ring  # noqa: E402
from sweep_results import (SEARCH_CHANNELS_MHZ, SweepError, parse_monitor_windows,  # noqa: E402
                           parse_search, parse_sweep)



def load(name, path):
    spec = util.spec_from_file_location(name, path)
    module = util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic_run = load("logic_run", ROOT / "bench" / "logic" / "run.py")
monitor_run = load("monitor_run", ROOT / "bench" / "monitor" / "run.py")

TRACK_LOCKED = 0x0E
LOSS_OF_LOCK = 1 << 4


def sweep_text(phases=1024, lock_start=3274, lines=None):
    text = [f"phase {k} lock_cycle {lock_start + k} drops 0 status 0x{TRACK_LOCKED:08x}" for k in range(phases)]
    if lines:
        for k, line in lines.items():
            text[k] = line
    return "\n".join(["- Verilator banner"] + text + [f"sweep_phases {phases}"])


# monitor-phase sweep printout

def test_sweep_known_answer():
    result = parse_sweep(sweep_text())
    assert result.misses == []
    assert len(result.phases_at_lock) == 1024


def test_sweep_drop_and_no_lock_are_misses():
    text = sweep_text(lines={5: f"phase 5 lock_cycle 3279 drops 1 status 0x{TRACK_LOCKED:08x}",
                             9: f"phase 9 lock_cycle 3283 drops 0 status 0x{TRACK_LOCKED | LOSS_OF_LOCK:08x}",
                             700: "phase 700 no_lock status 0x00000004"})
    result = parse_sweep(text)
    assert [m.split(":")[0] for m in result.misses] == ["phase 5", "phase 9", "phase 700"]


def test_sweep_state_other_than_track_is_a_miss():
    result = parse_sweep(sweep_text(lines={3: "phase 3 lock_cycle 3277 drops 0 status 0x0000000a"}))
    assert result.misses and result.misses[0].startswith("phase 3")


def test_sweep_counts_phases_at_lock():
    result = parse_sweep(sweep_text(lines={k: f"phase {k} lock_cycle 3072 drops 0 status 0x0000000e"
                                           for k in range(1024)}))
    assert result.phases_at_lock == {0}


@pytest.mark.parametrize("text", [
    sweep_text(phases=1023),
    sweep_text().replace("sweep_phases 1024", ""),
    sweep_text(lines={17: "phase 17 lock_cycle ?? drops 0 status 0x0000000e"}),
    sweep_text(lines={18: "phase 17 lock_cycle 3291 drops 0 status 0x0000000e"}),
    "",
])
def test_sweep_garbled_or_short_fails(text):
    with pytest.raises(SweepError):
        parse_sweep(text)


# ring gain around the channel

def test_ring_fit_known_answer():
    gain, lock, f_channel = 300e6, 0.93, 700.8e6
    controls = [0.88, 0.93, 0.98]
    freqs = [f_channel + gain * (v - lock) for v in controls]
    fit = fit_ring(controls, freqs, f_channel)
    assert fit.lock_voltage == pytest.approx(lock, abs=1e-9)
    assert fit.gain_at_lock == pytest.approx(gain, rel=1e-9)
    assert fit.frequency(fit.control_for(0.02)) == pytest.approx(1.02 * f_channel, rel=1e-9)
    assert fit.frequency(fit.control_for(-0.005)) == pytest.approx(0.995 * f_channel, rel=1e-9)


def test_ring_fit_curvature_gives_the_local_gain():
    # f = 700.8 MHz + 300 MHz/V (v - 0.93) + 200 MHz/V^2 (v - 0.93)^2, in any order of points
    controls = [0.98, 0.88, 0.93]
    freqs = [700.8e6 + 300e6 * (v - 0.93) + 200e6 * (v - 0.93) ** 2 for v in controls]
    fit = fit_ring(controls, freqs, 700.8e6)
    assert fit.gain_at_lock == pytest.approx(300e6, rel=1e-6)
    assert fit.gain_at_lock != pytest.approx(600e6, rel=0.1)


@pytest.mark.parametrize("controls, freqs", [
    ([0.88, 0.93, 0.98], [715.8e6, 700.8e6, 685.8e6]),
    ([0.88, 0.93], [685.8e6, 700.8e6]),
    ([0.88, 0.93, 0.98], [685.8e6, float("nan"), 715.8e6]),
    ([0.88, 0.88, 0.98], [685.8e6, 690e6, 715.8e6]),
    ([0.88, 0.93, 0.98], [600e6, 610e6, 620e6]),
    ([0.88, 0.93, 0.98], [685.8e6, 0.0, 715.8e6]),
])
def test_ring_fit_refuses_doubtful_points(controls, freqs):
    with pytest.raises(RingGainError):
        fit_ring(controls, freqs, 700.8e6)


# monitor boundary bench printout

def test_monitor_windows_clean_known_answer():
    misses = parse_monitor_windows((CASES / "monitor_window_clean.log").read_text())
    assert misses == {1011: [], 1012: [], 1036: [], 1037: []}


def test_monitor_windows_inclusive_threshold_misses_both_inner_counts():
    misses = parse_monitor_windows((CASES / "monitor_window_inclusive.log").read_text())
    assert [count for count, found in misses.items() if found] == [1012, 1036]
    assert all(len(misses[count]) == 3 for count in (1012, 1036))


def test_monitor_windows_late_pulse_is_a_miss():
    text = (CASES / "monitor_window_clean.log").read_text().replace(
        "count 1037 window 1 last_count 1037 flag 1 pulses 1", "count 1037 window 1 last_count 1037 flag 1 pulses 0")
    assert parse_monitor_windows(text)[1037] and not parse_monitor_windows(text)[1011]


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("monitor_windows 12", ""),
    lambda t: t.replace("monitor count 1036 window 2 last_count 1036 flag 0 pulses 0\n", ""),
    lambda t: t.replace("flag 0 pulses 0", "flag x pulses 0", 1),
    lambda t: t + "\nmonitor count 1011 window 0 last_count 1011 flag 1 pulses 1",
    lambda t: "",
])
def test_monitor_windows_garbled_or_short_fails(edit):
    with pytest.raises(SweepError):
        parse_monitor_windows(edit((CASES / "monitor_window_clean.log").read_text()))


# band search printout

def search_text(bands, end=True):
    lines = [f"search table {t} channel_mhz {m} freq 0x{logic_run.channel_word(m):08X} band {b}"
             for (t, m), b in bands.items()]
    return "\n".join(lines + ([f"search_channels {2 * len(SEARCH_CHANNELS_MHZ)}"] if end else []))


def nearest_bands():
    return {(t, m): 1 for t in (0, 1) for m in SEARCH_CHANNELS_MHZ}


def test_band_reaches_the_slow_table_edges():
    # Slow band 1 spans 582.5 to 717.5 MHz over the control window.
    assert logic_run.band_reaches(1, 1, 716) and not logic_run.band_reaches(1, 1, 718)
    assert logic_run.band_reaches(1, 2, 674) and not logic_run.band_reaches(1, 2, 672)
    assert logic_run.band_reaches(0, 2, 800) and not logic_run.band_reaches(0, 0, 800)


def test_search_known_answer():
    # Band 1 everywhere: nominal band 1 tops out at 751.75 MHz and slow band 1 at 717.5 MHz.
    text = search_text(nearest_bands()).replace("table 0 channel_mhz 650 freq 0x01450000 band 1",
                                                "table 0 channel_mhz 650 freq 0x01450000 no_band status 0x00000002")
    text = text.replace("table 1 channel_mhz 614 freq 0x01330000", "table 1 channel_mhz 614 freq 0x01328000")
    nominal, slow = parse_search(text, logic_run.band_reaches, logic_run.channel_word)
    assert nominal == ["650 MHz: search did not finish"] + [f"{m} MHz: band 1 cannot reach it"
                                                           for m in range(752, 801, 2)]
    assert slow == ["614 MHz: run at FREQ 0x01328000, not 0x01330000"] + [f"{m} MHz: band 1 cannot reach it"
                                                                       for m in range(718, 801, 2)]


def test_channel_words():
    # 600 MHz is N.F = 18.75 and 614 MHz is 19.1875.
    assert logic_run.channel_word(600) == (18 << 20) | 786432
    assert logic_run.channel_word(614) == (19 << 20) | 196608
    assert logic_run.channel_word(800) == 25 << 20


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("search_channels 202", ""),
    lambda t: "\n".join(line for line in t.splitlines() if "table 1 channel_mhz 700 " not in line),
    lambda t: t.replace("0x015E0000 band 1", "0x015E0000 band ?"),
    lambda t: t.replace("freq 0x015E0000 band 1", "band 1"),
    lambda t: t + "\nsearch table 0 channel_mhz 600 freq 0x012C0000 band 0",
])
def test_search_garbled_or_short_fails(edit):
    with pytest.raises(SweepError):
        parse_search(edit(search_text(nearest_bands())), logic_run.band_reaches, logic_run.channel_word)


# cocotb results file

def test_results_file_known_answer():
    cases = logic_run.testcases(CASES / "logic_results_known.xml", "test_cases")
    assert [(name, passed) for name, passed, _ in cases] == [("cold_start_21_9", True), ("dac_at_half", False)]
    assert "cal_out_of_range" in cases[1][2]
    assert [n for n, _, _ in logic_run.testcases(CASES / "logic_results_known.xml", "test_reset")] == \
        ["outputs_after_reset"]


def test_results_file_garbled_or_missing_fails():
    with pytest.raises(logic_run.BenchError):
        logic_run.testcases(CASES / "logic_results_garbled.xml", "test_cases")
    with pytest.raises(logic_run.BenchError):
        logic_run.testcases(CASES / "no_such_results.xml", "test_cases")


def test_every_case_is_listed():
    names = logic_run.expected_tests("test_cases")
    assert len(names) >= 13
    assert "dac_at_half" in names and "heating_drift" in names


# bias_gen ports for the monitor's ring deck

def test_bias_outputs_follow_the_netlist(tmp_path):
    netlist = tmp_path / "netlist.sp"
    netlist.write_text(".subckt other a b\n.ends\n.subckt bias_gen en ib_ring ib_ota ib_cmp\n"
                       "+ ib_buf ib_dump ib_preset vdd vss\n.ends\n")
    assert monitor_run.bias_outputs(netlist) == ["ib_ring", "ib_ota", "ib_cmp", "ib_buf", "ib_dump", "ib_preset"]
    netlist.write_text(".subckt bias_gen en ib_ota vdd vss\n.ends\n")
    with pytest.raises(monitor_run.BenchError):
        monitor_run.bias_outputs(netlist)
    netlist.write_text(".subckt ring_vco va vb\n.ends\n")
    with pytest.raises(monitor_run.BenchError):
        monitor_run.bias_outputs(netlist)


# reset test on stand-in tops

@pytest.mark.parametrize("top, unknown", [("logic_reset_two_unknown.sv", ["band", "locked"]),
                                          ("logic_reset_all_known.sv", [])])
def test_reset_test_counts_unknown_outputs(tmp_path, top, unknown):
    import json
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=[CASES / top], hdl_toplevel="simsplit_logic", build_dir=tmp_path / "build",
                 timescale=("1ps", "1fs"), build_args=["-g2012"], log_file=tmp_path / "build.log")
    results = tmp_path / "results.jsonl"
    # Under pytest the runner exits when the reset test fails, which it must with unknown outputs.
    failed = False
    try:
        runner.test(test_module="test_reset", hdl_toplevel="simsplit_logic", build_dir=tmp_path / "build",
                    test_dir=ROOT / "bench" / "logic", results_xml=str(tmp_path / "results.xml"),
                    extra_env={"LOGIC_RESULTS": str(results)}, log_file=tmp_path / "test.log")
    except SystemExit:
        failed = True
    assert failed == bool(unknown)
    entries = [json.loads(line) for line in results.read_text().splitlines()]
    assert len(entries) == 1
    assert entries[0]["unknown_outputs"] == len(unknown)
    assert entries[0]["outputs"] == unknown
