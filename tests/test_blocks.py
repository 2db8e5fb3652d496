import math
import shutil
from pathlib import Path

import pytest

from bpsdm import blocks
from bpsdm.blocks import BenchError

INVENTORY = "Total iterations = 120\n\nCircuit Inventory\n\nPSP103VA: 7\nResistor: 3\n"


@pytest.fixture
def header(tmp_path):
    osdi = tmp_path / "nokit" / "libs.tech" / "ngspice" / "osdi"
    osdi.mkdir(parents=True)
    for name in blocks.OSDI:
        (osdi / name).write_text("")
    path = tmp_path / "header.spice"
    path.write_text(f"* nokit corner\n.lib {tmp_path}/nokit/libs.tech/ngspice/models/corner.lib mos_tt\n.temp 27\n")
    return path


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* no cells\n")
    return path


def fake(text, status=0, messages=""):
    def runner(deck, folder):
        return status, text + INVENTORY, messages
    return runner


def template(tmp_path, body="fake deck\n.include {{header}}\n.end\n"):
    path = tmp_path / "fake.sp"
    path.write_text(body)
    return path


# figures

def test_figures_read_by_name():
    text = "Circuit: fake\ngain = 1.5\nloss = -2.0e-3\nother = 7\nmeas = 1 from= 2\n"
    assert blocks.parse_figures(text, ["gain", "loss"]) == {"gain": 1.5, "loss": -0.002}


@pytest.mark.parametrize("text, message", [
    ("gain = 1.5\n", "no figure printed for loss"),
    ("gain = 1.5\nloss = 2\ngain = 1.5\n", "gain is printed twice"),
    ("gain = 1.5\nloss = fast\n", "not a number"),
    ("gain = nan\nloss = 2\n", "not finite"),
    ("gain = inf\nloss = 2\n", "not finite"),
    ("gain = -1e+30\nloss = 2\n", "gain was not measured"),
    ("", "no figure printed for gain, loss"),
])
def test_bad_figures_fail(text, message):
    with pytest.raises(BenchError, match=message):
        blocks.parse_figures(text, ["gain", "loss"])


def test_deck_figures_and_cost(tmp_path, header, netlist):
    figures, _ = blocks.run_deck(template(tmp_path), tmp_path / "run", header, netlist, ["gain"], runner=fake("gain = 2\n"))
    assert figures["gain"] == 2
    cost = figures["cost"]["fake"]
    assert (cost["iterations"], cost["devices"], cost["evaluations"]) == (120, 7, 840)
    spiceinit = (tmp_path / "run" / ".spiceinit").read_text()
    assert "set num_threads=1" in spiceinit
    assert f"osdi {tmp_path}/nokit/libs.tech/ngspice/osdi/psp103.osdi" in spiceinit
    assert f".include {header.resolve()}" in (tmp_path / "run" / "fake.sp").read_text()


@pytest.mark.parametrize("runner, message", [
    (fake("gain = 2\n", status=1), "exited with status 1"),
    (fake("gain = 2\n", messages="Error: measure m_in failed\n"), "Error: measure m_in failed"),
    (fake("doAnalyses: TRAN:  Timestep too small\ngain = 2\n"), "Timestep too small"),
    (fake("tran simulation(s) aborted\ngain = 2\n"), "aborted"),
    (fake("gain = 2\n".replace("2", "-1e30")), "not measured"),
])
def test_failed_run_fails(tmp_path, header, netlist, runner, message):
    with pytest.raises(BenchError, match=message):
        blocks.run_deck(template(tmp_path), tmp_path / "run", header, netlist, ["gain"], runner=runner)


def test_missing_cost_fails(tmp_path, header, netlist):
    runner = lambda deck, folder: (0, "gain = 2\n", "")
    with pytest.raises(BenchError, match="Total iterations"):
        blocks.run_deck(template(tmp_path), tmp_path / "run", header, netlist, ["gain"], runner=runner)


def test_unknown_placeholder_fails(tmp_path, header, netlist):
    deck = template(tmp_path, "fake\n.param k={{k}}\n.end\n")
    with pytest.raises(BenchError, match="k"):
        blocks.run_deck(deck, tmp_path / "run", header, netlist, ["gain"], runner=fake("gain = 2\n"))


def test_header_without_kit_fails(tmp_path, netlist):
    bare = tmp_path / "bare.spice"
    bare.write_text(".temp 27\n")
    with pytest.raises(BenchError, match="no .lib line"):
        blocks.run_deck(template(tmp_path), tmp_path / "run", bare, netlist, ["gain"], runner=fake("gain = 2\n"))


