import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from bench import split_bench  # noqa: E402
from bench.simulation import BenchError  # noqa: E402

STEP = 10e-12
PULSE = 2e-9


def waves(charges: dict) -> tuple:
    """Each chain's current as a 2 ns pulse 1 ns after the reference edge of each cycle.

    charges maps (voltage, half, code) to coulombs.
    """
    time = np.arange(0, split_bench.STOP + STEP, STEP)
    currents = {}
    for voltage in split_bench.VOLTAGES:
        for half in split_bench.HALVES:
            current = np.zeros_like(time)
            for k, code in enumerate(split_bench.CYCLES):
                if code == 0:
                    continue
                start = split_bench.edge_time(k) + 1e-9
                on = (time >= start) & (time < start + PULSE)
                current[on] = charges[(voltage, half, code)] / PULSE
            currents[f"i(vhalf_{half}_{split_bench.chain_tag(half, voltage)})"] = current
    return time, currents


def write(path: Path, time, currents: dict, names=None) -> Path:
    names = names or split_bench.current_names()
    columns = [time] + [currents[name] for name in split_bench.current_names()]
    lines = [" ".join(["time"] + names)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def uniform(a31=-150e-15, b31=-150e-15, a32=155e-15, b32=155e-15) -> dict:
    charges = {}
    for voltage in split_bench.VOLTAGES:
        charges.update({(voltage, "a", 31): a31, (voltage, "b", 31): b31,
                        (voltage, "a", -32): a32, (voltage, "b", -32): b32})
    return charges


def test_known_charges_and_mismatch(tmp_path):
    path = write(tmp_path / "currents.txt", *waves(uniform(b31=-150.3e-15)))
    time, currents = split_bench.read_currents(path, split_bench.current_names())
    result = split_bench.figures(time, currents)
    assert result["charges"][(0.9, "a", 31)] == pytest.approx(-150e-15, abs=0.01e-15)
    assert result["charges"][(0.9, "b", 31)] == pytest.approx(-150.3e-15, abs=0.01e-15)
    assert result["charges"][(1.35, "a", -32)] == pytest.approx(155e-15, abs=0.01e-15)
    assert result["mismatch"][(0.45, 31)] == pytest.approx(100 * 0.3 / 150.15, abs=1e-3)
    assert result["mismatch"][(0.45, -32)] == pytest.approx(0, abs=1e-3)
    assert result["by_voltage"][0.9] == pytest.approx(0.1998, abs=1e-3)


def test_factor_of_two_between_halves():
    assert split_bench.mismatch_pct(-150e-15, -75e-15) == pytest.approx(66.667, abs=0.01)
    assert split_bench.mismatch_pct(100e-15, 101e-15) == pytest.approx(0.995, abs=0.001)


def test_swapped_halves_give_the_same_mismatch_but_not_the_same_charges(tmp_path):
    charges = uniform(a31=-140e-15, b31=-160e-15)
    path = write(tmp_path / "currents.txt", *waves(charges))
    result = split_bench.figures(*split_bench.read_currents(path, split_bench.current_names()))
    assert result["charges"][(0.45, "a", 31)] == pytest.approx(-140e-15, abs=0.01e-15)
    assert result["charges"][(0.45, "b", 31)] == pytest.approx(-160e-15, abs=0.01e-15)
    assert split_bench.mismatch_pct(-140e-15, -160e-15) == split_bench.mismatch_pct(-160e-15, -140e-15)


def test_columns_in_another_order_fail(tmp_path):
    names = split_bench.current_names()
    swapped = [names[1], names[0]] + names[2:]
    path = write(tmp_path / "currents.txt", *waves(uniform()), names=swapped)
    with pytest.raises(BenchError):
        split_bench.read_currents(path, names)


def test_worst_voltage_in_both_orders():
    values = {0.45: 0.1, 0.9: 0.4, 1.35: 0.2}
    assert split_bench.worst(values) == (0.9, 0.4)
    assert split_bench.worst(dict(reversed(list(values.items())))) == (0.9, 0.4)
    assert split_bench.worst({0.45: 0.3, 0.9: 0.1}) == (0.45, 0.3)
    assert split_bench.worst({0.9: 0.1, 0.45: 0.3}) == (0.45, 0.3)


def test_worst_code_in_both_orders(tmp_path):
    for a31, a32 in ((-151e-15, 155e-15), (-150e-15, 156e-15)):
        path = write(tmp_path / "currents.txt", *waves(uniform(a31=a31, a32=a32)))
        result = split_bench.figures(*split_bench.read_currents(path, split_bench.current_names()))
        expected = max(100 * abs(a31 + 150e-15) / ((abs(a31) + 150e-15) / 2),
                       100 * abs(a32 - 155e-15) / ((abs(a32) + 155e-15) / 2))
        assert result["by_voltage"][1.35] == pytest.approx(expected, abs=1e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(BenchError):
        split_bench.read_currents(tmp_path / "absent.txt", split_bench.current_names())


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path / "currents.txt", *waves(uniform()))
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError):
        split_bench.read_currents(path, split_bench.current_names())


