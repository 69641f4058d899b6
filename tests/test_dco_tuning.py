import numpy as np
import pytest

from benches import dco_tuning

VDD = 1.2


def waves_for(schedule, step=2e-12):
    """Tank and code waveforms for a list of (duration, band, prop, fine, frequency)."""
    pieces = []
    for duration, band, prop, fine, freq in schedule:
        pieces.append((round(duration / step), band, prop, fine, freq))
    count = sum(piece[0] for piece in pieces)
    time = np.arange(count) * step
    freq = np.concatenate([np.full(n, f) for n, _, _, _, f in pieces])
    phase = 2 * np.pi * np.cumsum(freq) * step
    waves = {"vd": 0.9 * np.sin(phase), "vc": np.full(count, 0.5), "icore": np.full(count, 3.5e-3)}
    for k in range(5):
        waves[f"b{k}"] = np.concatenate([np.full(n, VDD * ((b >> k) & 1)) for n, b, _, _, _ in pieces])
    waves["qlow"] = np.concatenate([np.full(n, VDD * (p in (15, 31))) for n, _, p, _, _ in pieces])
    waves["qtop"] = np.concatenate([np.full(n, VDD * (p >= 16)) for n, _, p, _, _ in pieces])
    waves["fall"] = np.concatenate([np.full(n, VDD * (f == 2047)) for n, _, _, f, _ in pieces])
    return time, waves


def write_wrdata(path, time, waves):
    columns = []
    for name in dco_tuning.COLUMNS:
        columns += [time, waves[name]]
    np.savetxt(path, np.column_stack(columns))


def test_segment_frequencies_are_recovered():
    schedule = [(6e-9, 18, 0, 0, 3.1e9), (4e-9, 18, 31, 0, 3.2e9), (4e-9, 3, 16, 0, 2.95e9)]
    time, waves = waves_for(schedule)
    results = [dco_tuning.measure_segment(time, waves, s) for s in dco_tuning.segments(time, waves, VDD)]
    assert [r["freq"] for r in results] == pytest.approx([3.1e9, 3.2e9, 2.95e9], rel=2e-4)
    assert results[0]["swing"] == pytest.approx(0.9, rel=1e-2)
    assert results[2]["icore"] == pytest.approx(3.5e-3)


def test_codes_decode_lsb_first():
    schedule = [(4e-9, 1, 16, 2047, 3.0e9), (4e-9, 16, 16, 0, 3.0e9)]
    time, waves = waves_for(schedule)
    found = [(s["band"], s["prop"], s["fine"]) for s in dco_tuning.segments(time, waves, VDD)]
    assert found == [(1, 16, 2047), (16, 16, 0)]


def test_short_segment_is_refused():
    schedule = [(4e-9, 1, 16, 0, 3.0e9), (1.0e-9, 2, 16, 0, 3.0e9), (4e-9, 3, 16, 0, 3.0e9)]
    time, waves = waves_for(schedule)
    with pytest.raises(dco_tuning.TuningError):
        [dco_tuning.measure_segment(time, waves, s) for s in dco_tuning.segments(time, waves, VDD)]


def test_dead_tank_is_refused():
    time, waves = waves_for([(4e-9, 1, 16, 0, 3.0e9)])
    waves["vd"] = np.zeros_like(time)
    segment = dco_tuning.segments(time, waves, VDD)[0]
    with pytest.raises(dco_tuning.TuningError):
        dco_tuning.measure_segment(time, waves, segment)


def table_from(lows, fine_range=0.03):
    return [(band, low, low * (1 + fine_range)) for band, low in enumerate(lows)]


def test_coverage_follows_the_chain_through_the_target():
    lows = 2.9e9 * 1.006 ** np.arange(32)
    table = table_from(lows)
    low, high = dco_tuning.coverage(table)
    assert low == pytest.approx(2.9e9)
    assert high == pytest.approx(lows[-1] * 1.03)


