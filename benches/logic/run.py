import itertools
import json
import shutil
import sys
from dataclasses import replace
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
BUILD = ROOT / "build" / "logic"
sys.path.insert(0, str(HERE))


def fail(text):
    print(f"logic bench did not run: {text}")
    sys.exit(1)


def tail(path, lines=30):
    try:
        return "\n".join(Path(path).read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return f"(no {path})"


def simulate(group, parameters):
    from cocotb_tools.runner import get_results, get_runner

    build = BUILD / group
    if build.exists():
        shutil.rmtree(build)
    build.mkdir(parents=True)
    results = build / "cases.json"
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / "notch_cal.sv"], hdl_toplevel="notch_cal", parameters=parameters,
                 build_dir=build, always=True, log_file=build / "build.log")
    xml = runner.test(test_module="test_notch_cal", hdl_toplevel="notch_cal", build_dir=build, test_dir=build,
                      extra_env=dict(LOGIC_GROUP=group, LOGIC_RESULTS=str(results), PYTHONPATH=str(HERE)),
                      log_file=build / "sim.log")
    tests, failed = get_results(xml)
    if tests != 1 or failed != 0:
        fail(f"{group}: {failed} of {tests} cocotb tests crashed\n{tail(build / 'sim.log')}")
    try:
        return json.loads(results.read_text())["cases"]
    except (OSError, ValueError, KeyError) as error:
        fail(f"{group}: no case results ({error})")


# worst turn of one decision over both signs of each offset
def worst_flip(model, circuit, search, **amounts):
    worst = 0.0
    for signs in itertools.product((1, -1), repeat=len(amounts)):
        shifted = replace(circuit, **{name: sign * amounts[name] for name, sign in zip(amounts, signs)})
        worst = max(worst, abs(model.flip_point(shifted, search)))
    return 100 * worst


def figures():
    import model

    rows = []
    for radius in (0.99, 1.0):
        circuit = model.Circuit(radius=radius)
        residual = circuit.offset_step_ua
        tag = f"radius_{radius:g}".replace(".", "p")
        rows += [
            (f"dead_zone_trim_pct_{tag}", worst_flip(model, circuit, "trim", comparator_offset_ua=residual)),
            (f"dead_zone_balance_pct_{tag}",
             worst_flip(model, circuit, "balance", comparator_offset_ua=residual)),
            (f"release_trim_pct_{tag}", worst_flip(model, circuit, "trim", release2_ua=0.5)),
            (f"release_balance_resonator1_pct_{tag}", worst_flip(model, circuit, "balance", release1_ua=0.5)),
            (f"release_balance_resonator2_pct_{tag}", worst_flip(model, circuit, "balance", release2_ua=0.5)),
            (f"combined_trim_pct_{tag}",
             worst_flip(model, circuit, "trim", comparator_offset_ua=residual, release2_ua=0.5)),
            (f"combined_balance_pct_{tag}",
             worst_flip(model, circuit, "balance", comparator_offset_ua=residual, release1_ua=0.5,
                        release2_ua=0.5)),
            (f"resonator2_peak_trim_ua_{tag}", model.peak_states(circuit, "trim")[1]),
            (f"resonator2_peak_balance_ua_{tag}", model.peak_states(circuit, "balance")[1]),
        ]
    return rows


def main():
    if shutil.which("iverilog") is None:
        fail("iverilog is not on the path")
    try:
        import cocotb  # noqa: F401
        import cocotb_tools.runner  # noqa: F401
    except ImportError as error:
        fail(f"cocotb is not installed ({error})")

    import cases

    outcomes = simulate("product", {}) + simulate("variant", cases.VARIANT_PARAMETERS)
    expected = len(cases.product_cases()) + len(cases.variant_cases())
    if len(outcomes) != expected:
        fail(f"{len(outcomes)} case results for {expected} cases")

    print("case results")
    misses = [o for o in outcomes if o["misses"]]
    for o in outcomes:
        codes = (f"cycles {o['cycles']}, trim {o.get('trim')}, balance {o.get('balance')},"
                 f" offset {o.get('offset')}")
        state = "miss" if o["misses"] else "pass"
        print(f"  {state} {o['name']}: {codes}" + (f": {'; '.join(o['misses'])}" if o["misses"] else ""))

    cold = [o for o in outcomes if "notch1_pct" in o]
    quiet = [o for o in cold if not o["name"].startswith("release_")]
    print()
    print(f"calibrated notches, worst of {len(quiet)} cold starts without a release offset"
          f" and of all {len(cold)}")
    for key, label in (("notch2_pct", "notch 2"), ("notch1_pct", "notch 1")):
        print(f"  {label} {max(abs(o[key]) for o in quiet):.4f} % and {max(abs(o[key]) for o in cold):.4f} %")
    shifted = [o["name"] for o in cold if not o["notch1_alone"]]
    print(f"  balance code off notch 1's own nearest code in {len(shifted)} of {len(cold)} cold starts")
    print(f"  offset left after its search at most {max(abs(o['offset_residual_ua']) for o in cold):.3f} uA")

    print()
    print("model figures, one decision")
    for name, value in figures():
        print(f"logic.{name} = {value:.4f}")
    cycles = sorted({o["cycles"] for o in cold})
    print(f"logic.cold_start_cycles = {max(cycles)}")
    print(f"logic.reset_unknowns = {sum(o['unknowns'] for o in outcomes)}")
    print(f"logic.failures = {len(misses)}")
    if misses:
        print("failing cases: " + ", ".join(o["name"] for o in misses))


if __name__ == "__main__":
    main()
