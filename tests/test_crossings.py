import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import crossings  # noqa: E402


def test_passives_opposite_to_slow_transistors():
    text = crossings.case_header("slow_low_passives")
    assert "parameters_fet_ss.spice" in text
    assert "parameters_res_low.spice" in text and "parameters_cap_low.spice" in text
    assert "parameters_res_high" not in text and "parameters_cap_high" not in text
    assert ".temp 125" in text and ".param vdd=1.71" in text


def test_passives_opposite_to_fast_transistors():
    text = crossings.case_header("fast_high_passives")
    assert "parameters_fet_ff.spice" in text
    assert "parameters_res_high.spice" in text and "parameters_cap_high.spice" in text
    assert ".temp -40" in text and ".param vdd=1.89" in text


def test_hot_fast_at_low_supply():
    text = crossings.case_header("fast_hot_low_supply")
    assert "parameters_fet_ff.spice" in text and ".temp 125" in text and ".param vdd=1.71" in text


def test_unknown_case_fails():
    with pytest.raises(KeyError):
        crossings.case_header("nokit_corner")
