import math

import numpy as np
from scipy.optimize import brentq, least_squares

from . import ModelError
from .measures import average, edges

# FIT BOUNDS
# Each is the largest rms relative error a fit may leave before the bench fails.
PASS_RESIDUAL = 0.05
SLEW_RESIDUAL = 0.10
POLE_RESIDUAL = 0.05
LAG_RESIDUAL = 0.05
GATE_RESIDUAL = 0.03
MILLER_RESIDUAL = 0.02
FEEDFORWARD_RESIDUAL = 0.10

# FIT BANDS
# The loop crosses unity near 1 MHz. The amplifier's delay from VOUT, through the divider's spread
# capacitance and the fold, fits two equal poles up to 8 MHz. The buffer fits one pole up to 30 MHz,
# and the Miller network reads as a resistor and capacitor up to 10 MHz, above which Rz's own spread
# capacitance shows.
BUFFER_TOP = 30e6
MILLER_TOP = 10e6
LAG_TOP = 8e6


def check_fit(what, found, error, bound):
    """Raise unless the least-squares fit converged within its bound."""
    if not found.success or not error <= bound:
        raise ModelError(f"the {what} fit leaves {error * 100:.1f}% rms against a bound of {bound * 100:.0f}%")


def softplus(x):
    return np.logaddexp(0, x)


def pass_current(vsg, vsd, k, vth, n, theta, lam, thermal_voltage):
    """The pass current of model/homeward_rail.va."""
    scale = 2 * n * thermal_voltage
    forward = softplus((vsg - vth) / scale)
    reverse = softplus((vsg - vth - n * vsd) / scale)
    return k * scale**2 * (forward**2 - reverse**2) * (1 + lam * np.sqrt(vsd**2 + 0.01)) / (1 + theta * scale * forward)


def fit_pass(vsg, vsd, current, thermal_voltage, lowest=2e-6, highest=30e-3):
    """Least-squares fit of the pass current on a log scale; returns the parameters and the rms relative error."""
    vsg, vsd, current = (np.asarray(value, dtype=float) for value in (vsg, vsd, current))
    if not (vsg.shape == vsd.shape == current.shape) or vsg.ndim != 1:
        raise ModelError("the pass sweep vectors differ in length")
    used = (current >= lowest) & (current <= highest)
    if used.sum() < 10 or current[used].max() < 0.5 * highest:
        raise ModelError("the pass sweep does not span the currents the load step needs")
    vsg, vsd, current = vsg[used], vsd[used], current[used]

    def residual(x):
        return np.log(pass_current(vsg, vsd, *x, thermal_voltage) / current)

    middle = np.argmin(np.abs(current - 1e-3))
    start = [0.1, vsg[middle] - 0.1, 1.3, 0.3, 0.05]
    found = least_squares(residual, start, bounds=([1e-4, -0.5, 1.0, 0.0, 0.0], [100, 1.5, 3.0, 10.0, 1.0]),
                          x_scale=[0.1, 0.1, 0.1, 0.1, 0.01])
    error = float(np.sqrt(np.mean(np.expm1(found.fun) ** 2)))
    check_fit("pass", found, error, PASS_RESIDUAL)
    k, vth, n, theta, lam = found.x
    return {"pass_k": k, "pass_vth": vth, "pass_n": n, "pass_theta": theta, "pass_lambda": lam}, error


def fit_slew(difference, current, gm):
    """Fit i0 + islew * tanh(gm * (v - v0) / islew) with gm held; returns islew and the rms residual over half the span."""
    difference, current = np.asarray(difference, dtype=float), np.asarray(current, dtype=float)
    if difference.shape != current.shape or len(difference) < 10:
        raise ModelError("the slew sweep vectors differ in length or are too short")
    span = 0.5 * (current.max() - current.min())
    if span <= 0:
        raise ModelError("the amplifier current does not move with its input")

    def residual(x):
        offset, islew, centre = x
        return (offset + islew * np.tanh(gm * (difference - centre) / islew) - current) / span

    # islew stays positive, so an amplifier whose current falls as its input rises leaves a large residual.
    found = least_squares(residual, [0.0, span, 0.0], bounds=([-span, 0.01 * span, -0.2], [span, 100 * span, 0.2]),
                          x_scale=[span, span, 1e-3])
    error = float(np.sqrt(np.mean(found.fun**2)))
    islew = found.x[1]
    check_fit("slew", found, error, SLEW_RESIDUAL)
    return islew, error