def test_ngspice_status_and_output(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    good = tmp_path / "good.sp"
    good.write_text("good\nr1 a 0 1k\nv1 a 0 2\n.control\nop\nlet gain = -i(v1)*1k\nprint gain\n.endc\n.end\n")
    status, text, _ = blocks.run_ngspice(good, tmp_path)
    assert status == 0
    assert blocks.parse_figures(text, ["gain"]) == {"gain": 2.0}

    bad = tmp_path / "bad.sp"
    bad.write_text("bad\nr1 a 0 1k\nv1 a 0 2\n.control\nop\nquit 3\n.endc\n.end\n")
    status, _, _ = blocks.run_ngspice(bad, tmp_path)
    assert status == 3


# memory cell

def transfer_text(levels, repeat_in=0.001, repeat_out=0.002, settling=2e-4):
    lines = [f"in_level{number} = {current_in}\nout_level{number} = {current_out}"
             for number, (current_in, current_out) in enumerate(levels)]
    lines += [f"settling_error = {settling}", f"repeat_in_ua = {repeat_in}", f"repeat_out_ua = {repeat_out}",
              "i_cell_ua = 300"]
    return "\n".join(lines) + "\n"


LEVELS_K4 = [(49.4, -49.38), (97.7, -97.6), (0.0, 0.0), (-49.4, 49.38), (-97.7, 97.6), (-194.6, 193.0), (194.6, -193.0)]


def test_transfer_levels_sorted(tmp_path, header, netlist):
    result = blocks.memory_transfer(header, netlist, tmp_path, 4, runner=fake(transfer_text(LEVELS_K4)))
    assert result["levels"] == sorted(LEVELS_K4)
    assert result["settling_error"] == 2e-4
    assert result["level_repeat_ua"] == 0.002


@pytest.mark.parametrize("repeat_in, repeat_out", [(0.05, 0.001), (0.001, 0.05)])
def test_unsettled_level_fails(tmp_path, header, netlist, repeat_in, repeat_out):
    runner = fake(transfer_text(LEVELS_K4, repeat_in, repeat_out))
    with pytest.raises(BenchError, match="moves by 0.0500 uA"):
        blocks.memory_transfer(header, netlist, tmp_path, 4, runner=runner)


def test_swapped_input_sign_fails(tmp_path, header, netlist):
    swapped = [(-current_in, -current_out) for current_in, current_out in LEVELS_K4]
    with pytest.raises(BenchError, match="level 0"):
        blocks.memory_transfer(header, netlist, tmp_path, 4, runner=fake(transfer_text(swapped)))


def test_transfer_of_the_wrong_scale_fails(tmp_path, header, netlist):
    with pytest.raises(BenchError, match="expected near 12.5 uA"):
        blocks.memory_transfer(header, netlist, tmp_path, 1, runner=fake(transfer_text(LEVELS_K4)))


def test_lossy_driver_passes(tmp_path, header, netlist):
    lossy = [(0.84 * current_in, 0.72 * current_out) for current_in, current_out in LEVELS_K4]
    result = blocks.memory_transfer(header, netlist, tmp_path, 4, runner=fake(transfer_text(lossy)))
    assert result["levels"][0] == pytest.approx((-163.464, 138.96))


def test_swapped_levels_fail(tmp_path, header, netlist):
    swapped = list(LEVELS_K4)
    swapped[0], swapped[1] = (70.0, -70.0), (60.0, -60.0)
    with pytest.raises(BenchError, match="not in the order"):
        blocks.memory_transfer(header, netlist, tmp_path, 4, runner=fake(transfer_text(swapped)))


def test_small_signal_holding_offset_fails(tmp_path, header, netlist):
    text = "j_ua = 200\ngm1_us = 1000\ngm2_us = 1100\ngm_us = 750\ngo_us = 2\ncgate_pf = 0.35\nhold_offset_ua = 0.5\n"
    with pytest.raises(BenchError, match="does not return the sampled current"):
        blocks.memory_small_signal(header, netlist, tmp_path, 4, runner=fake(text))


# copies

def test_nominal_ratios():
    assert blocks.divider("fb1") == (108, 12, 120, -6)
    assert blocks.divider("fb2") == (41, 4, 118, -8)
    assert blocks.nominal_ratio("fb1_mid") == pytest.approx(108 / 80, rel=1e-12)
    assert blocks.nominal_ratio("fb2_half") == pytest.approx((41 - 4 * 4 / 118) / 20, rel=1e-12)
    assert blocks.nominal_ratio("fb1_trim31") - blocks.nominal_ratio("fb1_trim0") == pytest.approx(12 * 124 / 120 / 80)
    assert blocks.nominal_ratio("fb1_balance15") > blocks.nominal_ratio("fb1_balance0")
    assert blocks.nominal_ratio("ff1") == -1.5
    assert blocks.nominal_ratio("out1") == 0.125


ROOT = Path(__file__).resolve().parents[1]
SIZE_NAMES = ("nfb", "ntrim", "nrest", "centre")


def instance_sizes(text, name):
    # an instance with its continuation lines, its parameters as name=value
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.split()[:1] == [name])
    words = lines[start].split()
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    values = dict(word.split("=", 1) for word in words if "=" in word)
    return tuple(int(values[key]) for key in SIZE_NAMES)


