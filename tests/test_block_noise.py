import math

import numpy as np
import pytest

from benches import block_noise as bn

LSB = 0.5e-12
BASE = 1.4e-9


def ideal_delays(weights=None):
    weights = [LSB * 2 ** bit for bit in range(bn.DTC_BITS)] if weights is None else weights
    delays = {0: BASE}
    for bit in range(bn.DTC_BITS):
        delays[1 << bit] = BASE + weights[bit]
    for code in bn.CHECK_CODES:
        delays[code] = BASE + sum(weights[bit] for bit in range(bn.DTC_BITS) if (code >> bit) & 1)
    return delays


def table_from(delays):
    base, weights = bn.bit_weights(delays)
    return bn.table_delays(base, weights)


# bit weights and INL

def test_binary_weights_give_no_inl():
    lsb, inl = bn.inl_table(table_from(ideal_delays()))
    assert lsb == pytest.approx(LSB, rel=1e-9)
    assert np.max(np.abs(inl)) < 1e-18


def test_heavy_top_bit_gives_the_known_inl():
    weights = [LSB * 2 ** bit for bit in range(bn.DTC_BITS)]
    weights[10] += 1e-12
    lsb, inl = bn.inl_table(table_from(ideal_delays(weights)))
    assert lsb == pytest.approx(LSB + 1e-12 / 2047, rel=1e-9)
    assert inl[1024] == pytest.approx(1e-12 * (1 - 1024 / 2047), rel=1e-6)
    assert inl[1023] == pytest.approx(-1e-12 * 1023 / 2047, rel=1e-6)
    assert inl[0] == pytest.approx(0, abs=1e-20) and inl[2047] == pytest.approx(0, abs=1e-20)


def test_swapped_pair_of_bits_shows_in_the_table():
    weights = [LSB * 2 ** bit for bit in range(bn.DTC_BITS)]
    weights[5], weights[6] = weights[6], weights[5]
    lsb, inl = bn.inl_table(table_from(ideal_delays(weights)))
    assert lsb == pytest.approx(LSB, rel=1e-9)
    assert inl[32] == pytest.approx(32 * LSB, rel=1e-9)
    assert inl[64] == pytest.approx(-32 * LSB, rel=1e-9)
    assert inl[96] == pytest.approx(0, abs=1e-18)
    assert np.max(np.abs(inl)) == pytest.approx(32 * LSB, rel=1e-9)


@pytest.mark.parametrize("first, second", [(0.3e-12, -0.1e-12), (-0.1e-12, 0.3e-12)])
def test_superposition_error_is_the_worst_check_in_either_order(first, second):
    delays = ideal_delays()
    delays[bn.CHECK_CODES[0]] += first
    delays[bn.CHECK_CODES[-1]] += second
    assert bn.superposition_error(delays, table_from(delays)) == pytest.approx(0.3e-12, rel=1e-6)


def test_missing_or_dead_bit_fails():
    delays = ideal_delays()
    del delays[1 << 4]
    with pytest.raises(bn.MeasurementError):
        bn.bit_weights(delays)
    delays = ideal_delays()
    delays[1 << 3] = BASE
    with pytest.raises(bn.MeasurementError):
        bn.bit_weights(delays)
    delays = ideal_delays()
    del delays[bn.CHECK_CODES[1]]
    with pytest.raises(bn.MeasurementError):
        bn.superposition_error(delays, table_from(ideal_delays()))


def test_each_edge_carries_the_code_before_it():
    codes = (0, 1, 2)
    rises_in = 2e-9 + 8e-9 * np.arange(4)
    rises_out = rises_in + np.array([1.0, 1.4, 1.5, 1.6]) * 1e-9
    delays = bn.code_delays(rises_in, rises_out, codes)
    assert delays == pytest.approx({0: 1.4e-9, 1: 1.5e-9, 2: 1.6e-9})
    with pytest.raises(bn.MeasurementError):
        bn.code_delays(rises_in[:-1], rises_out[:-1], codes)
    with pytest.raises(bn.MeasurementError):
        bn.code_delays(rises_in, rises_in - 1e-12, codes)


