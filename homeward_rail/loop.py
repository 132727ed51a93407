from dataclasses import dataclass, field

import numpy as np


LOWEST_PHASE_DEG = 45


class LoopError(Exception):
    pass


@dataclass
class Margins:
    phase_margin_deg: float
    gain_margin_db: float
    crossings_hz: list = field(default_factory=list)
    crossing_margins_deg: list = field(default_factory=list)
    unity_hz: float = 0.0
    dc_gain_db: float = 0.0
    failing_hz: list = field(default_factory=list)
    peak_gain_db: float = 0.0


def _interpolate(x, y, index, target):
    """Log-frequency interpolation of y at the point where x passes target between index and index + 1."""
    share = (target - x[index]) / (x[index + 1] - x[index])
    return y[index] + share * (y[index + 1] - y[index])


def margins(frequency, loop_gain, coupling="dc"):
    """Phase and gain margin of a return ratio T.

    A loop coupled at DC ("dc") must show T positive and above 0 dB at the lowest frequency. Negative
    feedback gives T near 0 deg there, and a sign error near 180 deg, which raises, since its crossings
    would otherwise read as a large margin. The sweep must start well below the first pole for the sign
    to show.

    A loop closed through a capacitor ("ac") has no gain at DC. With negative feedback T leads by
    90 deg at the bottom of the sweep, and a sign error lags by 90 deg, which raises. Its gain rises
    through 0 dB and falls through it again, and both crossings count. Where its gain stays below 0 dB
    at every frequency the loop cannot ring, no crossing exists to read, and the margin is 180 deg
    with the peak gain printed beside it.

    The phase margin is the worst over every counted 0 dB crossing. Wherever the gain is at or above
    0 dB as the phase passes -180 deg, the margin is 0 deg minus the excess gain in dB, so such a loop
    always fails a positive limit.
    """
    if coupling not in ("dc", "ac"):
        raise LoopError(f"coupling is 'dc' or 'ac', not {coupling!r}")
    frequency = np.real(np.asarray(frequency, dtype=complex))
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.ndim != 1 or len(frequency) < 3 or len(frequency) != len(loop_gain):
        raise LoopError("need matching frequency and loop-gain vectors of three points or more")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise LoopError("frequency must rise and be positive")
    if not np.all(np.isfinite(loop_gain)) or np.any(loop_gain == 0):
        raise LoopError("loop gain holds zero or a value that is not finite")

    gain_db = 20 * np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360 * np.round(phase[0] / 360)
    peak = float(gain_db.max())
    if gain_db[-1] >= 0:
        raise LoopError(f"loop gain is still {gain_db[-1]:.1f} dB at the highest frequency: sweep further")

    if coupling == "dc":
        if loop_gain[0].real <= 0 or abs(phase[0]) > LOWEST_PHASE_DEG:
            raise LoopError(
                f"return ratio has {phase[0]:.1f} deg at the lowest frequency, not near 0 deg: "
                "the feedback is positive, or the sweep starts above the first pole"
            )
        if gain_db[0] <= 0:
            raise LoopError(f"loop gain is {gain_db[0]:.1f} dB at the lowest frequency: the loop is open or broken")
    else:
        if gain_db[0] >= 0:
            raise LoopError(f"loop gain is already {gain_db[0]:.1f} dB at the lowest frequency: start the sweep lower")
        if peak < 0:
            return Margins(180.0, -peak, [], [], 0.0, float(gain_db[0]), [], peak)
        if abs(phase[0] - 90) > LOWEST_PHASE_DEG:
            raise LoopError(
                f"return ratio has {phase[0]:.1f} deg at the lowest frequency, not near 90 deg: "
                "the feedback is positive, or the sweep starts above the lower crossing"
            )

    logf = np.log10(frequency)
    crossings, crossing_margins = [], []
    falling = (gain_db[:-1] >= 0) & (gain_db[1:] < 0)
    rising = (gain_db[:-1] < 0) & (gain_db[1:] >= 0)
    for index in np.nonzero(falling | rising if coupling == "ac" else falling)[0]:
        where = _interpolate(gain_db, logf, index, 0.0)
        crossings.append(10 ** where)
        there = _interpolate(logf, phase, index, where)
        crossing_margins.append(180 - abs(there) if coupling == "ac" else 180 + there)

    failing, gain_margins = [], []
    for turn in range(-20, 21):
        level = -180 + 360 * turn
        passes = np.nonzero((phase[:-1] - level) * (phase[1:] - level) <= 0)[0]
        for index in passes:
            if phase[index] == phase[index + 1]:
                continue
            where = _interpolate(phase, logf, index, level)
            gain_there = _interpolate(logf, gain_db, index, where)
            if gain_there >= 0:
                failing.append((10 ** where, gain_there))
            else:
                gain_margins.append(-gain_there)

    worst = min(crossing_margins)
    if failing:
        worst = min(worst, min(-gain for _, gain in failing))
    gain_margin = min(gain_margins) if gain_margins else -gain_db[-1]
    return Margins(worst, gain_margin, crossings, crossing_margins, crossings[0], gain_db[0], [place for place, _ in failing], peak)
