import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import ip_model_check as check  # noqa: E402

AGREEING = {"lock_cycles": 3264, "measure": 62128250, "status": 14, "clk_out_hz": 700.8e6,
            "reference_hz": 32e6, "refused_pslverr": 1, "refused_status": 142,
            "refused_freq": 22963814, "refused_clk_out_hz": 700.8e6, "pready": 1}


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    return check.parse(check.run_model(tmp_path_factory.mktemp("ip_model")))


def test_model_agrees_with_the_rtl_cold_start(figures):
    assert check.compare(figures, check.read_reference()) == []


def test_model_locks_with_the_rtl_register_reads(figures):
    reference = check.read_reference()
    assert figures["status"] == reference["status"] == 14
    assert int(figures["measure"]) & 7 == 2 and (int(figures["measure"]) >> 3) & 31 == 15
    assert abs(figures["clk_out_hz"] - 700.8e6) < 100


def test_missing_icarus_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(check.shutil, "which", lambda tool: None)
    with pytest.raises(check.CheckError, match="not installed"):
        check.run_model(tmp_path)


def test_known_figures_agree():
    assert check.compare(AGREEING, check.read_reference()) == []


@pytest.mark.parametrize("name, value", [("lock_cycles", 3264 * 2), ("lock_cycles", 3264 - 33),
                                         ("status", 14 | (1 << 4)), ("measure", 62128250 + 8),
                                         ("clk_out_hz", 700.8e6 * 1.000001), ("refused_pslverr", 0),
                                         ("refused_freq", 26 << 20), ("pready", 0)])
def test_each_disagreement_is_a_miss(name, value):
    assert check.compare(dict(AGREEING, **{name: value}), check.read_reference())


@pytest.mark.parametrize("text", ["lock_cycles = 3264\n", "lock_cycles = 3264\nlock_cycles = 3265\n",
                                  "\n".join(f"{n} = 1" for n in check.FIGURES) + "\nERROR: nokit\n"])
def test_garbled_output_fails(text):
    with pytest.raises(check.CheckError):
        check.parse(text)


def test_missing_or_garbled_reference_fails(tmp_path):
    with pytest.raises(check.CheckError):
        check.read_reference(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps({"n_div": 21.9, "status": "locked"}))
    with pytest.raises(check.CheckError):
        check.read_reference(garbled)
