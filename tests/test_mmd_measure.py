import numpy as np
import pytest

from benches import mmd_measure

PERIOD = 100e-12
STEP = 5e-12
VDD = 1.2


def pulse_train(time, starts, widths):
    value = np.zeros_like(time)
    for start, width in zip(starts, widths):
        value[(time >= start) & (time < start + width)] = VDD
    return value


def divider_run(moduli, high_cycles, release_cycles=18, miscount=None):
    """Signals of an ideal divider that counts `moduli`, FB high for `high_cycles` CKV periods.

    The word for FB cycle k is loaded on FB edge k-1 (before the first edge, during restart),
    and each cell reads its bit one CKV period before FB rises.
    """
    lengths = list(moduli)
    if miscount is not None:
        lengths[miscount] += 1
    first = 20 * PERIOD + release_cycles * PERIOD
    edges = first + PERIOD * np.concatenate([[0], np.cumsum(lengths)])
    stop = edges[-1] + 5 * PERIOD
    time = np.arange(0.0, stop, STEP)
    ckv = np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)
    # edges sit on CKV rising, a quarter step late so crossings are unambiguous
    edges = edges + STEP / 4
    fb = pulse_train(time, edges, [h * PERIOD for h in high_cycles] + [PERIOD] * 2)
    restart = np.where(time < 20 * PERIOD, VDD, 0.0)
    words = np.full(time.shape, moduli[0] - 16)
    for index, edge in enumerate(edges[:-1]):
        if index + 1 < len(moduli):
            words[time >= edge + 2 * STEP] = moduli[index + 1] - 16
    signals = {"ckv": ckv, "fb": fb, "restart": restart}
    for bit in range(4):
        signals[f"p{bit}"] = np.where((words >> bit) & 1, VDD, 0.0)
    reads = edges - PERIOD
    signals["to_rt"] = pulse_train(time, reads - PERIOD + 10e-12, [PERIOD] * len(reads))
    for clock, modulus in (("fo1", "mo2"), ("fo2", "mo3"), ("fo3", "mo4")):
        signals[clock] = pulse_train(time, reads - 2 * PERIOD, [2 * PERIOD] * len(reads))
        signals[modulus] = pulse_train(time, reads - 3 * PERIOD, [4 * PERIOD] * len(reads))
    return time, signals


def test_known_duty_and_counts():
    moduli = [25, 23, 24, 27, 28]
    time, signals = divider_run(moduli, [12, 11, 12, 14, 14])
    result = mmd_measure.analyse(time, signals, moduli)
    assert result["count_errors"] == 0
    assert result["duty_min"] == pytest.approx(11 / 23, abs=2e-3)
    assert result["duty_max"] == pytest.approx(14 / 27, abs=2e-3)
    assert result["restart_cycles"] == pytest.approx(18, abs=0.1)
    assert result["read_clear"] == pytest.approx(PERIOD - 10e-12, abs=STEP)


def test_extra_cycle_is_counted():
    moduli = [25, 23, 24, 27, 28]
    time, signals = divider_run(moduli, [12, 11, 12, 14, 14], miscount=2)
    assert mmd_measure.analyse(time, signals, moduli)["count_errors"] == 1


def test_fb_inverted_gives_the_other_duty():
    moduli = [24, 24, 24, 24]
    time, signals = divider_run(moduli, [8, 8, 8, 8])
    assert mmd_measure.analyse(time, signals, moduli)["duty_max"] == pytest.approx(8 / 24, abs=2e-3)
    falls = mmd_measure.crossings(time, signals["fb"], VDD / 2, "fall")
    signals["fb"] = pulse_train(time, falls[:4], [16 * PERIOD] * 4)
    assert mmd_measure.analyse(time, signals, moduli)["duty_max"] == pytest.approx(16 / 24, abs=2e-3)


def test_wrong_order_fails():
    moduli = [25, 23, 24]
    time, signals = divider_run(moduli, [12, 11, 12])
    with pytest.raises(ValueError):
        mmd_measure.analyse(time, signals, [25, 24, 23])


def test_worst_over_runs_in_both_orders():
    low = {"duty_min": 0.44, "duty_max": 0.50, "count_errors": 0, "read_clear": 3e-10, "restart_cycles": 18.0}
    high = {"duty_min": 0.47, "duty_max": 0.56, "count_errors": 2, "read_clear": 2e-10, "restart_cycles": 19.0}
    for runs in ([low, high], [high, low]):
        figures = mmd_measure.combine(runs)
        assert figures["duty_min_pct"] == pytest.approx(44)
        assert figures["duty_max_pct"] == pytest.approx(56)
        assert figures["count_errors"] == 2
        assert figures["read_clear_ps"] == pytest.approx(200)
        assert figures["restart_cycles"] == 19.0


def test_missing_signal_fails():
    time, signals = divider_run([24, 24, 24], [12, 12, 12])
    del signals["mo3"]
    with pytest.raises(ValueError):
        mmd_measure.analyse(time, signals, [24, 24, 24])


def test_missing_order_line_fails():
    with pytest.raises(ValueError):
        mmd_measure.modulus_order("mmd bench\n* no order here\n")
    assert mmd_measure.modulus_order("t\n* Modulus order 25 23 24; rest\n") == [25, 23, 24]


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        mmd_measure.main()
