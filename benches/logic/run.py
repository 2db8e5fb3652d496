import itertools
import sys
from dataclasses import replace
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path[:0] = [str(ROOT), str(HERE)]

from bpsdm.calibration import (Circuit, LogicError, build_notch_cal, flip_point, peak_states,  # noqa: E402
                               read_json, run_cocotb)

BUILD = ROOT / "build" / "logic"
MISSES = ROOT / "tests" / "cases" / "logic_misses.txt"


# the cause goes last, where a reader of the command's last line finds it
def fail(text):
    cause, *detail = text.splitlines()
    if detail:
        print("\n".join(detail))
    print(f"logic bench did not run: {cause}")
    sys.exit(1)


printed = set()


def figure(name, value, form):
    if name in printed:
        fail(f"figure {name} printed twice")
    printed.add(name)
    print(f"{name} = {value:{form}}")


# name and reason, one a line
def read_misses(case_names):
    if not MISSES.is_file():
        fail(f"{MISSES} is missing")
    listed = {}
    for number, line in enumerate(MISSES.read_text().splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            fail(f"{MISSES}:{number}: {parts[0]} has no reason")
        name, reason = parts
        if name in listed:
            fail(f"{MISSES}:{number}: {name} is listed twice")
        if name not in case_names:
            fail(f"{MISSES}:{number}: no case is named {name}")
        listed[name] = reason.strip()
    return listed


def simulate(group, parameters, cases_expected, reset_test=False):
    build = BUILD / group
    runner = build_notch_cal(build, parameters)
    results = build / "cases.json"
    results.unlink(missing_ok=True)
    run_cocotb(runner, "test_notch_cal", build, "cases", dict(LOGIC_GROUP=group, LOGIC_RESULTS=str(results)),
               python_path=[HERE])
    outcomes = read_json(results, "cases", cases_expected)
    if not reset_test:
        return outcomes, []
    scenarios = build / "reset.json"
    scenarios.unlink(missing_ok=True)
    run_cocotb(runner, "test_reset", build, "reset", dict(LOGIC_RESULTS=str(scenarios)), python_path=[HERE])
    return outcomes, read_json(scenarios, "scenarios")


# worst turn of one decision over both signs of each offset
def worst_flip(circuit, search, **amounts):
    worst = 0.0
    for signs in itertools.product((1, -1), repeat=len(amounts)):
        shifted = replace(circuit, **{name: sign * amounts[name] for name, sign in zip(amounts, signs)})
        worst = max(worst, abs(flip_point(shifted, search)))
    return 100 * worst


def model_figures():
    rows = []
    for radius in (0.99, 1.0):
        circuit = Circuit(radius=radius)
        residual = circuit.offset_step_ua
        tag = f"radius_{radius:g}".replace(".", "p")
        rows += [
            (f"dead_zone_trim_pct_{tag}", worst_flip(circuit, "trim", comparator_offset_ua=residual)),
            (f"dead_zone_balance_pct_{tag}", worst_flip(circuit, "balance", comparator_offset_ua=residual)),
            (f"release_trim_pct_{tag}", worst_flip(circuit, "trim", release2_ua=0.5)),
            (f"release_balance_resonator1_pct_{tag}", worst_flip(circuit, "balance", release1_ua=0.5)),
            (f"release_balance_resonator2_pct_{tag}", worst_flip(circuit, "balance", release2_ua=0.5)),
            (f"combined_trim_pct_{tag}",
             worst_flip(circuit, "trim", comparator_offset_ua=residual, release2_ua=0.5)),
            (f"combined_balance_pct_{tag}",
             worst_flip(circuit, "balance", comparator_offset_ua=residual, release1_ua=0.5, release2_ua=0.5)),
            (f"resonator2_peak_trim_ua_{tag}", peak_states(circuit, "trim")[1]),
            (f"resonator2_peak_balance_ua_{tag}", peak_states(circuit, "balance")[1]),
        ]
    return rows


def print_cases(outcomes):
    print("case results")
    for o in outcomes:
        codes = f"cycles {o['cycles']}, trim {o.get('trim')}, balance {o.get('balance')}, offset {o.get('offset')}"
        state = "miss" if o["misses"] else "pass"
        print(f"  {state} {o['name']}: {codes}" + (f": {'; '.join(o['misses'])}" if o["misses"] else ""))

    cold = [o for o in outcomes if "notch1_pct" in o]
    quiet = [o for o in cold if not o["name"].startswith("release_")]
    print()
    if not cold:
        print("no cold start finished")
        return []
    print(f"calibrated notches, worst of {len(quiet)} cold starts without a release offset and of all {len(cold)}")
    for key, label in (("notch2_pct", "notch 2"), ("notch1_pct", "notch 1")):
        print(f"  {label} {max((abs(o[key]) for o in quiet), default=float('nan')):.4f} %"
              f" and {max(abs(o[key]) for o in cold):.4f} %")
    shifted = [o["name"] for o in cold if not o["notch1_alone"]]
    print(f"  balance code off notch 1's own nearest code in {len(shifted)} of {len(cold)} cold starts")
    print(f"  offset left after its search at most {max(abs(o['offset_residual_ua']) for o in cold):.3f} uA")
    return cold


def print_reset(scenarios):
    print()
    print(f"reset test, {len(scenarios)} resets: unknown output bits after assertion and after release,"
          " unknown register bits after release")
    for s in scenarios:
        ending = f"done after {s['cycles']} cycles" if s["cycles"] is not None else "no done"
        line = f"  {s['name']}: {s['asserted']}, {s['released']} and {s['registers']}, {ending}"
        print(line + (f": {'; '.join(s['misses'])}" if s["misses"] else ""))


def main():
    import cases

    if not MISSES.is_file():
        fail(f"{MISSES} is missing")
    try:
        product, scenarios = simulate("product", {}, len(cases.product_cases()), reset_test=True)
        variant, _ = simulate("variant", cases.VARIANT_PARAMETERS, len(cases.variant_cases()))
    except LogicError as error:
        fail(str(error))
    outcomes = product + variant

    names = [o["name"] for o in outcomes] + [f"reset_test_{s['name']}" for s in scenarios]
    if len(set(names)) != len(names):
        fail("two cases share a name")
    listed = read_misses(set(names))

    cold = print_cases(outcomes)
    print_reset(scenarios)

    print()
    print("model figures, one decision")
    for name, value in model_figures():
        figure(name, value, ".4f")
    if cold:
        figure("cold_start_cycles", max(o["cycles"] for o in cold), "d")
    figure("reset_unknowns", sum(s["asserted"] + s["released"] for s in scenarios), "d")
    figure("reset_unknown_register_bits", sum(s["registers"] for s in scenarios), "d")

    missed = {o["name"] for o in outcomes if o["misses"]}
    missed |= {f"reset_test_{s['name']}" for s in scenarios if s["misses"]}
    figure("failures", len(missed - set(listed)), "d")
    print(f"listed misses ({MISSES.relative_to(ROOT)})")
    for name, reason in listed.items():
        print(f"  {'still misses' if name in missed else 'now passes'} {name}: {reason}")
    figure("listed_misses", len(missed & set(listed)), "d")
    figure("listed_misses_passing", len(set(listed) - missed), "d")
    unlisted = sorted(missed - set(listed))
    if unlisted:
        print("failing cases: " + ", ".join(unlisted))


if __name__ == "__main__":
    main()
