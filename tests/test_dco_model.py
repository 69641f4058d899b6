import math
import subprocess
import sys

import numpy as np
import pytest

from benches import dco_model
from benches.spice_run import ROOT

F0 = 3.2e9
CHARGE = 30e-15


def tank_bands(bands, inductance=1.5e-9, base=1.9e-12, step=-25e-15):
    bands = np.asarray(bands, dtype=float)
    return 1 / (2 * math.pi * np.sqrt(inductance * (base + step * bands)))


def kicked_oscillator(isf, centres, cycles=200, ratio=0.5):
    """Zero crossings of an ideal oscillator, and of a copy that each kick advances by isf(phase) * charge.

    Part of each shift builds up over the following cycles, decaying by ratio a cycle, as the tank's
    amplitude recovers.
    """
    period = 1 / F0
    rises = np.arange(cycles) * period
    falls = rises + period / 2
    shift_rises, shift_falls = np.zeros(cycles), np.zeros(cycles)
    for centre in centres:
        advance = isf(2 * math.pi * (centre % period) / period) * CHARGE
        for edges, shift in ((rises, shift_rises), (falls, shift_falls)):
            after = edges > centre
            settling = 1 - 0.4 * ratio ** ((edges[after] - centre) / period)
            shift[after] -= settling * advance / (2 * math.pi * F0)
    return (rises, falls), (rises + shift_rises, falls + shift_falls)


# impulse sensitivity

def test_isf_recovers_a_known_function_with_its_sign():
    def isf(phase):
        return 1e10 * (0.2 + 0.5 * np.sin(phase) - 0.1 * np.cos(2 * phase))

    centres = 5e-9 + np.arange(32) * dco_model.KICK_SPACING / F0
    reference, kicked = kicked_oscillator(isf, centres)
    phase, sensitivity, ratio = dco_model.isf_samples(reference, kicked, centres, F0, CHARGE)
    assert ratio == pytest.approx(0.5, abs=0.005)
    assert phase == pytest.approx(2 * math.pi * ((centres * F0) % 1), abs=1e-6)
    assert sensitivity == pytest.approx(isf(phase), rel=1e-6, abs=1e4)

    coefficients, residual = dco_model.fourier_fit(phase, sensitivity)
    assert residual < 1e-3 * 1e10
    figures = dco_model.isf_figures(coefficients, 1e-12)
    assert figures["isf_dc"] == pytest.approx(0.002, rel=1e-4)
    assert figures["isf_rms"] == pytest.approx(1e-2 * math.sqrt(0.2 ** 2 + 0.5 ** 2 / 2 + 0.1 ** 2 / 2), rel=1e-4)
    # differential part keeps only the odd harmonic, doubled
    assert figures["isf_diff_rms"] == pytest.approx(1e-2 * 2 * 0.5 / math.sqrt(2), rel=1e-4)


def test_isf_sign_follows_the_crossings():
    centres = 5e-9 + np.arange(32) * dco_model.KICK_SPACING / F0
    reference, kicked = kicked_oscillator(lambda phase: 1e10 + 0 * phase, centres)
    _, advanced, _ = dco_model.isf_samples(reference, kicked, centres, F0, CHARGE)
    late = tuple(2 * ref - kick for ref, kick in zip(reference, kicked))
    _, retarded, _ = dco_model.isf_samples(reference, late, centres, F0, CHARGE)
    assert np.all(advanced > 0) and np.all(retarded < 0)
    assert advanced == pytest.approx(-retarded, rel=1e-6)


def test_isf_fails_on_unmatched_or_short_runs():
    centres = 5e-9 + np.arange(32) * dco_model.KICK_SPACING / F0
    reference, kicked = kicked_oscillator(lambda phase: 1e10 + 0 * phase, centres)
    broken = (kicked[0] + 0.4 / F0, kicked[1])
    with pytest.raises(ValueError):
        dco_model.isf_samples(reference, broken, centres, F0, CHARGE)
    with pytest.raises(ValueError):
        dco_model.isf_samples((reference[0][:3], reference[1][:3]), kicked, centres, F0, CHARGE)
    with pytest.raises(ValueError):
        dco_model.fourier_fit(np.arange(5.0), np.ones(5))


