import numpy as np
import pytest

from benches import loop_measure as lm

PERIOD = 8e-9


def edges(errors):
    ckd = np.arange(len(errors)) * PERIOD + 1e-9
    return ckd, ckd + np.asarray(errors)


def test_error_sign_is_fb_minus_ckd():
    ckd, fb = edges([30e-12, -20e-12, 5e-12])
    _, error, slips = lm.pair_edges(ckd, fb, PERIOD)
    assert error == pytest.approx([30e-12, -20e-12, 5e-12])
    assert slips == 0


def test_missing_fb_edge_is_a_slip():
    ckd, fb = edges([0.0] * 10)
    fb = np.delete(fb, 4)
    _, _, slips = lm.pair_edges(ckd, fb, PERIOD)
    assert slips >= 1


def test_extra_fb_edge_shifts_pairing():
    ckd, fb = edges([0.0] * 10)
    fb = np.sort(np.append(fb, fb[3] + PERIOD * 0.6))
    _, error, _ = lm.pair_edges(ckd, fb, PERIOD)
    assert np.max(np.abs(error)) == pytest.approx(0.0)


def test_settle_cycle_finds_last_excursion():
    error = np.array([50, 30, 10, 1, -1, 4, -1, 1, 0, 1]) * 1e-12
    assert lm.settle_cycle(error, 2e-12) == 6
    assert lm.settle_cycle(error[::-1], 2e-12) is None
    assert lm.settle_cycle(error[6:], 2e-12) == 0
    assert lm.settle_cycle(np.full(5, 9e-12), 2e-12) is None


def test_lock_needs_both_signs_and_no_slip():
    errors = np.concatenate([np.linspace(40e-12, 26e-12, 20), 25e-12 + np.tile([1e-12, -1e-12], 20)])
    ckd, fb = edges(errors)
    signs = (errors < 25e-12).astype(int)
    result = lm.lock_figures(ckd, fb, signs, PERIOD, 3e-12, 30)
    assert result["locked"] == 1
    assert result["lock_point_ps"] == pytest.approx(25.0)
    assert result["initial_error_ps"] == pytest.approx(15.0)
    stuck = lm.lock_figures(ckd, fb, np.ones_like(signs), PERIOD, 3e-12, 30)
    assert stuck["locked"] == 0


def test_drifting_phase_is_not_lock():
    # 0.8 ps a cycle is 100 ppm of 8 ns: bounded over the tail, yet not frequency locked
    errors = np.arange(60) * 0.08e-12
    result = lm.lock_figures(*edges(errors), np.tile([0, 1], 30), PERIOD, 3e-12, 30)
    assert result["tail_drift_ppm"] == pytest.approx(10.0)
    assert result["locked"] == 1
    errors = np.arange(60) * 0.8e-12
    result = lm.lock_figures(*edges(errors), np.tile([0, 1], 30), PERIOD, 30e-12, 30)
    assert result["tail_drift_ppm"] == pytest.approx(100.0)
    assert result["locked"] == 0


def test_sign_threshold_between_the_two_signs():
    error = np.array([70, 50, 29, 21, 10, -5]) * 1e-12
    signs = np.array([0, 0, 0, 1, 1, 1])
    assert lm.sign_threshold(error, signs) == pytest.approx(25e-12)
    assert lm.sign_threshold(error[::-1], signs[::-1]) == pytest.approx(25e-12)
    assert lm.sign_threshold(error, np.zeros(6, dtype=int)) is None
    with pytest.raises(ValueError):
        lm.sign_threshold(error, signs[:3])


def test_lock_rejects_garbled_signs():
    ckd, fb = edges([0.0] * 40)
    with pytest.raises(ValueError):
        lm.lock_figures(ckd, fb, [0, 1] * 10, PERIOD, 3e-12, 30)
    with pytest.raises(ValueError):
        lm.lock_figures(ckd, fb, [2] * 40, PERIOD, 3e-12, 30)


def test_average_power_of_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, 10e-3, 30e-3)
    assert lm.average_power(time, current, 1.2, 0.0, 10e-9) == pytest.approx(24e-3, rel=1e-2)
    assert lm.average_power(time, current, 1.2, 6e-9, 10e-9) == pytest.approx(36e-3, rel=1e-3)
    with pytest.raises(ValueError):
        lm.average_power(time, current, 1.2, 5e-9, 20e-9)


def test_period_spread_of_alternating_clock():
    periods = np.tile([312.5e-12 + 0.1e-12, 312.5e-12 - 0.1e-12], 20)
    rises = np.concatenate([[0.0], np.cumsum(periods)])
    assert lm.period_spread(rises) == pytest.approx(0.2e-12, rel=1e-6)
    assert lm.period_spread(np.arange(20) * 312.5e-12) == pytest.approx(0.0, abs=1e-18)
    with pytest.raises(ValueError):
        lm.period_spread([0.0, 1.0])
