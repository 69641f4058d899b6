import json
import math
import sys
import types

import pytest

from benches import model_bench
from benches.spice_run import SimulationError

BLOCKS = {
    "dtc_lsb_s": 0.51e-12, "dtc_inl_s": [0.0] * 2048, "dtc_jitter_s": 0.8e-12, "dtc_flicker_corner_hz": 4e5,
    "refbuf_jitter_s": 0.06e-12, "refbuf_flicker_corner_hz": 2e5, "bbpd_sigma_s": 0.06e-12,
    "bbpd_offset_s": 2.6e-12, "bbpd_metastable_s": 1e-40, "bbpd_gain_scale": 1.0,
}
DCO = {"band_hz": [2.9e9 + 20e6 * band for band in range(32)], "fine_lsb_hz": 60e3, "prop_unit_hz": 13e3,
       "dco_noise_dbc_1mhz": -110.0, "dco_flicker_corner_hz": 100e3}
ROWS = {"jitter_ps": 0.9, "spur_dbc": -48.0, "bw_mhz": 3.1, "peaking_db": 1.2, "lock_us": 11.0}


@pytest.fixture
def corner(tmp_path, monkeypatch):
    for name, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27",
                        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                        "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}.items():
        monkeypatch.setenv(name, value)
    return tmp_path


def stand_ins(monkeypatch, rows=None, dco=None):
    """Block measurement, DCO bench and loop model replaced by fixed figures."""
    monkeypatch.setattr(model_bench, "block_parameters", lambda c: (dict(BLOCKS), {"dtc_inl_max_ps": 0.7}))
    dco_module = types.ModuleType("benches.dco_model")
    dco_module.measure_dco = lambda c: (dict(DCO if dco is None else dco), 150.0)
    figures_module = types.ModuleType("model.figures")
    seen = {}

    def loop_figures(params, seed=1):
        seen["params"], seen["seed"] = params, seed
        return dict(ROWS if rows is None else rows, jitter_dtc_ps=0.2)

    figures_module.loop_figures = loop_figures
    monkeypatch.setitem(sys.modules, "benches.dco_model", dco_module)
    monkeypatch.setitem(sys.modules, "model.figures", figures_module)
    return seen


def printed(text):
    values = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def test_bench_prints_rows_parameters_and_saves_them(corner, monkeypatch, capsys):
    seen = stand_ins(monkeypatch)
    assert model_bench.main() == 0
    output = capsys.readouterr().out
    values = printed(output)
    assert list(values)[:5] == list(ROWS)
    assert values["spur_dbc"] == -48.0 and values["jitter_dtc_ps"] == 0.2
    assert values["dtc_jitter_s"] == 0.8e-12 and values["band_hz_31"] == pytest.approx(2.9e9 + 620e6)
    assert values["bbpd_offset_s"] == 2.6e-12 and values["dtc_inl_max_ps"] == 0.7
    assert "model_bench_cpu_min" in values and "dtc_inl_s" not in output
    saved = json.loads((corner / "model_parameters.json").read_text())
    assert saved["corner"] == "tt" and saved["fine_lsb_hz"] == 60e3 and len(saved["dtc_inl_s"]) == 2048
    assert seen["params"].dtc_lsb_s == 0.51e-12 and seen["seed"] == model_bench.SEED


def test_missing_row_figure_fails(corner, monkeypatch):
    rows = dict(ROWS)
    del rows["lock_us"]
    stand_ins(monkeypatch, rows=rows)
    with pytest.raises(SimulationError):
        model_bench.main()


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_row_with_no_finite_value_is_left_out(corner, monkeypatch, capsys, value):
    stand_ins(monkeypatch, rows=dict(ROWS, lock_us=value))
    assert model_bench.main() == 0
    captured = capsys.readouterr()
    assert "lock_us" not in captured.out and "lock_us" in captured.err
    assert printed(captured.out)["spur_dbc"] == -48.0


def test_figure_that_is_not_a_number_at_all_fails(corner, monkeypatch):
    stand_ins(monkeypatch, rows=dict(ROWS, spur_dbc="low"))
    with pytest.raises(SimulationError):
        model_bench.main()


def test_short_band_table_from_the_dco_fails(corner, monkeypatch):
    stand_ins(monkeypatch, dco=dict(DCO, band_hz=DCO["band_hz"][:31]))
    with pytest.raises(ValueError):
        model_bench.main()


def test_failed_block_simulation_fails(corner, monkeypatch):
    stand_ins(monkeypatch)

    def broken(c):
        raise SimulationError("dtc_weights: exit 1")

    monkeypatch.setattr(model_bench, "block_parameters", broken)
    with pytest.raises(SimulationError):
        model_bench.main()


def test_outside_signoff_the_bench_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SimulationError):
        model_bench.main()


@pytest.mark.parametrize("value", [None, "3", math.inf, True])
def test_printable_refuses_anything_but_a_finite_number(value):
    with pytest.raises(SimulationError):
        model_bench.printable("x", value)
