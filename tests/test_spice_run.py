import pytest

from benches import spice_run


def test_printed_values_reads_figures_only():
    output = "No. of Data Rows : 2021\nf_ckv = 3.2e9\n  delay = -1.5e-12 \nnote: a = b\n"
    assert spice_run.printed_values(output) == {"f_ckv": 3.2e9, "delay": -1.5e-12}


def test_kit_subcircuits_skips_defined_and_refuses_unknown():
    text = spice_run.kit_subcircuits(["sg13g2_inv_1", "sg13g2_buf_1"], ".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n")
    assert ".subckt sg13g2_inv_1 " in text
    assert "sg13g2_buf_1" not in text
    with pytest.raises(spice_run.SimulationError):
        spice_run.kit_subcircuits(["nokit_inv_1"])


def test_run_deck_fails_without_done_marker(tmp_path):
    deck = "empty deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice_run.SimulationError):
        spice_run.run_deck(tmp_path, "nodone", deck)


def test_run_deck_returns_output(tmp_path):
    deck = 'divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet vb = v(b)\necho "vb = $&vb"\necho hemclock_done\n.endc\n.end\n'
    output, cpu = spice_run.run_deck(tmp_path, "divider", deck)
    assert spice_run.printed_values(output)["vb"] == pytest.approx(0.75)
    assert cpu >= 0


def test_corner_needs_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(spice_run.SimulationError):
        spice_run.corner()
