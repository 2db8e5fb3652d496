import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from bpsdm.calibration import Circuit, Controls, Ringing

INPUTS = ("clk", "rst_n", "comp", "test", "test_sel", "warm", "stored_trim", "stored_balance")
OUTPUTS = ("trim", "half", "balance", "balance_half", "offset", "dac_en", "mute", "kick", "kick_sel",
           "kick_neg", "clear1", "clear2", "done")
RESET_VALUES = dict(trim=16, half=1, balance=8, balance_half=0, offset=8, dac_en=0, mute=1, kick=0,
                    kick_sel=0, kick_neg=0, clear1=1, clear2=1, done=0)
PERIOD_NS = 25
HIGH_NS = 12
RESET_CYCLES = 4

# the logic's states in the order of their encoding
STATES = ("OFFSET", "TRIM", "BALANCE", "SETTLE", "IDLE", "TEST")


def unknown_bits(value):
    return sum(bit not in "01" for bit in str(value))


def start(dut):
    dut.rst_n.value = 0
    dut.comp.value = 0
    dut.test.value = 0
    dut.test_sel.value = 0
    dut.warm.value = 0
    dut.stored_trim.value = 0
    dut.stored_balance.value = 0
    Clock(dut.clk, PERIOD_NS, unit="ns", period_high=HIGH_NS).start()


def state_name(dut):
    value = dut.state.value
    if not value.is_resolvable:
        return str(value)
    code = int(value)
    return STATES[code] if code < len(STATES) else f"code {code}"


# outputs sampled after each rising edge, comp driven from the ringing at each falling edge
class Drive:
    def __init__(self, dut, circuit: Circuit):
        self.dut = dut
        self.ringing = Ringing(circuit)
        self.unknowns = 0
        self.unknown_outputs = set()

    # an undriven input would make the logic's unknowns the testbench's own
    def check_inputs(self):
        for name in INPUTS:
            if unknown_bits(getattr(self.dut, name).value):
                value = getattr(self.dut, name).value
                raise RuntimeError(f"input {name} is {value} at {get_sim_time('ns')} ns")

    def sample(self):
        self.check_inputs()
        values = {}
        for name in OUTPUTS:
            value = getattr(self.dut, name).value
            count = unknown_bits(value)
            if count:
                self.unknowns += count
                self.unknown_outputs.add(name)
                values[name] = -1
            else:
                values[name] = int(value)
        return Controls(**values)

    async def tick(self):
        await RisingEdge(self.dut.clk)
        await ReadOnly()
        controls = self.sample()
        comp = self.ringing.step(controls)
        await FallingEdge(self.dut.clk)
        self.dut.comp.value = comp
        return controls

    # asserted at a falling edge, sampled 1 ns later, released at a falling edge
    async def reset(self, warm=0, stored_trim=0, stored_balance=0, cycles=RESET_CYCLES):
        dut = self.dut
        dut.rst_n.value = 0
        dut.warm.value = warm
        dut.stored_trim.value = stored_trim
        dut.stored_balance.value = stored_balance
        dut.test.value = 0
        dut.test_sel.value = 0
        await Timer(1, "ns")
        await ReadOnly()
        held = self.sample()
        for _ in range(cycles):
            await self.tick()
        dut.rst_n.value = 1
        return held


@cocotb.test()
async def cold_starts(dut):
    given = json.loads(Path(os.environ["LOGIC_CIRCUITS"]).read_text())["circuits"]
    limit = int(os.environ["LOGIC_CYCLE_LIMIT"])
    start(dut)
    await FallingEdge(dut.clk)

    results = []
    for fields in given:
        drive = Drive(dut, Circuit(**fields))
        await drive.reset()
        result = dict(cycles=None, trim=None, balance=None, offset=None)
        for edge in range(1, limit + 1):
            controls = await drive.tick()
            if controls.done == 1:
                result.update(cycles=edge, trim=controls.trim, balance=controls.balance, offset=controls.offset)
                break
        result.update(unknowns=drive.unknowns, unknown_outputs=sorted(drive.unknown_outputs))
        results.append(result)

    Path(os.environ["LOGIC_RESULTS"]).write_text(json.dumps(dict(results=results), indent=1))
