import json
import math
import shutil
import sys
from dataclasses import asdict, dataclass, fields, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "notch_cal.sv"

# resonator 2 and the delays run at a quarter of resonator 1's scale
RESONATOR2_SCALE = 0.25

TRIM_MID = 16
BALANCE_MID = 8
OFFSET_MID = 8
TRIM_CODES = 32
BALANCE_CODES = 16
OFFSET_CODES = 16


class LogicError(RuntimeError):
    pass


# notches as shares of fs/4 at the mid codes, currents in uA at each block's own scale
# A release offset is a constant input at the node that the kick drives, and the circuit's
# comparator output reads high for a negative input. A step of 0.13 uA lets the 16 codes of the
# offset trim cover 1 uA either way.
@dataclass(frozen=True)
class Circuit:
    notch1: float = 0.0
    notch2: float = 0.0
    radius: float = 0.99
    trim_step: float = 0.001875
    balance_step: float = 0.001875
    kick1_ua: float = 20.0
    kick2_ua: float = 10.0
    release1_ua: float = 0.0
    release2_ua: float = 0.0
    comparator_offset_ua: float = 0.0
    offset_step_ua: float = 0.13
    offset_trim_sign: int = -1
    comparator_inverted: bool = True
    comparator_delay: int = 0
    noise_ua: float = 0.05
    seed: int = 1

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, (bool, np.bool_)) != (item.type is bool):
                raise ValueError(f"circuit {item.name} is {value!r}")
            if item.type is bool:
                continue
            if item.type is int and not isinstance(value, (int, np.integer)):
                raise ValueError(f"circuit {item.name} is {value!r}, not a whole number")
            if not isinstance(value, (int, float, np.integer, np.floating)) or not math.isfinite(value):
                raise ValueError(f"circuit {item.name} is {value!r}, not a finite number")
        if not 0.0 < self.radius <= 1.0:
            raise ValueError(f"pole radius {self.radius} lies outside (0, 1]")
        for name in ("kick1_ua", "kick2_ua", "offset_step_ua"):
            if getattr(self, name) <= 0.0:
                raise ValueError(f"circuit {name} must be positive, not {getattr(self, name)}")

        # a leg steered to the wrong side turns its step negative, which the search must meet as it is
        for name in ("trim_step", "balance_step"):
            if getattr(self, name) == 0.0:
                raise ValueError(f"circuit {name} must not be zero")
        if self.noise_ua < 0.0:
            raise ValueError(f"comparator noise {self.noise_ua} uA is negative")
        if self.offset_trim_sign not in (1, -1):
            raise ValueError(f"offset trim sign {self.offset_trim_sign} is neither 1 nor -1")
        if self.comparator_delay < 0 or self.seed < 0:
            raise ValueError("comparator delay and seed must not be negative")

    def notch_errors(self, trim, half, balance, balance_half):
        shared = self.trim_step * (trim - TRIM_MID - 0.5 * half)
        own = self.balance_step * (balance - BALANCE_MID - 0.5 * balance_half)
        return self.notch1 + shared + own, self.notch2 + shared

    def comparator_input_ua(self, offset_code):
        trimmed = self.offset_trim_sign * self.offset_step_ua * (offset_code - OFFSET_MID)
        return self.comparator_offset_ua + trimmed


@dataclass
class Controls:
    trim: int = 16
    half: int = 1
    balance: int = 8
    balance_half: int = 0
    offset: int = 8
    dac_en: int = 0
    mute: int = 1
    kick: int = 0
    kick_sel: int = 0
    kick_neg: int = 0
    clear1: int = 1
    clear2: int = 1
    done: int = 0


# poles at radius rho and angle (pi/2)(1 + d), in uA at the resonator's own scale
# The output of a cycle answers the summing node of the cycle before, which is how the loop
# equations read once the comparator's decision drives the DAC in the next cycle. A cleared cycle
# forces the output to zero and loses its input.
class Resonator:

    def __init__(self, radius):
        self.radius = radius
        self.last = 0.0
        self.before_last = 0.0
        self.held_input = 0.0
        self.peak = 0.0

    def step(self, node, notch, clear):
        if clear:
            out = 0.0
            self.held_input = 0.0
        else:
            angle = 0.5 * math.pi * (1.0 + notch)
            out = (2.0 * self.radius * math.cos(angle) * self.last
                   - self.radius ** 2 * self.before_last - self.held_input)
            self.held_input = node
        self.before_last, self.last = self.last, out
        self.peak = max(self.peak, abs(out))
        return out


