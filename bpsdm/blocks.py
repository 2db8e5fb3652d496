import math
import re
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TEMPLATES = ROOT / "benches" / "model"

# every figure starts from this value in its deck, because a failed meas keeps the old one
MISSING = -1e30

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")
FAILURE = re.compile(r"^\s*Error\b|simulation\(s\) aborted|[Tt]imestep too small|doAnalyses:", re.MULTILINE)
NOISE_ROW = re.compile(r"^\s*onoise_total_(\S.*?)\s*=\s*(\S+)\s*$")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
PSP_TYPES = ("PSP103VA", "PSP103NQSVA")


class BenchError(RuntimeError):
    pass


# deck running

def kit_folder(header):
    text = Path(header).read_text()
    found = re.search(r"^\s*\.lib\s+(\S+)/libs\.tech/ngspice/models/\S+", text, re.MULTILINE)
    if not found:
        raise BenchError(f"{header}: no .lib line into a kit's libs.tech/ngspice/models")
    return Path(found.group(1))


def write_spiceinit(header, folder):
    kit = kit_folder(header)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             f"setcs sourcepath = ( $sourcepath {kit}/libs.tech/ngspice/models )"]
    for name in OSDI:
        path = kit / "libs.tech" / "ngspice" / "osdi" / name
        if not path.is_file():
            raise BenchError(f"{path}: kit model library is missing")
        lines.append(f"osdi {path}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def fill_template(text, values):
    def replace(match):
        name = match.group(1)
        if name not in values:
            raise BenchError(f"deck template asks for {{{{{name}}}}}, which is not given")
        return str(values[name])

    return PLACEHOLDER.sub(replace, text)


# ngspice writes its notes to stderr between the characters of a printed line, so the two
# streams go to separate files and only stdout is parsed for figures
def run_ngspice(deck, folder):
    log = Path(folder) / (Path(deck).stem + ".log")
    errors = Path(folder) / (Path(deck).stem + ".err")
    with open(log, "w") as output, open(errors, "w") as messages:
        status = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=folder, stdout=output,
                                stderr=messages).returncode
    return status, log.read_text(), errors.read_text()


def parse_figures(text, names):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in figures:
            raise BenchError(f"{name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"{name} = {value} is not a number") from None
        if not math.isfinite(number):
            raise BenchError(f"{name} = {value} is not finite")
        if number <= MISSING / 10:
            raise BenchError(f"{name} was not measured")
        figures[name] = number
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"no figure printed for {', '.join(missing)}")
    return figures


def parse_cost(text):
    iterations = re.findall(r"^Total iterations = (\d+)\s*$", text, re.MULTILINE)
    if len(iterations) != 1:
        raise BenchError(f"expected one 'Total iterations' line from rusage, found {len(iterations)}")
    inventory = text.split("Circuit Inventory", 1)
    if len(inventory) != 2:
        raise BenchError("no circuit inventory printed")
    devices = 0
    for line in inventory[1].splitlines():
        fields = line.replace(":", " ").split()
        if len(fields) == 2 and fields[0] in PSP_TYPES:
            devices += int(fields[1])
    if devices == 0:
        raise BenchError("the inventory lists no PSP devices")
    return {"iterations": int(iterations[0]), "devices": devices, "evaluations": int(iterations[0]) * devices}


def run_deck(template, folder, header, netlist, names, values=None, runner=run_ngspice, cost=True):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(header, folder)
    given = {"header": Path(header).resolve(), "netlist": Path(netlist).resolve(), "root": ROOT}
    given.update(values or {})
    deck = folder / Path(template).name
    deck.write_text(fill_template((TEMPLATES / template).read_text(), given))

    start = time.monotonic()
    status, text, messages = runner(deck, folder)
    seconds = time.monotonic() - start
    if status != 0:
        raise BenchError(f"{deck}: ngspice exited with status {status}")
    for stream in (text, messages):
        failure = FAILURE.search(stream)
        if failure:
            line = stream[stream.rfind("\n", 0, failure.start()) + 1:].splitlines()[0]
            raise BenchError(f"{deck}: ngspice reports '{line.strip()}'")
    figures = parse_figures(text, names)
    if cost:
        figures["cost"] = {deck.stem: dict(parse_cost(text), seconds=round(seconds, 1))}
    return figures, text


