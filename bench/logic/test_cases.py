"""Logic bench cases: the RTL closed around the analog model."""
import traceback

import cocotb

from analog_model import (DRIFT_BANDS, F_REF, SLOW_BANDS, VMID, AnalogModel, Ring, expected_trim,
                          gain_count_delta, nearest_band)
from loop_bench import (CTRL, CTRL_ENABLE, CTRL_LMS, CTRL_RUN, CTRL_TRIM_OVERRIDE, FREQ, OVERRIDE, SEED, STATE_NAMES,
                        STATE_TRACK, STATUS, LoopBench, Verdict, freq_word)

LOCK_LIMIT = 16000
SETTLED_CYCLES = 2048
FREQUENCY_TOLERANCE = 1e-3
WEAK_DAC_VINT = VMID + 0.27
VINT_TOLERANCE = 0.03
RETRIES = 3
BAD_WRITE = 1 << 7
TRIM_OVERRIDE_RESET = 16


async def run_case(dut, name: str, body, model: AnalogModel):
    verdict = Verdict(name)
    bench = LoopBench(dut, model)
    try:
        await body(bench, verdict)
    except Exception as error:
        verdict.check("case ran to its end", False, f"{type(error).__name__}: {error}")
        dut._log.error(traceback.format_exc())
    # Every case waits for a state or for lock, which the divider counts time.
    verdict.finish(bench.cycle, end_follows_count=True)


def sequence_seen(bench: LoopBench) -> list[int]:
    return [state for _, state in bench.trace.states]


def in_order(seen: list[int], wanted: list[int]) -> bool:
    position = 0
    for state in seen:
        if position < len(wanted) and state == wanted[position]:
            position += 1
    return position == len(wanted)


def names(states: list[int]) -> str:
    return " ".join(STATE_NAMES[s] if s < len(STATE_NAMES) else str(s) for s in states)


async def check_lock(bench: LoopBench, verdict: Verdict, n_div: float, settle: int = SETTLED_CYCLES):
    """Lock, channel, band and trim once the loop tracks."""
    tracking = await bench.wait_tracking(LOCK_LIMIT)
    verdict.check("reaches track with lock", tracking, names(sequence_seen(bench)))
    if not tracking:
        return False
    falls_before = len(bench.trace.locked_falls)
    await bench.run(settle)
    f_channel = n_div * F_REF
    error = bench.mean_frequency() / f_channel - 1
    verdict.check("output within 0.1 % of the channel", abs(error) < FREQUENCY_TOLERANCE, f"{100 * error:+.4f} %")
    verdict.check("lock held while tracking", len(bench.trace.locked_falls) == falls_before and bench.locked,
                  f"locked {bench.locked}", counted={"lock falls": bench.trace.locked_falls})

    ring = bench.model.ring
    band = nearest_band(ring, f_channel)
    measure = await bench.measure()
    verdict.check("band nearest the channel at vmid", measure.band == band, f"{measure.band}, expected {band}")
    delta = gain_count_delta(ring.gain(measure.band), n_div)
    verdict.check("gain count difference", abs(measure.gain_difference - delta) <= 2,
                  f"{measure.gain_difference}, expected {delta:.1f}")
    trims = {expected_trim(max(round(delta) + k, 1)) for k in (-1, 0, 1)}
    verdict.check("trim from the gain count", measure.trim in trims, f"{measure.trim}, expected {sorted(trims)}")
    return True


async def cold_start(bench: LoopBench, verdict: Verdict, n_div: float):
    await bench.start(n_div)
    if not await check_lock(bench, verdict, n_div):
        return
    verdict.check("states in order", in_order(sequence_seen(bench), [1, 2, 3, 4, 5, 6]),
                  names(sequence_seen(bench)))
    status = await bench.status()
    verdict.check("no sticky flag", not (status.loss_of_lock or status.search_timeout or status.bad_write
                                         or status.cal_out_of_range), status)
    c = bench.model.controls
    if n_div == int(n_div):
        verdict.check("halves tied and LMS held at an integer channel", c.tie == 1 and c.hold == 1,
                      f"tie {c.tie}, hold {c.hold}")
    else:
        verdict.check("tie open and LMS free in track", c.tie == 0 and c.hold == 0, f"tie {c.tie}, hold {c.hold}")
    verdict.check("integrator stays near vmid with a nominal DAC", abs(bench.model.vint - VMID) < 0.05,
                  f"{bench.model.vint:.3f} V")


@cocotb.test()
async def cold_start_18_75(dut):
    await run_case(dut, "cold start at N.F = 18.75", lambda b, v: cold_start(b, v, 18.75), AnalogModel())


