import numpy as np
import pytest

from benches import mmd_stream

VDD = 1.2
STEP = 2e-12


def square(time, rises, high):
    value = np.zeros_like(time)
    for rise in rises:
        value[(time >= rise) & (time < rise + high)] = VDD
    return value


def stream_run(words, periods, sampler_margin, path_margin, extra=None):
    """A divider that counts `words` with CKV periods `periods` (one per FB cycle).

    The word for FB cycle k is loaded on FB edge k - 1. x5 falls sampler_margin before the
    CKV edge two edges ahead of FB, x7 falls path_margin before the edge just ahead of FB.
    """
    counts = list(words)
    if extra is not None:
        counts[extra] += 1
    ckv_rises = [1e-9 - 2 * periods[0], 1e-9 - periods[0], 1e-9]
    fb = []
    for count, period in zip(counts, periods):
        fb.append(ckv_rises[-1] + 10e-12)
        for _ in range(count):
            ckv_rises.append(ckv_rises[-1] + period)
    fb.append(ckv_rises[-1] + 10e-12)
    for _ in range(4):
        ckv_rises.append(ckv_rises[-1] + periods[-1])
    ckv_rises = np.array(ckv_rises)
    fb = np.array(fb)
    time = np.arange(0.0, ckv_rises[-1] + 1e-9, STEP)
    ckv = np.zeros_like(time)
    for start, stop in zip(ckv_rises[:-1], ckv_rises[1:]):
        ckv[(time >= start) & (time < (start + stop) / 2)] = VDD
    signals = {"ckv": ckv, "fb": square(time, fb, 1e-9), "restart": np.zeros_like(time)}
    loaded = np.full(time.shape, words[0] - 16)
    for index, edge in enumerate(fb[:-1]):
        if index + 1 < len(words):
            loaded[time >= edge + 20e-12] = words[index + 1] - 16
    for bit in range(4):
        signals[f"p{bit}"] = np.where((loaded >> bit) & 1, VDD, 0.0)
    signals["to_rt"] = np.zeros_like(time)
    before = [ckv_rises[ckv_rises < edge] for edge in fb]
    x5_falls = [edges[-2] - sampler_margin for edges in before if edges.size >= 2]
    x7_falls = [edges[-1] - path_margin for edges in before if edges.size >= 2]
    signals["x5"] = VDD - square(time, x5_falls, 50e-12)
    signals["x7"] = VDD - square(time, x7_falls, 30e-12)
    return time, signals


def test_counts_slack_and_fmax():
    words = [25, 24, 26, 25, 25, 24]
    time, signals = stream_run(words, [320e-12] * 6, 200e-12, 150e-12)
    chirp_words = [26, 26, 26, 26]
    chirp_time, chirp_signals = stream_run(chirp_words, [300e-12, 250e-12, 200e-12, 180e-12],
                                           150e-12, 100e-12, extra=3)
    # join the chirp after the stream as a second segment
    offset = time[-1] + STEP
    joined_time = np.concatenate([time, chirp_time + offset])
    both = {name: np.concatenate([signals[name], chirp_signals[name]]) for name in signals}
    figures = mmd_stream.analyse([(joined_time, both, [0.0, offset], True)])
    assert figures["count_errors"] == 0
    assert figures["sampler_slack_ps"] == pytest.approx(200, abs=3)
    assert figures["sampler_slack_pct"] == pytest.approx(62.5, abs=1)
    assert figures["path_slack_pct"] == pytest.approx(100 * 150 / 320, abs=1)
    assert figures["fmax_ghz"] == pytest.approx(5.0, abs=0.05)


def test_extra_cycle_counts_as_error():
    words = [25, 24, 26, 25, 25, 24]
    time, signals = stream_run(words, [320e-12] * 6, 200e-12, 150e-12, extra=2)
    figures = mmd_stream.analyse([(time, signals, [0.0], False)] + [chirp_only()])
    assert figures["count_errors"] == 1


def chirp_only():
    """A run whose stream is loose and whose chirp counts right throughout."""
    return joined([25, 24, 26, 25, 24], [330e-12] * 5, [26, 26, 26], [300e-12] * 3)


def joined(words, periods, chirp_words, chirp_periods, extra=None):
    time, signals = stream_run(words, periods, 250e-12, 250e-12)
    chirp_time, chirp_signals = stream_run(chirp_words, chirp_periods, 150e-12, 100e-12, extra=extra)
    offset = time[-1] + STEP
    both = {name: np.concatenate([signals[name], chirp_signals[name]]) for name in signals}
    return (np.concatenate([time, chirp_time + offset]), both, [0.0, offset], True)


def test_worst_slack_in_both_orders():
    tight = stream_run([25, 24, 26, 25, 24], [320e-12] * 5, 60e-12, 150e-12)
    loose = stream_run([25, 24, 26, 25, 24], [305e-12] * 5, 200e-12, 40e-12)
    for order in ((tight, loose), (loose, tight)):
        runs = [(time, signals, [0.0], False) for time, signals in order] + [chirp_only()]
        figures = mmd_stream.analyse(runs)
        assert figures["sampler_slack_ps"] == pytest.approx(60, abs=3)
        assert figures["path_slack_ps"] == pytest.approx(40, abs=3)


def test_constant_stream_fails():
    time, signals = stream_run([25] * 6, [320e-12] * 6, 200e-12, 150e-12)
    with pytest.raises(mmd_stream.BenchError):
        mmd_stream.analyse([(time, signals, [0.0], False), chirp_only()])


def test_missing_signal_fails():
    time, signals = stream_run([25, 24, 26, 25, 24], [320e-12] * 5, 200e-12, 150e-12)
    del signals["x7"]
    with pytest.raises(mmd_stream.BenchError):
        mmd_stream.analyse([(time, signals, [0.0], False), chirp_only()])


def test_clock_follows_the_segments():
    parts = mmd_stream.segments(24.96, 3.12e9, True)
    assert len(parts) == 2
    points = mmd_stream.clock_points(parts)
    rises = np.array([time for time, level in points if level == 1][::2])
    first = np.diff(rises[rises < parts[0][1]])
    assert 1 / np.median(first) == pytest.approx(3.12e9, rel=1e-3)
    last = np.diff(rises[rises > parts[1][0]])
    assert 1 / last[-1] == pytest.approx(mmd_stream.CHIRP[1], rel=0.01)
