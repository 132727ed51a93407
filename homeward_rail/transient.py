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


def _turning_points(voltage, floor):
    """Indices of the alternating extremes that stand more than floor clear of the next reversal."""
    turns = []
    high = low = 0
    rising = None
    for index, value in enumerate(voltage):
        if value > voltage[high]:
            high = index
        if value < voltage[low]:
            low = index
        if rising is not False and voltage[high] - value > floor:
            turns.append(high)
            rising, low = False, index
        elif rising is not True and value - voltage[low] > floor:
            turns.append(low)
            rising, high = True, index
    return turns


def ring_decay(time, voltage, step_time, window=6e-6, floor=0.5e-3, tail=1.5e-6):
    """Worst ratio of a ring swing to the largest swing before it, after a step, from 0 (none) upwards.

    A swing runs from a local minimum to the next local maximum, and both must stand more than floor
    clear of their neighbours, so numerical noise makes no swing. A damped second-order ring gives
    exp(-2 pi zeta / sqrt(1 - zeta^2)). The window spans several periods of the main loop.

    The result is at least 1 when the last tail of the window still moves by more than floor about its
    straight-line fit, so a sustained oscillation fails whatever its first swing. With fewer than two
    swings the result is 0 only for a response that left its level and settled within floor over the
    tail; anything else cannot be judged and raises.
    """
    time, voltage = np.asarray(time, dtype=float), np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or time.ndim != 1 or np.any(np.diff(time) <= 0):
        raise WaveformError("time and voltage must be matching vectors with time rising")
    if not 0 < tail < window or floor <= 0:
        raise WaveformError("the tail must lie inside the window, and the floor must be positive")
    inside = (time >= step_time) & (time <= step_time + window)
    if inside.sum() < 20 or time[-1] < step_time + window:
        raise WaveformError(f"the waveform does not cover {window:g} s after {step_time:g} s")
    part, moments = voltage[inside], time[inside]

    # SETTLED TAIL
    last = moments >= step_time + window - tail
    if last.sum() < 10:
        raise WaveformError(f"the last {tail:g} s of the window hold too few points")
    slope, offset = np.polyfit(moments[last] - moments[last][0], part[last], 1)
    residual = part[last] - (offset + slope * (moments[last] - moments[last][0]))
    ripple = np.ptp(residual)
    drift = np.ptp(part[last])

    # SWINGS
    turns = _turning_points(part, floor)
    swings = [part[high] - part[low] for low, high in zip(turns, turns[1:]) if part[high] > part[low]]
    if len(swings) >= 2:
        decay = max(later / max(swings[:number]) for number, later in enumerate(swings[1:], 1))
        return max(decay, 1.0) if ripple > floor else decay

    if np.ptp(part) <= floor:
        raise WaveformError(f"the step moves the output by no more than the {floor:g} V floor")
    if drift > floor:
        raise WaveformError(
            f"fewer than two swings above {floor:g} V and the output still moves {drift:g} V over the last {tail:g} s"
        )
    return 0.0
