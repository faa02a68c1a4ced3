"""The logic locked at N.F = 21.9 in track, with a VCD of 1024 reference cycles."""
import json
import os

import cocotb
from cocotb.utils import get_sim_time

from analog_model import AnalogModel
from loop_bench import STATE_TRACK, LoopBench

CHANNEL = 21.9
LOCK_LIMIT = 16000
SETTLE_CYCLES = 256
WINDOW_CYCLES = 1024


@cocotb.test()
async def track_activity(dut):
    bench = LoopBench(dut, AnalogModel())
    dut.dump_enable.value = 0
    await bench.start(CHANNEL)
    assert await bench.wait_tracking(LOCK_LIMIT), "the loop never reached track with lock"
    await bench.run(SETTLE_CYCLES)

    start_ps = get_sim_time("ps")
    falls = len(bench.trace.locked_falls)
    dut.dump_enable.value = 1
    await bench.run(WINDOW_CYCLES)
    stop_ps = get_sim_time("ps")

    assert bench.state == STATE_TRACK and bench.locked and len(bench.trace.locked_falls) == falls, \
        "the loop left track or lost lock inside the window"
    path = os.environ.get("ACTIVITY_WINDOW")
    if path:
        with open(path, "w") as out:
            json.dump({"channel": CHANNEL, "cycles": WINDOW_CYCLES, "start_ps": start_ps, "stop_ps": stop_ps}, out)