@cocotb.test()
async def cold_start_21_9(dut):
    await run_case(dut, "cold start at N.F = 21.9", lambda b, v: cold_start(b, v, 21.9), AnalogModel())


@cocotb.test()
async def cold_start_25(dut):
    await run_case(dut, "cold start at N.F = 25", lambda b, v: cold_start(b, v, 25.0), AnalogModel())


async def integer_channel(bench: LoopBench, verdict: Verdict):
    await bench.start(21.0)
    if not await check_lock(bench, verdict, 21.0):
        return
    c = bench.model.controls
    verdict.check("DAC silent in track", bench.trace.mag_max_in_track == 0, bench.trace.mag_max_in_track)
    verdict.check("halves tied and LMS held", c.tie == 1 and c.hold == 1, f"tie {c.tie}, hold {c.hold}")


@cocotb.test()
async def integer_channel_21(dut):
    await run_case(dut, "integer channel N.F = 21", integer_channel, AnalogModel())


async def near_integer_channel(bench: LoopBench, verdict: Verdict):
    n_div = 21 + 2**-20
    await bench.start(n_div)
    if not await check_lock(bench, verdict, n_div):
        return
    status = await bench.status()
    c = bench.model.controls
    verdict.check("near_integer set", status.near_integer == 1, status)
    verdict.check("halves tied and LMS held", c.tie == 1 and c.hold == 1, f"tie {c.tie}, hold {c.hold}")
    verdict.check("no range trip", status.cal_out_of_range == 0 and not bench.model.cal_high
                  and not bench.model.cal_low, f"vint {bench.model.vint:.3f} V")


@cocotb.test()
async def near_integer_channel_21(dut):
    await run_case(dut, "near-integer channel N.F = 21 + 2^-20", near_integer_channel, AnalogModel())


async def weak_dac(bench: LoopBench, verdict: Verdict):
    await bench.start(21.9)
    if not await check_lock(bench, verdict, 21.9, settle=4096):
        return
    resets = [c for c in bench.trace.lms_reset_rises if c > track_entry(bench)]
    recent = bench.trace.vint[-256:]
    vint = sum(recent) / len(recent)
    status = await bench.status()
    verdict.check("integrator settles at vmid + 0.27 V", abs(vint - WEAK_DAC_VINT) < VINT_TOLERANCE, f"{vint:.3f} V")
    verdict.check("no range trip or retry", status.cal_out_of_range == 0 and not resets, status,
                  counted={"integrator resets": resets})


def track_entry(bench: LoopBench) -> int:
    entries = [cycle for cycle, state in bench.trace.states if state == STATE_TRACK]
    return entries[-1] if entries else bench.cycle


@cocotb.test()
async def dac_30_percent_weak(dut):
    await run_case(dut, "DAC 30 % weak calibrates", weak_dac, AnalogModel(dac_strength=0.7))


async def hopeless_dac(bench: LoopBench, verdict: Verdict):
    await bench.start(21.9)
    tracking = await bench.wait_tracking(LOCK_LIMIT)
    verdict.check("reaches track with lock", tracking, names(sequence_seen(bench)))
    if not tracking:
        return
    entry = bench.cycle
    flagged = await bench.run_until(lambda b: b.status_word is not None and (b.status_word >> 5) & 1, 12000)
    await bench.run(256)
    status = await bench.status()
    retries = [c for c in bench.trace.lms_reset_rises if c > entry]
    c = bench.model.controls
    verdict.check("cal_out_of_range set", flagged and status.cal_out_of_range == 1, status)
    # The third trip may set the flag with or without a last integrator reset.
    verdict.check("three trips before the flag", RETRIES - 1 <= len(retries) <= RETRIES,
                  counted={"integrator resets": retries})
    verdict.check("halves tied and LMS held after the flag", c.tie == 1 and c.hold == 1,
                  f"tie {c.tie}, hold {c.hold}")
    verdict.check("lock kept", bench.locked == 1 and status.loss_of_lock == 0, status)


@cocotb.test()
async def dac_at_half(dut):
    await run_case(dut, "DAC at 0.5 cannot calibrate", hopeless_dac, AnalogModel(dac_strength=0.5))


async def heating(bench: LoopBench, verdict: Verdict):
    n_div = 22.025
    await bench.start(n_div)
    if not await check_lock(bench, verdict, n_div, settle=1024):
        return
    cold_band = (await bench.measure()).band
    bench.model.ring.temperature += 100
    falls = len(bench.trace.locked_falls)
    dropped = await bench.run_until(lambda b: len(b.trace.locked_falls) > falls, 4096)
    verdict.check("lock dropped after heating", dropped, f"cold band {cold_band}")
    mark = len(bench.trace.states)
    if not dropped:
        return
    await bench.run_until(lambda b: b.state == 2 and len(b.trace.states) > mark, 256)
    status = await bench.status()
    verdict.check("loss_of_lock set", status.loss_of_lock == 1, status)
    verdict.check("searches again", 2 in [s for _, s in bench.trace.states[mark:]],
                  names([s for _, s in bench.trace.states[mark:]]))
    await check_lock(bench, verdict, n_div, settle=1024)


