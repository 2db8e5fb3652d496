import json
import os
import re
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import ReadOnly, Timer
from cocotb.types import LogicArray

from bpsdm.calibration import Circuit
from bpsdm.logic import INPUTS, OUTPUTS, Drive, start, state_name, unknown_bits

RTL = Path(__file__).resolve().parents[2] / "rtl" / "notch_cal.sv"
CIRCUIT = Circuit(notch1=0.004, notch2=0.0075, seed=2100)
SEED = 2101
DRAWS = 32
EDGE_LIMIT = 400
AFTER_DONE = 4

# the fewest clock edges under reset that the warm synchroniser needs
HOLD_CYCLES = 2

# name, warm start before, state that reset falls in, edges into it, warm start after
STATE_POINTS = (
    ("offset", 0, "OFFSET", 2, 0),
    ("trim", 0, "TRIM", 30, 0),
    ("balance", 0, "BALANCE", 40, 1),
    ("settle", 0, "SETTLE", 1, 0),
    ("idle", 0, "IDLE", 3, 1),
    ("test", 0, "TEST", 2, 0),
    ("warm_settle", 1, "SETTLE", 0, 1),
    ("warm_idle", 1, "IDLE", 2, 0),
    ("warm_test", 1, "TEST", 1, 1),
)


# every register, and a port list that the drive covers, read from the source
def registers():
    text = re.sub(r"//.*", "", RTL.read_text())
    for direction, covered in (("input", INPUTS), ("output", OUTPUTS)):
        ports = re.findall(rf"^\s*{direction}\s+logic\s*(?:\[[^\]]*\])?\s*(\w+)", text, re.M)
        if sorted(ports) != sorted(covered):
            raise RuntimeError(f"{direction}s of notch_cal {sorted(ports)} are not those driven {sorted(covered)}")
    names = sorted(set(re.findall(r"^\s*(\w+)\s*<=", text, re.M)))
    if not names:
        raise RuntimeError(f"no registers found in {RTL}")
    return names


# An unknown register that reaches the outputs only through an if or case condition, which Icarus
# resolves to one branch, leaves the outputs known, so registers are counted apart after release.
class Scenario:
    def __init__(self, dut, name, names):
        self.dut = dut
        self.names = names
        self.drive = Drive(dut, CIRCUIT)
        self.result = dict(name=name, asserted=0, released=0, registers=0, cycles=None, misses=[])

    def count_registers(self, key):
        if key == "released":
            self.result["registers"] += sum(unknown_bits(getattr(self.dut, name).value) for name in self.names)

    def count(self, key):
        before = self.drive.unknowns
        self.drive.sample()
        self.result[key] += self.drive.unknowns - before
        self.count_registers(key)

    async def edge(self, key):
        before = self.drive.unknowns
        controls = await self.drive.tick()
        self.result[key] += self.drive.unknowns - before
        self.count_registers(key)
        return controls

    # reset asserted now, held for the given edges, released at a falling edge
    async def reset(self, warm=0, stored_trim=0, stored_balance=0, hold=HOLD_CYCLES):
        dut = self.dut
        dut.rst_n.value = 0
        dut.warm.value = warm
        dut.stored_trim.value = stored_trim
        dut.stored_balance.value = stored_balance
        dut.test.value = 0
        dut.test_sel.value = 0
        await Timer(1, "ns")
        await ReadOnly()
        self.count("asserted")
        for _ in range(hold):
            await self.edge("asserted")
        dut.rst_n.value = 1
        await Timer(1, "ns")
        await ReadOnly()
        self.count("released")
        await Timer(1, "ns")

    async def until_done(self):
        for edge in range(1, EDGE_LIMIT + 1):
            controls = await self.edge("released")
            if controls.done == 1:
                self.result["cycles"] = edge
                for _ in range(AFTER_DONE):
                    await self.edge("released")
                return True
        self.result["misses"].append(f"no done within {EDGE_LIMIT} cycles of release")
        return False

    async def reach(self, state, edges):
        for _ in range(EDGE_LIMIT):
            if state == "TEST" and state_name(self.dut) == "IDLE":
                self.dut.test_sel.value = 1
                self.dut.test.value = 1
            if state_name(self.dut) == state:
                for _ in range(edges):
                    await self.edge("released")
                if state_name(self.dut) == state:
                    return
                break
            await self.edge("released")
        self.result["misses"].append(f"reset not placed in {state}: the logic is in {state_name(self.dut)}")


async def deposit(dut, names, draws):
    written = {}
    for name in names:
        handle = getattr(dut, name)
        width = len(handle)
        written[name] = "".join(str(bit) for bit in draws.integers(0, 2, width))
        handle.value = int(written[name]) if width == 1 else LogicArray(written[name])
    await Timer(1, "ns")
    await ReadOnly()
    for name, bits in written.items():
        value = str(getattr(dut, name).value)
        if value != bits:
            raise RuntimeError(f"deposit of {bits} into {name} reads {value}")


@cocotb.test()
async def reset_unknowns(dut):
    draws = np.random.default_rng(SEED)
    names = registers()
    results = []

    # power-up, every register unknown
    start(dut)
    scenario = Scenario(dut, "power_up", names)
    await scenario.reset()
    await scenario.until_done()
    results.append(scenario.result)

    for name, warm_before, state, edges, warm_after in STATE_POINTS:
        scenario = Scenario(dut, f"in_{name}", names)
        await scenario.reset(warm=warm_before, stored_trim=11, stored_balance=4)
        await scenario.reach(state, edges)
        await scenario.reset(warm=warm_after, stored_trim=23, stored_balance=13)
        await scenario.until_done()
        results.append(scenario.result)

    for index in range(DRAWS):
        scenario = Scenario(dut, f"random_{index}", names)
        await deposit(dut, names, draws)
        await Timer(int(draws.integers(1, 11)), "ns")
        await scenario.reset(warm=int(draws.integers(0, 2)), stored_trim=int(draws.integers(0, 32)),
                             stored_balance=int(draws.integers(0, 16)))
        await scenario.until_done()
        results.append(scenario.result)

    Path(os.environ["LOGIC_RESULTS"]).write_text(json.dumps(dict(registers=names, scenarios=results), indent=1))
