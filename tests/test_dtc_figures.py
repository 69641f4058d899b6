import numpy as np
import pytest

from benches import dtc_figures as figures

VDD = 1.2
PERIOD = 8e-9
EDGE = 40e-12


def ramps(times, levels, start_level=0.0):
    """Corner points of a signal that ramps to levels[i] over EDGE starting at times[i]."""
    points = [(0.0, start_level)]
    level = start_level
    for time, new in zip(times, levels):
        points += [(time, level), (time + EDGE, new)]
        level = new
    return points


def square(rises, high_time):
    times, levels = [], []
    for rise in rises:
        times += [rise, rise + high_time]
        levels += [VDD, 0.0]
    return ramps(times, levels)


def sample(points, grid):
    times, values = zip(*points)
    return np.interp(grid, times, values)


def write_wrdata(path, grid, signals):
    with open(path, "w") as handle:
        for index, time in enumerate(grid):
            handle.write(" ".join(f"{time:.15e} {signal[index]:.9e}" for signal in signals) + "\n")


def fake_run(folder, words, delay_of, wrong=None, launch_after=3.2e-9):
    """A DTC whose edge k uses words[k - 1], the word launched after CKD edge k - 2 and captured at edge k - 1.

    wrong maps an edge to the code that it takes instead. Returns the CKD times and the launch times.
    """
    wrong = wrong or {}
    inputs = [1e-9 + k * PERIOD for k in range(len(words) + 1)]
    ckd = []
    for k, start in enumerate(inputs):
        code = words[max(k - 1, 0)]
        ckd.append(start + delay_of(wrong.get(k, code)))
    launches = [ckd[j - 1] + launch_after for j in range(1, len(words))]
    signals = [square(inputs, PERIOD / 2), square(ckd, PERIOD / 2)]
    pins = [ramps(launches, [VDD * (word >> bit & 1) for word in words[1:]], VDD * (words[0] >> bit & 1))
            for bit in range(11)]
    corners = {0.0, inputs[-1] + PERIOD}
    for points in signals + pins:
        corners.update(time for time, _ in points)
    grid = np.array(sorted(corners | {time + EDGE / 2 for time in corners}))
    write_wrdata(folder / "dtc_edges.txt", grid, [sample(points, grid) for points in signals])
    write_wrdata(folder / "dtc_pins.txt", grid, [sample(points, grid) for points in pins])
    return ckd, launches


def ideal(code):
    return 1.0e-9 + code * 0.5e-12


SWEEP = [2047, 2047, 0, 0, 1, 1, 2, 2, 1024, 1024, 2047, 2047, 1023, 1023]
JUMPS = [0, 2047, 1, 1024, 2, 1023, 1023]


def test_known_dtc_gives_known_figures(tmp_path):
    bump = {1024: 3e-12, 2: -1e-12}

    def delay(code):
        return ideal(code) + bump.get(code, 0.0)

    words = SWEEP + JUMPS
    ckd, launches = fake_run(tmp_path, words, delay)
    result = figures.measure(str(tmp_path), VDD)
    assert result["range_ps"] == pytest.approx(2047 * 0.5, abs=0.01)
    assert result["lsb_ps"] == pytest.approx(0.5, abs=1e-5)
    assert result["inl_ps"] == pytest.approx(3.0, abs=0.01)
    # steps 1 to 2 (1.0 ps short) and 1023 to 1024 (3.0 ps long): the larger is the worst
    assert result["dnl_ps"] == pytest.approx(3.0, abs=0.01)
    assert result["launch_errors"] == 0
    # word j is captured at CKD edge j; pins and CKD both cross mid-supply half an edge late
    margins = [ckd[j] - launches[j - 1] for j in range(4, len(words)) if words[j] != words[j - 1]]
    assert result["launch_margin_ns"] == pytest.approx(min(margins) * 1e9, abs=1e-3)
    assert min(margins) < 4e-9


def test_wrong_code_is_counted(tmp_path):
    words = SWEEP + JUMPS
    # edge 17 should take JUMPS[2] (code 1); let it take the code before
    fake_run(tmp_path, words, ideal, wrong={len(SWEEP) + 3: 2047})
    assert figures.measure(str(tmp_path), VDD)["launch_errors"] == 1
    # one step off is caught as well
    fake_run(tmp_path, words, ideal, wrong={len(SWEEP) + 3: 2})
    assert figures.measure(str(tmp_path), VDD)["launch_errors"] == 1


def test_linearity_picks_the_worst_in_both_orders():
    base = {0: 0.0, 2047: 2047e-12}
    first = {**base, 1: 1.6e-12, 2: 1.5e-12}
    second = {**base, 1: 0.4e-12, 2: 2.9e-12}
    span, step, inl, dnl = figures.linearity(first)
    assert span == pytest.approx(2047e-12)
    assert step == pytest.approx(1e-12)
    assert inl == pytest.approx(0.6e-12)
    assert dnl == pytest.approx(1.1e-12)
    _, _, inl, dnl = figures.linearity(second)
    assert inl == pytest.approx(0.9e-12)
    assert dnl == pytest.approx(1.5e-12)


def test_linearity_needs_end_points_and_a_rising_delay():
    with pytest.raises(ValueError):
        figures.linearity({0: 0.0, 1: 1e-12})
    with pytest.raises(ValueError):
        figures.linearity({0: 1e-9, 1: 1e-9, 2047: 0.5e-9})


def test_static_table_uses_second_use_only():
    codes = np.array([5, 5, 7, 7, 7, 5])
    delays = np.array([9.0, 1.0, 9.0, 2.0, 4.0, 9.0])
    assert figures.static_table(codes, delays) == {5: 1.0, 7: 3.0}


def test_launch_check_counts_unreadable_and_off_codes():
    table = {0: 0.0, 8: 8.0}
    codes = np.array([0, 8, 0, -1, 8])
    delays = np.array([0.0, 8.4, 0.6, 3.0, 8.0])
    assert figures.launch_check(codes, delays, table, 1.0) == 2
    with pytest.raises(ValueError):
        figures.launch_check(np.array([0, 3]), np.array([0.0, 3.0]), table, 1.0)


def test_captured_codes_reads_lsb_first_and_flags_mid_levels():
    time = np.array([0.0, 1.0])
    pins = [np.full(2, VDD if bit in (0, 3) else 0.0) for bit in range(11)]
    assert list(figures.captured_codes(time, pins, [0.5], VDD)) == [9]
    pins[10] = np.full(2, 0.5 * VDD)
    assert list(figures.captured_codes(time, pins, [0.5], VDD)) == [-1]
    with pytest.raises(ValueError):
        figures.captured_codes(time, pins[:10], [0.5], VDD)


def test_edge_delays_uses_rising_edges():
    time = np.linspace(0, 20e-9, 20001)
    dtc_in = sample(square([1e-9, 9e-9], 4e-9), time)
    ckd = sample(square([2.5e-9, 10.0e-9], 1e-9), time)
    rises, delays = figures.edge_delays(time, dtc_in, ckd, VDD)
    assert delays * 1e9 == pytest.approx([1.5, 1.0], abs=1e-3)
    assert rises * 1e9 == pytest.approx([2.52, 10.02], abs=1e-3)


def test_missing_or_garbled_files_fail(tmp_path):
    with pytest.raises(OSError):
        figures.measure(str(tmp_path), VDD)
    (tmp_path / "dtc_edges.txt").write_text("0 0 0\n1 1 1\n")
    (tmp_path / "dtc_pins.txt").write_text("0 0\n")
    with pytest.raises(ValueError):
        figures.measure(str(tmp_path), VDD)
