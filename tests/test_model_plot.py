import json
from dataclasses import replace
from pathlib import Path

import pytest

from model import plot_noise
from model.parameters import LoopParameters

CASES = Path(__file__).resolve().parent / "cases"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def test_plot_names_its_run(tmp_path):
    params = LoopParameters.load(CASES / "model_development.json")
    named = replace(params, sources=dict(params.sources, run="development set, test only"))
    path = tmp_path / "named.json"
    named.save(path)
    output = tmp_path / "noise.png"
    assert plot_noise.main([str(path), "--output", str(output)]) == 0
    assert output.read_bytes()[:8] == PNG_SIGNATURE
    assert plot_noise.run_name(named, None) == "development set, test only"
    assert plot_noise.run_name(named, "given run") == "given run"


def test_plot_without_a_run_fails(tmp_path):
    params = LoopParameters.load(CASES / "model_development.json")
    with pytest.raises(ValueError):
        plot_noise.run_name(params, None)
    with pytest.raises(ValueError):
        plot_noise.run_name(params, "  ")


def test_plot_of_a_garbled_set_fails(tmp_path):
    good = json.loads((CASES / "model_development.json").read_text())
    good["dco_noise_dbc_1mhz"] = "quiet"
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(good))
    with pytest.raises(ValueError):
        plot_noise.main([str(path), "--run", "x", "--output", str(tmp_path / "x.png")])
    assert not (tmp_path / "x.png").exists()
