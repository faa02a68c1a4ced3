"""loop_logic's CODE_DELAY stages against the undelayed logic, in Icarus."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "cases" / "code_delay_tb.sv"
SUMMARY = re.compile(r"^code_delay_tb: (\d+) checks, (\d+) mismatches$", re.MULTILINE)
EXPECTED_CHECKS = 12 * 4000


def read_summary(text: str) -> tuple[int, int]:
    found = SUMMARY.findall(text)
    if len(found) != 1:
        raise ValueError(f"expected one summary line, found {len(found)}")
    checks, mismatches = (int(value) for value in found[0])
    return checks, mismatches


def test_summary_is_read():
    assert read_summary("mismatch at 5 ps\ncode_delay_tb: 48012 checks, 3 mismatches\n") == (48012, 3)


@pytest.mark.parametrize("text", ["", "code_delay_tb: 12 checks\n",
                                  "code_delay_tb: 1 checks, 0 mismatches\ncode_delay_tb: 1 checks, 0 mismatches\n"])
def test_missing_or_garbled_summary_fails(text):
    with pytest.raises(ValueError):
        read_summary(text)


def test_delayed_code_matches_the_undelayed_one(tmp_path):
    # A missing simulator fails the test instead of skipping it
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is not installed"
    image = tmp_path / "code_delay.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "code_delay_tb", "-o", str(image),
                    str(ROOT / "rtl" / "loop_logic.sv"), str(BENCH)], check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True, timeout=600)
    checks, mismatches = read_summary(run.stdout)
    assert mismatches == 0, run.stdout[-2000:]
    assert checks >= EXPECTED_CHECKS
