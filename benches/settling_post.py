import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bpsdm.cost import count_devices, read_rusage
from bpsdm.records import RecordError, run_folder


def main():
    folder = run_folder()
    counts = read_rusage(folder / "rusage.txt")
    devices = count_devices(folder / "inventory.txt")
    if counts["newton"] <= 0:
        raise RecordError(f"{folder / 'rusage.txt'}: no Newton iterations")

    # both transients of the deck, at the bench's step and at half of it
    print(f"newton_iterations = {counts['newton']:.0f}")
    print(f"devices = {devices}")
    print(f"evaluations = {counts['newton'] * devices:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        sys.exit(f"settling_post: {error}")