def test_code_pins_launch_each_code_after_the_edge_before():
    rises = 2e-9 + 8e-9 * np.arange(4)
    text = bn.code_pins({"vdd": 1.2}, rises, (0, 1, 2))
    bit0 = text.split("v_dtc1_src")[0]
    values = [float(line.split()[2]) for line in bit0.splitlines() if line.startswith("+ ") and len(line.split()) == 3]
    times = [float(line.split()[1]) for line in bit0.splitlines() if line.startswith("+ ") and len(line.split()) == 3]
    # the pins carry the inverse, because each one is driven through a kit inverter
    assert values[0] == 1.2
    assert np.interp(rises[0] + 4.1e-9, times, values) == 0.0
    assert np.interp(rises[1] + 4.1e-9, times, values) == 1.2


# noise spectra and referral to time

def pole_spectrum(level, corner, pole, frequency=None):
    frequency = np.logspace(3, 12, 37) if frequency is None else frequency
    return frequency, level * (1 + corner / frequency) / (1 + (frequency / pole) ** 2)


def test_spectrum_fit_recovers_level_corner_and_pole():
    level, corner, pole, error = bn.spectrum_fit(*pole_spectrum(3e-15, 2e7, 4e8))
    assert level == pytest.approx(3e-15, rel=0.1)
    assert corner == pytest.approx(2e7, rel=0.15)
    assert pole == pytest.approx(4e8, rel=0.1)
    assert error < 0.02


def test_node_noise_gives_rate_and_time_constant():
    rate, tau, corner = bn.node_noise(*pole_spectrum(3e-15, 2e7, 4e8))
    assert tau == pytest.approx(1 / (2 * math.pi * 4e8), rel=0.1)
    assert rate == pytest.approx(3e-15 * (2 * math.pi * 4e8) ** 2, rel=0.25)
    assert corner == pytest.approx(2e7, rel=0.15)


def test_node_noise_ignores_a_plateau_far_above_the_pole():
    frequency, density = pole_spectrum(3e-15, 2e7, 4e8)
    density = density + 1e-18 * (frequency > 3e10)
    rate, tau, _ = bn.node_noise(frequency, density)
    assert tau == pytest.approx(1 / (2 * math.pi * 4e8), rel=0.1)


@pytest.mark.parametrize("density", [np.full(37, np.nan), np.zeros(37), -np.ones(37)])
def test_bad_spectrum_fails(density):
    with pytest.raises(bn.MeasurementError):
        bn.spectrum_fit(np.logspace(3, 12, 37), density)


