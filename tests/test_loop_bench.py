import numpy as np
import pytest

from benches import loop
from benches.spice_run import SimulationError

VDD = 1.2
SUPPLY_AMPS = (0.2e-3, 0.4e-3, 0.3e-3, 0.1e-3, 7.0e-3, 2.0e-3)


def write_waves(path, errors, zero, tail=3.5e-9):
    """CKD at 125 MHz and FB offset by the given errors; early high where FB leads the BBPD's zero."""
    period = loop.T_REF
    ckd_rises = 3e-9 + period * np.arange(len(errors))
    fb_rises = ckd_rises + np.asarray(errors)
    time = np.arange(0.0, ckd_rises[-1] + tail, 2e-12)

    def clock(rises):
        phase = np.full(time.shape, np.inf)
        for rise in rises:
            phase = np.where(time >= rise, time - rise, phase)
        return np.where(phase < period / 2, VDD, 0.0)

    early = np.zeros(time.shape)
    for rise, error in zip(ckd_rises, errors):
        window = (time >= rise + 0.5e-9) & (time < rise + period)
        early[window] = VDD if error < zero else 0.0
    # pins, refbuf, dtc, bbpd, dco and mmd draw unequal currents, 10 mA in all
    currents = [np.full(time.shape, -amps) for amps in SUPPLY_AMPS]
    with open(path, "w") as handle:
        handle.write(" time v(ckd) v(fb) v(early) " + " ".join(loop.SUPPLY_CURRENTS) + "\n")
        for row in zip(time, clock(ckd_rises), clock(fb_rises), early, *currents):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def test_code_bits_are_lsb_first_and_bounded():
    assert loop.code_bits(6, 4) == [0, 1, 1, 0]
    with pytest.raises(ValueError):
        loop.code_bits(16, 4)


def test_word_from_the_environment(monkeypatch):
    monkeypatch.delenv("LOOP_WORD", raising=False)
    assert loop.frequency_word() == 25.6
    monkeypatch.setenv("LOOP_WORD", "24.96")
    assert loop.frequency_word() == 24.96
    for text in ("26.3", "24.9", "fast", ""):
        with pytest.raises(ValueError):
            loop.frequency_word(text)


def test_gear_is_the_finest_with_fifteen_spreads():
    # 60 kHz at 3.2 GHz: gear 4 (25 LSB) moves FB 3.75 ps a cycle, gear 3 7.5 ps, gear 5 (12 LSB) 1.8 ps
    assert loop.gear_step(4, 60e3, 3.2e9) == pytest.approx(3.75e-12)
    assert loop.choose_gear(0.10e-12, 60e3, 3.2e9) == 5
    assert loop.choose_gear(0.20e-12, 60e3, 3.2e9) == 4
    assert loop.choose_gear(0.26e-12, 60e3, 3.2e9) == 3
    assert loop.choose_gear(0.50e-12, 60e3, 3.2e9) == 3
    assert loop.choose_gear(0.51e-12, 60e3, 3.2e9) == 2
    assert loop.choose_gear(1.1e-12, 60e3, 3.2e9) is None


def test_gear_gives_way_when_its_first_error_cannot_be_placed():
    # spread 0.10 ps allows gears 5, 4, 3 and 2; the finest placeable one is taken
    assert loop.choose_gear(0.10e-12, 60e3, 3.2e9, placeable=lambda gear: gear != 5) == 4
    assert loop.choose_gear(0.10e-12, 60e3, 3.2e9, placeable=lambda gear: gear <= 3) == 3
    # none placeable: the finest meeting the margin, whose placement then reports the miss
    assert loop.choose_gear(0.10e-12, 60e3, 3.2e9, placeable=lambda gear: False) == 5
    # the margin still rules out the finer gears
    assert loop.choose_gear(0.26e-12, 60e3, 3.2e9, placeable=lambda gear: True) == 3
    assert loop.choose_gear(1.1e-12, 60e3, 3.2e9, placeable=lambda gear: True) is None


def test_extra_slew_cycles_of_a_misplaced_first_error():
    step = 4e-12
    wanted = loop.FLIP_LATE + loop.START_STEPS * step
    assert loop.extra_cycles(wanted, step) == 0
    assert loop.extra_cycles(wanted - 10e-12, step) == 0
    # 48 ps beyond its place is 12 steps of 4 ps, 24 ps at 2 ps steps is 12 as well
    assert loop.extra_cycles(wanted + 48e-12, step) == 12
    assert loop.extra_cycles(loop.FLIP_LATE + loop.START_STEPS * 2e-12 + 24e-12, 2e-12) == 12