def header_temperature(header):
    found = re.findall(r"^\s*\.temp\s+(\S+)\s*$", Path(header).read_text(), re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise BenchError(f"{header}: expected one .temp line, found {len(found)}")
    return float(found[0])


def merge_cost(*results):
    merged = {}
    for result in results:
        merged.update(result.pop("cost", {}))
    return merged


# memory cell

# levels of the transfer deck in units of j, in the order of its schedule; the second is held twice as long
LEVELS = (0.25, 0.5, 0.0, -0.25, -0.5, -1.0, 1.0)
TRANSFER_PERIODS = 8
TRANSFER_START = 12
LEVEL_ACCURACY = 2e-4


# currents are differential (p minus n) in ua: the input flows into the cell while it samples and the
# output out of it into the next cell while it holds, so an ideal cell gives output = -input
def memory_transfer(header, netlist, folder, k, periods=TRANSFER_PERIODS, first=TRANSFER_START, runner=run_ngspice):
    names = [f"{side}_level{level}" for level in range(len(LEVELS)) for side in ("in", "out")]
    names += ["settling_error", "repeat_in_ua", "repeat_out_ua", "i_cell_ua"]
    figures, _ = run_deck("memcell_transfer.sp", Path(folder) / f"memcell_transfer_k{k}", header, netlist, names,
                          {"k": k, "periods": periods, "first": first}, runner)
    j = 50.0 * k

    # the driver loses up to a sixth of a level at the slow hot corner, so only the levels' signs, order
    # and rough size are checked, against a wrong schedule or sign
    levels = [(figures[f"in_level{number}"], figures[f"out_level{number}"]) for number in range(len(LEVELS))]
    for number, (nominal, (current_in, _)) in enumerate(zip(LEVELS, levels)):
        if abs(current_in - nominal * j) > max(0.5 * abs(nominal), 0.01) * j:
            raise BenchError(f"level {number}: input {current_in:.3f} uA, expected near {nominal * j:.1f} uA")
    numbers = range(len(LEVELS))
    if sorted(numbers, key=lambda number: levels[number][0]) != sorted(numbers, key=lambda number: LEVELS[number]):
        raise BenchError("the levels' inputs are not in the order of the schedule")

    repeat = max(figures["repeat_in_ua"], figures["repeat_out_ua"])
    if repeat > LEVEL_ACCURACY * j:
        raise BenchError(f"the half-scale level moves by {repeat:.4f} uA from {periods} to {2 * periods} periods, "
                         f"more than {LEVEL_ACCURACY * j:.3f} uA")
    return {"levels": sorted(levels), "settling_error": figures["settling_error"], "level_repeat_ua": repeat,
            "i_cell_ua": figures["i_cell_ua"], "cost": figures["cost"]}


# conductances are a side's, from a differential drive: gm at the sampling cell's input pins (switch
# included) and go at the holding cell's output pins, with the memory gates held by sources
def memory_small_signal(header, netlist, folder, k, runner=run_ngspice):
    names = ["j_ua", "gm1_us", "gm2_us", "gm_us", "go_us", "cgate_pf", "hold_offset_ua"]
    figures, _ = run_deck("memcell_small_signal.sp", Path(folder) / f"memcell_small_signal_k{k}", header, netlist,
                          names, {"k": k}, runner)

    # the holding cell's gates come from the sampling cell, so it must carry j too
    if abs(figures.pop("hold_offset_ua")) > 1e-3 * figures["j_ua"]:
        raise BenchError("the holding cell does not return the sampled current at zero signal")
    for name in ("j_ua", "gm1_us", "gm2_us", "gm_us", "go_us", "cgate_pf"):
        if figures[name] <= 0:
            raise BenchError(f"{name} = {figures[name]} is not positive")
    return figures


def memory_cell(header, netlist, folder, k, runner=run_ngspice):
    transfer = memory_transfer(header, netlist, folder, k, runner=runner)
    small = memory_small_signal(header, netlist, folder, k, runner=runner)
    cost = merge_cost(transfer, small)
    return dict(transfer, **small, cost=cost)


# copies

# feedback copy sizes of each resonator as in the whole circuit: the copy's fingers nfb, its trim
# source ntrim, the rest legs nrest of its divider and their lean centre
FEEDBACK_SIZES = {"fb1": (108, 12, 26, -3), "fb2": (41, 4, 24, -4)}

# copied cell's k, trim code, balance code and the two half-step legs. A feedback copy sinks nfb
# fingers and ntrim more through a divider of 94 + nrest fingers, whose trim legs (2 to 32 fingers)
# and balance legs (2 to 16) go straight when set and crossed when clear, whose half-step legs (one
# finger each) go crossed when set, and whose rest legs put 2 centre fingers more straight than crossed
FEEDBACK = {
    "fb1_mid": (4, 16, 8, 0, 0), "fb1_trim0": (4, 0, 8, 0, 0), "fb1_trim31": (4, 31, 8, 0, 0),
    "fb1_half": (4, 16, 8, 1, 0), "fb1_balance0": (4, 16, 0, 0, 0), "fb1_balance15": (4, 16, 15, 0, 0),
    "fb1_balance_half": (4, 16, 8, 0, 1),
    "fb2_mid": (1, 16, 8, 0, 0), "fb2_trim0": (1, 0, 8, 0, 0), "fb2_trim31": (1, 31, 8, 0, 0),
    "fb2_half": (1, 16, 8, 1, 0),
}
# the feedforward copies are crossed, so their gain is negative
PLAIN = {"ff1": (4, -120), "ff2": (1, -20), "out1": (4, 10), "out2": (1, 20)}
BUS_PERIOD = 30
BUS_DRIFT_MV = 1.0


def divider(resonator):
    fingers, trim, rest, centre = FEEDBACK_SIZES[resonator]
    return fingers, trim, 94 + rest, 2 * centre


def nominal_ratio(copy):
    if copy in FEEDBACK:
        k, trim, balance, half, balance_half = FEEDBACK[copy]
        fingers, trim_fingers, divider_fingers, lean = divider(copy.split("_")[0])
        net = (4 * trim - 62) + (4 * balance - 30) + (1 - 2 * half) + (1 - 2 * balance_half) + lean
        return (fingers + trim_fingers * net / divider_fingers) / (20 * k)
    k, fingers = PLAIN[copy]
    return fingers / (20 * k)


def copy_bus(header, netlist, folder, runner=run_ngspice):
    figures, _ = run_deck("copy_bus.sp", Path(folder) / "copy_bus", header, netlist,
                          ["bus_k4_v", "bus_k1_v", "bus_drift_mv"], {"at": BUS_PERIOD}, runner)
    if figures["bus_drift_mv"] > BUS_DRIFT_MV:
        raise BenchError(f"the buses still move by {figures['bus_drift_mv']:.3f} mV a period")
    return figures


# a gain is the copy's differential sink current over the differential drain current of the memory
# transistors that it copies, and go is the copy's output conductance a side at zero input; the held
# fraction is the part of a cell's differential input that reaches its memory transistors
def copy_gains(header, netlist, folder, runner=run_ngspice):
    bus = copy_bus(header, netlist, folder, runner)
    copies = list(FEEDBACK) + list(PLAIN)
    names = [f"{copy}_gain" for copy in copies] + [f"go_{copy}_us" for copy in copies]
    names += ["k4_held_fraction", "k1_held_fraction"]
    figures, _ = run_deck("copy_gains.sp", Path(folder) / "copy_gains", header, netlist, names,
                          {"bus4": f"{bus['bus_k4_v']:.6f}", "bus1": f"{bus['bus_k1_v']:.6f}"}, runner)
    result = {"bus_k4_v": bus["bus_k4_v"], "bus_k1_v": bus["bus_k1_v"]}
    for k in ("k4", "k1"):
        held = figures[f"{k}_held_fraction"]
        if not 0.5 < held < 1.05:
            raise BenchError(f"the {k} cell's memory transistors carry {held:.4f} of its input")
        result[f"{k}_held_fraction"] = held
    # a deck wired to the wrong copy is far off or of the wrong sign; a copy that errs by less
    # than a quarter is a circuit figure, and the model's rows judge it
    for copy in copies:
        gain, nominal = figures[f"{copy}_gain"], nominal_ratio(copy)
        if abs(gain / nominal - 1) > 0.25:
            raise BenchError(f"{copy} copies with a gain of {gain:.4f} against {nominal:.4f}")
        result[f"{copy}_gain"] = gain
        result[f"{copy}_nominal"] = nominal
        result[f"{copy}_go_us"] = figures[f"go_{copy}_us"]
    result["cost"] = merge_cost(bus, figures)
    return result


# noise
# ngspice has no periodic noise analysis: the figures are estimates from .noise with the phases
# held static in the sampling state

BOLTZMANN = 1.380649e-23
NOISE_GROUPS = {
    "a1": {"a1": "cell", "b1": "hold", "fb": "copy", "in": "input", "dac1": "dac"},
    "a2": {"s2": "cell", "b2": "hold", "ff": "copy"},
}


def noise_check(header, netlist, folder, runner=run_ngspice):
    figures, _ = run_deck("noise_check.sp", Path(folder) / "noise_check", header, netlist,
                          ["resistor_noise_uv", "mos_gm_us", "mos_noise_pa"], {}, runner, cost=False)
    kt = BOLTZMANN * (header_temperature(header) + 273.15)
    resistor = (figures["resistor_noise_uv"] * 1e-6) ** 2 / (kt / 1e-12)
    gamma = (figures["mos_noise_pa"] * 1e-12) ** 2 / (4 * kt * figures["mos_gm_us"] * 1e-6)
    if abs(resistor - 1) > 0.02:
        raise BenchError(f"the poly resistor's noise is {resistor:.3f} of kT/C in .noise")
    if not 0.3 < gamma < 3:
        raise BenchError(f"the nmos drain noise is {gamma:.3f} of 4kT gm in .noise")
    return {"resistor_ktc_ratio": resistor, "mos_gamma": gamma}


def noise_table(text, cell):
    marks = (f"noise table {cell} begin", f"noise table {cell} end")
    if text.count(marks[0]) != 1 or text.count(marks[1]) != 1:
        raise BenchError(f"noise table of {cell} is missing or printed twice")
    block = text.split(marks[0])[1].split(marks[1])[0]
    rows = {}
    total = None
    for line in block.splitlines():
        whole = re.match(r"^\s*onoise_total\s*=\s*(\S+)\s*$", line)
        match = whole or NOISE_ROW.match(line)
        if not match:
            continue
        try:
            value = float(match.groups()[-1])
        except ValueError:
            raise BenchError(f"noise table of {cell}: '{line.strip()}' is not a number") from None
        if whole:
            if total is not None:
                raise BenchError(f"noise table of {cell} gives its total twice")
            total = value
        else:
            rows.setdefault(match.group(1), []).append(value)
    if total is None or not rows:
        raise BenchError(f"noise table of {cell} holds no integrated noise")
    return total, rows


def noise_shares(total, rows, groups):
    # ngspice lists each noise source of a device as DEVICE_SOURCE beside a device total that the
    # kit's osdi devices fill wrongly, so only the sources are summed, in power
    names = set(rows)
    sources = [name for name in names if not any(other.startswith(name + "_") for other in names)]
    shares = dict.fromkeys(list(groups.values()) + ["other"], 0.0)
    for name in sources:
        path = name.split(".")
        instance = path[1][1:] if len(path) > 2 else ""
        shares[groups.get(instance, "other")] += sum(value ** 2 for value in rows[name])
    summed = sum(shares.values())
    if not math.isfinite(summed) or abs(math.sqrt(summed) / total - 1) > 0.01:
        raise BenchError(f"the noise table sums to {math.sqrt(summed):.4g} V against a total of {total:.4g} V")
    return {name: math.sqrt(value) for name, value in shares.items()}


def cell_noise(header, netlist, folder, runner=run_ngspice):
    check = noise_check(header, netlist, folder, runner)
    names = ["a1_gm1_us", "a1_gate_noise_uv", "a2_gm1_us", "a2_gate_noise_uv"]
    figures, text = run_deck("cell_noise.sp", Path(folder) / "cell_noise", header, netlist, names, {}, runner)

    # a side carries gm1 times half the differential gate noise in power
    result = dict(check)
    for cell, groups in NOISE_GROUPS.items():
        total, rows = noise_table(text, cell)
        if abs(total * 1e6 / figures[f"{cell}_gate_noise_uv"] - 1) > 1e-6:
            raise BenchError(f"noise table of {cell} belongs to another run")
        to_current = figures[f"{cell}_gm1_us"] * 1e-6 / math.sqrt(2) * 1e9
        prefix = "" if cell == "a1" else "a2_"
        result[f"{prefix}stored_noise_na"] = total * to_current
        for share, voltage in noise_shares(total, rows, groups).items():
            result[f"{prefix}{share}_noise_na"] = voltage * to_current
    result["cost"] = figures["cost"]
    return result


# comparator
# the offset is the differential input (p minus n) at which the decision turns to 1, and the step is
# how far the threshold falls for each code step up

def comparator(header, netlist, folder, runner=run_ngspice):
    names = ["offset_ua", "threshold_code0_ua", "threshold_code15_ua", "step_ua"]
    figures, _ = run_deck("comparator_offset.sp", Path(folder) / "comparator_offset", header, netlist, names, {},
                          runner)
    if figures["step_ua"] <= 0:
        raise BenchError(f"the offset trim moves the threshold the wrong way ({figures['step_ua']:.4f} uA a code)")
    return figures
