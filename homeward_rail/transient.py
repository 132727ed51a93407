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


def ring_decay(time, voltage, step_time, window=300e-9):
    """Ratio of the second to the first full swing of the ringing after a step, from 0 (none) to 1.

    A swing runs from a local minimum to the next local maximum, so a slow drift of the settling level
    largely cancels. A damped second-order ring gives exp(-2 pi zeta / sqrt(1 - zeta^2)).
    """
    time, voltage = np.asarray(time, dtype=float), np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or time.ndim != 1 or np.any(np.diff(time) <= 0):
        raise WaveformError("time and voltage must be matching vectors with time rising")
    inside = (time >= step_time) & (time <= step_time + window)
    if inside.sum() < 20 or time[-1] < step_time + window:
        raise WaveformError(f"the waveform does not cover {window:g} s after {step_time:g} s")
    part = voltage[inside]
    slope = np.sign(np.diff(part))
    slope[slope == 0] = 1
    turns = np.nonzero(slope[:-1] != slope[1:])[0] + 1
    minima = [index for index in turns if slope[index - 1] < 0]
    maxima = [index for index in turns if slope[index - 1] > 0]
    swings = []
    for low in minima:
        later = [high for high in maxima if high > low]
        if later:
            swings.append(part[later[0]] - part[low])
    if len(swings) < 2 or swings[0] <= 0:
        return 0.0
    return swings[1] / swings[0]
