import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bpsdm.gain import decisions, gain_error_db, hann, tone_amplitude
from bpsdm.power import average_power, check_whole_periods, mean_over
from bpsdm.records import RecordError

ROOT = Path(__file__).resolve().parents[1]
FS = 40e6
F_TONE = 10.02e6
AMPLITUDE = 0.5012


def bandpass_modulator(u):
    # error feedback with noise transfer 1 + z^-2 and unity signal transfer
    error = np.zeros(len(u) + 2)
    v = np.zeros(len(u))
    for k, x in enumerate(u):
        w = x + error[k]
        v[k] = 1.0 if w > 0 else -1.0
        error[k + 2] = v[k] - w
    return v


def tone(scale, count=256, seed=3):
    rng = np.random.default_rng(seed)
    k = np.arange(count)
    return scale * AMPLITUDE * np.sin(2 * np.pi * F_TONE * k / FS + 0.4) + 1e-3 * rng.standard_normal(count)


@pytest.mark.parametrize("scale, expected_db", [(1.0, 0.0), (0.9, -0.915), (0.5, -6.021)])
def test_modulated_tone_gain(scale, expected_db):
    v = bandpass_modulator(tone(scale))
    assert set(v) == {-1.0, 1.0}
    gain_db = gain_error_db(tone_amplitude(v[32:], F_TONE, FS), AMPLITUDE)
    assert gain_db == pytest.approx(expected_db, abs=0.1)


def test_plain_sine_amplitude():
    assert tone_amplitude(tone(0.6)[32:], F_TONE, FS) == pytest.approx(0.6 * AMPLITUDE, rel=2e-3)


def test_hann_and_decisions():
    assert hann(5) == pytest.approx([0.0, 0.5, 1.0, 0.5, 0.0])
    assert np.array_equal(decisions(np.array([0.0, 1.2, 0.59, 0.61]), 0.6), [-1, 1, -1, 1])


def test_gain_guards():
    with pytest.raises(RecordError, match="samples"):
        tone_amplitude(np.ones(20), F_TONE, FS)
    with pytest.raises(RecordError):
        gain_error_db(0.0, AMPLITUDE)


def nonuniform_grid(stop, count, seed):
    rng = np.random.default_rng(seed)
    return np.unique(np.concatenate([[0.0, stop], rng.uniform(0, stop, count)]))


def test_ramp_power_with_interpolated_ends():
    time = nonuniform_grid(1e-6, 300, seed=5)
    current = -(2e-3 + 1e3 * time)
    start, stop = 0.1234e-6, 0.8765e-6
    assert start not in time and stop not in time
    expected = 1.2 * (2e-3 + 1e3 * (start + stop) / 2)
    assert average_power(time, current, 1.2, start, stop) == pytest.approx(expected, rel=1e-12)


def test_ripple_averages_out_over_whole_periods():
    time = nonuniform_grid(2e-6, 20000, seed=6)
    current = -(5e-3 + 1e-3 * np.sin(2 * np.pi * FS * time + 0.3))
    start = 0.3e-6 + 0.37 / FS
    assert average_power(time, current, 1.2, start, start + 40 / FS) == pytest.approx(6e-3, rel=1e-4)


def test_power_guards():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(RecordError, match="outside"):
        mean_over(time, time, -1e-9, 0.5e-6)
    check_whole_periods(1e-6, 1e-6 + 400 / FS, FS)
    with pytest.raises(RecordError, match="whole number"):
        check_whole_periods(1e-6, 1e-6 + 10.5 / FS, FS)


CASES = Path(__file__).resolve().parent / "cases"
T_FIRST = 2.1e-6 + 0.25 / FS
T_DONE = T_FIRST - 2 / FS - 22e-9
T_POWER_START = T_FIRST + 32 / FS - 22e-9
T_POWER_STOP = T_POWER_START + 128 / FS
GROUP_MA = {"res1": 3.0, "res2": 1.2, "input": 0.2, "dac": 0.3, "comparator": 0.1, "bias": 0.2}


