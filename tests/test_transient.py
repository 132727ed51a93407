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


def test_ring_decay_sees_the_fast_ring_under_a_slow_recovery():
    time, voltage = damped_step(0.26)
    after = np.clip(time - STEP, 0, None)
    recovering = voltage - 0.004 * np.exp(-after / 0.3e-6) * (time > STEP)
    expected = np.exp(-2 * np.pi * 0.26 / np.sqrt(1 - 0.26**2))
    assert ring_decay(time, recovering, STEP) == pytest.approx(expected, rel=0.1)


def test_monotonic_recovery_has_no_ring():
    time = np.linspace(0, 20e-6, 100001)
    voltage = 1.2 - 0.01 * np.exp(-np.clip(time - STEP, 0, None) / 50e-9) * (time > STEP)
    assert ring_decay(time, voltage, STEP) == 0.0


def test_unsettled_recovery_cannot_be_judged():
    time = np.linspace(0, 20e-6, 100001)
    voltage = 1.2 - 0.01 * np.exp(-np.clip(time - STEP, 0, None) / 5e-6) * (time > STEP)
    with pytest.raises(WaveformError):
        ring_decay(time, voltage, STEP)


def test_flat_output_cannot_be_judged():
    time = np.linspace(0, 20e-6, 100001)
    with pytest.raises(WaveformError):
        ring_decay(time, np.full_like(time, 1.2), STEP)


def sustained(frequency, amplitude=0.04):
    time = np.linspace(0, 20e-6, 200001)
    after = np.clip(time - STEP, 0, None)
    return time, 1.2 - amplitude * np.sin(2 * np.pi * frequency * after)


def failing_or_unmeasurable(time, voltage):
    try:
        return ring_decay(time, voltage, STEP) > 0.25
    except WaveformError:
        return True


@pytest.mark.parametrize("frequency", [0.8e6, 1.5e6])
def test_sustained_oscillation_fails(frequency):
    assert failing_or_unmeasurable(*sustained(frequency))
    assert ring_decay(*sustained(frequency), STEP) >= 1


def test_slow_light_damping_fails():
    time, voltage = damped_step(0.05, frequency=2e6, amplitude=0.02)
    assert failing_or_unmeasurable(time, voltage)
    assert ring_decay(time, voltage, STEP) >= np.exp(-2 * np.pi * 0.05 / np.sqrt(1 - 0.05**2))


def test_small_sustained_oscillation_after_a_damped_ring_fails():
    time, voltage = damped_step(0.3)
    after = np.clip(time - STEP, 0, None)
    voltage = voltage - 0.002 * np.sin(2 * np.pi * 1e6 * after)
    assert ring_decay(time, voltage, STEP) >= 1


def test_well_damped_main_loop_ring_passes():
    time, voltage = damped_step(0.3, frequency=0.8e6, amplitude=0.03)
    expected = np.exp(-2 * np.pi * 0.3 / np.sqrt(1 - 0.3**2))
    assert ring_decay(time, voltage, STEP) == pytest.approx(expected, rel=0.05)


def test_ring_needs_the_window():
    time, voltage = damped_step(0.2)
    with pytest.raises(WaveformError):
        ring_decay(time[time < STEP + 100e-9], voltage[time < STEP + 100e-9], STEP)