def test_feedback_sizes_follow_the_circuit():
    circuit = (ROOT / "cells" / "bpsdm.spice").read_text()
    assert instance_sizes(circuit, "xr1") == blocks.FEEDBACK_SIZES["fb1"]
    assert instance_sizes(circuit, "xr2") == blocks.FEEDBACK_SIZES["fb2"]
    gains = (ROOT / "benches" / "model" / "copy_gains.sp").read_text()
    for copy in blocks.FEEDBACK:
        assert instance_sizes(gains, f"x{copy}") == blocks.FEEDBACK_SIZES[copy.split("_")[0]]


def copies_runner(gains, held=0.997):
    def runner(deck, folder):
        if deck.name == "copy_bus.sp":
            return 0, "bus_k4_v = 0.628\nbus_k1_v = 0.6282\nbus_drift_mv = 0.1\n" + INVENTORY, ""
        copies = list(blocks.FEEDBACK) + list(blocks.PLAIN)
        text = "".join(f"{copy}_gain = {gains.get(copy, blocks.nominal_ratio(copy))}\n" for copy in copies)
        text += "".join(f"go_{copy}_us = 0.5\n" for copy in copies)
        text += f"k4_held_fraction = {held}\nk1_held_fraction = 0.998\n"
        assert "bus4=0.628000" in deck.read_text()
        return 0, text + INVENTORY, ""
    return runner


def test_copy_gains_against_nominal(tmp_path, header, netlist):
    result = blocks.copy_gains(header, netlist, tmp_path, runner=copies_runner({"ff1": -1.48}))
    assert result["ff1_gain"] == -1.48
    assert result["ff1_nominal"] == -1.5
    assert result["bus_k4_v"] == 0.628
    assert result["out2_go_us"] == 0.5
    assert result["k4_held_fraction"] == 0.997
    assert set(result["cost"]) == {"copy_bus", "copy_gains"}


def test_cell_that_loses_its_input_fails(tmp_path, header, netlist):
    with pytest.raises(BenchError, match="k4 cell's memory transistors carry 0.4985"):
        blocks.copy_gains(header, netlist, tmp_path, runner=copies_runner({}, held=0.4985))


def test_uncrossed_feedforward_copy_fails(tmp_path, header, netlist):
    with pytest.raises(BenchError, match="ff1 copies with a gain of 1.4800"):
        blocks.copy_gains(header, netlist, tmp_path, runner=copies_runner({"ff1": 1.48}))


# noise

def noise_text(rows, total):
    table = "".join(f"onoise_total_{name} = {value}\n" for name, value in rows)
    return f"noise table a1 begin\nonoise_total = {total}\n{table}noise table a1 end\n"


def test_noise_shares_sum_sources_in_power():
    total, rows = blocks.noise_table(noise_text([
        ("n.xa1.xm1p.nsg13_lv_nmos", 99.0),
        ("n.xa1.xm1p.nsg13_lv_nmos_idid", 3e-6),
        ("n.xa1.xm1p.nsg13_lv_nmos_flicker", 0.0),
        ("n.xa1.xm1p.nsg13_lv_nmos_flicker", 4e-6),
        ("n.xfb.xfbcp.nsg13_lv_nmos_idid", 12e-6),
        ("n.xa1.xrcm.nr1_body thermal noise", 0.0),
    ], 13e-6), "a1")
    shares = blocks.noise_shares(total, rows, blocks.NOISE_GROUPS["a1"])
    assert shares["cell"] == pytest.approx(5e-6, rel=1e-9)
    assert shares["copy"] == pytest.approx(12e-6, rel=1e-9)
    assert shares["hold"] == 0


