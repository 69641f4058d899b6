import numpy as np
import pytest

from benches import logic_loop as ll

NODES = ["fb", "ckd"]


def listing(tmp_path, rows, header=True, trailer=True):
    lines = ["", "**** Results Data ****", ""]
    if header:
        lines += ["Time or Step"] + NODES + [""]
    lines += rows
    if trailer:
        lines += ["", "**** Messages ****", "", "**** Statistics ****", "Transient analysis load calls: 12"]
    path = tmp_path / "edges.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_events_states_and_times(tmp_path):
    path = listing(tmp_path, ["0.0 0s 0s", "1.5e-9 1s 0s", "2.0e-9 1s Uu", "3.0e-9 0s 1s"])
    times, states = ll.read_events(path, NODES)
    assert times == pytest.approx([0, 1.5e-9, 2e-9, 3e-9])
    assert states[:, 0].tolist() == [0, 1, 1, 0]
    assert states[:, 1].tolist() == [0, 0, -1, 1]


def test_read_events_rejects_garbled_or_missing_input(tmp_path):
    with pytest.raises(ValueError):
        ll.read_events(listing(tmp_path, ["0.0 0s 0s", "1e-9 1s"]), NODES)
    with pytest.raises(ValueError):
        ll.read_events(listing(tmp_path, ["0.0 0s 0s", "1e-9 1s 7s"]), NODES)
    with pytest.raises(ValueError):
        ll.read_events(listing(tmp_path, ["0.0 0s 0s", "1e-9 1s 0s"], header=False), NODES)
    with pytest.raises(ValueError):
        ll.read_events(listing(tmp_path, ["2e-9 0s 0s", "1e-9 1s 0s"]), NODES)
    with pytest.raises(ValueError):
        ll.read_events(listing(tmp_path, ["0.0 0s 0s"]), NODES)
    with pytest.raises(OSError):
        ll.read_events(tmp_path / "absent.txt", NODES)


def test_edges_and_state_at():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    states = np.array([0, 1, 1, 0, -1, 1])
    assert ll.rising_edges(times, states).tolist() == [1.0]
    assert ll.falling_edges(times, states).tolist() == [3.0]
    assert ll.state_at(times, states, [0.5, 1.0, 3.9]).tolist() == [0, 1, 0]
    with pytest.raises(ValueError):
        ll.state_at(times, states, [-1.0])


def test_moduli_read_before_each_fb_rise():
    # P = 9 until just after the FB edge at 10 ns, then 10 (N 25 then 26), P bits listed p3..p0
    times = np.array([0.0, 10e-9 + 1e-12])
    bits = np.array([[1, 0, 0, 1], [1, 0, 1, 0]])
    moduli = ll.moduli_at(times, bits, [2e-9, 10e-9, 18e-9])
    assert moduli.tolist() == [25, 25, 26]
    with pytest.raises(ValueError):
        ll.moduli_at(times, np.array([[1, 0, -1, 1], [1, 0, 1, 0]]), [2e-9])


def test_compared_ckd_starts_at_the_first_aligned_fb_edge():
    period = 8e-9
    fb = np.arange(6) * period + 20e-12
    ckd = np.arange(-1, 8) * period
    compared = ll.compared_ckd(ckd, fb, period)
    assert compared.tolist() == pytest.approx((np.arange(2, 6) * period).tolist())
    assert ll.compared_ckd(ckd, fb, period, first=1)[0] == pytest.approx(period)
    with pytest.raises(ValueError):
        ll.compared_ckd(ckd, fb[:3], period)
    with pytest.raises(ValueError):
        ll.compared_ckd(ckd[:2], fb, period)


def test_fb_spread_removes_modulus_and_finds_jitter():
    period = 312.5e-12
    moduli = np.array([25, 26, 25, 26, 26] * 8)
    rises = np.concatenate([[0.0], np.cumsum(moduli * period)])
    assert ll.fb_spread(rises, moduli) == pytest.approx(0.0, abs=1e-18)
    # Alternating 1 ps steps: periods move by +-1 ps, differences by 2 ps
    jitter = np.array([0.0, 1e-12] * (rises.size // 2) + [0.0] * (rises.size % 2))
    assert ll.fb_spread(rises + jitter, moduli) == pytest.approx(2e-12, rel=0.05)
    with pytest.raises(ValueError):
        ll.fb_spread(rises[:3], moduli)


def test_dco_frequency_counts_cycles():
    moduli = np.array([25, 26, 26, 25, 26] * 20)
    period = 1 / 3.2e9
    rises = np.concatenate([[1e-9], 1e-9 + np.cumsum(moduli * period)])
    assert ll.dco_frequency(rises, moduli) == pytest.approx(3.2e9, rel=1e-12)
    assert ll.dco_frequency(rises, moduli * 2) == pytest.approx(6.4e9, rel=1e-12)
    with pytest.raises(ValueError):
        ll.dco_frequency(rises[:1], moduli)
    with pytest.raises(ValueError):
        ll.dco_frequency(np.zeros(4), moduli)


def test_code_delays_take_first_crossing_of_either_waveform():
    time = np.linspace(0, 10e-9, 10001)
    first = np.where(time > 2.05e-9, 1.2, 0.0)
    second = np.where(time > 6.08e-9, 0.0, 1.2)
    delays = ll.code_delays([2e-9, 6e-9], time, [first, second], 0.6, 1e-9)
    assert delays == pytest.approx([50e-12, 80e-12], abs=2e-12)
    with pytest.raises(ValueError):
        ll.code_delays([8e-9], time, [first, second], 0.6, 1e-9)


def test_proportional_step_by_last_gear():
    # Gear 6 of 400 LSB: 6 LSB of 55 kHz at 3.2 GHz over an 8 ns cycle
    assert ll.proportional_step({"gear_stop": "6", "kp": "4", "acq_step": "400"}) == pytest.approx(0.825e-12)
    assert ll.proportional_step({"gear_stop": "0", "kp": "4", "acq_step": "400"}) == pytest.approx(55e-12)
    # Tracking: Kp units of 12 kHz
    assert ll.proportional_step({"gear_stop": "8", "kp": "4", "acq_step": "400"}) == pytest.approx(0.12e-12)


def test_deck_settings_are_read():
    text = ll.DECK.read_text()
    assert ll.deck_dtc_lsb(text) == pytest.approx(0.8e-12)
    assert ll.deck_plusargs(text)["n_frac"] == "25.6"
    assert ll.deck_plusargs(text)["dtc_offset"] == "391"
    with pytest.raises(ll.RunError):
        ll.deck_dtc_lsb(text.replace(".param dtc_lsb=", ".param lsb_of_dtc="))


def test_case_deck_sets_plusargs_corner_and_folder():
    text = ll.DECK.read_text()
    deck = ll.case_deck(text, "open", {"hold": "1"}, "1u", "slow")
    assert '"+hold=1"' in deck and '"+hold=0"' not in deck
    assert ".lib cornerMOSlv.lib mos_ss" in deck and ".temp 125" in deck and ".param vdd=1.14" in deck
    assert "build/loop_behavioural/open/slow/edges.txt" in deck
    with pytest.raises(ll.RunError):
        ll.case_deck(text, "open", {"no_such_setting": "1"}, "1u")
