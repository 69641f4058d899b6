import math

import numpy as np
import pytest

from benches import bbpd


def slicer_data(sigma, center, seed=3, count=4000):
    rng = np.random.default_rng(seed)
    skews = np.repeat(center + sigma * np.array([-1.5, -0.75, 0.75, 1.5]), count)
    early = (skews + sigma * rng.standard_normal(skews.size) > center).astype(int)
    return skews, early


@pytest.mark.parametrize("sigma, center", [(0.3e-12, 2e-12), (1e-12, -4e-12)])
def test_probit_fit_recovers_sigma_and_center(sigma, center):
    center_fit, sigma_fit = bbpd.probit_fit(*slicer_data(sigma, center))
    assert sigma_fit == pytest.approx(sigma, rel=0.04)
    assert center_fit == pytest.approx(center, abs=0.05 * sigma)


def test_probit_fit_rejects_an_inverted_sign():
    skews, early = slicer_data(0.6e-12, 0.0)
    with pytest.raises(ValueError):
        bbpd.probit_fit(skews, 1 - early)


@pytest.mark.parametrize("skews, early", [
    ([1, 2, 3], [0, 0, 0]),
    ([1, 2, 3], [0, 1]),
    ([1, 2, 3], [0, 2, 1]),
    ([1, 1, 1], [0, 1, 1]),
    ([1, float("nan"), 3], [0, 1, 1]),
])
def test_probit_fit_rejects_bad_input(skews, early):
    with pytest.raises(ValueError):
        bbpd.probit_fit(skews, early)


def test_worst_by_magnitude_keeps_the_sign_in_either_order():
    assert bbpd.worst_by_magnitude([-12.0, 5.0]) == -12.0
    assert bbpd.worst_by_magnitude([5.0, -12.0]) == -12.0
    assert bbpd.worst_by_magnitude([3.0, -2.0]) == 3.0
    assert bbpd.worst_by_magnitude([-2.0, 3.0]) == 3.0
    for bad in ([], [1.0, float("nan")]):
        with pytest.raises(ValueError):
            bbpd.worst_by_magnitude(bad)


def test_step_threshold():
    assert bbpd.step_threshold([1.0, 2.0, 3.0, 4.0], [0, 0, 1, 1]) == pytest.approx(2.5)
    assert bbpd.step_threshold([1.0, 2.0, 3.0, 4.0], [0, 1, 1, 1]) == pytest.approx(1.5)
    for early in ([1, 1, 0, 0], [0, 1, 0, 1], [0, 0, 0, 0]):
        with pytest.raises(ValueError):
            bbpd.step_threshold([1.0, 2.0, 3.0, 4.0], early)
    with pytest.raises(ValueError):
        bbpd.step_threshold([2.0, 1.0, 3.0, 4.0], [0, 0, 1, 1])


def test_misordered():
    assert bbpd.misordered([4.0, 1.0, 3.0, 2.0], [1, 0, 1, 0]) == (0, pytest.approx(2.5))
    assert bbpd.misordered([1.0, 2.0, 3.0, 4.0, 5.0], [0, 1, 0, 1, 1])[0] == 1
    assert bbpd.misordered([1.0, 2.0, 3.0, 4.0], [1, 1, 0, 0])[0] == 2
    with pytest.raises(ValueError):
        bbpd.misordered([1.0], [0])


def waveforms(period, ckd_edges, fb_edges, early_edges, vdd=1.2, step=1e-12):
    """Square clocks rising at the given edges, high half a period, and early stepping at its edges."""
    time = np.arange(0, (len(ckd_edges) + 1) * period, step)

    def clock(edges):
        value = np.zeros_like(time)
        for edge in edges:
            value[(time >= edge) & (time < edge + period / 2)] = vdd
        return value

    early = np.zeros_like(time)
    for edge, level in early_edges:
        early[time >= edge] = level
    return time, clock(ckd_edges), clock(fb_edges), early


def test_cycle_signs_reads_each_cycle():
    period = 2e-9
    ckd = [2e-9, 4e-9, 6e-9]
    fb = [2.01e-9, 3.99e-9, 5.99e-9]
    early = [(4.3e-9, 1.2), (6.2e-9, 0.0)]
    _, _, signs, delay = bbpd.cycle_signs(*waveforms(period, ckd, fb, early), 1.2, 3, period)
    assert signs.tolist() == [0, 1, 0]
    assert np.isnan(delay[0])
    assert delay[1] == pytest.approx(0.3e-9, abs=2e-12)
    assert delay[2] == pytest.approx(0.2e-9, abs=2e-12)


@pytest.mark.parametrize("early", [
    [(4.3e-9, 1.2), (4.5e-9, 0.0), (4.7e-9, 1.2)],
    [(4.3e-9, 0.6)],
    [(5.9e-9, 1.2)],
])
def test_cycle_signs_rejects_glitches_and_late_or_unresolved_signs(early):
    period = 2e-9
    with pytest.raises(bbpd.BenchError):
        bbpd.cycle_signs(*waveforms(period, [2e-9, 4e-9, 6e-9], [2e-9, 4e-9, 6e-9], early), 1.2, 3, period)


def test_cycle_signs_rejects_a_missing_edge():
    period = 2e-9
    with pytest.raises(bbpd.BenchError):
        bbpd.cycle_signs(*waveforms(period, [2e-9, 4e-9], [2e-9, 4e-9], []), 1.2, 3, period)


