import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bpsdm.records import RecordError
from bpsdm.ringing import fit_ringing, notch_error_pct, notch_frequency, worst_notch_pct, worst_pole_radius

ROOT = Path(__file__).resolve().parents[1]
FS = 40e6
RING1_START = 1.2345e-6
RING2_START = 3.4567e-6


def ringing(notch_pct, count=40, r=0.99, offset=0.02, noise=0.0, seed=1):
    rng = np.random.default_rng(seed)
    k = np.arange(count)
    theta = np.pi / 2 * (1 + notch_pct / 100)
    return offset + 0.1 * r**k * np.cos(theta * k + 0.7) + noise * rng.standard_normal(count)


def fitted_pct(x):
    theta, _ = fit_ringing(x)
    return notch_error_pct(notch_frequency(theta, FS), FS)


@pytest.mark.parametrize("notch_pct", [0.2, -0.3])
def test_noisy_ringing_recovered(notch_pct):
    assert fitted_pct(ringing(notch_pct, noise=1e-4, seed=7)) == pytest.approx(notch_pct, abs=0.01)


@pytest.mark.parametrize("notch_pct", [0.0, 0.01, -0.01])
def test_clean_ringing_resolves_a_hundredth(notch_pct):
    assert fitted_pct(ringing(notch_pct)) == pytest.approx(notch_pct, abs=0.001)


def test_growing_ringing():
    assert fitted_pct(ringing(1.5, r=1.01)) == pytest.approx(1.5, abs=0.001)


def test_frequency_and_error_scale():
    assert notch_frequency(np.pi / 2, FS) == pytest.approx(10e6)
    assert notch_error_pct(10.02e6, FS) == pytest.approx(0.2)


@pytest.mark.parametrize("errors, worst", [
    ([0.25, -0.1], 0.25),
    ([-0.1, 0.25], 0.25),
    ([0.1, -0.3], 0.3),
    ([-0.3, 0.1], 0.3),
])
def test_worse_resonator_in_either_order(errors, worst):
    assert worst_notch_pct(errors) == worst


@pytest.mark.parametrize("radius", [0.95, 0.99, 1.0])
def test_pole_radius_recovered(radius):
    _, fitted = fit_ringing(ringing(0.1, r=radius))
    assert fitted == pytest.approx(radius, abs=1e-4)


@pytest.mark.parametrize("radii, worst", [([0.993, 0.95], 0.95), ([0.95, 0.993], 0.95)])
def test_smaller_pole_radius_in_either_order(radii, worst):
    assert worst_pole_radius(radii) == worst


def test_short_or_flat_record_fails():
    with pytest.raises(RecordError, match="samples"):
        fit_ringing(ringing(0.1, count=10))
    with pytest.raises(RecordError, match="constant"):
        fit_ringing(np.full(40, 0.3))


def gate_waveform(samples, start, seed):
    # each value is held from 0.2 of a period before its instant to half a period after it
    rng = np.random.default_rng(seed)
    period = 1 / FS
    instants = start + np.arange(len(samples)) * period
    knots = np.concatenate([[0.0], np.ravel(np.column_stack([instants - 0.2 * period, instants + 0.5 * period]))])
    levels = np.concatenate([[0.0], np.repeat(samples, 2)])
    time = np.unique(np.concatenate([knots, rng.uniform(0, knots[-1], 20 * len(samples))]))
    return time, np.interp(time, knots, levels)


def write_vectors(path, time, *vectors):
    columns = [column for vector in vectors for column in (time, vector)]
    np.savetxt(path, np.column_stack(columns), fmt="% .8e")


