import numpy as np
import pytest

from benches import retimer

VDD = 1.2
STEP = 2e-12


def square(time, rises, high):
    value = np.zeros_like(time)
    for rise in rises:
        value[(time >= rise) & (time < rise + high)] = VDD
    return value


def stream_run(words, periods, sampler_margin, path_margin, extra=None, late=None, missing=None):
    """A divider that counts `words` with CKV periods `periods` (one per FB cycle).

    The word for FB cycle k is loaded on FB edge k - 1. x5 falls sampler_margin before the
    CKV edge two edges ahead of FB, x7 falls path_margin before the edge just ahead of FB.
    to_rt rises just after the third CKV edge ahead of each FB edge, one edge later for FB edge `late`,
    and not at all for FB edge `missing`.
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
    before = [ckv_rises[ckv_rises < edge] for edge in fb]
    sources = [edges[-3 + int(index == late)] + 20e-12 for index, edges in enumerate(before)
               if edges.size >= 3 and index != missing]
    signals["to_rt"] = square(time, sources, 60e-12)
    x5_falls = [edges[-2] - sampler_margin for edges in before if edges.size >= 2]
    x7_falls = [edges[-1] - path_margin for edges in before if edges.size >= 2]
    signals["x5"] = VDD - square(time, x5_falls, 50e-12)
    signals["x7"] = VDD - square(time, x7_falls, 30e-12)
    return time, signals


def sweep_of(words, periods, extra=None, late=None, missing=None):
    time, signals = stream_run(words, periods, 150e-12, 100e-12, extra=extra, late=late, missing=missing)
    return (time, signals, 0.0, float(time[-1]))


def stream_of(words, periods, sampler_margin=250e-12, path_margin=250e-12, extra=None, late=None):
    time, signals = stream_run(words, periods, sampler_margin, path_margin, extra=extra, late=late)
    return (time, signals, 0.0, float(time[-1]))


STREAM = [25, 24, 26, 25, 24]
SWEEP = [23, 25, 27, 28, 26, 24, 23, 25]
CHIRPED = [330e-12, 310e-12, 290e-12, 270e-12, 250e-12, 230e-12, 210e-12, 200e-12]


def test_counts_slack_and_fmax():
    stream = stream_of([25, 24, 26, 25, 25, 24], [320e-12] * 6, 200e-12, 150e-12)
    figures = retimer.analyse([stream], [sweep_of(SWEEP, CHIRPED, extra=6)])
    assert figures["count_errors"] == 0
    assert figures["sampler_slack_ps"] == pytest.approx(200, abs=3)
    assert figures["sampler_slack_pct"] == pytest.approx(62.5, abs=1)
    assert figures["path_slack_pct"] == pytest.approx(100 * 150 / 320, abs=1)
    # cycle 6 (N = 23 at 210 ps) counts 24, so the chirp holds up to the 230 ps cycle
    assert figures["count_fmax_ghz"] == pytest.approx(1e-9 / 230e-12, abs=0.02)
    assert figures["count_fmax_every_n_ghz"] == pytest.approx(1e-9 / 330e-12, abs=0.02)
    # every edge is placed right, so each N holds to its last cycle, and N = 27 at 290 ps is the lowest
    assert figures["placement_errors"] == 0
    assert figures["fmax_ghz"] == pytest.approx(1e-9 / 290e-12, abs=0.02)


def test_extra_cycle_counts_as_error():
    stream = stream_of([25, 24, 26, 25, 25, 24], [320e-12] * 6, 200e-12, 150e-12, extra=2)
    figures = retimer.analyse([stream], [sweep_of(SWEEP, CHIRPED)])
    assert figures["count_errors"] == 1


def test_worst_slack_in_both_orders():
    tight = stream_of(STREAM, [320e-12] * 5, 60e-12, 150e-12)
    loose = stream_of(STREAM, [305e-12] * 5, 200e-12, 40e-12)
    for order in ([tight, loose], [loose, tight]):
        figures = retimer.analyse(order, [sweep_of(SWEEP, CHIRPED)])
        assert figures["sampler_slack_ps"] == pytest.approx(60, abs=3)
        assert figures["path_slack_ps"] == pytest.approx(40, abs=3)


def test_fmax_is_the_lower_sweep_in_both_orders():
    early = sweep_of(SWEEP, CHIRPED, extra=3)
    late = sweep_of(SWEEP, CHIRPED, extra=6)
    for sweeps in ([early, late], [late, early]):
        figures = retimer.analyse([stream_of(STREAM, [320e-12] * 5)], sweeps)
        assert figures["count_fmax_ghz"] == pytest.approx(1e-9 / 290e-12, abs=0.02)


def test_constant_stream_fails():
    with pytest.raises(retimer.BenchError):
        retimer.analyse([stream_of([25] * 6, [320e-12] * 6)], [sweep_of(SWEEP, CHIRPED)])


def test_missing_signal_fails():
    time, signals, begin, end = stream_of(STREAM, [320e-12] * 5)
    del signals["x7"]
    with pytest.raises(retimer.BenchError):
        retimer.analyse([(time, signals, begin, end)], [sweep_of(SWEEP, CHIRPED)])


def test_missing_sweep_fails():
    with pytest.raises(retimer.BenchError):
        retimer.analyse([stream_of(STREAM, [320e-12] * 5)], [])


def test_modulus_never_reached_reads_zero():
    figures = retimer.analyse([stream_of(STREAM, [320e-12] * 5)], [sweep_of([24, 25, 26, 27], [300e-12] * 4)])
    assert figures["count_fmax_every_n_ghz"] == 0.0
    assert figures["count_fmax_ghz"] == pytest.approx(1e-9 / 300e-12, abs=0.02)
    assert figures["fmax_ghz"] == 0.0


def cycle(word, frequency, count=None):
    return {"word": word, "count": word if count is None else count, "period": 1 / frequency}


def test_highest_right_count_of_each_modulus():
    cycles = [cycle(23, 3.0e9), cycle(24, 3.2e9), cycle(25, 3.4e9), cycle(26, 3.6e9), cycle(27, 3.8e9),
              cycle(28, 4.0e9), cycle(23, 4.2e9), cycle(24, 4.4e9, count=25), cycle(25, 4.6e9)]
    highest, reached = retimer.chirp_limits(cycles)
    assert highest == pytest.approx(4.2e9)
    assert reached[23] == pytest.approx(4.2e9)
    assert reached[28] == pytest.approx(4.0e9)
    assert reached[25] == pytest.approx(3.4e9)
    assert reached[24] == pytest.approx(3.2e9)


def test_clock_follows_the_segments():
    parts = retimer.segments(24.96, 3.12e9)
    rises = np.array([time for time, level in retimer.clock_points(parts) if level == 1][::2])
    assert 1 / np.median(np.diff(rises)) == pytest.approx(3.12e9, rel=1e-3)


def test_sweep_plan_follows_the_chirp_and_the_order():
    edges, moduli, switches = retimer.sweep_plan()
    periods = np.diff(edges)
    assert 1 / periods[0] == pytest.approx(retimer.CHIRP[0], rel=1e-3)
    assert 1 / periods[-1] == pytest.approx(retimer.CHIRP[1], rel=0.02)
    assert set(moduli) == set(retimer.MODULI)
    launch = retimer.FIRST_LAUNCH + np.concatenate([[0], np.cumsum(moduli)])
    # each word arrives after the FB edge that registers it and long before the next cycle's reads
    for index in range(1, len(moduli)):
        assert edges[launch[index - 1]] < switches[index] < edges[launch[index] - 5]


def test_late_edge_ends_the_placement_limit():
    # FB edge 5 closes cycle 4 (N = 26 at 250 ps), so N = 26 and 24 were never placed right before it
    figures = retimer.analyse([stream_of(STREAM, [320e-12] * 5)], [sweep_of(SWEEP, CHIRPED, late=5)])
    assert figures["fmax_ghz"] == 0.0
    # a slip on N = 28 in the second round leaves N = 28 at 270 ps as the lowest
    longer = SWEEP + SWEEP[:4]
    periods = CHIRPED + [190e-12, 180e-12, 170e-12, 160e-12]
    figures = retimer.analyse([stream_of(STREAM, [320e-12] * 5)], [sweep_of(longer, periods, late=12)])
    assert figures["fmax_ghz"] == pytest.approx(1e-9 / 270e-12, abs=0.02)
    assert figures["count_fmax_ghz"] == pytest.approx(1e-9 / 160e-12, abs=0.05)


def test_late_edge_in_a_stream_counts():
    figures = retimer.analyse([stream_of(STREAM, [320e-12] * 5, late=2)], [sweep_of(SWEEP, CHIRPED)])
    assert figures["placement_errors"] == 1
    assert figures["count_errors"] == 0
    assert figures["stream_errors"] == 1


def test_fb_edge_without_its_to_rt_edge_is_misplaced():
    # FB edge 5 closes cycle 4 (N = 26), which had no to_rt edge, so N = 26 and 24 never came right
    figures = retimer.analyse([stream_of(STREAM, [320e-12] * 5)], [sweep_of(SWEEP, CHIRPED, missing=5)])
    assert figures["fmax_ghz"] == 0.0
    assert figures["count_fmax_ghz"] == pytest.approx(1e-9 / 200e-12, abs=0.05)