def comparator_waveform(v, seed):
    # each decision is held from 0.3 of a period before its instant to 0.3 after it
    rng = np.random.default_rng(seed)
    period = 1 / FS
    instants = T_FIRST + np.arange(len(v)) * period
    knots = np.concatenate([[0.0], np.ravel(np.column_stack([instants - 0.3 * period, instants + 0.3 * period]))])
    levels = np.concatenate([[0.0], np.repeat(np.where(v > 0, 1.2, 0.0), 2)])
    time = np.unique(np.concatenate([knots, rng.uniform(0, knots[-1], 10 * len(v))]))
    return time, np.interp(time, knots, levels)


def write_vectors(path, time, *vectors):
    columns = [column for vector in vectors for column in (time, vector)]
    np.savetxt(path, np.column_stack(columns), fmt="% .8e")


def ripple(time, phase):
    return np.sin(2 * np.pi * FS * time + phase)


def write_modulator_case(folder, scale=1.0):
    time, level = comparator_waveform(bandpass_modulator(tone(scale)), seed=8)
    write_vectors(folder / "bits.txt", time, level)

    time = nonuniform_grid(T_FIRST + 260 / FS, 30000, seed=9)
    groups = [1e-3 * (value + 0.2 * ripple(time, index)) for index, value in enumerate(GROUP_MA.values())]
    analog = -(sum(groups) + 10e-6)
    digital = -(1e-4 + 5e-5 * ripple(time, 1.0))
    write_vectors(folder / "supply.txt", time, analog, digital, *groups)

    # 40 mv of swing in the window, a larger step before it
    dump = 0.4 + 0.02 * np.sin(2 * np.pi * 0.37 * FS * time) + np.where(time < T_POWER_START - 5e-9, 0.1, 0.0)
    write_vectors(folder / "dump.txt", time, dump)

    for name in ("rusage_start.txt", "rusage_stop.txt", "inventory.txt"):
        (folder / name).write_text((CASES / name).read_text())

    (folder / "info.txt").write_text(
        f"fs 4.0e+07\nt_done {T_DONE:.8e}\nt_done_seen {T_DONE + 0.3e-9:.8e}\nt_first {T_FIRST:.8e}\n"
        f"f_tone 1.002e+07\namplitude {AMPLITUDE}\nskip 32\nkept 128\nvdd 1.2\nvddd 1.2\n"
        f"t_power_start {T_POWER_START:.8e}\nt_power_stop {T_POWER_STOP:.8e}\n"
        f"t_cost_from {T_POWER_START:.8e}\nt_cost_to {T_POWER_STOP:.8e}\n"
        f"t_cost_start {T_POWER_START + 0.2e-9:.8e}\nt_cost_stop {T_POWER_STOP + 0.1e-9:.8e}\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "benches/modulator_post.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result, {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("scale, expected_db", [(1.0, 0.0), (0.9, -0.915)])
def test_post_prints_gain_and_power(tmp_path, scale, expected_db):
    write_modulator_case(tmp_path, scale)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["gain_signed_db"] == pytest.approx(expected_db, abs=0.1)
    assert figures["gain_error_db"] == pytest.approx(abs(figures["gain_signed_db"]))
    assert figures["power_analog_mw"] == pytest.approx(6.012, abs=0.005)
    assert figures["power_digital_mw"] == pytest.approx(0.12, abs=0.001)
    assert figures["power_mw"] == pytest.approx(6.132, abs=0.005)
    assert figures["current_digital_ma"] == pytest.approx(0.1, abs=0.001)
    for name, current in GROUP_MA.items():
        assert figures[f"current_{name}_ma"] == pytest.approx(current, abs=0.002)
        assert figures[f"power_{name}_mw"] == pytest.approx(1.2 * current, abs=0.003)
    assert figures["dump_swing_mv"] == pytest.approx(40.0, abs=0.1)
    assert figures["newton_per_period"] == pytest.approx(1650)
    assert (figures["accepted_per_period"], figures["rejected_per_period"]) == (310, 110)
    assert figures["devices"] == 7
    assert figures["evaluations_per_period"] == 11550


def replace_line(path, number, text):
    lines = path.read_text().splitlines()
    lines[number] = text
    path.write_text("\n".join(lines) + "\n")


def set_info(folder, name, text):
    path = folder / "info.txt"
    lines = [text if line.split()[0] == name else line for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")


def shorten(path, stop):
    lines = [line for line in path.read_text().splitlines() if float(line.split()[0]) < stop]
    path.write_text("\n".join(lines) + "\n")


def swap(first, second):
    first_text = first.read_text()
    first.write_text(second.read_text())
    second.write_text(first_text)


BAD_CASES = {
    "missing bits": (lambda folder: (folder / "bits.txt").unlink(), "bits.txt: file is missing"),
    "empty supply": (lambda folder: (folder / "supply.txt").write_text("\n"), "supply.txt: file is empty"),
    "word in bits": (lambda folder: replace_line(folder / "bits.txt", 40, " 1.0e-07 high"), "not a number"),
    "nan in supply": (lambda folder: replace_line(folder / "supply.txt", 40, " 1e-07 nan" + " 1e-07 -1e-04" * 7),
                      "not finite"),
    "five columns": (lambda folder: replace_line(folder / "supply.txt", 0, " 0 1 0 1 0"), "5 columns"),
    "two supplies": (lambda folder: (folder / "supply.txt").write_text(" 0.0 -1e-3 -1e-4\n 1e-6 -1e-3 -1e-4\n"),
                     "3 columns"),
    "no tone": (lambda folder: set_info(folder, "f_tone", ""), "missing f_tone"),
    "no kept count": (lambda folder: set_info(folder, "kept", ""), "missing kept"),
    "all skipped": (lambda folder: set_info(folder, "skip", "skip 250"), "first kept sample"),
    "short bits": (lambda folder: shorten(folder / "bits.txt", T_FIRST + 100 / FS), "32 dropped and 128 kept"),
    "part period": (lambda folder: set_info(folder, "t_power_stop", f"t_power_stop {T_POWER_STOP + 0.5 / FS:.8e}"),
                    "whole number"),
    "window not kept": (lambda folder: set_info(folder, "t_power_stop", f"t_power_stop {T_POWER_STOP + 8 / FS:.8e}"),
                        "128 samples are kept"),
    "window past record": (lambda folder: shorten(folder / "supply.txt", T_POWER_STOP - 1 / FS), "outside the record"),
    "late done": (lambda folder: set_info(folder, "t_done_seen", f"t_done_seen {T_DONE + 1 / FS:.8e}"), "done rose"),
    "no done": (lambda folder: set_info(folder, "t_done_seen", ""), "missing t_done_seen"),
    "no dump": (lambda folder: (folder / "dump.txt").unlink(), "dump.txt: file is missing"),
    "missing rusage": (lambda folder: (folder / "rusage_stop.txt").unlink(), "rusage_stop.txt: file is missing"),
    "garbled rusage": (lambda folder: (folder / "rusage_start.txt").write_text("Transient iterations = lots\n"),
                       "not a number"),
    "cut rusage": (lambda folder: (folder / "rusage_start.txt").write_text("Total elapsed time (seconds) = 1.0\n"),
                   "no 'Transient iterations = N' line"),
    "swapped rusage": (lambda folder: swap(folder / "rusage_start.txt", folder / "rusage_stop.txt"), "swapped"),
    "late stop": (lambda folder: set_info(folder, "t_cost_stop", f"t_cost_stop {T_POWER_STOP + 5e-9:.8e}"), "stop taken"),
    "no devices": (lambda folder: (folder / "inventory.txt").write_text("Circuit Inventory\n\nVsource: 2\n"),
                   "no PSP devices"),
    "missing inventory": (lambda folder: (folder / "inventory.txt").unlink(), "inventory.txt: file is missing"),
}


@pytest.mark.parametrize("case", BAD_CASES)
def test_post_fails_on_bad_input(tmp_path, case):
    spoil, message = BAD_CASES[case]
    write_modulator_case(tmp_path)
    spoil(tmp_path)
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "modulator_post:" in result.stderr and message in result.stderr
