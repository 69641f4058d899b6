import numpy as np
import pytest

from benches import loop

VDD = 1.2


def write_waves(path, errors, zero):
    """CKD at 125 MHz and FB offset by the given errors; early high where FB leads the BBPD's zero."""
    period = loop.T_REF
    ckd_rises = 3e-9 + period * np.arange(len(errors))
    fb_rises = ckd_rises + np.asarray(errors)
    time = np.arange(0.0, ckd_rises[-1] + 3.5e-9, 2e-12)

    def clock(rises):
        phase = np.full(time.shape, np.inf)
        for rise in rises:
            phase = np.where(time >= rise, time - rise, phase)
        return np.where(phase < period / 2, VDD, 0.0)

    early = np.zeros(time.shape)
    for rise, error in zip(ckd_rises, errors):
        window = (time >= rise + 0.5e-9) & (time < rise + period)
        early[window] = VDD if error < zero else 0.0
    current = np.full(time.shape, -10e-3)
    with open(path, "w") as handle:
        handle.write(" time v(ckd) v(fb) v(early) i(vdd)\n")
        for row in zip(time, clock(ckd_rises), clock(fb_rises), early, current):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def test_code_bits_are_lsb_first_and_bounded():
    assert loop.code_bits(6, 4) == [0, 1, 1, 0]
    with pytest.raises(ValueError):
        loop.code_bits(16, 4)


def test_pilot_reads_drift_zero_and_start(tmp_path):
    errors = (60 - 8 * np.arange(14)) * 1e-12
    waves = tmp_path / "waves.txt"
    write_waves(waves, errors, 21e-12)
    pilot = loop.open_loop({"vdd": VDD}, waves)
    assert pilot["drift"] == pytest.approx(-8e-12, abs=0.1e-12)
    assert pilot["start"] == pytest.approx(60e-12, abs=1.5e-12)
    assert pilot["zero"] == pytest.approx(24e-12, abs=4.5e-12)
    assert pilot["zero_seen"]


def test_closed_loop_locks_on_its_own_lock_point(tmp_path):
    errors = np.concatenate([np.linspace(60e-12, 26e-12, 12), 24e-12 + np.tile([1.5e-12, -1.5e-12], 14)])
    waves = tmp_path / "waves.txt"
    write_waves(waves, errors, 24e-12)
    result = loop.closed_loop({"vdd": VDD}, waves, 6e-12)
    assert result["locked"] == 1
    assert result["lock_point_ps"] == pytest.approx(24.0, abs=0.5)
    assert result["power_w"] == pytest.approx(12e-3, rel=1e-3)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        loop.open_loop({"vdd": VDD}, tmp_path / "missing.txt")
