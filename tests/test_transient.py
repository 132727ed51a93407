import numpy as np
import pytest

from homeward_rail.transient import WaveformError, ring_decay, undershoot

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


def damped_step(zeta, frequency=25e6, amplitude=0.015):
    time = np.linspace(0, 20e-6, 100001)
    after = np.clip(time - STEP, 0, None)
    omega = 2 * np.pi * frequency
    sigma = zeta * omega / np.sqrt(1 - zeta**2)
    ring = amplitude * np.exp(-sigma * after) * np.sin(omega * after)
    return time, 1.2 - np.where(time > STEP, ring, 0.0)


def test_ring_decay_of_known_damping():
    for zeta in (0.1, 0.3):
        time, voltage = damped_step(zeta)
        expected = np.exp(-2 * np.pi * zeta / np.sqrt(1 - zeta**2))
        assert ring_decay(time, voltage, STEP) == pytest.approx(expected, rel=0.02)


def test_ring_decay_ignores_a_slow_drift():
    time, voltage = damped_step(0.2)
    drifted = voltage + 2e3 * np.clip(time - STEP, 0, None)
    expected = np.exp(-2 * np.pi * 0.2 / np.sqrt(1 - 0.2**2))
    assert ring_decay(time, drifted, STEP) == pytest.approx(expected, rel=0.1)


def test_monotonic_recovery_has_no_ring():
    time = np.linspace(0, 20e-6, 100001)
    voltage = 1.2 - 0.01 * np.exp(-np.clip(time - STEP, 0, None) / 50e-9) * (time > STEP)
    assert ring_decay(time, voltage, STEP) == 0.0


def test_ring_needs_the_window():
    time, voltage = damped_step(0.2)
    with pytest.raises(WaveformError):
        ring_decay(time[time < STEP + 100e-9], voltage[time < STEP + 100e-9], STEP)
