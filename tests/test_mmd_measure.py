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


def stepped_run(moduli, high_cycles, periods, step=STEP):
    """An ideal divider whose CKV period is periods[k] throughout FB cycle k (the restart and the
    first cycle run at periods[0]). The word for cycle k is loaded on FB edge k-1."""
    ckv_rises = [k * periods[0] for k in range(38)]
    fb = [ckv_rises[-1]]
    for modulus, period in zip(moduli, periods):
        for _ in range(modulus):
            ckv_rises.append(ckv_rises[-1] + period)
        fb.append(ckv_rises[-1])
    for _ in range(4):
        ckv_rises.append(ckv_rises[-1] + periods[-1])
    ckv_rises = np.array(ckv_rises)
    time = np.arange(0.0, ckv_rises[-1] + periods[-1], step)
    ckv = np.zeros_like(time)
    for start, stop in zip(ckv_rises[:-1], ckv_rises[1:]):
        ckv[(time >= start) & (time < (start + stop) / 2)] = VDD
    # FB follows its launching CKV edge by a third of a period, as the re-timer does
    fb = np.array(fb) + np.array(list(periods) + [periods[-1]]) / 3
    highs = [cycles * period for cycles, period in zip(high_cycles, periods)] + [periods[-1]]
    signals = {"ckv": ckv, "fb": pulse_train(time, fb, highs),
               "restart": np.where(time < 20 * periods[0], VDD, 0.0)}
    words = np.full(time.shape, moduli[0] - 16)
    for index, edge in enumerate(fb[:-1]):
        if index + 1 < len(moduli):
            words[time >= edge + 2 * step] = moduli[index + 1] - 16
    for bit in range(4):
        signals[f"p{bit}"] = np.where((words >> bit) & 1, VDD, 0.0)
    reads = fb - np.array(list(periods) + [periods[-1]])
    signals["to_rt"] = pulse_train(time, reads - periods[0] + 10e-12, [periods[0]] * len(reads))
    for clock, modulus in (("fo1", "mo2"), ("fo2", "mo3"), ("fo3", "mo4")):
        signals[clock] = pulse_train(time, reads - 2 * periods[0], [2 * periods[0]] * len(reads))
        signals[modulus] = pulse_train(time, reads - 3 * periods[0], [4 * periods[0]] * len(reads))
    return time, signals


ORDER = [25, 23, 24, 27, 28, 27, 24, 23, 26]
SLOW, FAST = 1 / 3.12e9, 1 / 3.28e9


def test_one_run_split_by_frequency():
    # a lower duty at 3.28 GHz (N = 23 with 10 cycles high) and a higher one at 3.12 GHz
    fast_highs = [12, 10, 12, 14, 14, 14, 12, 11, 13]
    slow_highs = [12, 11, 12, 14, 15, 14, 12, 11, 13]
    for first, second in ((slow_highs, fast_highs), (fast_highs, slow_highs)):
        moduli = ORDER + ORDER
        periods = [SLOW] * 9 + [FAST] * 9
        time, signals = stepped_run(moduli, first + second, periods, step=2e-12)
        result = mmd_measure.analyse(time, signals, moduli)
        assert result["count_errors"] == 0
        low, high = mmd_measure.by_frequency(result)
        figures = mmd_measure.combine([low, high])
        assert figures["duty_min_pct"] == pytest.approx(100 * 10 / 23, abs=0.3)
        assert figures["duty_max_pct"] == pytest.approx(100 * 15 / 28, abs=0.3)
        wanted_low = min(h / n for h, n in zip(first, ORDER))
        assert low["duty_min"] == pytest.approx(wanted_low, abs=3e-3)
        wanted_high = max(h / n for h, n in zip(second, ORDER))
        assert high["duty_max"] == pytest.approx(wanted_high, abs=3e-3)


def test_cycle_mixing_two_periods_fails():
    moduli = [25, 23, 24]
    time, signals = stepped_run(moduli, [12, 11, 12], [SLOW, SLOW, SLOW], step=2e-12)
    # squeeze the second half of the middle FB cycle onto a shorter period
    fb = mmd_measure.crossings(time, signals["fb"], VDD / 2, "rise")
    middle = (fb[1] + fb[2]) / 2
    late = time > middle
    signals["ckv"][late] = np.where(((time[late] - middle) % FAST) < FAST / 2, VDD, 0.0)
    with pytest.raises(ValueError):
        mmd_measure.analyse(time, signals, moduli)


def cycles_of(moduli, periods, duty=0.5):
    return {"cycles": [{"modulus": n, "duty": duty, "period": p} for n, p in zip(moduli, periods)],
            "duty_min": duty, "duty_max": duty, "count_errors": 0, "read_clear": 3e-10, "restart_cycles": 18.0}


def test_every_modulus_at_both_frequencies():
    result = cycles_of(ORDER + ORDER, [SLOW] * 9 + [FAST] * 9)
    assert len(mmd_measure.by_frequency(result)) == 2
    short = ORDER[:-1] + [25]   # no N = 26 at 3.28 GHz
    with pytest.raises(ValueError):
        mmd_measure.by_frequency(cycles_of(ORDER + short, [SLOW] * 9 + [FAST] * 9))


def test_every_step_at_both_frequencies():
    # 23 to 24 is run only at 3.12 GHz
    second = [25, 24, 23, 27, 28, 27, 24, 23, 26]
    with pytest.raises(ValueError):
        mmd_measure.by_frequency(cycles_of(ORDER + second, [SLOW] * 9 + [FAST] * 9))


def test_cycle_at_another_frequency_fails():
    periods = [SLOW] * 9 + [FAST] * 8 + [1 / 3.5e9]
    with pytest.raises(ValueError):
        mmd_measure.by_frequency(cycles_of(ORDER + ORDER, periods))
