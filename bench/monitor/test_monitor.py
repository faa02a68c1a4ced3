"""The frequency monitor with the output held off its channel."""
import json
import math
import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "logic"))
from analog_model import T_REF, Divider  # noqa: E402

WINDOW = 1024
WINDOWS = 3
RESTART_CYCLE = 8
DIV_HIGH = 8e-9


class Edges:
    """Reference and divider edges in time order, the divider at a fixed VCO frequency."""

    def __init__(self, dut, f_vco: float):
        self.dut = dut
        self.f_vco = f_vco
        self.divider = Divider()
        self.origin = round(get_sim_time("ps"))
        self.now = 0.0
        self.cycle = 0
        self.next_rise = T_REF
        self.next_fall = 1.5 * T_REF
        self.div_fall = math.inf

    async def run_to_fall(self):
        """Walks edges up to and including the next reference fall."""
        while True:
            t_div = self.now + self.divider.time_to_edge(self.f_vco)
            t, kind = min((self.next_rise, 0), (self.next_fall, 1), (t_div, 2), (self.div_fall, 3))
            target = self.origin + round(t * 1e12)
            now = round(get_sim_time("ps"))
            if target > now:
                await Timer(target - now, "ps")
            self.divider.advance(t - self.now, self.f_vco)
            self.now = t
            if kind == 0:
                self.dut.ref_clk.value = 1
                self.cycle += 1
                self.next_rise += T_REF
            elif kind == 1:
                self.dut.ref_clk.value = 0
                self.next_fall += T_REF
                return
            elif kind == 2:
                value = self.dut.p.value
                if not value.is_resolvable:
                    raise AssertionError(f"p is {value}")
                self.divider.edge(int(value))
                self.dut.div_clk.value = 1
                self.div_fall = t + DIV_HIGH
            else:
                self.dut.div_clk.value = 0
                self.div_fall = math.inf


@cocotb.test()
async def monitor_off_channel(dut):
    setup = json.loads(Path(os.environ["MONITOR_SETUP"]).read_text())
    n_div = setup["n_div"]
    n_int = math.floor(n_div)
    n_frac = round((n_div - n_int) * 2**20)
    for case in setup["cases"]:
        offset, control, f_vco = case["offset"], case["control"], case["frequency"]
        dut.ref_clk.value = 0
        dut.div_clk.value = 0
        dut.restart.value = 0
        dut.n_int.value = n_int
        dut.n_frac.value = n_frac
        dut.rst_n.value = 0
        edges = Edges(dut, f_vco)
        flags, counts = [], []
        while edges.cycle < RESTART_CYCLE + WINDOWS * WINDOW + 8:
            await edges.run_to_fall()
            if edges.cycle == 4:
                dut.rst_n.value = 1
            dut.restart.value = int(edges.cycle == RESTART_CYCLE)
            if edges.cycle > RESTART_CYCLE + 1:
                flag = dut.flag.value
                if not flag.is_resolvable:
                    raise AssertionError(f"flag is {flag}")
                if edges.cycle > RESTART_CYCLE + WINDOW and (edges.cycle - RESTART_CYCLE - 1) % WINDOW == 1:
                    counts.append(int(dut.last_count.value))
                if int(flag):
                    flags.append(edges.cycle)
        entry = {"offset": offset, "control": control, "actual_offset": f_vco / setup["f_channel"] - 1,
                 "flags": flags, "counts": counts}
        with open(os.environ["MONITOR_RESULTS"], "a") as out:
            out.write(json.dumps(entry) + "\n")
        if len(counts) < WINDOWS:
            raise AssertionError(f"offset {offset}: {len(counts)} windows closed, not {WINDOWS}")