def write_ringing_case(folder, notch1, notch2):
    starts = {"ring1": RING1_START, "ring2": RING2_START}
    for seed, (name, notch_pct) in enumerate(zip(starts, (notch1, notch2))):
        x = ringing(notch_pct, count=41, noise=1e-4, seed=seed)
        time, gate = gate_waveform(x, starts[name], seed)
        write_vectors(folder / f"{name}.txt", time, gate)
    (folder / "info.txt").write_text(
        f"fs 4.0e+07\nt_ring1 {starts['ring1']:.8e}\nt_ring2 {starts['ring2']:.8e}\nring_samples 36\ncode 1.7e+01\ncycles 312\n"
        f"t_test1_end {starts['ring1'] + 38 / FS:.8e}\nt_stop {starts['ring2'] + 41 / FS:.8e}\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "benches/ringing_post.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result, {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("notch1, notch2, worst", [
    (0.25, -0.1, 0.25),
    (-0.1, 0.25, 0.25),
    (0.1, -0.3, 0.3),
])
def test_post_prints_both_notches_and_the_worse(tmp_path, notch1, notch2, worst):
    write_ringing_case(tmp_path, notch1, notch2)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["notch1_pct"] == pytest.approx(notch1, abs=0.01)
    assert figures["notch2_pct"] == pytest.approx(notch2, abs=0.01)
    assert figures["notch_error_pct"] == pytest.approx(worst, abs=0.01)
    assert figures["pole_radius1"] == pytest.approx(0.99, abs=1e-3)
    assert figures["pole_radius"] == pytest.approx(0.99, abs=1e-3)
    assert (figures["code"], figures["code_margin_low"], figures["code_margin_high"]) == (17, 17, 14)
    assert figures["cycles"] == 312


def replace_line(path, number, text):
    lines = path.read_text().splitlines()
    lines[number] = text
    path.write_text("\n".join(lines) + "\n")


def shorten(path, stop):
    lines = [line for line in path.read_text().splitlines() if float(line.split()[0]) < stop]
    path.write_text("\n".join(lines) + "\n")


BAD_CASES = {
    "missing record": (lambda folder: (folder / "ring2.txt").unlink(), "ring2.txt: file is missing"),
    "missing info": (lambda folder: (folder / "info.txt").unlink(), "info.txt: file is missing"),
    "empty record": (lambda folder: (folder / "ring1.txt").write_text(""), "ring1.txt: file is empty"),
    "word in record": (lambda folder: replace_line(folder / "ring1.txt", 50, " 1.0e-07 abc"), "not a number"),
    "nan in record": (lambda folder: replace_line(folder / "ring1.txt", 50, " 1.0e-07 nan"), "not finite"),
    "ragged record": (lambda folder: replace_line(folder / "ring1.txt", 50, " 1.0e-07 0.1 0.2"), "3 columns"),
    "two vectors": (lambda folder: (folder / "ring2.txt").write_text(" 0.0 0.1 0.0 0.2\n 1.0 0.1 1.0 0.2\n"), "4 columns"),
    "short record": (lambda folder: shorten(folder / "ring1.txt", RING1_START + 10 / FS), "samples"),
    "no code": (lambda folder: replace_line(folder / "info.txt", 4, ""), "missing code"),
    "no sample count": (lambda folder: replace_line(folder / "info.txt", 3, ""), "missing ring_samples"),
    "half code": (lambda folder: replace_line(folder / "info.txt", 4, "code 16.5"), "whole number"),
    "word in info": (lambda folder: replace_line(folder / "info.txt", 0, "fs forty"), "not a number"),
    "start after record": (lambda folder: replace_line(folder / "info.txt", 1, "t_ring1 1.0e-03"), "outside the record"),
    "no window end": (lambda folder: replace_line(folder / "info.txt", 6, ""), "missing t_test1_end"),
    "ring past its window": (lambda folder: replace_line(folder / "info.txt", 6, f"t_test1_end {RING1_START + 20 / FS:.8e}"),
                             "falls after the window's end"),
}


@pytest.mark.parametrize("case", BAD_CASES)
def test_post_fails_on_bad_input(tmp_path, case):
    spoil, message = BAD_CASES[case]
    write_ringing_case(tmp_path, 0.1, -0.1)
    spoil(tmp_path)
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "ringing_post:" in result.stderr and message in result.stderr


def test_post_fails_without_run_folder():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "benches/ringing_post.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr
