"""Properties of the loop logic's golden model."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import logic_golden as golden  # noqa: E402

ONE = golden.ONE
CHANNELS = {"18.75": 786432, "21.9": 943718, "near integer": 1, "top fraction": ONE - 1}


def lfsr_plain(seed, steps):
    """The LFSR stepped one bit at a time, as the RTL writes it."""
    state, out = seed, []
    for _ in range(steps):
        feedback = ((state >> 31) ^ (state >> 21) ^ (state >> 1) ^ state) & 1
        state = ((state << 1) | feedback) & 0xFFFF_FFFF
        out.append(feedback)
    return out


def test_lfsr_blocks_match_single_steps():
    cycles = 2100
    stream = golden.lfsr_stream(0x1234_5678, cycles)
    assert stream[32:].tolist() == lfsr_plain(0x1234_5678, 16 * cycles)


def test_zero_seed_takes_the_default():
    assert np.array_equal(golden.lfsr_stream(0, 100), golden.lfsr_stream(golden.SEED_DEFAULT, 100))


def test_mash_known_sequence_at_one_half():
    y, e_cp = golden.mash(ONE // 2, np.zeros(8, dtype=np.int64))
    assert y.tolist() == [0, 1, 1, 0, 0, 1, 1, 0]
    assert (e_cp * 2 // ONE).tolist() == [-1, 0, 1, 0, -1, 0, 1, 0]


@pytest.mark.parametrize("n_frac", CHANNELS.values(), ids=CHANNELS.keys())
def test_mean_of_y_is_alpha(n_frac):
    cycles = 1 << 20
    mash_dither, _, _ = golden.dither(7, cycles)
    y, e_cp = golden.mash(n_frac, mash_dither)
    alpha = n_frac / ONE
    # Only the dither's mean and the final e_cp stand between the two.
    assert abs(y.mean() - alpha - mash_dither.mean() / ONE) <= 1 / cycles
    assert abs(y.mean() - alpha) <= 1 / ONE + 1 / cycles
    assert y.min() >= -1 and y.max() <= 2


@pytest.mark.parametrize("n_frac", CHANNELS.values(), ids=CHANNELS.keys())
def test_e_cp_is_the_running_sum_and_stays_bounded(n_frac):
    cycles = 1 << 18
    mash_dither, _, _ = golden.dither(3, cycles)
    y, e_cp = golden.mash(n_frac, mash_dither)
    assert np.array_equal(e_cp, np.cumsum(y * ONE - n_frac - mash_dither))
    assert np.abs(e_cp).max() < ONE


def test_requantizer_follows_its_target():
    codes, clipped = golden.requantize(np.full(6, 15 * ONE), np.zeros(6, dtype=np.int64))
    assert codes.tolist() == [15] * 6 and clipped == 0
    codes, clipped = golden.requantize(np.full(6, 31 * ONE // 2), np.zeros(6, dtype=np.int64))
    assert codes.tolist() == [15, 16, 15, 16, 15, 16] and clipped == 0


def test_requantizer_error_is_first_order_shaped():
    run = golden.run(21, CHANNELS["21.9"], 11, 1 << 14)
    error = run.code * ONE - golden.DAC_SCALE * run.e_cp
    # The running sum of the error is the residue, which stays inside one LSB.
    assert np.abs(np.cumsum(error)).max() <= ONE
    assert run.clipped == 0


@pytest.mark.parametrize("target, limit", [(40, golden.CODE_MAX), (-40, golden.CODE_MIN)])
def test_requantizer_saturates_and_recovers(target, limit):
    values = np.array([target * ONE] * 5 + [0] * 3)
    codes, clipped = golden.requantize(values, np.zeros(len(values), dtype=np.int64))
    assert codes[:5].tolist() == [limit] * 5
    assert clipped == 5
    # The clamped residue lets the code return within a cycle.
    assert abs(codes[5]) <= 1 and codes[6:].tolist() == [0, 0]


def test_steering_sign_and_random_bit():
    e_cp = np.array([ONE // 60, ONE // 10, -ONE // 10, -ONE // 60])
    sel = golden.steering(e_cp, golden.DAC_SCALE * e_cp, np.array([1, 0, 1, 0]))
    assert sel.tolist() == [1, 1, 0, 0]


def test_integer_mode_is_quiet_and_balanced():
    run = golden.run(21, 0, 5, 1 << 14)
    assert not run.y.any() and not run.e_cp.any() and not run.code.any()
    assert np.all(run.p == 5)
    assert abs(2 * run.sel.mean() - 1) < 0.05


def test_modulus_range():
    for n_int, n_frac in [(18, CHANNELS["18.75"]), (24, CHANNELS["top fraction"])]:
        run = golden.run(n_int, n_frac, 1, 1 << 12)
        assert 17 <= (run.p + 16).min() and (run.p + 16).max() <= 27


def test_trace_round_trip(tmp_path):
    run = golden.run(21, CHANNELS["21.9"], 1, 50)
    path = tmp_path / "trace.txt"
    np.savetxt(path, golden.as_trace(run), fmt="%d", header="cycle y e_cp code sel p")
    assert np.array_equal(golden.read_trace(path), golden.as_trace(run))


@pytest.mark.parametrize("text", ["0 1 2 3 4\n1 1 2 3 4\n", "0 1 2 3 4 5\n2 1 2 3 4 5\n", "0 1 x 3 4 5\n"])
def test_garbled_trace_fails(tmp_path, text):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        golden.read_trace(path)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(OSError):
        golden.read_trace(tmp_path / "absent.txt")


# Pump trim
@pytest.mark.parametrize("difference, trim", [
    (110, 16), (109, 16), (220, 8), (55, 31), (64, 28), (320, 6), (704, 3),
    (3000, 1), (1, 31), (0, 31), (-5, 31),
])
def test_gain_trim_known_values(difference, trim):
    assert golden.gain_trim(difference) == trim


def test_gain_trim_is_not_python_round_at_a_half():
    assert golden.gain_trim(704) == 3 and round(1760 / 704) == 2


def test_gain_trim_falls_as_the_difference_grows():
    trims = [golden.gain_trim(d) for d in range(1, 1024)]
    assert all(a >= b for a, b in zip(trims, trims[1:]))
    assert golden.gain_trim(110) == 2 * golden.gain_trim(220)


@pytest.mark.parametrize("garbled", [None, "110", 110.0, True])
def test_gain_trim_refuses_a_garbled_difference(garbled):
    with pytest.raises(TypeError):
        golden.gain_trim(garbled)


# Band search
def bands_counting(base_mhz, step_mhz=40.0, channel_mhz=700.8):
    """Counts in 128 reference cycles of a ring whose bands sit step_mhz apart."""
    def count_at(band):
        return int(128 * (base_mhz + step_mhz * band) / channel_mhz)
    return count_at


def test_search_keeps_the_nearer_band_above():
    # bands at 690 and 730 MHz: 700.8 is nearer the lower one
    assert golden.search_band(bands_counting(570.0)) == 3


def test_search_keeps_the_nearer_band_below():
    # bands at 675 and 715 MHz: 700.8 is nearer the upper one
    assert golden.search_band(bands_counting(555.0)) == 4


def test_search_counts_four_times_and_stops_at_the_top():
    asked = []

    def count_at(band):
        asked.append(band)
        return 100

    assert golden.search_band(count_at) == 7
    assert asked == [4, 6, 7]


def test_search_goes_to_band_zero_when_every_band_is_fast():
    asked = []

    def count_at(band):
        asked.append(band)
        return 200 + 10 * band

    assert golden.search_band(count_at) == 0
    assert asked == [4, 2, 1, 0]


def test_search_refuses_a_missing_count():
    with pytest.raises(TypeError):
        golden.search_band(lambda band: None)
