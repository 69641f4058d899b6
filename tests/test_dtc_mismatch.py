import math

import numpy as np
import pytest

from benches import block_noise as bn
from benches import dtc_mismatch as dm
from benches.spice_run import SimulationError
from model.loop import Settings
from model.parameters import LoopParameters

LSB = 0.51e-12


def heavy_top_bit(extra_lsb):
    weights = np.array([2.0 ** bit for bit in range(bn.DTC_BITS)]) * LSB
    weights[10] += extra_lsb * LSB
    return bn.inl_table(bn.table_delays(1e-9, weights))


@pytest.fixture(scope="module")
def typical():
    return LoopParameters.load(dm.LOOP_PARAMETERS)


@pytest.fixture
def corner(tmp_path, monkeypatch):
    for name, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27",
                        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                        "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}.items():
        monkeypatch.setenv(name, value)
    return tmp_path


# the sample's table in the parameter set

def test_sample_table_replaces_the_typical_one(typical):
    lsb, inl = heavy_top_bit(4.0)
    params = dm.with_dtc(typical, lsb, inl)
    assert params.dtc_lsb_s == pytest.approx(lsb)
    assert params.dtc_inl_s[1024] == pytest.approx(inl[1024])
    assert params.dtc_inl_s[1024] > 1e-12
    assert params.fine_lsb_hz == typical.fine_lsb_hz and params.band_hz == typical.band_hz
    assert "mismatch" in params.sources["dtc"]
    assert typical.dtc_inl_s[1024] != params.dtc_inl_s[1024]


def test_short_table_fails(typical):
    with pytest.raises(ValueError):
        dm.with_dtc(typical, LSB, [0.0] * 2047)


# the spur that the weights give

def test_twice_the_stage_error_raises_the_spur_by_six_db(typical):
    levels = []
    for extra in (3.0, 6.0):
        lsb, inl = heavy_top_bit(extra)
        (level, offset, word), drifting = dm.spur_over_words(dm.with_dtc(typical, lsb, inl), Settings(), words=(26.01,))
        assert word == 26.01 and drifting == 0
        assert offset == pytest.approx(1.25e6, rel=1e-3)
        levels.append(level)
    assert levels[1] - levels[0] == pytest.approx(6.0, abs=1.0)
    assert -48 < levels[0] < -43


def test_binary_weights_leave_no_line_near_the_limit(typical):
    lsb, inl = heavy_top_bit(0.0)
    (level, _, _), _ = dm.spur_over_words(dm.with_dtc(typical, lsb, inl), Settings(), words=(26.01,))
    assert level < -60


@pytest.mark.parametrize("spurs", [[(-48.0, 1e6, 25.01), (-41.5, 2e6, 26.01)],
                                   [(-41.5, 2e6, 26.01), (-48.0, 1e6, 25.01)]])
def test_worst_spur_is_the_strongest_line_in_either_order(spurs):
    assert dm.worst_spur(spurs) == (-41.5, 2e6, 26.01)


@pytest.mark.parametrize("spurs", [[], [(-45.0, 1e6, 25.0), (math.nan, 1e6, 26.0)], [(math.inf, 1e6, 25.0)]])
def test_no_spur_or_a_garbled_one_fails(spurs):
    with pytest.raises(ValueError):
        dm.worst_spur(spurs)


def test_each_word_runs_with_the_model_benchs_seed(monkeypatch, typical):
    seen = []

    def spur(params, word, settings, seed):
        seen.append((word, seed))
        return (-50.0 + word, 1e6), word > 25.5

    monkeypatch.setattr(dm, "fractional_spur", spur)
    (level, _, word), drifting = dm.spur_over_words(typical, Settings(), words=(25.0, 26.0))
    assert seen == [(25.0, 101), (26.0, 102)]
    assert (level, word, drifting) == (-24.0, 26.0, 1)


# the bench

def test_bench_prints_the_spur_and_the_sample_weights(corner, monkeypatch, capsys):
    lsb, inl = heavy_top_bit(2.0)
    weights = np.array([2.0 ** bit for bit in range(bn.DTC_BITS)]) * LSB
    weights[10] += 2.0 * LSB
    monkeypatch.setattr(bn, "measure_weights", lambda c: (
        {"lsb": lsb, "inl": inl, "weights": weights, "superposition": 0.2e-12, "base": 1e-9}, 60.0))
    monkeypatch.setattr(dm, "spur_over_words", lambda params, settings: ((-47.5, 1.25e6, 26.01), 0))
    assert dm.main() == 0
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(values["spur_dbc"]) == -47.5 and float(values["spur_word"]) == 26.01
    assert float(values["bit10_lsb"]) == pytest.approx(1026.0 / (1 + 2.0 / 2047), rel=1e-4)
    assert float(values["range_ps"]) == pytest.approx(2049 * LSB * 1e12, rel=1e-6)
    assert (corner / "model_parameters.json").is_file()


def test_failed_weight_run_fails(corner, monkeypatch):
    def broken(c):
        raise SimulationError("dtc_weights: exit 1")

    monkeypatch.setattr(bn, "measure_weights", broken)
    with pytest.raises(SimulationError):
        dm.main()


def test_outside_signoff_the_bench_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SimulationError):
        dm.main()


@pytest.mark.parametrize("value", [None, "3", math.inf, math.nan, True])
def test_printable_refuses_anything_but_a_finite_number(value):
    with pytest.raises(SimulationError):
        dm.printable("x", value)
