import json
import os

import cocotb
from cocotb.triggers import FallingEdge

import cases as case_lists
from bpsdm.calibration import (OFFSET_MID, expected_balance, expected_offsets, expected_trim,
                               notch1_alone_balance)
from bpsdm.logic import RESET_VALUES, Drive, start, state_name

COLD_LIMIT = 256
WARM_LIMIT = 4
EDGE_LIMIT = 400
AFTER_DONE = 4
TEST_CYCLES = 12
TEST_RETURN = 6
NOISE_MARGIN = 3.0


class ResetInjected(Exception):
    pass


class Run:
    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.misses = []
        self.drive = Drive(dut, case.circuit)
        self.edges = 0
        self.inject = case.reset_at > 0

    def miss(self, text):
        self.misses.append(text)

    async def tick(self):
        controls = await self.drive.tick()
        self.edges += 1
        if self.inject and self.edges == self.case.reset_at:
            self.inject = False
            state = state_name(self.dut)
            if state != self.case.reset_state:
                self.miss(f"reset fell in {state}, not {self.case.reset_state}")
            raise ResetInjected
        return controls

    async def reset(self):
        case = self.case
        held = await self.drive.reset(case.warm, case.stored_trim, case.stored_balance)
        for name, value in RESET_VALUES.items():
            if getattr(held, name) != value:
                self.miss(f"{name} is {getattr(held, name)} in reset, not {value}")
        self.edges = 0

    async def sequence(self):
        log = []
        done_edge = None
        while self.edges < EDGE_LIMIT:
            controls = await self.tick()
            log.append(controls)
            if controls.done == 1:
                done_edge = self.edges
                break
        after = [await self.tick() for _ in range(AFTER_DONE)] if done_edge else []

        tests = []
        for select in self.case.test_sel if done_edge else ():
            self.dut.test_sel.value = select
            self.dut.test.value = 1
            ringing = [await self.tick() for _ in range(TEST_CYCLES)]
            self.dut.test.value = 0
            back = [await self.tick() for _ in range(TEST_RETURN)]
            tests.append((select, ringing, back))
        return done_edge, log, after, tests

    async def run(self):
        await self.reset()
        try:
            outcome = await self.sequence()
        except ResetInjected:
            await self.reset()
            outcome = await self.sequence()
        return self.judge(*outcome)

    def judge(self, done_edge, log, after, tests):
        case, circuit = self.case, self.case.circuit
        result = dict(name=case.name, cycles=done_edge)
        if done_edge is None:
            self.miss(f"no done within {EDGE_LIMIT} cycles")
            return self.close(result)

        final = log[-1]
        result.update(trim=final.trim, balance=final.balance, offset=final.offset)
        calibration = log[:-1]
        kicks = [c for c in calibration if c.kick == 1]

        if any(c.mute != 1 or c.dac_en != 0 for c in calibration):
            self.miss("input unmuted or a DAC enabled before done")
        if any(a.kick == 1 and b.kick == 1 for a, b in zip(calibration, calibration[1:])):
            self.miss("a kick longer than one cycle")
        if any((c.clear1, c.clear2, c.half, c.balance_half) != (1, 1, 0, 0) for c in calibration[-2:]):
            self.miss("resonators not cleared with both halves off in the two cycles before done")

        if case.warm:
            if done_edge > WARM_LIMIT:
                self.miss(f"warm start took {done_edge} cycles, more than {WARM_LIMIT}")
            stored = (case.stored_trim, case.stored_balance, OFFSET_MID)
            if (final.trim, final.balance, final.offset) != stored:
                self.miss(f"warm start left trim {final.trim} balance {final.balance} offset {final.offset}")
            if kicks:
                self.miss("a kick in a warm start")
        else:
            if done_edge > COLD_LIMIT:
                self.miss(f"cold start took {done_edge} cycles, more than {COLD_LIMIT}")
            self.judge_kicks(kicks)
            self.judge_codes(final, result)

        for c in after:
            conversion = (c.done, c.dac_en, c.mute, c.clear1, c.clear2, c.half, c.balance_half, c.kick)
            if conversion != (1, 1, 0, 0, 0, 0, 0, 0):
                self.miss("controls after done are not those of conversion")
                break
            if (c.trim, c.balance, c.offset) != (final.trim, final.balance, final.offset):
                self.miss("codes moved after done")
                break

        for select, ringing, back in tests:
            self.judge_test(select, ringing, back, final)
        return self.close(result)

    def judge_kicks(self, kicks):
        shared = [(c.kick_sel, c.half, c.balance_half, c.clear1, c.clear2) for c in kicks[:5]]
        balance = [(c.kick_sel, c.half, c.balance_half, c.clear1, c.clear2) for c in kicks[5:]]
        if len(kicks) != 9:
            self.miss(f"{len(kicks)} kicks in a cold start, not 9")
        if any(k != (1, 1, 0, 1, 0) for k in shared):
            self.miss("a shared-trim kick not on resonator 2 alone with half on")
        if any(k != (0, 0, 1, 0, 0) for k in balance):
            self.miss("a balance kick not on resonator 1 with balance_half on")

    def judge_codes(self, final, result):
        circuit = self.case.circuit
        offsets = expected_offsets(circuit, NOISE_MARGIN * circuit.noise_ua)
        trims = expected_trim(circuit)
        balances = expected_balance(circuit, final.trim)
        if final.offset not in offsets:
            self.miss(f"offset code {final.offset}, expected {offsets}")
        if final.trim not in trims:
            self.miss(f"trim code {final.trim}, expected {trims}")
        if final.balance not in balances:
            self.miss(f"balance code {final.balance}, expected {balances}")

        notch1, notch2 = circuit.notch_errors(final.trim, 0, final.balance, 0)
        result.update(notch1_pct=100 * notch1, notch2_pct=100 * notch2,
                      offset_residual_ua=circuit.comparator_input_ua(final.offset),
                      notch1_alone=final.balance in notch1_alone_balance(circuit, final.trim))

    def judge_test(self, select, ringing, back, final):
        entered = next((i for i, c in enumerate(ringing) if c.clear1 or c.clear2), None)
        if entered is None:
            self.miss(f"test {select}: no ringing")
            return
        window = ringing[entered:]
        kicks = [i for i, c in enumerate(window) if c.kick == 1]
        if kicks != [2] or window[2].kick_sel != select:
            self.miss(f"test {select}: kicks at {kicks} of the test")
        if any(c.done != 1 or c.dac_en != 0 or c.mute != 0 for c in window):
            self.miss(f"test {select}: done, dac_en or mute wrong while ringing")
        rung = [c.clear2 if select else c.clear1 for c in window]
        other = [c.clear1 if select else c.clear2 for c in window]
        if rung[:2] != [1, 1] or any(rung[2:]):
            self.miss(f"test {select}: clear of the rung resonator {rung}")
        if not all(other):
            self.miss(f"test {select}: the other resonator released")
        if (back[-1].dac_en, back[-1].done, back[-1].clear1, back[-1].clear2) != (1, 1, 0, 0):
            self.miss(f"test {select}: no return to conversion")
        if (back[-1].trim, back[-1].balance) != (final.trim, final.balance):
            self.miss(f"test {select}: codes moved")

    def close(self, result):
        if self.drive.unknowns:
            outputs = ", ".join(sorted(self.drive.unknown_outputs))
            self.miss(f"{self.drive.unknowns} unknown output bits ({outputs})")
        result.update(misses=self.misses, unknowns=self.drive.unknowns)
        return result


@cocotb.test()
async def calibration(dut):
    group = os.environ["LOGIC_GROUP"]
    chosen = case_lists.product_cases() if group == "product" else case_lists.variant_cases()
    start(dut)
    await FallingEdge(dut.clk)

    results = []
    for case in chosen:
        results.append(await Run(dut, case).run())

    with open(os.environ["LOGIC_RESULTS"], "w") as handle:
        json.dump(dict(group=group, cases=results), handle, indent=1)
