"""Tests of the divider bench's decks and of how it adds up its two runs."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import divider  # noqa: E402
from bench.simulation import BenchError  # noqa: E402

TEMPLATE = """divider chain, a short deck
.include spice/div23_cell.sp
.include spice/retimer.sp
Vdd vdd 0 {vdd}
.control
foreach fmhz 700 1300 500
  echo "$fmhz"
end
.endc
.end
"""


def run_output(frequencies, errors=0, glitches=0, failed=0, width=4.0067, lead=2.9695):
    """What one group's ngspice run prints, with the meas lines that the bench must pass over."""
    lines = ["Note: Compatibility modes selected: hs a", "edge_time           =  9.546e-09"]
    for frequency in frequencies:
        for label in divider.LABELS:
            lines += [f"ratio_{frequency}_{label} = 17", f"ratio_errors_{frequency}_{label} = {errors}",
                      f"window_width_min_tvco_{frequency}_{label} = {width}",
                      f"window_width_tvco = {width}", f"window_width_tvco = {width + 0.0001}",
                      f"window_lead_tvco = {lead}", f"window_lead_tvco = {lead + 0.0001}"]
    lines += [f"ratio_errors = {errors * 3 * len(frequencies)}", f"window_glitches = {glitches}",
              f"failed_measures = {failed}"]
    return "\n".join(lines) + "\n"


# decks

def test_group_deck_runs_only_its_frequencies_on_the_corner_netlist():
    text = divider.group_deck(TEMPLATE, Path("/corner/header.spice"), Path("/corner/cells.spice"), ("500",))
    lines = text.splitlines()
    assert lines[0] == "divider chain, a short deck, 500 MHz"
    assert lines[1:3] == [".include /corner/header.spice", ".include /corner/cells.spice"]
    assert "foreach fmhz 500" in lines
    assert "spice/div23_cell.sp" not in text and "spice/retimer.sp" not in text
    assert text.count("foreach fmhz") == 1


def test_group_deck_keeps_the_order_given():
    text = divider.group_deck(TEMPLATE, Path("h"), Path("n"), ("700", "1300"))
    assert "foreach fmhz 700 1300\n" in text


def test_the_groups_cover_the_deck_once():
    frequencies = [f for group in divider.GROUPS for f in group]
    assert sorted(frequencies) == sorted(["700", "1300", "500"])


@pytest.mark.parametrize("template", [
    TEMPLATE.replace("foreach fmhz 700 1300 500\n", ""),
    TEMPLATE.replace("foreach fmhz 700 1300 500\n", "foreach fmhz 700\nforeach fmhz 500\n"),
])
def test_group_deck_refuses_a_deck_without_one_frequency_loop(template):
    with pytest.raises(BenchError):
        divider.group_deck(template, Path("h"), Path("n"), ("500",))


@pytest.mark.parametrize("frequencies", [("900",), ()])
def test_group_deck_refuses_a_frequency_the_deck_lacks(frequencies):
    with pytest.raises(BenchError):
        divider.group_deck(TEMPLATE, Path("h"), Path("n"), frequencies)


def test_the_real_deck_has_one_frequency_loop():
    text = divider.group_deck(divider.DECK.read_text(), Path("h"), Path("n"), ("500",))
    assert "foreach fmhz 500\n" in text and ".include spice/" not in text


# figures

def test_two_groups_add_up_and_keep_their_lines():
    fast = divider.group_figures(run_output(("700", "1300"), errors=1, glitches=2), ("700", "1300"))
    slow = divider.group_figures(run_output(("500",), errors=0, glitches=1), ("500",))
    lines, totals = divider.combine([fast, slow])
    assert totals == {"ratio_errors": 6.0, "window_glitches": 3.0, "failed_measures": 0.0}
    assert lines[-3:] == ["ratio_errors = 6", "window_glitches = 3", "failed_measures = 0"]
    for name in divider.TOTALS:
        assert sum(line.startswith(f"{name} = ") for line in lines) == 1
    widths = [float(line.split(" = ")[1]) for line in lines if line.startswith("window_width_tvco = ")]
    leads = [float(line.split(" = ")[1]) for line in lines if line.startswith("window_lead_tvco = ")]
    assert len(widths) == len(leads) == 18
    assert min(widths) == pytest.approx(4.0067) and max(widths) == pytest.approx(4.0068)
    assert min(leads) == pytest.approx(2.9695) and max(leads) == pytest.approx(2.9696)
    assert lines.index("ratio_700_m17 = 17") < lines.index("ratio_500_m17 = 17")
    assert not any(line.startswith("edge_time") for line in lines)


def test_failed_measures_reach_the_total():
    fast = divider.group_figures(run_output(("700", "1300")), ("700", "1300"))
    slow = divider.group_figures(run_output(("500",), failed=2), ("500",))
    assert divider.combine([fast, slow])[1]["failed_measures"] == 2


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("ratio_errors_1300_m27 = 0\n", ""),
    lambda text: text.replace("window_glitches = 0\n", ""),
    lambda text: text.replace("failed_measures = 0\n", "failed_measures = 0\nfailed_measures = 0\n"),
    lambda text: text.replace("window_width_tvco = 4.0067\n", "", 1),
    lambda text: text.replace("window_lead_tvco = 2.9695", "window_lead_tvco = 2.9b95", 1),
    lambda text: text.replace("ratio_errors = 0", "ratio_errors = nan"),
    lambda text: "",
    lambda text: "Warning : IC on non-existent node - xcell0.toggle_bar, ignored\n" + text,
    lambda text: "Transient op started\n" + text,
])
def test_a_garbled_or_short_run_fails(garble):
    with pytest.raises(BenchError):
        divider.group_figures(garble(run_output(("700", "1300"))), ("700", "1300"))


def test_a_run_of_other_frequencies_fails():
    with pytest.raises(BenchError):
        divider.group_figures(run_output(("700", "1300")), ("500",))
