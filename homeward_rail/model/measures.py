import numpy as np

from . import ModelError
from .decks import STEP_DOWN, STEP_UP, STOP


def average(time, signal, start, stop):
    """Time average over [start, stop], as ngspice's meas avg takes it."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time[0] > start or time[-1] < stop or stop <= start:
        raise ModelError(f"the waveform does not cover {start:g} to {stop:g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return np.trapezoid(levels, points) / (stop - start)


def extreme(time, signal, start, stop, pick):
    inside = (time >= start) & (time <= stop)
    if time[0] > start or time[-1] < stop or inside.sum() < 2:
        raise ModelError(f"the waveform holds too few points in {start:g} to {stop:g} s")
    return pick(signal[inside])


def step_figures(time, vout, step_up=STEP_UP, step_down=STEP_DOWN, stop=STOP):
    """Undershoot and overshoot in volts, by default in the windows of benches/loadstep.sp."""
    time, vout = np.asarray(time, dtype=float), np.asarray(vout, dtype=float)
    if time.shape != vout.shape or time.ndim != 1 or np.any(np.diff(time) < 0):
        raise ModelError("time and VOUT must be matching vectors with time rising")
    before = average(time, vout, step_up - 2e-6, step_up)
    lowest = extreme(time, vout, step_up, step_down, np.min)
    high = average(time, vout, step_down - 2e-6, step_down)
    highest = extreme(time, vout, step_down, stop, np.max)
    return before - lowest, highest - high


def first_crossing(time, signal, level, after=0.0):
    """First time after `after` at which signal rises through level, interpolated."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    above = signal >= level
    for index in range(1, len(time)):
        if time[index] > after and above[index] and not above[index - 1]:
            share = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
            return time[index - 1] + share * (time[index] - time[index - 1])
    raise ModelError(f"the signal never rises through {level:g} after {after:g} s")


def mean_delay(time, signal, final, after):
    """Area above signal / final from `after` to the end: the delay of a step to final that carries the same charge."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if final <= 0 or not time[0] <= after < time[-1]:
        raise ModelError(f"no delay can be taken towards {final:g} from {after:g} s")
    inside = time > after
    points = np.concatenate(([after], time[inside]))
    shortfall = 1 - np.concatenate(([np.interp(after, time, signal)], signal[inside])) / final
    return np.trapezoid(shortfall, points)


def wake_time(time, vout, pg, en, vin):
    """EN at half VIN to the last time VOUT stands outside 2% of its settled level or PG is low, as benches/wakeup.sp."""
    time = np.asarray(time, dtype=float)
    vin_settled = average(time, vin, 25e-6, 30e-6)
    vout_settled = average(time, vout, 25e-6, 30e-6)
    enable = first_crossing(time, en, vin_settled / 2)
    bad = (np.abs(np.asarray(vout) - vout_settled) > 0.02 * vout_settled) | (np.asarray(pg) < vin_settled / 2)
    last = time[bad].max() if bad.any() else enable
    if last >= 24e-6:
        raise ModelError(f"VOUT or PG is still unsettled at {last * 1e6:.2f} us")
    if not 1.1 < vout_settled < 1.3:
        raise ModelError(f"VOUT settles at {vout_settled:.3f} V, not near 1.2 V")
    return last - enable


def check_bias(time, probe):
    """Refuse a wake-up whose bias probe reads current before EN or none once settled, as benches/wakeup.sp does."""
    before = abs(average(time, probe, 0.5e-6, 1.5e-6))
    settled = abs(average(time, probe, 25e-6, 30e-6))
    if before >= 0.1e-6 or settled <= 1e-6:
        raise ModelError(f"the bias probe reads {before * 1e6:.3f} uA before EN and {settled * 1e6:.3f} uA settled")


def error_pct(model, transistors):
    if transistors <= 0:
        raise ModelError(f"the transistors' figure is {transistors:.3g}, so no error against it can be taken")
    return abs(model - transistors) / transistors * 100


def arm_delay(time, ready, current, supply):
    """Ready rising through half the supply to the release output's current reaching half its final level."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    edge = first_crossing(time, ready, supply / 2)
    final = average(time, current, time[-1] - 10e-6, time[-1])
    before = np.abs(current[time < edge]).max(initial=0.0)
    if final <= 0 or before > 0.01 * final:
        raise ModelError(f"the release output carries {before * 1e6:.2f} uA before ready and {final * 1e6:.2f} uA after")
    return first_crossing(time, current, final / 2, edge) - edge


def edges(time, signal):
    """Each ramp of a piecewise-linear signal: its start, its stop, the next ramp's start and its sign."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    moving = np.abs(np.diff(signal)) > 1e-6
    starts = [index for index in range(len(moving)) if moving[index] and (index == 0 or not moving[index - 1])]
    found = []
    for number, index in enumerate(starts):
        end = starts[number + 1] if number + 1 < len(starts) else len(time) - 1
        stop = index + np.argmin(moving[index:end]) if not moving[end - 1] else end
        found.append((time[index], time[stop], time[end], float(np.sign(signal[index + 1] - signal[index]))))
    return found
