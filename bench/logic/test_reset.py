"""Reset test: every input driven, no output may be unknown once reset is applied."""
import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, ReadOnly

OUTPUTS = ("prdata", "pready", "pslverr", "bias_en", "ring_en", "pfd_rst_n", "p", "neg", "mag", "sel", "band",
           "trim", "tie", "hold", "lms_reset", "preset_en", "preset_sel", "locked")
INPUTS = ("rst_n", "div_clk", "psel", "penable", "pwrite", "paddr", "pwdata", "cal_high", "cal_low")


def unknown(dut) -> set[str]:
    found = set()
    for name in OUTPUTS:
        value = getattr(dut, name).value
        if not value.is_resolvable:
            found.add(name)
    return found


@cocotb.test()
async def outputs_after_reset(dut):
    for name in OUTPUTS + INPUTS + ("ref_clk",):
        if not hasattr(dut, name):
            raise AssertionError(f"the top has no port {name}")
    for name in INPUTS:
        getattr(dut, name).value = 0
    cocotb.start_soon(Clock(dut.ref_clk, 31250, "ps").start())

    # The ring is off in reset, so div_clk stays low, as it does on the chip.
    await ClockCycles(dut.ref_clk, 8)
    await ReadOnly()
    in_reset = unknown(dut)

    await ClockCycles(dut.ref_clk, 1)
    dut.rst_n.value = 1
    await ClockCycles(dut.ref_clk, 16)
    await ReadOnly()
    released = unknown(dut)

    found = sorted(in_reset | released)
    path = os.environ.get("LOGIC_RESULTS")
    if path:
        with open(path, "a") as out:
            out.write(json.dumps({"reset_test": True, "unknown_outputs": len(found), "outputs": found}) + "\n")
    dut._log.info("unknown outputs in reset %s, after release %s", sorted(in_reset), sorted(released))
    assert not found, f"unknown outputs: {found}"