@cocotb.test()
async def heating_drift(dut):
    await run_case(dut, "1 % drift after heating drops lock and searches again", heating,
                   AnalogModel(ring=Ring(bands=DRIFT_BANDS)))


async def band_edge(bench: LoopBench, verdict: Verdict):
    n_div = 735e6 / F_REF
    await bench.start(n_div)
    await check_lock(bench, verdict, n_div)
    tried = bench.trace.bands
    verdict.check("the band below was counted before the one kept", 1 in tried and tried[-1] == 2,
                  f"bands in order {tried}")


@cocotb.test()
async def band_edge_channel(dut):
    await run_case(dut, "band-edge channel that needs the neighbour", band_edge,
                   AnalogModel(ring=Ring(bands=SLOW_BANDS)))


async def unreachable(bench: LoopBench, verdict: Verdict):
    n_div = 712e6 / F_REF
    await bench.start(n_div)
    timed_out = await bench.run_until(lambda b: b.status_word is not None and (b.status_word >> 6) & 1, 12000)
    seen = names(sequence_seen(bench))
    verdict.check("search_timeout set", timed_out, seen)
    verdict.check("acquire went back to search", in_order(sequence_seen(bench), [2, 3, 4, 2]), seen)
    verdict.check("no lock declared", not bench.trace.locked_rises, counted={"lock rises": bench.trace.locked_rises})


@cocotb.test()
async def unreachable_channel(dut):
    # 712 MHz lies in the gap between bands 1 and 2 of this table.
    await run_case(dut, "unreachable channel takes the acquire timeout", unreachable,
                   AnalogModel(ring=Ring(bands=DRIFT_BANDS)))


async def write_during_gain(bench: LoopBench, verdict: Verdict):
    await bench.start(21.9)
    reached = await bench.wait_state(3, LOCK_LIMIT)
    verdict.check("reaches gain", reached, names(sequence_seen(bench)))
    if not reached:
        return
    await bench.run(200)
    mark = len(bench.trace.states)
    await bench.write(FREQ, freq_word(24.0))
    restarted = await bench.run_until(lambda b: len(b.trace.states) > mark, 64)
    after = [s for _, s in bench.trace.states[mark:]]
    verdict.check("the write restarts at search", restarted and after[:1] == [2], names(after))
    await check_lock(bench, verdict, 24.0)


@cocotb.test()
async def freq_write_during_gain(dut):
    await run_case(dut, "N.F write during gain", write_during_gain, AnalogModel())


async def refused_write(bench: LoopBench, verdict: Verdict):
    await bench.start(21.9)
    if not await check_lock(bench, verdict, 21.9, settle=1024):
        return
    falls = len(bench.trace.locked_falls)
    mark = len(bench.trace.states)
    for n_div in (25.5, 18.5):
        await bench.write(FREQ, freq_word(n_div), refusal=True)
        answer = "pslverr" if bench.last_error else "no pslverr"
        status = await bench.status()
        verdict.check(f"bad_write set by N.F = {n_div}", status.bad_write == 1, f"{answer}, {status}")
        kept = await bench.read(FREQ)
        verdict.check(f"old channel kept after N.F = {n_div}", kept == freq_word(21.9), f"0x{kept:07X}")
        await bench.write(STATUS, BAD_WRITE)
        status = await bench.status()
        verdict.check("bad_write cleared by writing one", status.bad_write == 0, status)
    await bench.run(1024)
    error = bench.mean_frequency() / (21.9 * F_REF) - 1
    verdict.check("lock and channel held", len(bench.trace.locked_falls) == falls and abs(error) < FREQUENCY_TOLERANCE
                  and all(s == STATE_TRACK for _, s in bench.trace.states[mark:]), f"{100 * error:+.4f} %")


@cocotb.test()
async def refused_freq_write(dut):
    await run_case(dut, "refused N.F write", refused_write, AnalogModel())


async def from_rail(bench: LoopBench, verdict: Verdict):
    verdict.check("comparator flags the rail at power-up", bench.model.cal_high or bench.model.cal_low,
                  f"vint {bench.model.vint:.2f} V")
    await bench.start(21.9)
    if not await check_lock(bench, verdict, 21.9):
        return
    status = await bench.status()
    verdict.check("no range trip", status.cal_out_of_range == 0, status)
    verdict.check("integrator back near vmid", abs(bench.model.vint - VMID) < 0.05, f"{bench.model.vint:.3f} V")