def test_ideal_gain_constant():
    assert bbpd.IDEAL_GAIN == pytest.approx(0.7979, abs=1e-4)
    assert math.isclose(bbpd.IDEAL_GAIN ** 2, 2 / math.pi)


def test_mismatch_header_draws_from_the_mismatch_sections():
    header = (".lib /kit/models/cornerMOSlv.lib mos_ss\n"
              ".lib /kit/models/cornerMOShv.lib mos_ss\n"
              ".lib /kit/models/cornerRES.lib res_wcs\n"
              ".option seed=1 \n.temp 125\n")
    text = bbpd.mismatch_header(header, 2029)
    assert ".lib /kit/models/cornerMOSlv.lib mos_ss_mismatch\n" in text
    assert ".lib /kit/models/cornerMOShv.lib mos_ss_mismatch\n" in text
    assert "res_wcs\n" in text and "res_wcs_mismatch" not in text
    assert "seed=1" not in text and text.count(".option seed=2029") == 1
    again = bbpd.mismatch_header(text, 7)
    assert "mos_ss_mismatch_mismatch" not in again and again.count(".option seed=7") == 1


@pytest.mark.parametrize("header", [
    ".lib /kit/models/cornerRES.lib res_typ\n",
    ".lib /kit/models/cornerMOSlv.lib\n",
    "",
    ".lib /kit/models/cornerMOSlv.lib mos_tt\n.option seed=1\n.option seed=2\n",
])
def test_mismatch_header_rejects_a_header_it_cannot_read(header):
    with pytest.raises(bbpd.BenchError):
        bbpd.mismatch_header(header, 1)


def test_offset_spread():
    spread = bbpd.offset_spread([1e-12, 2e-12, 3e-12, 6e-12])
    assert spread["mean"] == pytest.approx(3e-12)
    assert spread["sigma"] == pytest.approx(math.sqrt(14 / 3) * 1e-12)
    assert spread["three_sigma"] == pytest.approx(3e-12 + 3 * math.sqrt(14 / 3) * 1e-12)
    assert bbpd.offset_spread([-6e-12, 1e-12, 2e-12])["worst"] == -6e-12
    assert bbpd.offset_spread([2e-12, 1e-12, -6e-12])["worst"] == -6e-12
    assert bbpd.offset_spread([-2e-12, -3e-12, 4e-12])["worst"] == 4e-12
    assert bbpd.offset_spread([-5e-12, -6e-12, -4e-12])["three_sigma"] == pytest.approx(5e-12 + 3e-12)
    for bad in ([1e-12, 2e-12], [1e-12, float("nan"), 2e-12], [[1e-12, 2e-12, 3e-12]]):
        with pytest.raises(ValueError):
            bbpd.offset_spread(bad)


def ramp_waveform(time, corners):
    points_time, points_value = zip(*corners)
    return np.interp(time, points_time, points_value)


def sweep_copy(ckd_rises, fb_rises, first_early, ckd_delay, fb_delay, vdd=1.2, ramp=10e-12):
    """Corner points of one copy: pins that lag their sources, and early rising in cycle `first_early`."""
    def clock(rises, delay):
        corners = [(0.0, 0.0)]
        for rise in rises + delay:
            corners += [(rise - ramp / 2, 0.0), (rise + ramp / 2, vdd),
                        (rise + bbpd.PERIOD / 2 - ramp / 2, vdd), (rise + bbpd.PERIOD / 2 + ramp / 2, 0.0)]
        return corners

    turn = ckd_rises[first_early] + 300e-12
    early = [(0.0, 0.0), (turn - ramp / 2, 0.0), (turn + ramp / 2, vdd)]
    return clock(ckd_rises, ckd_delay), clock(fb_rises, fb_delay), early


def test_sample_offsets_reads_each_copy_with_its_own_driver_shift():
    skews = np.arange(-2, 2.5, 0.5) * 1e-12
    count = skews.size + 1
    ckd_rises = bbpd.PERIOD * np.arange(1, count + 1)
    fb_rises = ckd_rises - np.concatenate([[-100e-12], skews])
    copies = [sweep_copy(ckd_rises, fb_rises, 6, 20e-12, 20.3e-12),
              sweep_copy(ckd_rises, fb_rises, 3, 21e-12, 20e-12)]
    corners = [point for copy in copies for wave in copy for point in wave]
    time = np.unique(np.concatenate([[point[0] for point in corners], ckd_rises[-1] + np.arange(0, 2.2e-9, 0.1e-9)]))
    columns = [ramp_waveform(time, wave) for copy in copies for wave in copy]
    offsets = bbpd.sample_offsets(time, columns, 1.2, skews, ckd_rises, fb_rises)
    # copy 0 turns between +0.0 and +0.5 ps, copy 1 between -1.5 and -1.0 ps
    assert offsets[0] == pytest.approx(0.25e-12 - 0.3e-12, abs=0.01e-12)
    assert offsets[1] == pytest.approx(-1.25e-12 + 1e-12, abs=0.01e-12)

    with pytest.raises(bbpd.BenchError):
        bbpd.sample_offsets(time, columns[:4], 1.2, skews, ckd_rises, fb_rises)
    stuck = list(columns)
    stuck[2] = np.zeros_like(time)
    with pytest.raises(bbpd.BenchError):
        bbpd.sample_offsets(time, stuck, 1.2, skews, ckd_rises, fb_rises)
    short = [column[time < ckd_rises[-2]] for column in columns]
    with pytest.raises(bbpd.BenchError):
        bbpd.sample_offsets(time[time < ckd_rises[-2]], short, 1.2, skews, ckd_rises, fb_rises)
