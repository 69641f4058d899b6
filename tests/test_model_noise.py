import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import noise
from model.parameters import F_REF, LoopParameters

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def params():
    return LoopParameters.load(CASES / "model_development.json")


def first_order_bandwidth(gain):
    """-3 dB frequency of g z^-1 / (1 - (1 - g) z^-1) in closed form."""
    pole = 1 - gain
    cosine = (1 + pole ** 2 - 2 * gain ** 2) / (2 * pole)
    return math.acos(cosine) / (2 * math.pi) * F_REF


@pytest.mark.parametrize("gain", [0.05, 0.1, 0.2])
def test_proportional_loop_has_its_closed_form_bandwidth(gain):
    carrier, unit = 3.2e9, 10e3
    kp = 4
    # k_bbpd chosen so that one cycle's correction is the gain; ki_shift 13 leaves no integral
    k_bbpd = gain * F_REF * carrier / (kp * unit)
    loop = noise.LinearLoop(kp=kp, prop_unit_hz=unit, fine_lsb_hz=60e3, carrier_hz=carrier, k_bbpd=k_bbpd,
                            duty=0.0, ki_shift=13)
    bandwidth, peaking = noise.bandwidth_and_peaking(loop)
    assert bandwidth == pytest.approx(first_order_bandwidth(gain), rel=0.005)
    assert peaking == pytest.approx(0.0, abs=0.01)


def test_integral_path_adds_peaking():
    loop = noise.LinearLoop(kp=1, prop_unit_hz=13e3, fine_lsb_hz=60e3, carrier_hz=3.2e9, k_bbpd=1.2e12)
    bandwidth, peaking = noise.bandwidth_and_peaking(loop)
    assert peaking > 1.0
    stronger = noise.LinearLoop(kp=4, prop_unit_hz=13e3, fine_lsb_hz=60e3, carrier_hz=3.2e9, k_bbpd=1.2e12)
    wide, lower = noise.bandwidth_and_peaking(stronger)
    assert wide > 3 * bandwidth and lower < peaking


def test_white_source_integrates_to_its_rms():
    sigma = 0.4e-12
    grid = noise.frequency_grid(low=1.0)
    psd = noise.white_edge_psd(sigma, 0.0, grid)
    assert math.sqrt(noise.integrate(psd, grid, grid[0], grid[-1])) == pytest.approx(sigma, rel=1e-3)
    # half the band holds half the power
    half = noise.integrate(psd, grid, grid[0], F_REF / 4)
    assert half == pytest.approx(sigma ** 2 / 2, rel=1e-3)


def test_reference_floor_gives_its_jitter(params):
    grid = noise.frequency_grid(low=1.0)
    rms = math.sqrt(noise.integrate(noise.reference_psd(params, grid), grid, grid[0], grid[-1]))
    # -150 dBc/Hz at 125 MHz over 62.5 MHz
    assert rms == pytest.approx(math.sqrt(1e-15 / (4 * math.pi ** 2 * F_REF)), rel=1e-3)
    assert rms == pytest.approx(0.45e-12, rel=0.01)


def test_sequence_psd_of_white_noise():
    values = np.random.default_rng(3).standard_normal(65536) * 0.7e-12
    frequency, psd = noise.sequence_psd(values)
    total = noise.integrate(psd, frequency, frequency[0], frequency[-1])
    assert math.sqrt(total) == pytest.approx(0.7e-12, rel=0.03)


def test_line_amplitude_and_spur_level():
    index = np.arange(16384)
    tone = 1e-12 * np.sin(2 * np.pi * 1.3e6 / F_REF * index + 0.4)
    assert noise.line_amplitude(tone, 1.3e6) == pytest.approx(1e-12, rel=0.01)
    assert noise.line_amplitude(tone, 2.6e6) < 1e-15
    # 1 ps of timing on 3.2 GHz is beta = 0.0201 rad, a sideband of beta / 2
    assert noise.spur_dbc(1e-12, 3.2e9) == pytest.approx(20 * math.log10(math.pi * 3.2e9 * 1e-12), abs=1e-9)
    assert noise.spur_dbc(1e-12, 3.2e9) == pytest.approx(-39.96, abs=0.01)
    assert noise.spur_dbc(2e-12, 3.2e9) - noise.spur_dbc(1e-12, 3.2e9) == pytest.approx(6.02, abs=0.01)