def test_start_placed_by_trim_and_offset():
    # 3.2 GHz (312.5 ps a period), 0.5 ps DTC LSB: FB 350 ps early needs two periods less 225 ps of CKD delay
    trim, offset, error = loop.place_start(-350e-12, 50e-12, 3.2e9, 0.5e-12, 800)
    assert (trim, offset) == (2, 450)
    assert error == pytest.approx(50e-12)
    # the trim stops at three periods, so FB 1100 ps early is placed as late as it can be
    trim, offset, error = loop.place_start(-1100e-12, 50e-12, 3.2e9, 0.5e-12, 800)
    assert (trim, offset) == (3, 0)
    assert error == pytest.approx(-162.5e-12)
    # a low top code keeps the offset from clipping the DTC, at the price of a later first error
    trim, offset, error = loop.place_start(-350e-12, 50e-12, 3.2e9, 0.5e-12, 300)
    assert (trim, offset) == (2, 300)
    assert error == pytest.approx(125e-12)
    # FB late of its place needs a negative trim
    trim, offset, error = loop.place_start(400e-12, 50e-12, 3.2e9, 0.5e-12, 800)
    assert (trim, offset) == (-1, 75)
    assert error == pytest.approx(50e-12)


def test_pilot_reads_drift_zero_and_start(tmp_path):
    errors = (60 - 8 * np.arange(14)) * 1e-12
    waves = tmp_path / "waves.txt"
    write_waves(waves, errors, 21e-12)
    pilot = loop.open_loop({"vdd": VDD}, waves, 25.6 * loop.F_REF)
    assert pilot["drift"] == pytest.approx(-8e-12, abs=0.1e-12)
    # the first compared edge lies START_CYCLES after the first FB edge
    assert pilot["start"] == pytest.approx(60e-12, abs=1.5e-12)
    assert pilot["zero"] == pytest.approx(24e-12, abs=4.5e-12)
    assert pilot["zero_seen"]


def test_reference_offsets_follow_each_ckd_edge():
    rises = 2e-9 + loop.T_REF * np.arange(6) + np.array([0, 3, -2, 0, 5, -4]) * 1e-12
    ckd = rises[[1, 2, 4]] + 1.2e-9
    assert loop.reference_offsets(ckd, rises) == pytest.approx(np.array([3, -2, 5]) * 1e-12)
    with pytest.raises(SimulationError):
        loop.reference_offsets(rises[:1] - 1e-9, rises)


def test_closed_loop_locks_on_its_own_lock_point(tmp_path):
    errors = np.concatenate([np.linspace(60e-12, 26e-12, 6), 24e-12 + np.tile([1.5e-12, -1.5e-12], 16)])
    waves = tmp_path / "waves.txt"
    write_waves(waves, errors, 24e-12)
    # every reference edge 2 ps late
    rises = 2e-9 + 2e-12 + loop.T_REF * np.arange(45)
    result = loop.closed_loop({"vdd": VDD}, waves, 6e-12, rises)
    assert result["locked"] == 1
    assert result["hold_cycles"] >= loop.HOLD_CYCLES
    assert result["lock_point_ps"] == pytest.approx(24.0, abs=0.5)
    assert result["power_w"] == pytest.approx(12e-3, rel=1e-3)
    names = ("pins", *loop.SUPPLY_BLOCKS)
    assert list(result["block_power_w"]) == list(names)
    for name, amps in zip(names, SUPPLY_AMPS):
        assert result["block_power_w"][name] == pytest.approx(amps * VDD, rel=1e-3)
    assert result["error"].size == result["signs"].size == result["reference_offsets"].size
    assert result["reference_offsets"] == pytest.approx(np.full(result["error"].size, 2e-12))
    first = result["error"][0] * 1e12
    assert first == pytest.approx(39.6, abs=2.0)
    assert result["first_error_ps"] == pytest.approx(first + 2.0 - result["lock_point_ps"])


def test_deck_ends_once_the_last_decision_is_in(tmp_path):
    rises = 2e-9 + loop.T_REF * np.arange(10)
    stop = loop.deck_stop(rises, 2.2e-9)
    assert stop - rises[-1] == pytest.approx(2.2e-9 + loop.DECISION_WAIT + 0.5e-9)
    assert stop - rises[-1] < loop.T_REF

    # the last CKD edge counts only with its decision inside the run
    errors = np.full(8, 20e-12)
    for tail, count in ((loop.DECISION_WAIT + 0.1e-9, 8), (loop.DECISION_WAIT - 0.1e-9, 7)):
        waves = tmp_path / f"waves_{count}.txt"
        write_waves(waves, errors, 0.0, tail=tail)
        _, _, ckd_rises, _, signs = loop.edges({"vdd": VDD}, waves)
        assert ckd_rises.size == signs.size == count


def test_missing_waves_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        loop.open_loop({"vdd": VDD}, tmp_path / "missing.txt", 25.6 * loop.F_REF)
