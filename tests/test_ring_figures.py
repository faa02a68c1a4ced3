import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))

import ring_figures  # noqa: E402


def known_runs():
    return ring_figures.parse_runs((CASES / "ring_freq_known.txt").read_text())


def known_drift():
    return ring_figures.parse_drift((CASES / "ring_drift_known.txt").read_text())


def run_script(path, drift_path=CASES / "ring_drift_known.txt"):
    return subprocess.run([sys.executable, str(ROOT / "bench" / "ring_figures.py"), str(path), str(drift_path)],
                          capture_output=True, text=True)


# known answer: band k spans 500 + 40 k to 725 + 40 k MHz, and at 0.9 V
# runs at 600 + 40 k MHz cold and (k - 3) % faster hot

def test_known_answer():
    values = ring_figures.figures(known_runs(), known_drift())
    names = [name for name, _ in values]
    assert names.count("band_overlap_pct") == 7
    assert names.count("kvco_mhz_per_v") == 8
    assert names.count("drift_pct") == 8
    assert dict(values)["fmin_mhz"] == pytest.approx(500.0, abs=1e-6)
    assert dict(values)["fmax_mhz"] == pytest.approx(1005.0, abs=1e-6)


def test_overlap_of_each_pair():
    runs = known_runs()
    for band in range(7):
        top = 725 + 40 * band
        bottom = 540 + 40 * band
        expected = 100 * (top - bottom) / ((top + bottom) / 2)
        assert ring_figures.overlap_pct(runs, band) == pytest.approx(expected, rel=1e-9)
    assert ring_figures.overlap_pct(runs, 0) == pytest.approx(29.2490, abs=1e-3)


def test_kvco_is_slope_over_the_window():
    runs = known_runs()
    for band in range(8):
        assert ring_figures.kvco_mhz_per_v(runs, band) == pytest.approx(250.0, rel=1e-9)


def test_script_prints_every_figure():
    result = run_script(CASES / "ring_freq_known.txt")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "fmin_mhz = 500.000"
    assert lines[1] == "fmax_mhz = 1005.000"
    assert lines[17] == "drift_pct = -3.000"
    assert lines[24] == "drift_pct = 4.000"
    assert len(lines) == 25
    assert all(" = " in line for line in lines)


# ends of the window and order of the bands

def test_fmin_and_fmax_take_the_right_ends():
    runs = known_runs()
    runs[(0, 1.35)] = 480e6
    runs[(7, 0.45)] = 1100e6
    values = dict(ring_figures.figures(runs, known_drift()))
    assert values["fmin_mhz"] == pytest.approx(500.0)
    assert values["fmax_mhz"] == pytest.approx(1005.0)


def test_overlap_sign_in_both_orders():
    runs = known_runs()
    runs[(2, 1.35)] = 700e6
    runs[(3, 0.45)] = 650e6
    assert ring_figures.overlap_pct(runs, 2) == pytest.approx(100 * 50 / 675)
    runs[(2, 1.35)] = 650e6
    runs[(3, 0.45)] = 700e6
    assert ring_figures.overlap_pct(runs, 2) == pytest.approx(-100 * 50 / 675)


def test_falling_band_gives_negative_kvco():
    runs = known_runs()
    runs[(4, 0.45)], runs[(4, 1.35)] = runs[(4, 1.35)], runs[(4, 0.45)]
    assert ring_figures.kvco_mhz_per_v(runs, 4) == pytest.approx(-250.0)


def test_drift_of_each_band():
    drift = known_drift()
    for band in range(8):
        assert ring_figures.drift_pct(drift, band) == pytest.approx(band - 3, abs=1e-9)


def test_drift_sign_in_both_orders():
    drift = known_drift()
    drift[(2, -40.0)], drift[(2, 125.0)] = 700e6, 735e6
    assert ring_figures.drift_pct(drift, 2) == pytest.approx(5.0)
    drift[(2, -40.0)], drift[(2, 125.0)] = 735e6, 700e6
    assert ring_figures.drift_pct(drift, 2) == pytest.approx(-100 * 35 / 735)


def test_drift_is_relative_to_the_cold_run():
    drift = known_drift()
    drift[(5, -40.0)], drift[(5, 125.0)] = 400e6, 800e6
    assert ring_figures.drift_pct(drift, 5) == pytest.approx(100.0)


# inputs that must fail

@pytest.mark.parametrize("case, reason", [
    ("ring_freq_missing_run.txt", "band 5 at 1.35 V"),
    ("ring_freq_garbled.txt", "not a number"),
    ("ring_freq_short_line.txt", "expected band, voltage and frequency"),
    ("ring_freq_no_oscillation.txt", "did not oscillate"),
    ("ring_freq_zero.txt", "not positive"),
    ("ring_freq_wrong_voltage.txt", "0.9 V"),
])
def test_bad_input_fails(case, reason):
    result = run_script(CASES / case)
    assert result.returncode != 0
    assert reason in result.stderr
    assert "=" not in result.stdout


@pytest.mark.parametrize("case, reason", [
    ("ring_drift_missing_run.txt", "band 6 at 125 C"),
    ("ring_drift_no_oscillation.txt", "did not oscillate"),
    ("ring_drift_wrong_temperature.txt", "is not -40 or 125 C"),
    ("ring_drift_garbled.txt", "not a number"),
])
def test_bad_drift_input_fails(case, reason):
    result = run_script(CASES / "ring_freq_known.txt", CASES / case)
    assert result.returncode != 0
    assert reason in result.stderr
    assert "=" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path / "ring_freq.txt")
    assert result.returncode != 0
    assert "not found" in result.stderr


def test_missing_drift_file_fails(tmp_path):
    result = run_script(CASES / "ring_freq_known.txt", tmp_path / "ring_drift.txt")
    assert result.returncode != 0
    assert "not found" in result.stderr


def test_default_files_without_drift(tmp_path):
    (tmp_path / "ring_freq.txt").write_text((CASES / "ring_freq_known.txt").read_text())
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "ring_figures.py")], capture_output=True,
                            text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert len(result.stdout.splitlines()) == 17
    assert "drift_pct" not in result.stdout


def test_default_files_with_garbled_drift_fail(tmp_path):
    (tmp_path / "ring_freq.txt").write_text((CASES / "ring_freq_known.txt").read_text())
    (tmp_path / "ring_drift.txt").write_text((CASES / "ring_drift_garbled.txt").read_text())
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "ring_figures.py")], capture_output=True,
                            text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_one_file_alone_is_refused():
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "ring_figures.py"),
                             str(CASES / "ring_freq_known.txt")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_duplicate_drift_run_fails():
    text = (CASES / "ring_drift_known.txt").read_text() + "3 -40 7.2E+08\n"
    with pytest.raises(ring_figures.FigureError, match="twice"):
        ring_figures.parse_drift(text)


def test_duplicate_run_fails():
    text = (CASES / "ring_freq_known.txt").read_text() + "3 0.45 6.2E+08\n"
    with pytest.raises(ring_figures.FigureError, match="twice"):
        ring_figures.parse_runs(text)


def test_not_a_number_frequency_fails():
    text = (CASES / "ring_freq_known.txt").read_text().replace("1 0.45 5.400000E+08", "1 0.45 nan")
    with pytest.raises(ring_figures.FigureError, match="not positive"):
        ring_figures.parse_runs(text)
