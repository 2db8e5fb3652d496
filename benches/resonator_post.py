import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bpsdm.records import read_info, read_vectors, require, run_folder, sample_at, sample_instants, whole_number
from bpsdm.ringing import fit_ringing, notch_error_pct, notch_frequency


def main():
    folder = run_folder()
    info = read_info(folder / "info.txt")
    require(info, ["fs", "t_ring", "ring_samples"], folder / "info.txt")
    fs = info["fs"]
    count = whole_number(info["ring_samples"], "ring_samples")

    time, (gate,) = read_vectors(folder / "ring.txt", 1)
    instants = sample_instants(time, info["t_ring"], fs)
    if len(instants) < count:
        raise ValueError(f"ring.txt holds {len(instants)} ringing samples, fewer than {count}")
    theta, radius = fit_ringing(sample_at(time, gate, instants[:count]))

    print(f"notch_pct = {notch_error_pct(notch_frequency(theta, fs), fs):.5f}")
    print(f"pole_radius = {radius:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        sys.exit(f"resonator_post: {error}")
