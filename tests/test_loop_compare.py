import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from benches import loop_compare

CASES = Path(__file__).resolve().parent / "cases"
F_REF = 125e6
PERIOD = 1 / F_REF
FINE_MID = 1024


def standin_phase_step(params, *, word, band, fine_start, dtc_gain, dtc_offset, kp, gear, acq_step,
                       start_error_s, reference_noise_s, cycles, fb_spread_s=0.0, seed=0):
    """A sampled bang-bang loop in an acquisition gear, with the call of model.loop.phase_step.

    The new fine code reaches the DCO at CKL, half an FB period after the comparison, so each
    code acts on half of the next FB period and half of the one after it.
    """
    target = word * F_REF
    noise = np.asarray(reference_noise_s, dtype=float)
    step = acq_step >> gear
    generator = np.random.default_rng(seed)

    def deviation(code):
        return params.band_hz[band] + params.fine_lsb_hz * (code - FINE_MID) - target

    integral = fine_start * 1024
    previous = deviation(fine_start)
    phase = start_error_s
    errors = []
    for cycle in range(cycles):
        error = phase - noise[cycle]
        errors.append(error)
        sign = 1 if error > params.bbpd_offset_s else -1
        integral += sign * step * 32
        code = min(max(integral // 1024 + sign * step, 0), 2047)
        current = deviation(code)
        phase -= PERIOD * (current + previous) / 2 / target
        phase += fb_spread_s * generator.standard_normal()
        previous = current
    return np.array(errors)


def recorded_run():
    return json.loads((CASES / "loop_tt_record.json").read_text())


def model_runs(record, gain_scale=1.0, seeds=8):
    params = SimpleNamespace(band_hz=[record["band_hz"]] * 32, fine_lsb_hz=record["fine_lsb_hz"] * gain_scale,
                             bbpd_offset_s=record["lock_point_s"])
    presets = record["presets"]
    fine = presets["fine"]
    if gain_scale != 1.0:
        # the same start frequency, reached through the scaled gain
        params.band_hz = [record["band_hz"] + (fine - FINE_MID) * record["fine_lsb_hz"] * (1 - gain_scale)] * 32
    return [standin_phase_step(
        params, word=record["word"], band=presets["band"], fine_start=fine, dtc_gain=float(presets["dtc_gain"]),
        dtc_offset=presets["dtc_offset"], kp=presets["kp"], gear=presets["gear"], acq_step=presets["acq_step"],
        start_error_s=record["error_s"][0] + record["reference_offset_s"][0],
        reference_noise_s=record["reference_offset_s"],
        cycles=len(record["error_s"]), fb_spread_s=record["fb_spread_s"], seed=seed) for seed in range(seeds)]


def transistor(record):
    return {"error": record["error_s"], "signs": record["early"], "reference_offset": record["reference_offset_s"],
            "lock_point": record["lock_point_s"]}


def test_correct_model_passes_a_recorded_run_with_a_split_sign():
    record = recorded_run()
    runs = model_runs(record)
    error = np.array(record["error_s"])
    early = np.array(record["early"])

    # some cycle's decision differs, and cycle by cycle the runs then part by more than 20 % of the first error
    model_early = runs[0] < record["lock_point_s"]
    assert np.any(model_early != early.astype(bool))
    first = abs(error[0] - record["lock_point_s"])
    assert np.max(np.abs(runs[0] - error)) > 0.2 * first

    result = loop_compare.compare(transistor(record), runs)
    assert result["step_error_pct"] <= 20
    assert result["step_error_pct"] == max(result["slew_error_pct"], result["hold_mean_error_pct"],
                                           result["hold_rms_error_pct"])


def test_doubled_dco_gain_fails():
    record = recorded_run()
    result = loop_compare.compare(transistor(record), model_runs(record, gain_scale=2.0))
    assert result["step_error_pct"] > 20
    assert result["slew_error_pct"] > 30


def synthetic(slew=-4e-12, change=5, mean=25e-12, rms=3e-12, cycles=37):
    """A slew at a known rate to a known lock point, then an alternation of known rms."""
    start = mean - slew * change
    error = start + slew * np.arange(cycles)
    error[change:] = mean + rms * np.tile([-1.0, 1.0], cycles)[: cycles - change]
    return error


def record_of(error, lock_point=25e-12):
    return {"error": error, "signs": (error < lock_point).astype(int), "reference_offset": np.zeros(error.size),
            "lock_point": lock_point}


def test_known_answers():
    # from 45 ps to 22 ps at the first early decision (cycle 5): 4.6 ps a cycle
    reference = synthetic()
    same = loop_compare.compare(record_of(reference), [reference, reference])
    assert same["step_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert same["slew_transistor_ps"] == pytest.approx(-4.6)
    assert same["hold_mean_transistor_ps"] == pytest.approx(25.0)
    assert same["hold_rms_transistor_ps"] == pytest.approx(3.0)

    # from 43 ps to 21.4 ps by cycle 3: 7.2 ps a cycle, 56.5 % fast; its rms 3.6 ps is 20 % high
    faster = synthetic(slew=-6e-12, change=3, rms=3.6e-12)
    result = loop_compare.compare(record_of(reference), [faster])
    assert result["slew_model_ps"] == pytest.approx(-7.2)
    assert result["slew_error_pct"] == pytest.approx(56.52, abs=0.01)
    assert result["hold_rms_error_pct"] == pytest.approx(20.0)
    assert result["hold_mean_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["step_error_pct"] == result["slew_error_pct"]


def test_stimulus_is_taken_out_of_the_slew():
    # the same FB movement seen through a reference edge that comes 6 ps late at cycle 5
    reference = synthetic()
    offsets = np.zeros(reference.size)
    offsets[5] = 6e-12
    record = dict(record_of(reference - offsets), reference_offset=offsets)
    result = loop_compare.compare(record, [reference - offsets])
    assert result["slew_transistor_ps"] == pytest.approx(-4.6)
    assert result["step_error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_worst_part_in_both_orders():
    reference = synthetic()
    # the rms part the worst: slew 5.1 ps a cycle (10.9 %), rms 4.5 ps (50 %)
    wide = synthetic(slew=-4.2e-12, rms=4.5e-12)
    result = loop_compare.compare(record_of(reference), [wide])
    assert result["slew_error_pct"] == pytest.approx(10.87, abs=0.01)
    assert result["hold_rms_error_pct"] == pytest.approx(50.0)
    assert result["step_error_pct"] == result["hold_rms_error_pct"]
    # the slew part the worst: 9.1 ps a cycle (97.8 %), rms 10 %
    steep = synthetic(slew=-8e-12, change=3, rms=3.3e-12)
    result = loop_compare.compare(record_of(reference), [steep])
    assert result["slew_error_pct"] == pytest.approx(97.83, abs=0.01)
    assert result["hold_rms_error_pct"] == pytest.approx(10.0)
    assert result["step_error_pct"] == result["slew_error_pct"]
    # the mean part the worst: the model holds 6 ps off, against a first error of 20 ps
    reference = synthetic(rms=7e-12)
    shifted = synthetic(mean=31e-12, slew=-3.5e-12, change=4, rms=7e-12)
    result = loop_compare.compare(record_of(reference), [shifted])
    assert result["slew_error_pct"] == pytest.approx(2.78, abs=0.01)
    assert result["hold_mean_error_pct"] == pytest.approx(30.0)
    assert result["step_error_pct"] == result["hold_mean_error_pct"]


def test_seeds_are_averaged():
    reference = synthetic()
    low, high = synthetic(rms=2.4e-12), synthetic(rms=3.6e-12)
    result = loop_compare.compare(record_of(reference), [low, high])
    assert result["hold_rms_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert result["slew_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert loop_compare.compare(record_of(reference), [low])["hold_rms_error_pct"] == pytest.approx(20.0)


def test_slew_in_the_wrong_direction_fails():
    reference = synthetic()
    wrong = 2 * 25e-12 - reference
    assert loop_compare.compare(record_of(reference), [wrong])["step_error_pct"] > 100


def test_missing_or_garbled_input_fails():
    reference = synthetic()
    good = record_of(reference)
    for key in ("error", "signs", "reference_offset", "lock_point"):
        broken = dict(good)
        del broken[key]
        with pytest.raises(ValueError):
            loop_compare.compare(broken, [reference])
    with pytest.raises(ValueError):
        loop_compare.compare(good, [])
    with pytest.raises(ValueError):
        loop_compare.compare(good, [reference[:-1]])
    garbled = reference.copy()
    garbled[7] = np.nan
    with pytest.raises(ValueError):
        loop_compare.compare(good, [garbled])
    with pytest.raises(ValueError):
        loop_compare.compare(dict(good, signs=np.full(reference.size, 2)), [reference])
    with pytest.raises(ValueError):
        loop_compare.compare(dict(good, signs=np.zeros(reference.size, dtype=int)), [reference])
    with pytest.raises(ValueError):
        loop_compare.compare(dict(good, lock_point=float("nan")), [reference])
    with pytest.raises(ValueError):
        loop_compare.compare(dict(good, reference_offset=np.zeros(reference.size - 1)), [reference])
