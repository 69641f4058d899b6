from pathlib import Path

import pytest

from model.lock_sequence import first_cycle, sequence
from model.parameters import LoopParameters

CASES = Path(__file__).parent / "cases"


def test_first_cycle_finds_the_first_true_entry():
    assert first_cycle([False, False, True, False, True]) == 2
    assert first_cycle([True, False]) == 0


def test_first_cycle_of_a_step_that_never_happens_fails():
    with pytest.raises(ValueError):
        first_cycle([False, False, False])
    with pytest.raises(ValueError):
        first_cycle([])


def test_sequence_runs_in_order_from_the_bias_wait():
    steps = dict((name.split(",")[0], time) for name, time in
                 sequence(LoopParameters.load(CASES / "logic_parameters_tt.json")))
    assert steps["bias wait over"] == pytest.approx(64 * 8e-3)
    closed = next(time for name, time in steps.items() if name.startswith("band "))
    assert 1.0 < closed < steps["tracking gear reached"] < steps["lock flag"] < 20.0
    assert steps["frequency within 50 ppm for good"] >= closed


def test_sequence_without_parameters_fails():
    with pytest.raises(FileNotFoundError):
        sequence(LoopParameters.load(CASES / "no_such_parameters.json"))