def fit_pole(frequency, transfer, top):
    """Fit gain / (1 + j f / pole) below top; returns gain, pole in Hz and the rms relative error."""
    frequency, transfer = np.asarray(frequency, dtype=float), np.asarray(transfer, dtype=complex)
    used = frequency <= top
    if used.sum() < 5:
        raise ModelError("the buffer sweep holds too few points")
    frequency, transfer = frequency[used], transfer[used]

    start = np.array([abs(transfer[0]), frequency[np.argmin(np.abs(np.abs(transfer) - abs(transfer[0]) / math.sqrt(2)))]])

    def residual(x):
        gain, pole = x * start
        error = gain / (1 + 1j * frequency / pole) / transfer - 1
        return np.concatenate((error.real, error.imag))

    found = least_squares(residual, [1.0, 1.0], bounds=([0.1, 1e-3], [10, 1e3]))
    error = float(np.sqrt(np.mean(found.fun**2) * 2))
    check_fit("buffer pole", found, error, POLE_RESIDUAL)
    gain, pole = found.x * start
    return gain, pole, error


def gate_capacitance(vsg, low, high, centre, width):
    """The gate-source capacitance of model/homeward_rail.va, which rises from low to high as the channel forms."""
    return low + (high - low) / (1 + np.exp(-(vsg - centre) / width))


def fit_gate(vsg, capacitance):
    """Least-squares fit of gate_capacitance; returns its parameters and the rms relative error."""
    vsg, capacitance = np.asarray(vsg, dtype=float), np.asarray(capacitance, dtype=float)
    if vsg.shape != capacitance.shape or len(vsg) < 6 or np.any(capacitance <= 0):
        raise ModelError("the gate capacitance points are too few or not positive")
    scale = capacitance.max()
    start = np.array([capacitance.min() / scale, 1.0, vsg[np.argmin(np.abs(capacitance - capacitance.mean()))], 0.05])

    def residual(x):
        return gate_capacitance(vsg, x[0] * scale, x[1] * scale, x[2], x[3]) / capacitance - 1

    found = least_squares(residual, start, bounds=([0, 0, -1, 0.005], [2, 2, 2, 1]))
    error = float(np.sqrt(np.mean(found.fun**2)))
    check_fit("gate capacitance", found, error, GATE_RESIDUAL)
    low, high, centre, width = found.x
    return {"c_gate_low": low * scale, "c_gate_high": high * scale, "c_gate_centre": centre, "c_gate_width": width}, error


def fit_lag(frequency, transfer, top):
    """Fit two equal lags, 1 / (1 + j 2 pi f tau / 2)^2, to transfer over its low-frequency value, below top.

    Returns tau and the rms relative error.
    """
    frequency, transfer = np.asarray(frequency, dtype=float), np.asarray(transfer, dtype=complex)
    if frequency.shape != transfer.shape or frequency[0] <= 0:
        raise ModelError("the amplifier sweep vectors differ in length")
    used = frequency <= top
    if used.sum() < 5:
        raise ModelError("the amplifier sweep holds too few points")
    normal = transfer[used] / transfer[0]
    omega = 2 * np.pi * frequency[used]
    # Two equal poles give -45 deg where omega tau / 2 is tan(22.5 deg).
    half = np.argmin(np.abs(np.angle(normal) + np.pi / 4))
    start = 2 * math.tan(np.pi / 8) / omega[half]

    def residual(x):
        error = 1 / (1 + 0.5j * omega * x[0] * start) ** 2 / normal - 1
        return np.concatenate((error.real, error.imag))

    found = least_squares(residual, [1.0], bounds=([1e-3], [1e3]))
    error = float(np.sqrt(np.mean(found.fun**2) * 2))
    check_fit("amplifier delay", found, error, LAG_RESIDUAL)
    return found.x[0] * start, error


def fit_series_rc(frequency, impedance):
    """Fit R + 1 / (j 2 pi f C); returns R, C and the rms relative error."""
    frequency, impedance = np.asarray(frequency, dtype=float), np.asarray(impedance, dtype=complex)
    if frequency.shape != impedance.shape or len(frequency) < 3:
        raise ModelError("the Miller sweep holds too few points")
    omega = 2 * np.pi * frequency
    start = np.array([max(impedance[-1].real, 1.0), max(-1 / (omega[0] * impedance[0].imag), 1e-15)])

    # Both unknowns are fitted as multiples of their first guess, which keeps the problem well scaled.
    def residual(x):
        resistance, capacitance = x * start
        error = (resistance + 1 / (1j * omega * capacitance)) / impedance - 1
        return np.concatenate((error.real, error.imag))

    found = least_squares(residual, [1.0, 1.0], bounds=([1e-3, 1e-3], [1e3, 1e3]))
    error = float(np.sqrt(np.mean(found.fun**2) * 2))
    check_fit("Miller", found, error, MILLER_RESIDUAL)
    resistance, capacitance = found.x * start
    return resistance, capacitance, error


