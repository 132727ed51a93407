import numpy as np
import pytest
from scipy.optimize import brentq

from homeward_rail.loop import LoopError, margins

FREQUENCY = np.logspace(0, 10, 4001)


def response(function):
    return function(2j * np.pi * FREQUENCY)


def two_pole(s, gain, first, second):
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_two_pole_loop_of_45_degrees():
    first, second = 10.0, 1e6
    gain = np.sqrt(2) * np.sqrt(1 + (second / first) ** 2)
    expected = 135 - np.degrees(np.arctan(second / first))
    found = margins(FREQUENCY, response(lambda s: two_pole(s, gain, first, second)))
    assert found.phase_margin_deg == pytest.approx(expected, abs=0.05)
    assert expected == pytest.approx(45, abs=0.01)
    assert found.unity_hz == pytest.approx(second, rel=0.01)
    assert len(found.crossings_hz) == 1


def test_second_crossing_sets_the_margin():
    def peaked(s):
        resonance, quality = 2 * np.pi * 20e6, 4.0
        shelf = 0.5 * resonance**2 / (s**2 + s * resonance / quality + resonance**2)
        return two_pole(s, 1e3, 1e3, 200e6) + shelf

    values = response(peaked)
    found = margins(FREQUENCY, values)

    magnitude = lambda f: abs(peaked(2j * np.pi * f)) - 1
    grid = np.logspace(0, 10, 200001)
    sign = np.sign(np.abs(peaked(2j * np.pi * grid)) - 1)
    places = [brentq(magnitude, grid[i], grid[i + 1]) for i in np.nonzero(sign[:-1] > sign[1:])[0]]
    phase = np.degrees(np.unwrap(np.angle(peaked(2j * np.pi * grid))))
    expected = [180 + np.interp(np.log10(place), np.log10(grid), phase) for place in places]

    assert len(places) >= 2
    assert len(found.crossings_hz) == len(places)
    assert found.crossings_hz == pytest.approx(places, rel=0.01)
    assert found.crossing_margins_deg == pytest.approx(expected, abs=0.2)
    assert found.phase_margin_deg == pytest.approx(min(expected), abs=0.2)
    assert found.phase_margin_deg < found.crossing_margins_deg[0]


def test_gain_above_unity_at_minus_180_fails():
    def three_pole(s):
        return 1e3 / (1 + s / (2 * np.pi * 1e3)) ** 3

    found = margins(FREQUENCY, response(three_pole))
    assert found.phase_margin_deg < 0
    assert found.failing_hz


def test_gain_margin_of_three_pole_loop():
    def three_pole(s):
        return 4 / (1 + s / (2 * np.pi * 1e3)) ** 3

    found = margins(FREQUENCY, response(three_pole))
    assert found.gain_margin_db == pytest.approx(20 * np.log10(8 / 4), abs=0.05)


def test_open_loop_and_short_sweep_fail():
    with pytest.raises(LoopError):
        margins(FREQUENCY, 0.5 / (1 + 1j * FREQUENCY / 1e3))
    with pytest.raises(LoopError):
        margins(FREQUENCY[:100], 1e6 / (1 + 1j * FREQUENCY[:100] / 1e3))


def test_positive_feedback_fails():
    values = -response(lambda s: two_pole(s, 1e3, 10.0, 1e6))
    with pytest.raises(LoopError, match="positive"):
        margins(FREQUENCY, values)


def test_sweep_from_above_the_first_pole_fails():
    values = response(lambda s: two_pole(s, 1e5, 0.01, 1e6))
    with pytest.raises(LoopError):
        margins(FREQUENCY, values)


# LOOPS CLOSED THROUGH A CAPACITOR

def band_pass(s, gain, low, high, third):
    return gain * (s / (2 * np.pi * low)) / ((1 + s / (2 * np.pi * low)) * (1 + s / (2 * np.pi * high)) * (1 + s / (2 * np.pi * third)))


def test_band_pass_loop_counts_both_crossings():
    def loop(s):
        return band_pass(s, 10.0, 1e3, 1e6, 3e6)

    found = margins(FREQUENCY, response(loop), coupling="ac")

    grid = np.logspace(0, 10, 200001)
    magnitude = lambda f: abs(loop(2j * np.pi * f)) - 1
    sign = np.sign(np.abs(loop(2j * np.pi * grid)) - 1)
    places = [brentq(magnitude, grid[i], grid[i + 1]) for i in np.nonzero(sign[:-1] != sign[1:])[0]]
    phase = np.degrees(np.unwrap(np.angle(loop(2j * np.pi * grid))))
    expected = [180 - abs(np.interp(np.log10(place), np.log10(grid), phase)) for place in places]

    assert len(places) == 2
    assert found.crossings_hz == pytest.approx(places, rel=0.01)
    assert found.crossing_margins_deg == pytest.approx(expected, abs=0.2)
    assert found.phase_margin_deg == pytest.approx(min(expected), abs=0.2)
    assert found.peak_gain_db == pytest.approx(20 * np.log10(np.abs(response(loop)).max()), abs=0.01)


def test_band_pass_loop_under_unity_reads_180_degrees():
    found = margins(FREQUENCY, response(lambda s: band_pass(s, 0.3, 1e3, 1e6, 3e6)), coupling="ac")
    assert found.phase_margin_deg == 180
    assert not found.crossings_hz
    assert found.peak_gain_db < 0
    assert found.gain_margin_db == pytest.approx(-found.peak_gain_db)


def test_band_pass_loop_ringing_above_unity_fails():
    def loop(s):
        resonance = 2 * np.pi * 5e6
        return band_pass(s, 30.0, 1e3, 1e9, 2e9) * resonance**2 / (s**2 + s * resonance / 5 + resonance**2)

    found = margins(FREQUENCY, response(loop), coupling="ac")
    assert found.phase_margin_deg < 45


def test_band_pass_positive_feedback_fails():
    values = -response(lambda s: band_pass(s, 10.0, 1e3, 1e6, 3e6))
    with pytest.raises(LoopError, match="positive"):
        margins(FREQUENCY, values, coupling="ac")
