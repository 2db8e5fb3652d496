import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bpsdm import model
from bpsdm.records import read_info, read_vectors, sample_at, sample_instants
from bpsdm.ringing import fit_ringing, notch_error_pct, notch_frequency

PLOTS = ROOT / "doc" / "plots"
TRIM_RUNS = ROOT / "build" / "signoff" / "trim" / "spec" / "resonator"
MODEL_RUN = ROOT / "build" / "signoff" / "model-tt" / "spec" / "model" / "tt_1p20V_27C"
SIZE = (5.0, 3.2)


def ring_samples(folder):
    info = read_info(folder / "info.txt")
    time, (gate,) = read_vectors(folder / "ring.txt", 1)
    instants = sample_instants(time, info["t_ring"], info["fs"])[:int(info["ring_samples"])]
    return instants, sample_at(time, gate, instants), info["fs"]


def trim_runs():
    runs = {}
    for folder in sorted(TRIM_RUNS.glob("tt_1p20V_27C*")):
        found = re.search(r"trim_code_(\d+)", folder.name)
        runs[int(found.group(1)) if found else model.TRIM_MID] = folder
    if not runs:
        raise SystemExit(f"no resonator runs under {TRIM_RUNS}: run make plots")
    return runs


def notch_against_code(corner):
    codes, notches = [], []
    for code, folder in sorted(trim_runs().items()):
        _, samples, fs = ring_samples(folder)
        angle, _ = fit_ringing(samples)
        codes.append(code)
        notches.append(notch_error_pct(notch_frequency(angle, fs), fs))
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(codes, notches, "o-", label="transistors, resonator bench")
    every = np.arange(model.TRIM_CODES)
    axes.plot(every, [100 * corner.resonator1.pole(code)[0] for code in every], "--", label="model")
    axes.axhspan(-0.3, 0.3, color="0.9")
    axes.set_xlabel("trim code")
    axes.set_ylabel("resonator 1 notch against fs/4 (%)")
    axes.legend(frameon=False, fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(PLOTS / "notch_trim.png", dpi=110)


def calibrated_ringing(code):
    folder = trim_runs()[code]
    instants, samples, _ = ring_samples(folder)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(1e9 * (instants - instants[0]), 1e3 * samples, "o-", markersize=3)
    axes.set_xlabel("time after the kick (ns)")
    axes.set_ylabel("memory-gate difference (mV)")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(PLOTS / "ringing.png", dpi=110)


def spectrum(parameters):
    count = 65536
    frequency, tone_bin = model.coherent(10.02e6, count)
    amplitude = 10 ** (parameters["snr_peak_dbfs"] / 20)
    u = amplitude * np.cos(2 * np.pi * frequency / model.FS * np.arange(count))
    u += parameters["input_noise_fs"] * np.random.default_rng(11).standard_normal(count)
    resonator1 = model.Resonator(**parameters["resonator1_loop"])
    resonator2 = model.Resonator(**parameters["resonator2_loop"])
    v, _ = model.run_loop(u, resonator1, resonator2, parameters["comparator_offset_fs"])
    power = model.power_spectrum(v)
    power_db = 10 * np.log10(power / power[tone_bin - 1:tone_bin + 2].sum() + 1e-30)
    frequencies = np.arange(len(power)) * model.FS / count
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequencies / 1e6, power_db, linewidth=0.5)
    axes.axvspan(9.9, 10.1, color="0.9")
    axes.set_xlim(8, 12)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power against the tone (dB)")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(PLOTS / "spectrum.png", dpi=110)


def main():
    PLOTS.mkdir(parents=True, exist_ok=True)
    parameters = json.loads((MODEL_RUN / "model.json").read_text())
    corner = model.CornerModel.from_json(parameters)
    notch_against_code(corner)
    calibrated_ringing(parameters["cal_trim"])
    spectrum(parameters)


if __name__ == "__main__":
    main()
