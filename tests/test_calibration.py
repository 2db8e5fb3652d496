import json

import pytest

from bpsdm.calibration import (BALANCE_MID, READ_START, TRIM_MID, Circuit, LogicError, Ringing, decision,
                               decision_controls, decision_sum, expected_balance, expected_offsets, expected_trim,
                               flip_point, nearest_codes, read_json, run_logic)

STEP = Circuit().trim_step

# the product's comparator, and one that does not invert and decides a cycle later
POLARITIES = [dict(), dict(comparator_inverted=False, comparator_delay=1)]


def placed(trim, balance, **kwargs):
    notch2 = -STEP * (trim - TRIM_MID)
    notch1 = notch2 - STEP * (balance - BALANCE_MID)
    return Circuit(notch1=notch1, notch2=notch2, **kwargs)


def seen_levels(circuit, search):
    ringing = Ringing(circuit)
    levels = []
    for cycle in range(28):
        ringing.step(decision_controls(search, cycle))
        levels.append(ringing.seen)
    return levels


@pytest.mark.parametrize("search", ["trim", "balance"])
def test_exact_ringing_is_zero_on_zero_samples(search):
    levels = seen_levels(Circuit(noise_ua=0.0), search)
    zero = [levels[k] for k in range(READ_START[search], 28, 2)]
    other = [levels[k] for k in range(READ_START[search] + 1, 28, 2)]
    assert zero == pytest.approx([0.0] * len(zero), abs=1e-9)
    assert min(abs(level) for level in other) > 5.0


@pytest.mark.parametrize("search, field", [("trim", "notch2"), ("balance", "notch1")])
def test_notch_error_moves_the_zero_samples(search, field):
    levels = seen_levels(Circuit(noise_ua=0.0, **{field: 0.003}), search)
    assert min(abs(levels[k]) for k in range(READ_START[search], 28, 2)) > 0.05


@pytest.mark.parametrize("polarity", POLARITIES)
@pytest.mark.parametrize("search, field", [("trim", "notch2"), ("balance", "notch1")])
@pytest.mark.parametrize("notch", [0.002, -0.002])
def test_decision_takes_the_sign_of_the_notch(polarity, search, field, notch):
    circuit = Circuit(**{field: notch}, **polarity)
    assert decision(circuit, search) == (1 if notch > 0 else -1)
    assert abs(decision_sum(circuit, search, parity=circuit.comparator_delay)) == 5


@pytest.mark.parametrize("search", ["trim", "balance"])
def test_clean_decision_turns_at_zero(search):
    assert flip_point(Circuit(), search) == pytest.approx(0.0, abs=1e-6)
    assert abs(flip_point(Circuit(comparator_offset_ua=0.13), search)) > 1e-4


def test_trim_sweep_gives_the_nearest_code():
    for code in range(32):
        assert expected_trim(placed(code, BALANCE_MID)) == [code]
    for code in range(31):
        assert expected_trim(placed(code + 0.2, BALANCE_MID)) == [code]
        assert expected_trim(placed(code + 0.8, BALANCE_MID)) == [code + 1]
    assert expected_trim(placed(-0.4, BALANCE_MID)) == [0]
    assert expected_trim(placed(31.4, BALANCE_MID)) == [31]


# within twice the sign allowance of a tie either code is right
def test_near_tie_allows_both_codes():
    assert expected_trim(placed(11.5, BALANCE_MID)) == [11, 12]
    assert expected_trim(placed(11.35, BALANCE_MID)) == [11, 12]
    assert expected_trim(placed(11.2, BALANCE_MID)) == [11]


def test_balance_sweep_gives_the_nearest_code():
    for trim in (3, 16, 28):
        for code in range(16):
            assert expected_balance(placed(trim, code), trim) == [code]
    assert expected_balance(placed(16, 6.2), 16) == [6]
    assert expected_balance(placed(16, 6.8), 16) == [7]


@pytest.mark.parametrize("errors, best", [([0.004, 0.001, 0.003], [1]), ([0.003, 0.001, 0.004], [1]),
                                          ([-0.0002, 0.003], [0]), ([0.003, -0.0002], [1])])
def test_nearest_code_in_both_orders(errors, best):
    assert nearest_codes(lambda k: errors[k], range(len(errors))) == best


@pytest.mark.parametrize("offset, code", [(0.5, 11), (-0.5, 4)])
def test_offset_search_ends_within_a_step(offset, code):
    circuit = Circuit(comparator_offset_ua=offset)
    assert expected_offsets(circuit, 0.0) == [code]
    assert abs(circuit.comparator_input_ua(code)) < circuit.offset_step_ua


@pytest.mark.parametrize("fields", [
    dict(radius=1.2), dict(radius=0.0), dict(trim_step=0.0), dict(balance_step=0.0), dict(noise_ua=-0.1),
    dict(offset_trim_sign=2), dict(comparator_delay=-1), dict(notch1=float("nan")), dict(comparator_inverted=1),
    dict(seed=1.5), dict(notch2="0.01"),
])
def test_wrong_circuit_fails(fields):
    with pytest.raises(ValueError):
        Circuit(**fields)


def test_wrong_inputs_fail(tmp_path):
    with pytest.raises(ValueError, match="no search"):
        decision_sum(Circuit(), "balanse")
    with pytest.raises(ValueError, match="no search"):
        flip_point(Circuit(), "offset")
    with pytest.raises(ValueError):
        nearest_codes(abs, [])
    with pytest.raises(TypeError):
        Ringing(dict(notch1=0.0))
    with pytest.raises(ValueError):
        run_logic([], tmp_path / "build")
    with pytest.raises(TypeError):
        run_logic([dict(notch1=0.0)], tmp_path / "build")


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LogicError, match="iverilog"):
        run_logic([Circuit()], tmp_path / "build")


@pytest.mark.parametrize("text, fragment", [(None, "no results"), ("{", "no results"), ('{"cases": []}', "no results"),
                                            ('{"results": [{}]}', "1 results for 2"), ('{"results": []}', "0 results")])
def test_garbled_results_fail(tmp_path, text, fragment):
    path = tmp_path / "results.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(LogicError, match=fragment):
        read_json(path, "results", 2)


def test_cold_starts_in_icarus(tmp_path):
    circuits = [placed(20, 5, seed=3), placed(6, 12, comparator_offset_ua=-0.6, seed=4)]
    first, second = run_logic(circuits, tmp_path / "build")
    assert (first["trim"], first["balance"], first["cycles"]) == (20, 5, 254)
    assert (second["trim"], second["balance"], second["cycles"]) == (6, 12, 254)
    assert second["offset"] in expected_offsets(circuits[1], 0.15)
    assert first["unknowns"] == second["unknowns"] == 0
    assert json.loads((tmp_path / "build" / "circuits.json").read_text())["circuits"][1]["seed"] == 4