def test_noise_table_that_misses_its_total_fails():
    total, rows = blocks.noise_table(noise_text([("n.xa1.xm1p.nsg13_lv_nmos_idid", 3e-6)], 13e-6), "a1")
    with pytest.raises(BenchError, match="sums to"):
        blocks.noise_shares(total, rows, blocks.NOISE_GROUPS["a1"])


@pytest.mark.parametrize("text, message", [
    ("onoise_total = 1e-6\n", "missing or printed twice"),
    (noise_text([("n.xa1.xm1p.nsg13_lv_nmos_idid", "loud")], 1e-6), "not a number"),
    ("noise table a1 begin\nnoise table a1 end\n", "holds no integrated noise"),
])
def test_garbled_noise_table_fails(text, message):
    with pytest.raises(BenchError, match=message):
        blocks.noise_table(text, "a1")


def test_stored_noise_from_gate_noise(tmp_path, header, netlist):
    def runner(deck, folder):
        if deck.name == "noise_check.sp":
            kt = blocks.BOLTZMANN * 300.15
            return 0, (f"resistor_noise_uv = {math.sqrt(kt / 1e-12) * 1e6}\nmos_gm_us = 1000\n"
                       f"mos_noise_pa = {math.sqrt(4 * kt * 1e-3 * 0.8) * 1e12}\n"), ""
        text = noise_text([("n.xa1.xm1p.nsg13_lv_nmos_idid", 60e-6), ("n.xfb.xfbcp.nsg13_lv_nmos_idid", 80e-6)], 100e-6)
        text += noise_text([("n.xs2.xm1p.nsg13_lv_nmos_idid", 50e-6)], 50e-6).replace("a1", "a2")
        text += "a1_gm1_us = 1000\na1_gate_noise_uv = 100\na2_gm1_us = 2000\na2_gate_noise_uv = 50\n"
        return 0, text + INVENTORY, ""

    result = blocks.cell_noise(header, netlist, tmp_path, runner=runner)
    assert result["stored_noise_na"] == pytest.approx(1e-3 * 100e-6 / math.sqrt(2) * 1e9, rel=1e-9)
    assert result["copy_noise_na"] == pytest.approx(1e-3 * 80e-6 / math.sqrt(2) * 1e9, rel=1e-9)
    assert result["cell_noise_na"] == pytest.approx(1e-3 * 60e-6 / math.sqrt(2) * 1e9, rel=1e-9)
    assert result["a2_stored_noise_na"] == pytest.approx(2e-3 * 50e-6 / math.sqrt(2) * 1e9, rel=1e-9)
    assert result["mos_gamma"] == pytest.approx(0.8, rel=1e-6)


def test_silent_resistor_fails(tmp_path, header, netlist):
    runner = fake("resistor_noise_uv = 0\nmos_gm_us = 1000\nmos_noise_pa = 4\n")
    with pytest.raises(BenchError, match="poly resistor"):
        blocks.noise_check(header, netlist, tmp_path, runner=runner)


# comparator

def test_comparator_step_sense(tmp_path, header, netlist):
    text = "offset_ua = -0.08\nthreshold_code0_ua = 0.98\nthreshold_code15_ua = -0.98\nstep_ua = 0.130667\n"
    assert blocks.comparator(header, netlist, tmp_path, runner=fake(text))["offset_ua"] == -0.08
    with pytest.raises(BenchError, match="wrong way"):
        blocks.comparator(header, netlist, tmp_path, runner=fake(text.replace("step_ua = 0.130667", "step_ua = -0.130667")))


def test_noise_table_with_two_totals_fails():
    text = noise_text([("n.xa1.xm1p.nsg13_lv_nmos_idid", 1e-6)], 1e-6).replace("onoise_total = 1e-06\n", "onoise_total = 1e-06\nonoise_total = 2e-06\n")
    with pytest.raises(BenchError, match="total twice"):
        blocks.noise_table(text, "a1")


def test_missing_kit_library_fails(tmp_path, header, netlist):
    (tmp_path / "nokit" / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi").unlink()
    with pytest.raises(BenchError, match="psp103.osdi: kit model library is missing"):
        blocks.run_deck(template(tmp_path), tmp_path / "run", header, netlist, ["gain"], runner=fake("gain = 2\n"))


def test_header_without_temperature_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".lib /nokit/libs.tech/ngspice/models/corner.lib mos_tt\n")
    with pytest.raises(BenchError, match="one .temp line"):
        blocks.header_temperature(path)