def test_bias_points_follow_the_cycle():
    time = np.arange(0, 3e-9, 1e-13)
    vp = 0.5 + 0.5 * np.sin(2 * math.pi * F0 * time)
    vn = 0.5 - 0.5 * np.sin(2 * math.pi * F0 * time)
    phase, at_p, at_n = dco_model.bias_points(time, vp, vn, 2.5e-9, count=4)
    assert phase == pytest.approx([0, math.pi / 2, math.pi, 3 * math.pi / 2])
    assert at_p == pytest.approx([0.5, 1.0, 0.5, 0.0], abs=2e-3)
    assert at_n == pytest.approx([0.5, 0.0, 0.5, 1.0], abs=2e-3)


# band table

def test_tank_fit_rebuilds_every_band():
    simulated = dict(zip((0, 8, 16, 18, 24, 31), tank_bands([0, 8, 16, 18, 24, 31])))
    table, worst, coefficients = dco_model.band_table(simulated)
    assert table == pytest.approx(list(tank_bands(range(32))), rel=1e-9)
    assert abs(worst) < 1e-9
    assert table[0] < table[31]


def test_tank_fit_reports_its_worst_residual_with_sign():
    for band, error in ((8, 2e-3), (24, -2e-3)):
        frequencies = tank_bands([0, 8, 16, 24, 31])
        frequencies[[0, 8, 16, 24, 31].index(band)] *= 1 + error
        _, _, worst = dco_model.fit_tank([0, 8, 16, 24, 31], frequencies)
        assert math.copysign(1, worst) == -math.copysign(1, error)
        assert 0.5e-3 < abs(worst) < 2e-3


def test_nearest_band_in_both_directions():
    offset, slope, _ = dco_model.fit_tank([0, 16, 31], tank_bands([0, 16, 31]))
    table = tank_bands(range(32))
    for band in (5, 27):
        assert dco_model.nearest_band(offset, slope, table[band] * 1.0005) == band
        assert dco_model.nearest_band(offset, slope, table[band] * 0.9995) == band


def test_tank_fit_fails_on_bad_input():
    with pytest.raises(ValueError):
        dco_model.fit_tank([0, 8], tank_bands([0, 8]))
    with pytest.raises(ValueError):
        dco_model.fit_tank([0, 8, 16], tank_bands([16, 8, 0]))
    with pytest.raises(ValueError):
        dco_model.fit_tank([0, 8, 16], [3e9, float("nan"), 3.2e9])


# phase noise

def test_phase_noise_against_a_hand_worked_case():
    # isf rms 0.5, 1e-22 A^2/Hz, q_max 1 pC: 25 rad^2/s^2/Hz, so 25 / (2 (2 pi 1 MHz)^2) = -124.99 dBc/Hz
    white = 0.5 ** 2 * 1e-22 / 1e-12 ** 2
    level, corner = dco_model.phase_noise(white, 0.0)
    assert level == pytest.approx(-124.99, abs=0.01)
    assert corner == 0.0
    level_10k, _ = dco_model.phase_noise(white, 0.0, offset=1e4)
    assert level_10k - level == pytest.approx(40.0, abs=1e-9)
    # flicker weight twice the white one, read at 1 kHz: corner at 2 kHz
    assert dco_model.phase_noise(white, 2 * white)[1] == pytest.approx(2e3)
    with pytest.raises(ValueError):
        dco_model.phase_noise(0.0, 1.0)


def test_jitter_against_a_hand_worked_case():
    # -120 dBc/Hz at 1 MHz, 3 to 62.5 MHz, both sidebands: 7.967e-4 rad, 39.6 fs at 3.2 GHz
    assert dco_model.jitter_above(-120.0, 3.2e9) == pytest.approx(39.62e-15, rel=1e-3)
    # a 2 MHz flicker corner adds 2e6 / 2 (1 / 3e6^2 - 1 / 62.5e6^2) = 1.1085e-7 to the 3.1733e-7 above
    assert dco_model.jitter_above(-120.0, 3.2e9, 2e6) == pytest.approx(46.03e-15, rel=1e-3)


def noise_set(isf_p, densities):
    """noise[k][output][device] = (white, flicker) from per-device (a_p, a_n) amplitudes."""
    result = []
    for k in range(len(isf_p)):
        entry = {}
        for output in "pnd":
            entry[output] = {}
            for device, (a_p, a_n, flicker) in densities.items():
                white = {"p": a_p ** 2, "n": a_n ** 2, "d": (a_p - a_n) ** 2}[output]
                scale = {"p": a_p ** 2, "n": a_n ** 2, "d": (a_p - a_n) ** 2}[output] * flicker
                entry[output][device] = (white, scale)
        result.append(entry)
    return result


