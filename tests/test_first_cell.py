import numpy as np
import pytest

from benches import first_cell

VDD = 1.2
STEP = 1e-12


def square(time, rises, high):
    value = np.zeros_like(time)
    for start, width in zip(rises, high):
        value[(time >= start) & (time < start + width)] = VDD
    return value


def chirp_run(fail4=4.5e9, fail5=4.0e9, start=3.0e9, stop=6.0e9, edges=300, delay=None):
    """A chirped CKV twice; fo2 counts 4 (then 5) right up to fail4 (fail5) and one more above it."""
    ckv, fo, time_now = [], [], 5e-9
    for phase, (modulus, fail) in enumerate(((4, fail4), (5, fail5))):
        periods = 1 / np.linspace(start, stop, edges)
        rises = time_now + np.concatenate([[0], np.cumsum(periods[:-1])])
        ckv.append((rises, periods / 2))
        index = 0
        while index < rises.size:
            fo.append(rises[index] + (20e-12 if delay is None else delay(1 / periods[index])))
            count = modulus if 1 / periods[index] < fail else modulus + 1
            index += count
        time_now = rises[-1] + 5e-9
    end = time_now
    time = np.arange(0.0, end, STEP)
    ckv_rises = np.concatenate([rises for rises, _ in ckv])
    ckv_high = np.concatenate([high for _, high in ckv])
    signals = {"ckv": square(time, ckv_rises, ckv_high),
               "fo2": square(time, np.array(fo), np.full(len(fo), 60e-12))}
    second = ckv[1][0][0] - 2.5e-9
    signals["p"] = np.where(time > second, VDD, 0.0)
    signals["rst"] = np.where((time < 4e-9) | ((time > second) & (time < second + 1.5e-9)), VDD, 0.0)
    return time, signals


def test_limits_of_a_known_run():
    time, signals = chirp_run()
    limits = first_cell.highest_right(first_cell.cycles(time, signals))
    assert limits[4] == pytest.approx(4.5e9, rel=0.02)
    assert limits[5] == pytest.approx(4.0e9, rel=0.02)


def test_each_count_has_its_own_limit_in_both_orders():
    for fail4, fail5 in ((4.2e9, 5.0e9), (5.0e9, 4.2e9)):
        time, signals = chirp_run(fail4=fail4, fail5=fail5)
        limits = first_cell.highest_right(first_cell.cycles(time, signals))
        assert limits[4] == pytest.approx(fail4, rel=0.02)
        assert limits[5] == pytest.approx(fail5, rel=0.02)


def test_swapped_modulus_bit_fails_at_once():
    time, signals = chirp_run()
    signals["p"] = VDD - signals["p"]
    limits = first_cell.highest_right(first_cell.cycles(time, signals))
    assert limits[4] == 0.0 and limits[5] == 0.0


def test_missing_signal_and_no_release_fail():
    time, signals = chirp_run()
    with pytest.raises(ValueError, match="missing"):
        first_cell.cycles(time, {name: signals[name] for name in ("ckv", "fo2", "p")})
    signals["rst"] = np.full_like(time, VDD)
    with pytest.raises(ValueError, match="never released"):
        first_cell.cycles(time, signals)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "first_cell.dat").write_text("0 1 0 x\n")
    with pytest.raises(ValueError):
        first_cell.read_wrdata(tmp_path / "first_cell.dat", len(first_cell.COLUMNS))


def test_output_delay_past_a_period_is_no_miscount():
    # fo2 trails its CKV edge by 300 ps throughout, which is a whole period at 3.33 GHz
    time, signals = chirp_run(delay=lambda frequency: 300e-12)
    limits = first_cell.highest_right(first_cell.cycles(time, signals))
    assert limits[4] == pytest.approx(4.5e9, rel=0.02)
    assert limits[5] == pytest.approx(4.0e9, rel=0.02)
