from pathlib import Path

import pytest

from bench import cancel_compare as compare

CASES = Path(__file__).parent / "cases" / "cancel_compare"


def test_differences_are_sample_less_whole_for_each_seed():
    rows = compare.compare(compare.runs(CASES / "whole"), compare.runs(CASES / "sample"))
    assert [row[0] for row in rows] == ["ss_sample_1", "ss_sample_2"]
    assert rows[0][1:] == pytest.approx((21.30, 21.60, 0.30))
    assert rows[1][1:] == pytest.approx((22.10, 21.90, -0.20))


def test_largest_difference_is_taken_in_size_whichever_folder_is_higher(capsys):
    assert compare.main([str(CASES / "whole"), str(CASES / "sample")]) == 0
    assert "largest_difference_db = 0.30" in capsys.readouterr().out
    assert compare.main([str(CASES / "sample"), str(CASES / "whole")]) == 0
    assert "largest_difference_db = 0.30" in capsys.readouterr().out


def test_a_difference_past_half_a_decibel_fails(monkeypatch):
    monkeypatch.setattr(compare, "LIMIT_DB", 0.25)
    assert compare.main([str(CASES / "whole"), str(CASES / "sample")]) == 1


def test_garbled_missing_or_unmatched_runs_fail(tmp_path):
    with pytest.raises(compare.CompareError, match="garbled"):
        compare.runs(CASES / "garbled")
    with pytest.raises(compare.CompareError, match="no cancel run"):
        compare.runs(tmp_path)
    whole = compare.runs(CASES / "whole")
    fewer = dict(whole)
    del fewer["ss_sample_2"]
    with pytest.raises(compare.CompareError, match="runs differ"):
        compare.compare(whole, fewer)
    log = tmp_path / "command.log"
    log.write_text("suppression_db = 20.0\nsuppression_db = 21.0\n")
    with pytest.raises(compare.CompareError, match="2 times"):
        compare.figures(log)