class Ringing:
    def __init__(self, circuit: Circuit):
        if not isinstance(circuit, Circuit):
            raise TypeError(f"a ringing needs a Circuit, not {type(circuit).__name__}")
        self.circuit = circuit
        self.resonator1 = Resonator(circuit.radius)
        self.resonator2 = Resonator(circuit.radius)
        self.delayed1 = 0.0
        self.history = [0.0] * (circuit.comparator_delay + 1)
        self.seen = 0.0
        self.noise = np.random.default_rng(circuit.seed)

    def step(self, c: Controls):
        circuit = self.circuit
        notch1, notch2 = circuit.notch_errors(c.trim, c.half, c.balance, c.balance_half)
        sign = -1.0 if c.kick_neg else 1.0
        kick1 = sign * circuit.kick1_ua if (c.kick and not c.kick_sel) else 0.0
        kick2 = sign * circuit.kick2_ua if (c.kick and c.kick_sel) else 0.0

        node1 = circuit.release1_ua + kick1
        node2 = RESONATOR2_SCALE * 0.5 * self.delayed1 + circuit.release2_ua + kick2
        out1 = self.resonator1.step(node1, notch1, bool(c.clear1))
        out2 = self.resonator2.step(node2, notch2, bool(c.clear2))
        self.delayed1 = 0.0 if c.clear1 else out1

        self.history = [out2] + self.history[:-1]
        self.seen = self.history[-1]
        level = self.seen + circuit.comparator_input_ua(c.offset) + circuit.noise_ua * self.noise.standard_normal()
        return int((level > 0.0) != circuit.comparator_inverted)


# expected results

# sign-detection allowance of a decision, as a share of notch
SIGN_ALLOWANCE = 0.0005


# The nearest code, and the next one where the notch lies within the sign-detection allowance of
# the tie between them, so that either code is within twice the allowance of the nearest.
def nearest_codes(error_of_code, codes, tolerance=2 * SIGN_ALLOWANCE + 1e-12):
    codes = list(codes)
    if not codes:
        raise ValueError("no codes to choose from")
    errors = [abs(error_of_code(k)) for k in codes]
    best = min(errors)
    return [k for k, e in zip(codes, errors) if e <= best + tolerance]


def expected_trim(circuit):
    return nearest_codes(lambda k: circuit.notch_errors(k, 0, BALANCE_MID, 0)[1], range(TRIM_CODES))


# The balance search reads notch 1 through resonator 2, whose zero samples drift with the sum of
# both notch errors, so the search rounds that sum.
def expected_balance(circuit, trim):
    notch2 = circuit.notch_errors(trim, 0, BALANCE_MID, 0)[1]
    return nearest_codes(lambda b: circuit.notch_errors(trim, 0, b, 0)[0] + notch2, range(BALANCE_CODES))


def notch1_alone_balance(circuit, trim):
    return nearest_codes(lambda b: circuit.notch_errors(trim, 0, b, 0)[0], range(BALANCE_CODES), 1e-12)


# every code that the sign search reaches when a trial within margin_ua of zero may read either way
def expected_offsets(circuit, margin_ua):
    if margin_ua < 0:
        raise ValueError(f"offset margin {margin_ua} uA is negative")
    reached = set()

    def search(code, bit):
        level = circuit.comparator_input_ua(code) * circuit.offset_trim_sign
        low_reads = [level < 0] if abs(level) > margin_ua else [True, False]
        for low in low_reads:
            kept = code if low else code & ~bit
            if bit == 1:
                reached.add(kept)
            else:
                search(kept | (bit >> 1), bit >> 1)

    search(OFFSET_MID, 8)
    return sorted(reached)


# one decision of a ringing search, with the logic's timing, for the dead-zone figures

CLEAR_CYCLES = 2
KICK_CYCLE = 2
DECISION_CYCLES = dict(trim=28, balance=24)
READ_START = dict(trim=18, balance=14)


def decision_controls(search, cycle):
    if search not in DECISION_CYCLES:
        raise ValueError(f"no search named {search!r}")
    clearing = cycle < CLEAR_CYCLES
    return Controls(trim=TRIM_MID, half=0, balance=BALANCE_MID, balance_half=0, offset=OFFSET_MID,
                    kick=int(cycle == KICK_CYCLE), kick_sel=int(search == "trim"),
                    clear1=int(clearing or search == "trim"), clear2=int(clearing))


# demodulated sum of one decision, the tested notch set by notch1 or notch2 alone
def decision_sum(circuit, search, parity=0):
    if search not in DECISION_CYCLES:
        raise ValueError(f"no search named {search!r}")
    ringing = Ringing(replace(circuit, noise_ua=0.0))
    total = 0
    for cycle in range(DECISION_CYCLES[search]):
        comp = ringing.step(decision_controls(search, cycle))
        if cycle >= READ_START[search] and cycle % 2 == parity:
            up = comp ^ ((cycle >> 1) & 1)
            total += 1 if up else -1
    return total


# +1 when one decision reads the tested notch high, -1 when low, 0 on a tie
# A comparator delay moves the zero samples by a cycle each, and the circuit's inverting
# comparator reverses the sum.
def decision(circuit, search):
    total = decision_sum(circuit, search, parity=circuit.comparator_delay % 2)
    return int(np.sign(total)) * (-1 if circuit.comparator_inverted else 1)