def test_line_amplitude_ignores_a_ramp():
    index = np.arange(16384)
    values = 0.5e-12 * np.sin(2 * np.pi * 0.5e6 / F_REF * index) + 3e-15 * index
    assert noise.line_amplitude(values, 0.5e6) == pytest.approx(0.5e-12, rel=0.01)


def test_bbpd_gain_is_solved_from_its_input(params):
    quiet = replace(params, dco_noise_dbc_1mhz=-200.0, dtc_jitter_s=0.0, refbuf_jitter_s=0.0, bbpd_sigma_s=0.0,
                    dco_flicker_corner_hz=0.0)
    budget = noise.jitter_budget(quiet, kp=4, prop_unit_hz=13.1e3, fine_lsb_hz=60.8e3, carrier_hz=3.2e9)
    assert budget["k_bbpd"] == pytest.approx(math.sqrt(2 / math.pi) / budget["sigma_input"], rel=1e-9)
    # the reference's 0.45 ps less what the loop tracks, plus the slicer's and the fine code's own noise
    assert 0.4e-12 < budget["sigma_input"] < 0.6e-12
    shares = budget["shares"]
    assert shares["dtc"] == 0.0 and shares["bbpd"] == 0.0
    assert shares["reference"] > 0.05e-12
    assert shares["dco"] < 1e-15


def test_noisier_bbpd_lowers_its_gain(params):
    kwargs = dict(kp=4, prop_unit_hz=13.1e3, fine_lsb_hz=60.8e3, carrier_hz=3.2e9)
    low = noise.jitter_budget(params, **kwargs)
    high = noise.jitter_budget(replace(params, bbpd_sigma_s=1.5e-12), **kwargs)
    assert high["k_bbpd"] < 0.6 * low["k_bbpd"]
    assert high["shares"]["bbpd"] > 3 * low["shares"]["bbpd"]


@pytest.mark.parametrize("answer", [0.3e-12, 4e-12])
def test_fixed_point_of_a_slowly_moving_rms(answer):
    # rms = answer^0.05 sigma^0.95: each damped step of the old solve closed only 2.5 % of the gap
    def input_rms(sigma):
        return answer ** 0.05 * sigma ** 0.95
    assert noise.self_consistent_rms(input_rms) == pytest.approx(answer, rel=1e-8)


def test_fixed_point_that_does_not_exist_is_named():
    with pytest.raises(ArithmeticError, match="no lock point"):
        noise.self_consistent_rms(lambda sigma: 2 * sigma)
    with pytest.raises(ArithmeticError, match="stays below"):
        noise.self_consistent_rms(lambda sigma: 0.5 * sigma)
    # below 0.1 ps the loop is unstable, and the rms never catches up on the way there
    with pytest.raises(ArithmeticError, match="unstable"):
        noise.self_consistent_rms(lambda sigma: None if sigma < 0.1e-12 else 0.5 * sigma)
    with pytest.raises(ArithmeticError):
        noise.self_consistent_rms(lambda sigma: float("nan"))


@pytest.mark.parametrize("gain, stable", [(0.5, True), (1.9, True), (2.1, False)])
def test_proportional_loop_is_stable_below_a_gain_of_two(gain, stable):
    carrier, unit, kp = 3.2e9, 10e3, 4
    loop = noise.LinearLoop(kp=kp, prop_unit_hz=unit, fine_lsb_hz=60e3, carrier_hz=carrier,
                            k_bbpd=gain * F_REF * carrier / (kp * unit), duty=0.0, ki_shift=13)
    assert loop.stable() is stable


def test_weak_loop_gain_converges(params):
    # Kp 1 with the DCO's noise and flicker corner at ss, 1.14 V, -40 C: the rms at the BBPD input
    # follows the rms that sets the gain at about the 0.65th power
    weak = replace(params, dco_noise_dbc_1mhz=-117.0, dco_flicker_corner_hz=19.5e6)
    kwargs = dict(kp=1, prop_unit_hz=8.5e3, fine_lsb_hz=50.6e3, carrier_hz=3.2e9)
    budget = noise.jitter_budget(weak, **kwargs)
    assert 2e-12 < budget["sigma_input"] < 8e-12
    assert budget["k_bbpd"] == pytest.approx(math.sqrt(2 / math.pi) / budget["sigma_input"], rel=1e-9)
    assert budget["loop"].stable()
    quieter = noise.jitter_budget(replace(weak, dco_noise_dbc_1mhz=-123.0), **kwargs)
    assert quieter["sigma_input"] < 0.8 * budget["sigma_input"]


