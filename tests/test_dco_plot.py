import pytest

from benches import plot_tuning


def write_table(path, bands):
    lines = ["band,fine0_ghz,fine2047_ghz"]
    lines += [f"{band},{2.9 + 0.02 * band:.5f},{3.0 + 0.02 * band:.5f}" for band in range(bands)]
    path.write_text("\n".join(lines) + "\n")


def test_table_is_read_in_band_order(tmp_path):
    path = tmp_path / "tuning_table.csv"
    write_table(path, 32)
    bands, low, high = plot_tuning.read_table(path)
    assert bands == list(range(32))
    assert low[1] == pytest.approx(2.92)
    assert high[31] == pytest.approx(3.62)


def test_short_table_fails(tmp_path):
    path = tmp_path / "tuning_table.csv"
    write_table(path, 31)
    with pytest.raises(ValueError):
        plot_tuning.read_table(path)
