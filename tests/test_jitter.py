import numpy as np
import pytest

from benches import jitter


def test_edges_without_jitter_are_exact():
    rises = jitter.edge_times(2e-9, 4, 0.0, skew=5e-12, seed=3, start=1e-9)
    assert rises == pytest.approx([1.005e-9, 3.005e-9, 5.005e-9, 7.005e-9], abs=1e-18)


def test_pwl_points_put_the_crossings_on_the_edges():
    points = jitter.pwl_points([1e-9, 3e-9], 2e-9, 20e-12, high=1.2)
    times = [time for time, _ in points]
    values = [value for _, value in points]
    assert times == pytest.approx([0, 0.99e-9, 1.01e-9, 1.99e-9, 2.01e-9, 2.99e-9, 3.01e-9, 3.99e-9, 4.01e-9], abs=1e-18)
    assert values == [0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2, 0]


def test_invert_swaps_the_levels():
    points = jitter.pwl_points([1e-9], 2e-9, 20e-12, high=1.2, invert=True)
    assert [value for _, value in points] == [1.2, 1.2, 0, 0, 1.2]


def test_sigma_of_the_edges_matches_the_request():
    period = 2e-9
    rises = jitter.edge_times(period, 20000, 0.6e-12, seed=11)
    error = rises - period * np.arange(rises.size)
    assert np.std(error) == pytest.approx(0.6e-12, rel=0.03)
    assert abs(np.mean(error)) < 0.03e-12


def test_sigma_and_skew_per_edge():
    sigma = np.where(np.arange(20000) < 10000, 0.3e-12, 1.0e-12)
    skew = np.where(np.arange(20000) < 10000, -4e-12, 4e-12)
    error = jitter.edge_times(1e-9, 20000, sigma, skew=skew, seed=5) - 1e-9 * np.arange(20000)
    assert np.std(error[:10000]) == pytest.approx(0.3e-12, rel=0.04)
    assert np.std(error[10000:]) == pytest.approx(1.0e-12, rel=0.04)
    assert np.mean(error[:10000]) == pytest.approx(-4e-12, abs=0.02e-12)
    assert np.mean(error[10000:]) == pytest.approx(4e-12, abs=0.05e-12)


def test_seed_repeats_and_other_seed_differs():
    first = jitter.edge_times(1e-9, 100, 1e-12, seed=1)
    again = jitter.edge_times(1e-9, 100, 1e-12, seed=1)
    other = jitter.edge_times(1e-9, 100, 1e-12, seed=2)
    assert np.array_equal(first, again)
    assert not np.allclose(first, other, rtol=0, atol=1e-15)


def test_source_line():
    text = jitter.source_line("vck", "a", "0", [(0.0, 0.0), (1e-9, 1.2)])
    assert text.splitlines() == ["vck a 0 pwl(", "+ 0.000000000000e+00 0", "+ 1.000000000000e-09 1.2", "+ )"]


@pytest.mark.parametrize("arguments", [
    dict(period=-1e-9, count=4, sigma=0.0),
    dict(period=float("nan"), count=4, sigma=0.0),
    dict(period=1e-9, count=0, sigma=0.0),
    dict(period=1e-9, count=2.5, sigma=0.0),
    dict(period=1e-9, count=4, sigma=-1e-12),
    dict(period=1e-9, count=4, sigma=[1e-12, 1e-12]),
    dict(period=1e-9, count=4, sigma=0.0, seed=-1),
])
def test_bad_edge_arguments_fail(arguments):
    with pytest.raises(ValueError):
        jitter.edge_times(**arguments)


def test_overlapping_edges_fail():
    with pytest.raises(ValueError):
        jitter.pwl_points([1e-9, 2e-9], 1e-9, 0.6e-9, high=1.2)
    with pytest.raises(ValueError):
        jitter.pwl_points([5e-12], 1e-9, 20e-12, high=1.2)


def test_spice_number():
    assert jitter.spice_number("30p") == pytest.approx(30e-12)
    assert jitter.spice_number("8n") == pytest.approx(8e-9)
    assert jitter.spice_number("1.2") == 1.2
    for text in ("", "p", "abc", "3x", "nan"):
        with pytest.raises(ValueError):
            jitter.spice_number(text)


def test_command_line(tmp_path, capsys):
    output = tmp_path / "ck.sp"
    assert jitter.main(["--name", "vck", "--plus", "ck", "--period", "2n", "--count", "3", "--sigma", "0",
                        "--rise", "20p", "--high", "1.2", "--seed", "1", "--output", str(output)]) == 0
    lines = output.read_text().splitlines()
    assert lines[0] == "vck ck 0 pwl("
    assert lines[2] == "+ 1.990000000000e-09 0"
    assert lines[3] == "+ 2.010000000000e-09 1.2"


@pytest.mark.parametrize("garbled", [
    ["--period", "2q", "--count", "3", "--sigma", "0", "--rise", "20p", "--high", "1.2", "--seed", "1"],
    ["--period", "2n", "--count", "three", "--sigma", "0", "--rise", "20p", "--high", "1.2", "--seed", "1"],
    ["--period", "2n", "--count", "3", "--sigma", "0", "--rise", "20p", "--high", "1.2"],
    ["--period", "2n", "--count", "3", "--sigma", "0", "--rise", "3n", "--high", "1.2", "--seed", "1"],
])
def test_garbled_command_line_fails(garbled):
    with pytest.raises(SystemExit) as raised:
        jitter.main(garbled)
    assert raised.value.code != 0


def test_source_line_keeps_femtoseconds_late_in_a_run():
    text = jitter.source_line("vck", "a", "0", [(0.0, 0.0), (1.000000000001e-6, 1.2)])
    assert float(text.splitlines()[2].split()[1]) == pytest.approx(1.000000000001e-6, abs=1e-17)
