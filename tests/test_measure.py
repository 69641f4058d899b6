import numpy as np
import pytest

from benches import measure


def square(period, high, cycles, step, delay=0.0):
    time = np.arange(0.0, period * cycles, step)
    value = np.where(((time - delay) % period) < high, 1.2, 0.0)
    return time, value


def test_frequency_of_known_clock():
    time, value = square(1 / 3.2e9, 0.5 / 3.2e9, 40, 1e-12)
    rises = measure.crossings(time, value, 0.6, "rise")
    assert measure.frequency(rises) == pytest.approx(3.2e9, rel=1e-3)


def test_duty_tells_high_from_low():
    time, value = square(8e-9, 3e-9, 6, 5e-12)
    rises = measure.crossings(time, value, 0.6, "rise")
    falls = measure.crossings(time, value, 0.6, "fall")
    assert measure.duty_cycles(rises, falls) == pytest.approx(0.375, abs=2e-3)
    inverted = measure.duty_cycles(falls, rises)
    assert inverted == pytest.approx(0.625, abs=2e-3)


def test_crossing_is_interpolated_on_the_right_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 1.0, 0.0])
    assert measure.crossings(time, value, 0.25, "rise") == pytest.approx([0.25])
    assert measure.crossings(time, value, 0.25, "fall") == pytest.approx([2.75])


def test_garbled_input_fails(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("0 0.0 0 1.2\n1e-12 nan 1e-12 1.2\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(bad, 2)
    short = tmp_path / "short.txt"
    short.write_text("0 0.0 0\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(short, 2)
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "missing.txt", 1)
    with pytest.raises(ValueError):
        measure.crossings([0.0], [0.0], 0.6, "rise")
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.6, "up")


def test_missing_falling_edge_fails():
    with pytest.raises(ValueError):
        measure.duty_cycles([0.0, 1.0, 2.0], [0.5])


def test_table_reads_named_columns(tmp_path):
    table = tmp_path / "waves.txt"
    table.write_text(" time v(ckd) v(fb)\n 0 0 1.2\n 1e-9 1.2 0\n 2e-9 0.6 0.3\n")
    time, (ckd, fb) = measure.read_table(table, ["v(ckd)", "v(fb)"])
    assert time == pytest.approx([0, 1e-9, 2e-9])
    assert ckd == pytest.approx([0, 1.2, 0.6])
    assert fb == pytest.approx([1.2, 0, 0.3])


def test_table_rejects_wrong_header_and_short_rows(tmp_path):
    table = tmp_path / "waves.txt"
    table.write_text(" time v(fb) v(ckd)\n 0 0 1.2\n 1e-9 1.2 0\n")
    with pytest.raises(ValueError):
        measure.read_table(table, ["v(ckd)", "v(fb)"])
    table.write_text(" time v(ckd) v(fb)\n 0 0 1.2\n 1e-9 1.2\n")
    with pytest.raises(ValueError):
        measure.read_table(table, ["v(ckd)", "v(fb)"])


def test_sample_at_interpolates_and_refuses_outside():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 1.2, 0.0])
    assert measure.sample_at(time, value, [0.5, 1.5]) == pytest.approx([0.6, 0.6])
    with pytest.raises(ValueError):
        measure.sample_at(time, value, [3.0])
