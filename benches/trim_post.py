import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bpsdm.cost import count_devices, read_rusage
from bpsdm.records import RecordError, read_info, read_vectors, require, run_folder, sample_at, sample_instants, whole_number
from bpsdm.ringing import fit_ringing, notch_error_pct, notch_frequency

TRIM_STEPS = 31
BALANCE_STEPS = 15


def ring(folder, name, info, count):
    time, (gate,) = read_vectors(folder / f"ring_{name}.txt", 1)
    instants = sample_instants(time, info["t_ring"], info["fs"])
    if len(instants) < count:
        raise RecordError(f"ring_{name}.txt holds {len(instants)} ringing samples, fewer than {count}")
    theta, radius = fit_ringing(sample_at(time, gate, instants[:count]))
    return notch_error_pct(notch_frequency(theta, info["fs"]), info["fs"]), radius


def main(names):
    folder = run_folder()
    info = read_info(folder / "info.txt")
    require(info, ["fs", "t_ring", "ring_samples"], folder / "info.txt")
    count = whole_number(info["ring_samples"], "ring_samples")

    notch = {}
    for name in names:
        notch[name], radius = ring(folder, name, info, count)
        print(f"notch_{name}_pct = {notch[name]:.5f}")
        print(f"pole_radius_{name} = {radius:.5f}")

    # span and centre
    span = notch["trim31"] - notch["trim0"]
    print(f"trim_span_pct = {span:.5f}")
    print(f"trim_step_pct = {span / TRIM_STEPS:.5f}")
    print(f"mid_offset_pct = {abs(notch['mid']):.5f}")
    if "balance0" in notch:
        balance = notch["balance15"] - notch["balance0"]
        print(f"balance_span_pct = {balance:.5f}")
        print(f"balance_step_pct = {balance / BALANCE_STEPS:.5f}")

    # cost
    newton = read_rusage(folder / "rusage.txt")["newton"]
    devices = count_devices(folder / "inventory.txt")
    print(f"devices = {devices}")
    print(f"newton_iterations = {newton:.0f}")
    print(f"evaluations = {newton * devices:.4e}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:] or ["trim0", "mid", "trim31"])
    except (ValueError, OSError) as error:
        sys.exit(f"trim_post: {error}")