def test_spectrum_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(bn.MeasurementError):
        bn.read_spectrum(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e3 2e-8\nnot a number\n")
    with pytest.raises(bn.MeasurementError):
        bn.read_spectrum(garbled)
    short = tmp_path / "short.txt"
    short.write_text("1e3 2e-8\n1e4 2e-8\n")
    with pytest.raises(bn.MeasurementError):
        bn.read_spectrum(short)


def ramp(slope, vdd=1.2, direction="fall"):
    time = np.linspace(0, 2 * vdd / slope, 2001)
    value = np.clip(vdd - slope * (time - 0.5 * vdd / slope), 0, vdd)
    return time, (value if direction == "fall" else vdd - value)


@pytest.mark.parametrize("direction", ["fall", "rise"])
def test_edge_times_and_slope_of_a_ramp(direction):
    slope = 4e9
    time, value = ramp(slope, direction=direction)
    levels = bn.bias_levels(1.2, direction)
    times, measured = bn.edge_times(time, value, levels, 1.2, direction)
    assert measured == pytest.approx(slope, rel=1e-3)
    start = 0.5 * 1.2 / slope
    expected = start + np.append(bn.SWING_POINTS, 0.5) * 1.2 / slope
    assert times == pytest.approx(expected, abs=1e-15)


def test_edge_times_refuses_an_edge_of_the_wrong_way():
    time, value = ramp(4e9, direction="rise")
    with pytest.raises(bn.MeasurementError):
        bn.edge_times(time, value, bn.bias_levels(1.2, "fall"), 1.2, "fall")


def test_accumulate_integrates_and_settles():
    rate = 1e5
    variance, amplitude = bn.accumulate([0, 100e-12], [rate, rate], [1.0, 1.0], [2e3, 2e3], 1e-8)
    assert variance == pytest.approx(1e-8 + rate * 100e-12 / 2, rel=1e-3)
    assert amplitude == pytest.approx(math.sqrt(2e3) * 100e-12, rel=1e-3)
    variance, _ = bn.accumulate([0, 1e-9], [rate, rate], [10e-12, 10e-12], [1.0, 1.0], 0.0)
    assert variance == pytest.approx(rate * 10e-12 / 4, rel=1e-3)
    with pytest.raises(bn.MeasurementError):
        bn.accumulate([0, 1e-9], [rate, -rate], [1.0, 1.0], [1.0, 1.0], 0.0)


def test_edge_jitter_refers_node_noise_to_time_by_the_slope():
    slope = 2e9
    edge = {node: ramp(slope, direction=direction) for _, node, direction in bn.EDGE_NODES}
    # a slow node pole (tau of 1.6 us) makes the node an integrator over the ramp
    pole = 1e5
    rate = 1e5
    level = rate / (2 * math.pi * pole) ** 2
    after = {(index, point): pole_spectrum(level, 0.0, pole)
             for index in range(len(bn.EDGE_NODES)) for point in range(len(bn.SWING_POINTS))}
    before = {index: (np.logspace(3, 12, 37), np.zeros(37)) for index in range(len(bn.EDGE_NODES))}
    nodes = bn.edge_jitter(edge, after, before, 1.2)
    duration = (0.5 - bn.SWING_POINTS[0]) * 1.2 / slope
    expected = math.sqrt(rate * duration / 2) / slope
    for item in nodes:
        assert item["white_s"] == pytest.approx(expected, rel=0.05)
    summary = bn.jitter_summary(nodes)
    assert summary["refbuf"][0] == pytest.approx(expected * math.sqrt(2), rel=0.05)
    assert summary["dtc"][0] == pytest.approx(expected * math.sqrt(14), rel=0.05)


def test_jitter_summary_sums_and_places_the_corner():
    nodes = [{"block": "refbuf", "node": "a", "white_s": 3e-13, "flicker_s2": 0.0},
             {"block": "dtc", "node": "b", "white_s": 3e-13, "flicker_s2": 1e-31},
             {"block": "dtc", "node": "c", "white_s": 4e-13, "flicker_s2": 1e-31}]
    summary = bn.jitter_summary(nodes, reference_rate=125e6)
    assert summary["dtc"][0] == pytest.approx(5e-13)
    assert summary["dtc"][1] == pytest.approx(2e-31 * 125e6 / (2 * 25e-26))
    assert summary["refbuf"] == pytest.approx((3e-13, 0.0))
    nodes[1]["white_s"] = float("nan")
    with pytest.raises(bn.MeasurementError):
        bn.jitter_summary(nodes)


def test_held_guesses_take_downstream_nodes_from_before_the_edge():
    after = {node.lower(): 0.0 if direction == "fall" else 1.2 for _, node, direction in bn.EDGE_NODES}
    before = {node.lower(): 1.2 - value for node, value in after.items()}
    after.update({"ref_in": 1.2, "xdtc.ck": 1.2})
    before.update({"ref_in": 0.0, "xdtc.ck": 0.0})
    text = bn.held_guesses(after, before, 2, 0.84, 1.2)
    values = {line.split("(")[1].split(")")[0]: float(line.split("=")[1]) for line in text.splitlines()}
    assert values["xrefbuf.mid"] == 0.0 and values["ckref"] == 1.2
    assert values["xdtc.nu1"] == 0.84
    assert values["xdtc.nu1_f"] == 0.0 and values["ckd"] == 0.0
    assert values["ref_in"] == 1.2 and values["xdtc.ck"] == 0.0


def test_read_guesses_and_held_value(tmp_path):
    path = tmp_path / "after.ic"
    path.write_text("* Intermediate Transient Solution\n.ic v(xdtc.nu1) = 1.5e-07\n.ic v(ckd) = 1.2\n")
    assert bn.read_guesses(path) == {"xdtc.nu1": 1.5e-07, "ckd": 1.2}
    empty = tmp_path / "empty.ic"
    empty.write_text("* nothing\n")
    with pytest.raises(bn.MeasurementError):
        bn.read_guesses(empty)
    with pytest.raises(bn.MeasurementError):
        bn.read_guesses(tmp_path / "absent.ic")
    output = "held 3 1 = 0.180281\nheld 3 2 = garbage\n"
    assert bn.held_value(output, 3, 1) == pytest.approx(0.180281)
    assert bn.held_value(output, 3, 2) is None
    assert bn.held_value(output, 4, 0) is None


# BBPD

def test_bisection_finds_a_synthetic_threshold():
    threshold = 1.234e-12
    found = bn.bisect_threshold(lambda skew: int(skew > threshold), -20e-12, 20e-12, 13)
    assert found == pytest.approx(threshold, abs=40e-12 / 2 ** 13)


def test_bisection_refuses_a_detector_that_never_turns_or_turns_backwards():
    with pytest.raises(bn.MeasurementError):
        bn.bisect_threshold(lambda skew: 0, -20e-12, 20e-12, 13)
    with pytest.raises(bn.MeasurementError):
        bn.bisect_threshold(lambda skew: int(skew < 0), -20e-12, 20e-12, 13)


def test_regeneration_fit_and_window():
    skews = np.array([3e-12, -3e-12, 1e-12, -1e-12, 0.3e-12, -0.3e-12])
    delays = 0.2e-9 - 50e-12 * np.log(np.abs(skews))
    t0, tau = bn.regeneration_fit(skews, delays)
    assert tau == pytest.approx(50e-12, rel=1e-6)
    assert t0 == pytest.approx(0.2e-9, rel=1e-6)
    assert bn.metastable_window(t0, tau, 4e-9) == pytest.approx(2 * math.exp(-(4e-9 - 0.2e-9) / 50e-12))
    with pytest.raises(bn.MeasurementError):
        bn.regeneration_fit(skews, 0.2e-9 + 50e-12 * np.log(np.abs(skews)))
    with pytest.raises(bn.MeasurementError):
        bn.regeneration_fit(skews, np.full(6, np.nan))


def test_balance_level_interpolates_the_one_crossing():
    levels = np.linspace(0, 1.2, 13)
    assert bn.balance_level(levels, 0.61 - levels) == pytest.approx(0.61)
    with pytest.raises(bn.MeasurementError):
        bn.balance_level(levels, np.cos(10 * levels))


def test_band_rms_of_white_noise():
    frequency = np.logspace(3, 12, 37)
    assert bn.band_rms(frequency, np.full(37, 1e-9), 1e10) == pytest.approx(1e-9 * math.sqrt(1e10 - 1e3), rel=1e-6)


def test_starting_guesses_are_nodesets_which_the_operating_point_reads():
    # .ic lines are read only by a transient, so a held op would start without them
    assert bn.nodeset_lines({"xdtc.nu1": 0.5, "ckd": 1.2}) == ".nodeset v(ckd) = 1.2\n.nodeset v(xdtc.nu1) = 0.5\n"
