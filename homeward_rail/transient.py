import numpy as np


class WaveformError(Exception):
    pass


def undershoot(time, voltage, step_time, settle_before=0.5e-6, window=5e-6):
    """Drop of a regulated output below its level just before a load step, in volts.

    The level is the mean over settle_before ahead of step_time, and the drop is read over window after
    it. A waveform that only rises gives a negative result, so a swapped sign never reads as a small dip.
    """
    time, voltage = np.asarray(time, dtype=float), np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or time.ndim != 1 or np.any(np.diff(time) < 0):
        raise WaveformError("time and voltage must be matching vectors with time rising")
    before = (time >= step_time - settle_before) & (time < step_time)
    after = (time >= step_time) & (time <= step_time + window)
    if before.sum() < 2 or after.sum() < 2:
        raise WaveformError(f"the waveform does not cover {step_time:g} s with its windows")
    level = np.trapezoid(voltage[before], time[before]) / (time[before][-1] - time[before][0])
    lowest = voltage[after].min()
    if lowest < level:
        return level - lowest
    return -(voltage[after].max() - level)
