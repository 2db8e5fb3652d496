from pathlib import Path

import pytest

from bpsdm.cost import cost_per_period, count_devices, read_rusage, window_periods
from bpsdm.records import RecordError

CASES = Path(__file__).resolve().parent / "cases"
FS = 40e6
START = 1.225e-6
STOP = START + 128 / FS


def test_known_cost():
    periods = window_periods(START, STOP, FS, START + 0.2e-9, STOP + 0.4e-9)
    devices = count_devices(CASES / "inventory.txt")
    cost = cost_per_period(read_rusage(CASES / "rusage_start.txt"), read_rusage(CASES / "rusage_stop.txt"), periods, devices)
    assert periods == 128
    assert devices == 7
    assert cost["newton_per_period"] == pytest.approx(1650, rel=1e-9)
    assert cost["accepted_per_period"] == pytest.approx(310, rel=1e-9)
    assert cost["rejected_per_period"] == pytest.approx(110, rel=1e-9)
    assert cost["devices"] == 7
    assert cost["evaluations_per_period"] == pytest.approx(11550, rel=1e-9)


def test_swapped_rusage_files_fail():
    with pytest.raises(RecordError, match="swapped"):
        cost_per_period(read_rusage(CASES / "rusage_stop.txt"), read_rusage(CASES / "rusage_start.txt"), 128, 7)


@pytest.mark.parametrize("stop, stopped_start, stopped_stop, message", [
    (STOP + 0.5 / FS, START, STOP + 0.5 / FS, "not a whole number"),
    (STOP, START - 0.1e-9, STOP, "start taken"),
    (STOP, START, STOP + 5e-9, "stop taken"),
])
def test_bad_window_fails(stop, stopped_start, stopped_stop, message):
    with pytest.raises(RecordError, match=message):
        window_periods(START, stop, FS, stopped_start, stopped_stop)


def test_missing_rusage_fails(tmp_path):
    with pytest.raises(RecordError, match="rusage_stop.txt: file is missing"):
        read_rusage(tmp_path / "rusage_stop.txt")


@pytest.mark.parametrize("spoil, message", [
    (lambda text: text.replace("Transient iterations = ", "Transient iters = "), "no 'Transient iterations = N' line"),
    (lambda text: text.replace("Accepted timepoints = 79680", "Accepted timepoints = many"), "not a number"),
    (lambda text: text + "Rejected timepoints = 28080\n", "given twice"),
    (lambda text: "", "file is empty"),
])
def test_garbled_rusage_fails(tmp_path, spoil, message):
    path = tmp_path / "rusage_stop.txt"
    path.write_text(spoil((CASES / "rusage_stop.txt").read_text()))
    with pytest.raises(RecordError, match=message):
        read_rusage(path)


@pytest.mark.parametrize("spoil, message", [
    (lambda text: text.replace("PSP103VA: 7", "BSIM4: 7"), "no PSP devices"),
    (lambda text: text.replace("PSP103VA: 7", "PSP103VA: 0"), "no PSP devices"),
    (lambda text: text.replace("Circuit Inventory", "Circuit"), "not an ngspice inventory"),
    (lambda text: text.replace("PSP103VA: 7", "PSP103VA 7"), "expected 'type: count'"),
    (lambda text: text.replace("PSP103VA: 7", "PSP103VA: seven"), "not a number"),
])
def test_bad_inventory_fails(tmp_path, spoil, message):
    path = tmp_path / "inventory.txt"
    path.write_text(spoil((CASES / "inventory.txt").read_text()))
    with pytest.raises(RecordError, match=message):
        count_devices(path)


def test_missing_inventory_fails(tmp_path):
    with pytest.raises(RecordError, match="inventory.txt: file is missing"):
        count_devices(tmp_path / "inventory.txt")