@cocotb.test()
async def integrator_from_upper_rail(dut):
    await run_case(dut, "integrator starting at the upper rail", from_rail, AnalogModel(vint=1.75))


@cocotb.test()
async def integrator_from_lower_rail(dut):
    await run_case(dut, "integrator starting at the lower rail", from_rail, AnalogModel(vint=0.05))


def override_fields(word: int) -> tuple[int, int]:
    """(trim, band) of an OVERRIDE word."""
    return (word >> 3) & 0x1F, word & 7


async def trim_override(bench: LoopBench, verdict: Verdict):
    await bench.reset()
    trim, band = override_fields(await bench.read(OVERRIDE))
    verdict.check("OVERRIDE trim resets to 16", trim == TRIM_OVERRIDE_RESET and band == 0, f"trim {trim}, band {band}")
    await bench.write(FREQ, freq_word(21.9))
    await bench.write(SEED, 1)
    await bench.write(CTRL, CTRL_RUN | CTRL_TRIM_OVERRIDE)
    tracking = await bench.wait_tracking(LOCK_LIMIT)
    seen = sequence_seen(bench)
    verdict.check("reaches track with lock on the reset trim", tracking, names(seen))
    if not tracking:
        return
    verdict.check("gain skipped", 3 not in seen and in_order(seen, [1, 2, 4, 5, 6]), names(seen))
    await bench.run(1024)
    error = bench.mean_frequency() / (21.9 * F_REF) - 1
    verdict.check("output within 0.1 % of the channel", abs(error) < FREQUENCY_TOLERANCE, f"{100 * error:+.4f} %")
    measure = await bench.measure()
    verdict.check("pump trim 16 from the override", measure.trim == TRIM_OVERRIDE_RESET and
                  bench.model.controls.trim == TRIM_OVERRIDE_RESET,
                  f"MEASURE {measure.trim}, pump {bench.model.controls.trim}")

    # A trim of 0 would turn the pump off, so the register keeps 1 instead.
    await bench.write(OVERRIDE, (0 << 3) | 5)
    trim, band = override_fields(await bench.read(OVERRIDE))
    verdict.check("a trim of 0 reads back as 1", trim == 1 and band == 5, f"trim {trim}, band {band}")
    await bench.run(4)
    measure = await bench.measure()
    verdict.check("a trim of 0 acts as 1", measure.trim == 1 and bench.model.controls.trim == 1
                  and 0 not in bench.trace.trims, f"MEASURE {measure.trim}, pump trims {bench.trace.trims}")
    await bench.write(OVERRIDE, 31 << 3)
    trim, _ = override_fields(await bench.read(OVERRIDE))
    verdict.check("a trim of 31 is kept", trim == 31, f"trim {trim}")


@cocotb.test()
async def override_trim_reset_and_clamp(dut):
    await run_case(dut, "OVERRIDE trim resets to 16 and a write of 0 acts as 1", trim_override, AnalogModel())


async def cancel_disabled(bench: LoopBench, verdict: Verdict):
    await bench.start(21.9, control=CTRL_ENABLE | CTRL_LMS)
    tracking = await bench.wait_tracking(LOCK_LIMIT)
    verdict.check("reaches track with lock", tracking, names(sequence_seen(bench)))
    if tracking:
        await bench.run(SETTLED_CYCLES)
        error = bench.mean_frequency() / (21.9 * F_REF) - 1
        verdict.check("output within 0.1 % of the channel", abs(error) < FREQUENCY_TOLERANCE, f"{100 * error:+.4f} %")
    untied = bench.trace.untied
    verdict.check("halves tied and LMS held in every state", not untied,
                  f"{len(untied)} cycles, first (state, tie, hold) {[entry[1:] for entry in untied[:4]]}",
                  counted={"untied": [entry[0] for entry in untied[:4]]})
    verdict.check("DAC silent in track", bench.trace.mag_max_in_track == 0, bench.trace.mag_max_in_track)
    verdict.check("integrator stays at vmid", max(abs(v - VMID) for v in bench.trace.vint) < 1e-9,
                  f"{min(bench.trace.vint):.3f} to {max(bench.trace.vint):.3f} V")
    status = await bench.status()
    verdict.check("no range trip", status.cal_out_of_range == 0, status)


@cocotb.test()
async def cancel_enable_low(dut):
    await run_case(dut, "cancel_enable low keeps the LMS held and the halves tied", cancel_disabled,
                   AnalogModel())