def bleed_knee(ratio, low=0.3, high=1.2):
    """The knee k with tanh(low / k) / tanh(high / k) equal to ratio, the bleed's current at low against high volts."""
    if not 0 < ratio < 1:
        raise ModelError(f"the bleed current at {low} V is {ratio:.3f} of that at {high} V, outside 0 to 1")

    def share(knee):
        return math.tanh(low / knee) / math.tanh(high / knee) - ratio

    lower, upper = 1e-3, 10.0
    if share(lower) * share(upper) > 0:
        raise ModelError("no bleed knee gives that ratio")
    return brentq(share, lower, upper)


def enable_tau(lockout, bias):
    """Time constant of the enable state, which passes the gating point of 0.9 after lock-out plus bias start-up."""
    if lockout < 0 or bias <= 0:
        raise ModelError("the lock-out delay and the bias start-up must be positive")
    return (lockout + bias) / math.log(10)


# LINE FEED-FORWARD

def feedforward_current(slope, cff, sink):
    """The feed-forward's settled current into the amplifier output while VIN moves at slope."""
    return np.minimum(cff * np.asarray(slope, dtype=float), sink)


def fit_feedforward(time, vin, current):
    """Fit Cff, its sink and the feed node's slope to the amplifier output's current over VIN's ramps.

    Each ramp gives the current near its end less the rest current, taken at the ramp's level between
    the rests before and after it. Returns the parameters and the rms relative error of those currents.
    """
    time, vin, current = (np.asarray(value, dtype=float) for value in (time, vin, current))
    if not time.shape == vin.shape == current.shape or np.any(np.diff(time) <= 0):
        raise ModelError("the feed-forward's vectors differ in length or time does not rise")
    ramps = edges(time, vin)
    if len(ramps) < 4 or {sign for *_, sign in ramps} != {-1.0, 1.0}:
        raise ModelError("the feed-forward's run holds no rises and falls of VIN")
    slopes, settled, rests, starts = [], [], [], []
    for start, stop, end, _ in ramps:
        first, last = np.interp([start, stop], time, vin)
        before = average(time, current, start - 1e-6, start)
        after = average(time, current, end - 1e-6, end)
        window = (stop - 0.2 * (stop - start), stop)
        share = (average(time, vin, *window) - first) / (last - first)
        slopes.append((last - first) / (stop - start))
        settled.append(average(time, current, *window) - before - share * (after - before))
        rests.append(before)
        starts.append(start)
    slopes, settled = np.array(slopes), np.array(settled)
    falling = slopes < 0
    top = np.abs(settled).max()
    if not falling.any() or top <= 0 or np.any(settled * slopes <= 0):
        raise ModelError("the amplifier output's current does not follow the sign of VIN's slope")
    start_cff = float(np.mean(settled[falling] / slopes[falling]))

    def residual(x):
        return (feedforward_current(slopes, x[0] * start_cff, x[1] * top) - settled) / (np.abs(settled) + 0.05 * top)

    found = least_squares(residual, [1.0, 1.0], bounds=([0.1, 0.01], [10.0, 100.0]))
    error = float(np.sqrt(np.mean(found.fun**2)))
    check_fit("feed-forward", found, error, FEEDFORWARD_RESIDUAL)
    cff, sink = found.x[0] * start_cff, found.x[1] * top

    # The slowest fall never reaches the sink, so its rise time is the feed node's, Cff over xff's gm.
    slowest = int(np.argmax(np.where(falling, -1 / slopes, -np.inf)))
    target = rests[slowest] + (1 - math.exp(-1)) * settled[slowest]
    after = time > starts[slowest]
    crossing = np.nonzero(after & (current <= target))[0]
    if len(crossing) == 0:
        raise ModelError("the slowest fall of VIN never settles the feed-forward's current")
    tau = time[crossing[0]] - starts[slowest]
    return {"cff": cff, "ff_sink": sink, "ff_slope": tau * sink / (cff * math.log(2))}, error