def test_garbled_inputs_fail():
    grid = noise.frequency_grid()
    with pytest.raises(ValueError):
        noise.integrate(-np.ones_like(grid), grid)
    with pytest.raises(ValueError):
        noise.integrate(np.full_like(grid, np.nan), grid)
    with pytest.raises(ValueError):
        noise.integrate(np.ones(3), grid)
    with pytest.raises(ValueError):
        noise.integrate(np.ones_like(grid), grid, 10.0, 1e6)
    with pytest.raises(ValueError):
        noise.sequence_psd(np.ones(100))
    with pytest.raises(ValueError):
        noise.line_amplitude([1.0, np.nan] * 100, 1e6)


def test_parameters_refuse_garbled_sets(tmp_path, params):
    good = json.loads((CASES / "model_development.json").read_text())
    for key, value in [("fine_lsb_hz", "60.8k"), ("fine_lsb_hz", -1.0), ("bbpd_sigma_s", None),
                       ("band_hz", [3.2e9] * 31), ("dtc_inl_s", [0.0] * 100), ("fb_duty", 1.5),
                       ("dtc_lsb_s", float("nan"))]:
        broken = dict(good, **{key: value})
        path = tmp_path / "broken.json"
        path.write_text(json.dumps(broken))
        with pytest.raises((ValueError, TypeError)):
            LoopParameters.load(path)
    missing = dict(good)
    del missing["dtc_lsb_s"]
    (tmp_path / "missing.json").write_text(json.dumps(missing))
    with pytest.raises(TypeError):
        LoopParameters.load(tmp_path / "missing.json")
    (tmp_path / "cut.json").write_text(json.dumps(good)[:500])
    with pytest.raises(ValueError):
        LoopParameters.load(tmp_path / "cut.json")
    with pytest.raises(FileNotFoundError):
        LoopParameters.load(tmp_path / "absent.json")


def test_time_domain_dco_steps_give_the_linear_dco_noise(params):
    from model.loop import dco_step_sigma

    quiet = replace(params, dco_flicker_corner_hz=0.0)
    steps = np.random.default_rng(8).standard_normal(2 ** 16) * dco_step_sigma(quiet)
    frequency, psd = noise.sequence_psd(np.cumsum(steps), segment=8192)
    near = (frequency > 0.8e6) & (frequency < 1.25e6)
    expected = noise.dco_psd(quiet, frequency[near])
    assert np.mean(psd[near] / expected) == pytest.approx(1.0, rel=0.1)


def linear_loop_run(loop, stimulus):
    """The linearised loop stepped cycle by cycle, for a known answer of the transfer estimate."""
    response = np.zeros(stimulus.size)
    integral = previous = 0.0
    for k in range(stimulus.size - 1):
        sign = loop.k_bbpd * (stimulus[k] - response[k])
        integral += loop.ki_hz * sign
        command = loop.kp_hz * sign + integral
        response[k + 1] = response[k] + ((1 - loop.duty) * command + loop.duty * previous) / F_REF / loop.carrier
        previous = command
    return response


@pytest.mark.parametrize("kp", [2, 8])
def test_measured_transfer_of_a_linear_loop_matches_its_closed_form(kp):
    loop = noise.LinearLoop(kp=kp, prop_unit_hz=13.1e3, fine_lsb_hz=60.8e3, carrier_hz=3.2e9, k_bbpd=1.2e12)
    stimulus = np.random.default_rng(1).standard_normal(65536) * 0.5e-12
    # the segment that the loop figures use
    frequency, transfer = noise.transfer_estimate(stimulus, linear_loop_run(loop, stimulus), segment=8192)
    bandwidth, peaking = noise.response_figures(frequency, transfer)
    expected_bandwidth, expected_peaking = noise.bandwidth_and_peaking(loop)
    assert bandwidth == pytest.approx(expected_bandwidth, rel=0.05)
    assert peaking == pytest.approx(expected_peaking, abs=0.3)
    # stimulus and response swapped give a transfer that rises, which has no bandwidth
    with pytest.raises(ValueError):
        noise.response_figures(*noise.transfer_estimate(linear_loop_run(loop, stimulus), stimulus, segment=8192))


def test_transfer_estimate_refuses_garbled_input():
    with pytest.raises(ValueError):
        noise.transfer_estimate(np.zeros(8192), np.ones(8192))
    with pytest.raises(ValueError):
        noise.transfer_estimate(np.ones(8192), np.ones(100))
    with pytest.raises(ValueError):
        noise.transfer_estimate(np.full(8192, np.nan), np.ones(8192))