def test_noise_combination_keeps_the_sign_between_p_and_n():
    phase = 2 * math.pi * np.arange(16) / 16
    isf_p = 1e10 * (0.1 + np.sin(phase))
    isf_n = 1e10 * (0.1 + np.sin(phase + math.pi))
    noise = noise_set(isf_p, {"single": (1e-11, 0.0, 0.0), "across": (1e-11, -1e-11, 0.0),
                              "common": (1e-11, 1e-11, 0.0)})
    weights = dco_model.combine_noise(isf_p, isf_n, noise)
    assert weights["single"]["white"] == pytest.approx(np.mean(isf_p ** 2) * 1e-22, rel=1e-9)
    assert weights["across"]["white"] == pytest.approx(np.mean((isf_p - isf_n) ** 2) * 1e-22, rel=1e-9)
    assert weights["common"]["white"] == pytest.approx(np.mean((isf_p + isf_n) ** 2) * 1e-22, rel=1e-9)
    assert weights["across"]["white"] > 10 * weights["common"]["white"]


def test_flicker_weight_is_the_squared_dc_term():
    phase = 2 * math.pi * np.arange(16) / 16
    isf_p = 1e10 * (0.1 + np.sin(phase))
    isf_n = 1e10 * (0.1 + np.sin(phase + math.pi))
    noise = noise_set(isf_p, {"p_side": (1e-11, 0.0, 100.0), "n_side": (0.0, 1e-11, 100.0),
                              "common": (1e-11, 1e-11, 100.0)})
    weights = dco_model.combine_noise(isf_p, isf_n, noise)
    assert weights["p_side"]["flicker"] == pytest.approx((0.1e10) ** 2 * 1e-20, rel=1e-9)
    assert weights["n_side"]["flicker"] == pytest.approx((0.1e10) ** 2 * 1e-20, rel=1e-9)
    assert weights["common"]["flicker"] == pytest.approx((0.2e10) ** 2 * 1e-20, rel=1e-9)


def test_noise_combination_fails_on_missing_devices():
    phase = 2 * math.pi * np.arange(4) / 4
    isf_p = np.sin(phase)
    noise = noise_set(isf_p, {"one": (1e-11, 0.0, 0.0)})
    del noise[2]["n"]["one"]
    with pytest.raises(ValueError):
        dco_model.combine_noise(isf_p, -isf_p, noise)
    with pytest.raises(ValueError):
        dco_model.combine_noise(isf_p, -isf_p, noise[:3])


# simulator output

RAW = """Title: hemclock DCO noise
Date: today
Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz
Flags: real
No. Variables: 6
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_spectrum\tvoltage^2-density
\t2\tonoise_n.xdco.xcore.xmn1.nsg13_lv_nmos\tvoltage^2-density
\t3\tonoise_n.xdco.xcore.xmn1.nsg13_lv_nmos_flicker\tvoltage^2-density
\t4\tonoise_n.xdco.xcore.xmn1.nsg13_lv_nmos_flicker\tvoltage^2-density
\t5\tonoise_r.xdco.xcoil.r1\tvoltage^2-density
Values:
 0\t1.0e+03
\t5.1e-19
\t5.0e-19
\t0.0
\t4.9e-19
\t1.0e-20

 1\t3.2e+09
\t2.0e-22
\t1.5e-22
\t0.0
\t1.0e-25
\t5.0e-23
"""


def test_raw_noise_is_read_per_device(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    devices = dco_model.device_noise(dco_model.read_ascii_raw(path))
    assert set(devices) == {"n.xdco.xcore.xmn1.nsg13_lv_nmos", "r.xdco.xcoil.r1"}
    assert devices["n.xdco.xcore.xmn1.nsg13_lv_nmos"]["total"] == pytest.approx([5.0e-19, 1.5e-22])
    assert devices["n.xdco.xcore.xmn1.nsg13_lv_nmos"]["flicker"] == pytest.approx([4.9e-19, 1.0e-25])
    assert devices["r.xdco.xcoil.r1"]["flicker"] == pytest.approx([0.0, 0.0])
    assert dco_model.group_of("n.xdco.xcore.xmn1.nsg13_lv_nmos") == "core_nmos"
    assert dco_model.group_of("r.xdco.xcoil.r1") == "coil"


def test_totals_must_add_up(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW.replace("\t5.0e-23\n", "\t5.0e-22\n"))
    with pytest.raises(ValueError):
        dco_model.device_noise(dco_model.read_ascii_raw(path))


def test_garbled_or_missing_raw_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW.replace("\t5.0e-23\n", ""))
    with pytest.raises(ValueError):
        dco_model.read_ascii_raw(path)
    path.write_text(RAW.replace("1.5e-22", "nan"))
    with pytest.raises(ValueError):
        dco_model.read_ascii_raw(path)
    path.write_text("ngspice stopped\n")
    with pytest.raises(ValueError):
        dco_model.read_ascii_raw(path)
    with pytest.raises(FileNotFoundError):
        dco_model.read_ascii_raw(tmp_path / "missing.raw")