# tested notch error at which the decision turns, by bisection
def flip_point(circuit, search, parity=0, span=0.01):
    if search not in DECISION_CYCLES:
        raise ValueError(f"no search named {search!r}")
    field_name = "notch2" if search == "trim" else "notch1"

    def decide(d):
        return np.sign(decision_sum(replace(circuit, **{field_name: d}), search, parity))

    low, high = -span, span
    low_sign, high_sign = decide(low), decide(high)
    if low_sign == high_sign or low_sign == 0 or high_sign == 0:
        raise RuntimeError(f"{search} decision does not change sign within +-{span}")
    for _ in range(48):
        middle = 0.5 * (low + high)
        if decide(middle) == low_sign:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def peak_states(circuit, search):
    if search not in DECISION_CYCLES:
        raise ValueError(f"no search named {search!r}")
    ringing = Ringing(replace(circuit, noise_ua=0.0))
    for cycle in range(DECISION_CYCLES[search]):
        ringing.step(decision_controls(search, cycle))
    return ringing.resonator1.peak, ringing.resonator2.peak


# notch_cal in Icarus under cocotb

def tail(path, lines=30):
    try:
        return "\n".join(Path(path).read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return f"(no {path})"


def build_notch_cal(build_dir, parameters=None):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise LogicError("iverilog or vvp is not on the path")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise LogicError(f"cocotb is not installed ({error})") from error
    if not RTL.is_file():
        raise LogicError(f"{RTL} is missing")

    build = Path(build_dir).resolve()
    build.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL], hdl_toplevel="notch_cal", parameters=dict(parameters or {}),
                     build_dir=build, always=True, log_file=build / "build.log")
    except (Exception, SystemExit) as error:
        raise LogicError(f"notch_cal did not build ({error})\n{tail(build / 'build.log')}") from error
    return runner


# one cocotb test module in its own folder of the build
def run_cocotb(runner, module, build_dir, folder, environment, python_path=()):
    from cocotb_tools.runner import get_results

    build = Path(build_dir).resolve()
    work = build / folder
    work.mkdir(parents=True, exist_ok=True)
    log = work / "sim.log"
    (work / "results.xml").unlink(missing_ok=True)

    # the runner hands the simulator this process's sys.path as PYTHONPATH
    saved = list(sys.path)
    sys.path[:0] = [str(Path(path).resolve()) for path in (ROOT, *python_path)]
    try:
        xml = runner.test(test_module=module, hdl_toplevel="notch_cal", build_dir=build, test_dir=work,
                          results_xml=str(work / "results.xml"), extra_env=dict(environment), log_file=log,
                          seed=1)
        tests, failed = get_results(xml)
    except (Exception, SystemExit) as error:
        raise LogicError(f"{module} did not run ({error})\n{tail(log)}") from error
    finally:
        sys.path[:] = saved
    if tests == 0 or failed != 0:
        raise LogicError(f"{module}: {failed} of {tests} cocotb tests failed\n{tail(log)}")


# a list of results that a cocotb test wrote, of the given length or at least one
def read_json(path, key, count=None):
    try:
        entries = json.loads(Path(path).read_text())[key]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise LogicError(f"{path}: no {key} ({error})") from error
    if not isinstance(entries, list) or not entries or (count is not None and len(entries) != count):
        found = len(entries) if isinstance(entries, list) else "no"
        raise LogicError(f"{path}: {found} {key}" + (f" for {count}" if count is not None else ""))
    return entries


# One build, then a cold start of each circuit in turn. A circuit whose done never rises within
# the cycle limit comes back with cycles and codes of None.
def run_logic(circuits, build_dir, parameters=None, cycle_limit=1000):
    circuits = list(circuits)
    if not circuits:
        raise ValueError("no circuits to calibrate")
    for circuit in circuits:
        if not isinstance(circuit, Circuit):
            raise TypeError(f"run_logic takes Circuits, not {type(circuit).__name__}")
    if int(cycle_limit) < 1:
        raise ValueError(f"cycle limit {cycle_limit} is below one")

    build = Path(build_dir).resolve()
    runner = build_notch_cal(build, parameters)
    given = build / "circuits.json"
    results = build / "cold_starts.json"
    results.unlink(missing_ok=True)
    given.write_text(json.dumps(dict(circuits=[asdict(c) for c in circuits]), indent=1, default=lambda v: v.item()))
    run_cocotb(runner, "bpsdm.logic", build, "cold_starts",
               dict(LOGIC_CIRCUITS=str(given), LOGIC_RESULTS=str(results), LOGIC_CYCLE_LIMIT=str(int(cycle_limit))))
    return read_json(results, "results", len(circuits))
