import numpy as np
import pytest

from benches import duty, retimer

VDD = 1.2
STEP = 2e-12
PERIOD = 305e-12


def square(time, rises, widths):
    value = np.zeros_like(time)
    for rise, width in zip(rises, widths):
        value[(time >= rise) & (time < rise + width)] = VDD
    return value


def divider_run(words, high):
    """FB counts `words` at one CKV period and stays high for high[N] periods in a cycle of N."""
    ckv_rises = [1e-9 + PERIOD * index for index in range(3)]
    fb = []
    for word in words:
        fb.append(ckv_rises[-1] + 10e-12)
        ckv_rises += [ckv_rises[-1] + PERIOD * (index + 1) for index in range(word)]
    fb.append(ckv_rises[-1] + 10e-12)
    ckv_rises += [ckv_rises[-1] + PERIOD * (index + 1) for index in range(4)]
    ckv_rises = np.array(ckv_rises)
    time = np.arange(0.0, ckv_rises[-1] + 1e-9, STEP)
    signals = {"ckv": square(time, ckv_rises, [PERIOD / 2] * ckv_rises.size),
               "fb": square(time, fb, [high[word] * PERIOD for word in words] + [PERIOD]),
               "restart": np.zeros_like(time)}
    loaded = np.full(time.shape, words[0] - 16)
    for index, edge in enumerate(fb[:-1]):
        if index + 1 < len(words):
            loaded[time >= edge + 20e-12] = words[index + 1] - 16
    for bit in range(4):
        signals[f"p{bit}"] = np.where((loaded >> bit) & 1, VDD, 0.0)
    sources = [ckv_rises[ckv_rises < edge][-3] + 20e-12 for edge in fb]
    signals["to_rt"] = square(time, sources, [60e-12] * len(sources))
    return time, signals, 0.0, float(time[-1])


DESIGN = {23: 11.5, 24: 12.5, 25: 13.5, 26: 12.5, 27: 13.5, 28: 14.5}


def test_offset_of_a_known_run():
    result = duty.figures(*divider_run(duty.ORDER, DESIGN))
    # N = 25 high for 13.5 of 25 periods is the farthest from one half, 4 %
    assert result["duty_offset_pct"] == pytest.approx(4.0, abs=0.1)
    assert result["by_modulus"][26] == pytest.approx(100 * 12.5 / 26, abs=0.1)
    assert result["duty_min_pct"] == pytest.approx(100 * 12.5 / 26, abs=0.1)


def test_low_and_high_offsets_count_alike_in_both_orders():
    for long, short in ((23, 28), (28, 23)):
        high = dict(DESIGN)
        high[long] = long * 0.58
        high[short] = short * 0.45
        result = duty.figures(*divider_run(duty.ORDER, high))
        assert result["duty_offset_pct"] == pytest.approx(8.0, abs=0.1)
    low = {**DESIGN, 26: 26 * 0.42}
    assert duty.figures(*divider_run(duty.ORDER, low))["duty_offset_pct"] == pytest.approx(8.0, abs=0.1)


def test_two_more_periods_high_on_n27_shows():
    result = duty.figures(*divider_run(duty.ORDER, {**DESIGN, 27: 15.5}))
    assert result["duty_offset_pct"] == pytest.approx(100 * (15.5 / 27 - 0.5), abs=0.1)


def test_missing_modulus_and_miscount_fail():
    with pytest.raises(retimer.BenchError, match="no FB cycle of N"):
        duty.figures(*divider_run([23, 25, 27, 28, 26, 26, 23], DESIGN))
    time, signals, begin, end = divider_run(duty.ORDER, DESIGN)
    signals["p0"] = VDD - signals["p0"]
    with pytest.raises(retimer.BenchError, match="counted other"):
        duty.figures(time, signals, begin, end)


def test_missing_signal_fails():
    time, signals, begin, end = divider_run(duty.ORDER, DESIGN)
    del signals["to_rt"]
    with pytest.raises(KeyError):
        duty.figures(time, signals, begin, end)