def test_parts_without_a_total_fail(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW.replace("onoise_n.xdco.xcore.xmn1.nsg13_lv_nmos\t", "onoise_n.xdco.xcore.xmn1\t"))
    with pytest.raises(ValueError):
        dco_model.device_noise(dco_model.read_ascii_raw(path))


def test_coil_scale_comes_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 125\n.param vdd=1.14\n.param coil_scale=1.03\n")
    assert dco_model.coil_scale(header) == 1.03
    header.write_text(".temp 125\n")
    with pytest.raises(dco_model.SimulationError):
        dco_model.coil_scale(header)


def test_bench_fails_outside_signoff():
    environment = {"PATH": "/usr/bin:/bin", "HOME": "/tmp"}
    result = subprocess.run([sys.executable, str(ROOT / "benches/dco_model.py")], env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "failed" in result.stderr


def write_tank(path, frequency, stop=12e-9, offset=0.0):
    time = np.arange(0, stop, 6e-12)
    swing = 0.5 * np.sin(2 * math.pi * frequency * time) + offset
    with open(path, "w") as handle:
        handle.write(" time v(xdco.p) v(xdco.n)\n")
        for row in zip(time, 0.5 + swing / 2, 0.5 - swing / 2):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_window_frequency_reads_the_tank(tmp_path):
    for frequency in (3.1e9, 3.3e9):
        # a common offset makes the rising and falling halves unequal
        write_tank(tmp_path / "tank.txt", frequency, offset=0.2)
        time, (vp, vn) = dco_model.measure.read_table(tmp_path / "tank.txt", ["v(xdco.p)", "v(xdco.n)"])
        assert dco_model.window_frequency(time, vp, vn, 4.4e-9, 10.6e-9) == pytest.approx(frequency, rel=2e-6)
    with pytest.raises(ValueError):
        dco_model.window_frequency(time, vp, vn, 4.4e-9, 5.0e-9)


def test_frequency_run_without_a_reading_fails(tmp_path, monkeypatch):
    write_tank(tmp_path / "dco_band0.txt", 3.2e9)
    corner = {"dir": tmp_path}
    for output in ("t_first = 4.4e-9\nhemclock_done\n", "t_first = 10.6e-9\nt_last = 4.4e-9\nhemclock_done\n"):
        monkeypatch.setattr(dco_model.spice_run, "run_deck", lambda *args, text=output, **kw: (text, 1.0))
        with pytest.raises(dco_model.SimulationError):
            dco_model.run_frequency(corner, "dco_band0", "deck")
    good = "t_first = 4.4e-9\nt_last = 10.6e-9\nhemclock_done\n"
    monkeypatch.setattr(dco_model.spice_run, "run_deck", lambda *args, **kw: (good, 2.0))
    frequency, cpu = dco_model.run_frequency(corner, "dco_band0", "deck")
    assert frequency == pytest.approx(3.2e9, rel=2e-6) and cpu == 2.0
    (tmp_path / "dco_band0.txt").write_text(" time v(xdco.p) v(xdco.n)\n0 0.5\n")
    with pytest.raises(ValueError):
        dco_model.run_frequency(corner, "dco_band0", "deck")


def test_every_figure_prints_as_a_number():
    figures = {"band_hz": list(tank_bands(range(32))), "bands_simulated": [0, 31], "fine_lsb_hz": 6.0e4,
               "dco_noise_dbc_1mhz": -116.0}
    lines = dict(dco_model.printable(figures, 90.0))
    assert lines["band_0_ghz"] == pytest.approx(tank_bands([0])[0] / 1e9)
    assert lines["band_0_simulated"] == 1 and lines["band_5_simulated"] == 0
    assert lines["dco_model_cpu_min"] == pytest.approx(1.5)
    assert "bands_simulated" not in lines
