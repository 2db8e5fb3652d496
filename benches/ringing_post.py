import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bpsdm.records import read_info, read_vectors, require, run_folder, sample_at, sample_instants, whole_number
from bpsdm.ringing import fit_ringing, notch_error_pct, notch_frequency, worst_notch_pct, worst_pole_radius

CODE_TOP = 31
BALANCE_TOP = 15


def ring_notch_pct(path, start, fs, count, window_end):
    time, (gate,) = read_vectors(path, 1)
    instants = sample_instants(time, start, fs)
    if len(instants) < count:
        raise ValueError(f"{path} holds {len(instants)} ringing samples after {start:g} s, fewer than {count}")

    # a sample after the end of its test-mode window is no longer part of the ring
    if instants[count - 1] >= window_end:
        raise ValueError(f"{path}: ringing sample {count} at {instants[count - 1]:g} s falls after the window's end at {window_end:g} s")
    x = sample_at(time, gate, instants[:count])
    theta, radius = fit_ringing(x)
    return notch_error_pct(notch_frequency(theta, fs), fs), radius


def main():
    folder = run_folder()
    info = read_info(folder / "info.txt")
    require(info, ["fs", "t_ring1", "t_ring2", "t_test1_end", "t_stop", "ring_samples", "code", "cycles"], folder / "info.txt")
    fs = info["fs"]
    count = whole_number(info["ring_samples"], "ring_samples")

    notch1, radius1 = ring_notch_pct(folder / "ring1.txt", info["t_ring1"], fs, count, info["t_test1_end"])
    notch2, radius2 = ring_notch_pct(folder / "ring2.txt", info["t_ring2"], fs, count, info["t_stop"])
    code = whole_number(info["code"], "code")
    cycles = whole_number(info["cycles"], "cycles")

    print(f"notch1_pct = {notch1:.5f}")
    print(f"notch2_pct = {notch2:.5f}")
    print(f"notch_error_pct = {worst_notch_pct([notch1, notch2]):.5f}")
    print(f"pole_radius1 = {radius1:.5f}")
    print(f"pole_radius2 = {radius2:.5f}")
    print(f"pole_radius = {worst_pole_radius([radius1, radius2]):.5f}")
    print(f"code = {code}")
    print(f"code_margin_low = {code}")
    print(f"code_margin_high = {CODE_TOP - code}")
    if "balance" in info:
        balance = whole_number(info["balance"], "balance")
        print(f"balance = {balance}")
        print(f"balance_margin_low = {balance}")
        print(f"balance_margin_high = {BALANCE_TOP - balance}")
    print(f"cycles = {cycles}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        sys.exit(f"ringing_post: {error}")
