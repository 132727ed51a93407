import numpy as np
import pytest

from homeward_rail.transient import WaveformError, undershoot

TIME = np.linspace(0, 20e-6, 20001)
STEP = 10e-6


def dip(depth):
    after = np.clip(TIME - STEP, 0, None)
    shape = (after / 0.3e-6) * np.exp(1 - after / 0.3e-6)
    return 1.2 - depth * shape


def test_known_undershoot():
    assert undershoot(TIME, dip(0.080), STEP) == pytest.approx(0.080, abs=1e-4)


def test_overshoot_is_not_an_undershoot():
    rising = 2.4 - dip(0.080)
    assert undershoot(TIME, rising, STEP) == pytest.approx(-0.080, abs=1e-4)


def test_level_is_taken_before_the_step():
    shifted = dip(0.050) + np.where(TIME > STEP + 5e-6, 0.2, 0.0)
    assert undershoot(TIME, shifted, STEP, window=4e-6) == pytest.approx(0.050, abs=1e-4)


def test_waveform_must_cover_the_step():
    with pytest.raises(WaveformError):
        undershoot(TIME[:5000], dip(0.08)[:5000], STEP)
    with pytest.raises(WaveformError):
        undershoot(TIME, dip(0.08)[:-1], STEP)