def test_short_row_and_empty_file_fail(tmp_path):
    path = write(tmp_path / "currents.txt", *waves(uniform()))
    lines = path.read_text().splitlines()
    lines[50] = " ".join(lines[50].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError):
        split_bench.read_currents(path, split_bench.current_names())
    path.write_text("")
    with pytest.raises(BenchError):
        split_bench.read_currents(path, split_bench.current_names())


def test_charges_of_opposite_sign_or_none_fail():
    with pytest.raises(BenchError):
        split_bench.mismatch_pct(150e-15, -150e-15)
    with pytest.raises(BenchError):
        split_bench.mismatch_pct(1e-15, 1e-15)
    with pytest.raises(BenchError):
        split_bench.mismatch_pct(0.0, 0.0)


def test_unsettled_half_fails(tmp_path):
    time, currents = waves(uniform())
    name = split_bench.current_names()[0]
    k = 1
    start, stop = (split_bench.edge_time(k) + offset for offset in split_bench.CHARGE_WINDOW)
    currents[name][(time > stop - 3e-9) & (time < stop + 1e-9)] += 1e-6
    path = write(tmp_path / "currents.txt", time, currents)
    with pytest.raises(BenchError):
        split_bench.figures(*split_bench.read_currents(path, split_bench.current_names()))


def test_window_outside_the_run_fails():
    time = np.linspace(0, 50e-9, 100)
    with pytest.raises(BenchError):
        split_bench.charge(time, np.zeros_like(time), 40e-9, 60e-9)


def test_logic_timing_of_a_locked_cycle():
    waves_ = split_bench.logic_waves()
    t_vco = split_bench.T_VCO

    def rising(name):
        points = waves_[name]
        return [t for (t, level), (_, before) in zip(points[1:], points[:-1]) if level == 1 and before == 0]

    def falling(name):
        points = waves_[name]
        return [t for (t, level), (_, before) in zip(points[1:], points[:-1]) if level == 0 and before == 1]

    ref, div = rising("ref"), rising("div")
    opens, closes = rising("window"), falling("window")
    assert len(ref) == len(div) == len(opens) == len(closes) == len(split_bench.CYCLES)
    for k in range(len(ref)):
        assert div[k] - ref[k] == pytest.approx(1.5 * t_vco)
        assert div[k] - opens[k] == pytest.approx(3 * t_vco)
        assert closes[k] - div[k] == pytest.approx(t_vco)


def test_code_of_each_cycle():
    waves_ = split_bench.logic_waves()

    def level(name, time):
        value = waves_[name][0][1]
        for t, new in waves_[name][1:]:
            if t <= time:
                value = new
        return value

    for k, code in enumerate(split_bench.CYCLES):
        t = split_bench.edge_time(k)
        magnitude = sum(level(f"mag{b}", t) << b for b in range(6))
        assert (-magnitude if level("neg", t) else magnitude) == code
    assert sorted(c for c in split_bench.CYCLES if c) == sorted(split_bench.CODES)


def test_each_chain_holds_sel_on_its_own_half():
    for half in ("a", "b"):
        lines = split_bench.chain(half, 0.9)
        buffer = [line for line in lines if line.startswith("Xsel_buffer")]
        assert buffer == [f"Xsel_buffer_{half}0v90 sel_{half}_in 0 0 vdd vdd sel_{half}0v90 sky130_fd_sc_hd__buf_2"]
        pump = next(line for line in lines if line.startswith("Xpump"))
        assert pump.split()[3] == f"sel_{half}0v90"
    sources = split_bench.sources(1.8)
    assert "Vsel_a_in sel_a_in 0 1.8\nVsel_b_in sel_b_in 0 0" in sources


def test_netlist_source(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text((ROOT / "spice" / "split_pump.sp").read_text())
    assert split_bench.netlist_source(schematic) == "schematic"
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt split_pump up dn vdd vss\nX0 up dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
                         "C0 up vss 1.2f\n.ends\n")
    assert split_bench.netlist_source(extracted) == "extracted"
    other = tmp_path / "other.spice"
    other.write_text(".subckt charge_pump up dn vdd vss\n.ends\n")
    with pytest.raises(BenchError):
        split_bench.netlist_source(other)
    with pytest.raises(BenchError):
        split_bench.netlist_source(tmp_path / "absent.spice")