def test_a_gap_ends_the_chain():
    lows = 2.9e9 * 1.006 ** np.arange(32)
    lows[25:] *= 1.03
    low, high = dco_tuning.coverage(table_from(lows))
    assert low == pytest.approx(2.9e9)
    assert high == pytest.approx(lows[24] * 1.03)


def test_a_band_that_falls_ends_the_chain():
    lows = 2.9e9 * 1.006 ** np.arange(32)
    lows[5] = lows[3]
    low, _ = dco_tuning.coverage(table_from(lows))
    assert low == pytest.approx(lows[5])


def narrowed(lows, pairs):
    table = table_from(lows)
    for index, share in pairs.items():
        table[index] = (index, lows[index], lows[index + 1] * (1 + share))
    return table


def test_overlap_min_picks_the_smallest_in_either_order():
    lows = 3.0e9 * 1.006 ** np.arange(32)
    assert dco_tuning.overlap_min(table_from(lows)) == pytest.approx(2.358, abs=0.005)
    first = narrowed(lows, {6: 0.008, 12: 0.015})
    second = narrowed(lows, {6: 0.015, 12: 0.008})
    assert dco_tuning.overlap_min(first) == pytest.approx(0.8, abs=0.01)
    assert dco_tuning.overlap_min(second) == pytest.approx(0.8, abs=0.01)


def test_overlap_outside_the_range_is_ignored():
    lows = 3.0e9 * 1.006 ** np.arange(32)
    assert dco_tuning.overlap_min(narrowed(lows, {25: 0.002})) == pytest.approx(2.358, abs=0.005)


def test_overlap_min_reports_a_gap_as_negative():
    lows = 3.0e9 * 1.006 ** np.arange(32)
    table = table_from(lows, fine_range=0.004)
    assert dco_tuning.overlap_min(table) == pytest.approx(-0.2, abs=0.01)


def test_prop_unit_cancels_drift_and_keeps_its_sign():
    unit = 12e3
    results = [
        {"band": 18, "prop": 0, "freq": 3.2e9},
        {"band": 18, "prop": 31, "freq": 3.2e9 + 300e3 + 31 * unit},
        {"band": 18, "prop": 0, "freq": 3.2e9 + 600e3},
        {"band": 0, "prop": 16, "freq": 2.9e9},
    ]
    assert dco_tuning.prop_unit(results) == pytest.approx(unit)
    results[1]["freq"] = 3.2e9 + 300e3 - 31 * unit
    assert dco_tuning.prop_unit(results) == pytest.approx(-unit)


def test_prop_steps_out_of_order_are_refused():
    results = [{"band": 18, "prop": 31, "freq": 3.2e9}, {"band": 18, "prop": 0, "freq": 3.2e9}]
    with pytest.raises(dco_tuning.TuningError):
        dco_tuning.prop_unit(results)


def sweep(fine, freq, bands=32):
    return [{"band": b, "prop": 16, "fine": fine, "freq": freq} for b in range(bands)]


def test_missing_band_is_refused():
    runs = {0: sweep(0, 3e9, bands=31), 2047: sweep(2047, 3.1e9)}
    with pytest.raises(dco_tuning.TuningError):
        dco_tuning.band_table(runs)


def test_run_at_the_wrong_fine_code_is_refused():
    runs = {0: sweep(0, 3e9), 2047: sweep(0, 3e9)}
    with pytest.raises(dco_tuning.TuningError):
        dco_tuning.band_table(runs)
    runs = {0: sweep(0, 3e9), 2047: sweep(2047, 3.1e9)}
    assert dco_tuning.band_table(runs)[5] == (5, 3e9, 3.1e9)


def test_missing_and_garbled_files_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert dco_tuning.main() == 1
    time, waves = waves_for([(6e-9, 18, 0, 0, 3.1e9)])
    write_wrdata(tmp_path / "tuning_fine0.txt", time, waves)
    (tmp_path / "tuning_fine1.txt").write_text("1e-12 0.1 1e-12\n2e-12 0.2\n")
    assert dco_tuning.main() == 1
    assert " = " not in capsys.readouterr().out
