import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from bpsdm import blocks, calibration, model
from bpsdm.records import read_info, read_vectors, require, sample_at, sample_instants, whole_number
from bpsdm.ringing import fit_ringing, notch_error_pct, notch_frequency
from bpsdm.spice import SpiceError, compose, corner_environment, run

RECORD = 65536
SEED = 11
SNR_AMPLITUDES_DBFS = (-20, -15, -12, -10, -8, -6, -5, -4, -3, -2, -1)
SNR_TONE = 10.02e6
IM3_TONES = (9.97e6, 10.01e6)
IM3_AMPLITUDE_DBFS = -10
TRIM_CODES = 32
BALANCE_CODES = 16


# transistor ringing of resonator 1 at the mid codes, the resonator bench's own deck
def transistor_ringing(environment, folder):
    deck = compose((ROOT / "benches" / "resonator.sp").read_text(), environment["header"], environment["netlist"])
    run(deck, folder, "resonator")
    info = read_info(folder / "info.txt")
    require(info, ["fs", "t_ring", "ring_samples"], folder / "info.txt")
    count = whole_number(info["ring_samples"], "ring_samples")
    time, (gate,) = read_vectors(folder / "ring.txt", 1)
    instants = sample_instants(time, info["t_ring"], info["fs"])
    if len(instants) < count:
        raise SpiceError(f"ring.txt holds {len(instants)} ringing samples, fewer than {count}")
    angle, radius = fit_ringing(sample_at(time, gate, instants[:count]))
    return notch_error_pct(notch_frequency(angle, info["fs"]), info["fs"]) / 100, radius


def tones(frequencies, amplitude_dbfs, count):
    k = np.arange(count)
    amplitude = 10 ** (amplitude_dbfs / 20)
    return sum(amplitude * np.cos(2 * np.pi * frequency / model.FS * k) for frequency in frequencies)


def snr_sweep(resonator1, resonator2, noise_rms, offset):
    frequency, tone_bin = model.coherent(SNR_TONE, RECORD)
    noise = noise_rms * np.random.default_rng(SEED).standard_normal(RECORD)
    results = []
    for amplitude in SNR_AMPLITUDES_DBFS:
        try:
            v, peaks = model.run_loop(tones([frequency], amplitude, RECORD) + noise, resonator1, resonator2, offset)
        except model.ModelError:
            continue
        results.append((model.snr_db(v, tone_bin), amplitude, peaks))
    if not results:
        raise model.ModelError("the loop diverged at every amplitude")
    return max(results, key=lambda result: result[0])


def im3(resonator1, resonator2, noise_rms, offset):
    (first, first_bin), (second, second_bin) = (model.coherent(f, RECORD) for f in IM3_TONES)
    noise = noise_rms * np.random.default_rng(SEED + 1).standard_normal(RECORD)
    v, _ = model.run_loop(tones([first, second], IM3_AMPLITUDE_DBFS, RECORD) + noise, resonator1, resonator2, offset)
    return model.im3_dbc(v, first_bin, second_bin)


def main():
    environment = corner_environment()
    folder = Path(environment["folder"])
    header, netlist = environment["header"], environment["netlist"]

    # block figures
    cell1 = blocks.memory_cell(header, netlist, folder / "cell1", k=4)
    cell2 = blocks.memory_cell(header, netlist, folder / "cell2", k=1)
    copies = blocks.copy_gains(header, netlist, folder / "copies")
    noise = blocks.cell_noise(header, netlist, folder / "noise")
    comparator = blocks.comparator(header, netlist, folder / "comparator")
    record = dict(cell1=cell1, cell2=cell2, copies=copies, noise=noise, comparator=comparator)
    (folder / "blocks.json").write_text(json.dumps(record, indent=1, default=float))

    corner = model.CornerModel.from_blocks(cell1, cell2, copies, noise, comparator,
                                           model.bus_errors(cell1, cell2, copies))

    # agreement with the transistors on resonator 1's notch
    notch_transistor, radius_transistor = transistor_ringing(environment, folder / "ringing")
    notch_model, radius_model = corner.resonator1.pole(model.TRIM_MID)

    # calibration with the logic
    circuit = corner.calibration_circuit()
    outcome, = calibration.run_logic([circuit], folder / "logic")
    if outcome["cycles"] is None:
        raise model.ModelError("calibration never raised done")
    best_trim, best_balance = corner.best_codes(outcome["trim"])
    code_error = max(abs(outcome["trim"] - best_trim), abs(outcome["balance"] - best_balance))

    # long records at the calibrated codes
    resonator1, resonator2 = corner.resonators(outcome["trim"], outcome["balance"])
    offset = corner.residual_offset(circuit.comparator_input_ua(outcome["offset"]))
    snr, snr_amplitude, peaks = snr_sweep(resonator1, resonator2, corner.input_noise_rms, offset)
    im3_db = im3(resonator1, resonator2, corner.input_noise_rms, offset)

    figures = [
        ("notch_agreement_pct", 100 * abs(notch_model - notch_transistor), 4),
        ("cal_cycles", outcome["cycles"], 0),
        ("cal_code_error_lsb", code_error, 0),
        ("snr_peak_db", snr, 2),
        ("im3_dbc", im3_db, 2),
        ("notch1_model_pct", 100 * notch_model, 4),
        ("notch1_transistor_pct", 100 * notch_transistor, 4),
        ("radius1_model", radius_model, 5),
        ("radius1_transistor", radius_transistor, 5),
        ("cal_trim", outcome["trim"], 0),
        ("cal_balance", outcome["balance"], 0),
        ("cal_offset", outcome["offset"], 0),
        ("best_trim", best_trim, 0),
        ("best_balance", best_balance, 0),
        ("snr_peak_dbfs", snr_amplitude, 0),
        ("peak_resonator1_fs", peaks["resonator1"], 3),
        ("peak_resonator2_fs", peaks["resonator2"], 3),
        ("input_noise_na", 1e3 * corner.input_noise_rms * model.FULL_SCALE_UA, 2),
    ] + [(name, value, 6) for name, value in corner.report()]
    parameters = dict(corner.to_json(), cal_trim=outcome["trim"], cal_balance=outcome["balance"],
                      snr_peak_dbfs=snr_amplitude, input_noise_fs=corner.input_noise_rms, comparator_offset_fs=offset,
                      resonator1_loop=vars(resonator1), resonator2_loop=vars(resonator2))
    (folder / "model.json").write_text(json.dumps(parameters, indent=1))
    for name, value, digits in figures:
        if not math.isfinite(value):
            raise model.ModelError(f"{name} is not finite")
        print(f"{name} = {value:.{digits}f}")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, model.ModelError, ValueError, OSError, RuntimeError) as error:
        sys.exit(f"model bench: {error}")
