"""Tests of the channel sweep: the logic's band and trim, and the loop at each lock voltage."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import channel_sweep as sweep  # noqa: E402
from model.linear_loop import Filter, Loop, bandwidth_hz  # noqa: E402

CONTROLS = np.array([0.45, 0.75, 1.05, 1.35])


def linear_table(base=585e6, spacing=35e6, slope=250e6, vmid=0.9):
    """Eight straight bands, band b making base + b spacing at vmid."""
    centres = base + spacing * np.arange(sweep.BANDS)
    return centres[:, None] + slope * (CONTROLS - vmid)[None, :]


# preset taps

def test_taps_sit_a_twelfth_of_the_supply_from_vmid():
    assert sweep.preset_taps(0.9, 1.8) == pytest.approx((0.75, 1.05))
    assert sweep.preset_taps(0.855, 1.71) == pytest.approx((0.855 - 0.1425, 0.855 + 0.1425))


def test_taps_follow_an_off_centre_vmid_along_the_string():
    low, high = sweep.preset_taps(0.93, 1.8)
    assert low == pytest.approx(0.93 - 0.155)
    assert high == pytest.approx(0.93 + 0.145)


def test_taps_refuse_a_vmid_outside_the_rails():
    with pytest.raises(ValueError):
        sweep.preset_taps(1.9, 1.8)


# band and trim on a linear table

def test_channels_run_600_to_800_mhz_in_5_mhz_steps():
    grid = sweep.channels()
    assert len(grid) == 41 and grid[0] == 600e6 and grid[-1] == 800e6
    assert np.all(np.diff(grid) == pytest.approx(5e6))


def test_choice_of_a_channel_on_a_linear_table():
    choice = sweep.logic_choice(CONTROLS, linear_table(), 0.9, 1.8, 700e6)
    # 690 MHz (band 3) counts 126 in 128 cycles, 725 MHz (band 4) counts 132
    assert choice.band == 3
    # 1024 (727.5 - 652.5) / 700 counts between the taps at 0.75 and 1.05 V
    assert choice.difference == 110
    assert choice.trim == 16
    assert choice.v_lock == pytest.approx(0.94, abs=1e-3)


def test_trim_halves_when_the_gain_doubles():
    choice = sweep.logic_choice(CONTROLS, linear_table(slope=500e6), 0.9, 1.8, 700e6)
    assert choice.difference in (219, 220, 221)
    assert choice.trim == 8


def test_low_supply_taps_give_a_smaller_difference_and_a_larger_trim():
    choice = sweep.logic_choice(CONTROLS, linear_table(), 0.855, 1.71, 700e6)
    assert choice.difference == 104
    assert choice.trim == 17


def test_sweep_over_a_linear_table_keeps_the_band_counting_nearest_128():
    table = linear_table()
    centres = table[:, 0] + 250e6 * 0.45
    for channel in sweep.channels():
        choice = sweep.logic_choice(CONTROLS, table, 0.9, 1.8, channel)
        distances = [abs(int(128 * centre / channel) - 128) for centre in centres]
        assert distances[choice.band] == min(distances), channel / 1e6
        assert choice.v_lock == pytest.approx(0.9 + (channel - centres[choice.band]) / 250e6, abs=1e-3)
        # trim 16 at N = 21.875, moving as N over the slope
        assert abs(choice.trim - 16 * choice.n / 21.875) <= 1


def test_sweep_ends_in_the_bands_the_counts_pick():
    table = linear_table()
    # 585 and 620 MHz both count 4 from 128 at 600 MHz, and the search keeps its trial, band 1
    bottom = sweep.logic_choice(CONTROLS, table, 0.9, 1.8, 600e6)
    assert bottom.band == 1 and bottom.v_lock == pytest.approx(0.82, abs=1e-3)
    # 795 MHz counts 127 and 830 MHz 132 at 800 MHz
    top = sweep.logic_choice(CONTROLS, table, 0.9, 1.8, 800e6)
    assert top.band == 6 and top.v_lock == pytest.approx(0.92, abs=1e-3)


def test_a_channel_the_kept_band_cannot_reach_has_no_lock_voltage():
    # bands 45 MHz wide and 60 MHz apart leave 605 MHz in a gap, nearer band 1
    table = linear_table(base=570e6, spacing=60e6, slope=50e6)
    choice = sweep.logic_choice(CONTROLS, table, 0.9, 1.8, 605e6)
    assert choice.band == 1
    assert choice.v_lock is None


def test_a_band_that_turns_back_inside_the_window_fails():
    table = linear_table()
    table[3] = [640e6, 700e6, 660e6, 720e6]
    with pytest.raises(ValueError):
        sweep.logic_choice(CONTROLS, table, 0.9, 1.8, 700e6)


@pytest.mark.parametrize("garble", ["seven bands", "nan", "zero", "text", "falling controls", "missing"])
def test_a_missing_or_garbled_table_fails(garble):
    controls, table = CONTROLS, linear_table()
    if garble == "seven bands":
        table = table[:7]
    elif garble == "nan":
        table = table.copy()
        table[2, 1] = np.nan
    elif garble == "zero":
        table = table.copy()
        table[5, 0] = 0.0
    elif garble == "text":
        table = table.astype(object)
        table[1, 1] = "700 MHz"
    elif garble == "falling controls":
        controls = controls[::-1]
    else:
        table = None
    with pytest.raises(ValueError):
        sweep.logic_choice(controls, table, 0.9, 1.8, 700e6)


# pump current over the window

def pump_table():
    return sweep.pump_table({8: 50e-6, 16: 100e-6}, {0.45: 90e-6, 0.9: 100e-6, 1.35: 95e-6}, 0.9)


def test_pump_current_scales_each_trim_by_the_share_at_the_voltage():
    table = pump_table()
    assert table.current(16, 0.9) == pytest.approx(100e-6)
    assert table.current(8, 0.45) == pytest.approx(45e-6)
    assert table.current(16, 0.675) == pytest.approx(95e-6)
    assert table.current(8, 1.35) == pytest.approx(47.5e-6)


def test_pump_current_refuses_an_unmeasured_trim_or_voltage():
    table = pump_table()
    with pytest.raises(KeyError):
        table.current(12, 0.9)
    with pytest.raises(ValueError):
        table.current(16, 1.4)


@pytest.mark.parametrize("by_trim, by_control", [
    ({16: 100e-6}, {0.45: 90e-6, 1.35: 95e-6}),
    ({16: 100e-6}, {0.45: -90e-6, 0.9: 100e-6}),
    ({16: 0.0}, {0.45: 90e-6, 0.9: 100e-6}),
    ({}, {0.45: 90e-6, 0.9: 100e-6}),
])
def test_a_pump_table_with_a_missing_or_bad_current_fails(by_trim, by_control):
    with pytest.raises(ValueError):
        sweep.pump_table(by_trim, by_control, 0.9)


# loop at the lock voltage

def test_loop_point_takes_k_and_the_pump_at_the_lock_voltage():
    table = linear_table()
    choice = sweep.logic_choice(CONTROLS, table, 0.9, 1.8, 700e6)
    pumps = sweep.pump_table({16: 100e-6}, {0.45: 50e-6, 0.9: 100e-6, 1.35: 100e-6}, 0.9)
    point = sweep.loop_point(choice, CONTROLS, table, pumps, Filter())
    assert point.k_vco == pytest.approx(250e6, rel=1e-6)
    assert point.i_p == pytest.approx(100e-6)
    assert point.bandwidth == pytest.approx(bandwidth_hz(Loop(n=choice.n)), rel=1e-6)

    # the same channel locked at 0.54 V, where the pump gives 60 uA
    low = sweep.Choice(channel=choice.channel, n=choice.n, band=3, difference=110, trim=16, v_lock=0.54)
    point = sweep.loop_point(low, CONTROLS, table, pumps, Filter())
    assert point.i_p == pytest.approx(60e-6)
    assert point.bandwidth == pytest.approx(bandwidth_hz(Loop(i_p=60e-6, n=choice.n)), rel=1e-6)
    assert point.bandwidth < 0.75 * bandwidth_hz(Loop(n=choice.n))


def test_loop_point_refuses_an_unreachable_channel():
    table = linear_table(base=570e6, spacing=60e6, slope=50e6)
    choice = sweep.logic_choice(CONTROLS, table, 0.9, 1.8, 605e6)
    with pytest.raises(ValueError):
        sweep.loop_point(choice, CONTROLS, table, pump_table(), Filter())


# worst channel

def points_with(bandwidths):
    choice = sweep.Choice(channel=700e6, n=21.875, band=3, difference=110, trim=16, v_lock=0.9)
    return [sweep.Point(choice=choice, k_vco=250e6, i_p=100e-6, bandwidth=b, peaking=p)
            for b, p in bandwidths]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_channels_in_both_orders(order):
    points = points_with([(1.4e6, 0.5), (2.6e6, 1.7), (2.0e6, 0.9)])[::order]
    assert sweep.lowest(points, "bandwidth").bandwidth == 1.4e6
    assert sweep.highest(points, "bandwidth").bandwidth == 2.6e6
    assert sweep.highest(points, "peaking").peaking == 1.7


def test_worst_of_no_channel_fails():
    with pytest.raises(ValueError):
        sweep.lowest([], "bandwidth")
    with pytest.raises(ValueError):
        sweep.highest([], "peaking")
