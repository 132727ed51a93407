import math

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq, least_squares, minimize_scalar

from . import ModelError
from .fits import check_fit, softplus
from .measures import edges

# FIT BOUNDS
# Each is the largest rms relative error a fit may leave, and PEAK_RESIDUAL the largest error of a
# peak gate current over VOUT's ramps.
GATE_SWEEP_RESIDUAL = 0.05
PAIR_RESIDUAL = 0.08
DRIVE_RESIDUAL = 0.08
PEAK_RESIDUAL = 0.20


# EQUATIONS
# Those of model/homeward_rail.va

def leg(overdrive, specific, slope, theta):
    """A common-gate leg, square-law above weak inversion and flattened by theta."""
    level = softplus(overdrive / slope)
    return specific * level**2 / (1 + theta * level)


def limited(current, limit, sharpness):
    """The current held under limit, with a corner as sharp as sharpness."""
    return current / (1 + (np.abs(current) / (limit + 1e-18)) ** sharpness) ** (1 / sharpness)


def pair_legs(couple, parameters):
    """The droop and release legs of the pair at the coupling node's voltage."""
    p = parameters
    return (leg(p["droop_pinch"] - couple, p["droop_specific"], p["droop_slope"], p["droop_theta"]),
            leg(couple - p["release_pinch"], p["release_specific"], p["release_slope"], p["release_theta"]))


def path_drives(droop_leg, release_leg, parameters):
    """The droop and release paths' currents before their output stages, each past its dead zone."""
    p = parameters
    width = p["dead_width"]
    droop = limited(droop_leg, p["droop_limit"], p["limit_sharpness"]) - p["droop_keep"] * release_leg
    release = limited(release_leg, p["release_limit"], p["limit_sharpness"]) - p["release_keep"] * droop_leg
    return p["droop_gain"] * width * softplus(droop / width), p["release_gain"] * width * softplus(release / width)


def cascode_current(source_gate, parameters):
    p = parameters
    return leg(p["cascode_pinch"] - source_gate, p["cascode_specific"], p["cascode_slope"], 0.0)


def headroom_current(source_gate, parameters):
    return parameters["release_conductance"] * 0.002 * softplus(np.asarray(source_gate) / 0.002)


def gate_current(droop, release, source_gate, parameters):
    """The boost's current into the pass gate: the release path's less the droop path's, after their output stages."""
    p = parameters
    return (limited(release, headroom_current(source_gate, p), p["headroom_sharpness"])
            - limited(droop, cascode_current(source_gate, p), p["cascode_sharpness"]))


# FITS

def check_sweep(what, voltage, current, points=20):
    voltage, current = np.asarray(voltage, dtype=float), np.asarray(current, dtype=float)
    if voltage.shape != current.shape or voltage.ndim != 1 or len(voltage) < points:
        raise ModelError(f"the {what} sweep vectors differ in length or are too short")
    if not np.all(np.isfinite(current)):
        raise ModelError(f"the {what} sweep holds a current that is not finite")
    return voltage, current


def fit_cascode(source_gate, current):
    """Fit the droop output held by its cascode as the gate falls, with the path driven to its limit."""
    source_gate, current = check_sweep("droop cascode", source_gate, current)
    top = current.max()
    if top <= 0 or current[np.argmin(source_gate)] < 0.5 * top or current[np.argmax(source_gate)] > 0.1 * top:
        raise ModelError("the droop output does not fall away as the pass gate falls")
    scale = np.array([top, 1.0, 0.01, 1.0, top])

    def model(x):
        specific, pinch, slope, sharpness, drive = x * scale
        return limited(drive, leg(pinch - source_gate, specific, slope, 0.0), sharpness)

    def residual(x):
        return (model(x) - current) / (np.abs(current) + 0.02 * top)

    middle = source_gate[np.argmin(np.abs(current - 0.5 * top))]
    found = least_squares(residual, [0.3, middle + 0.1, 5.0, 3.0, 1.0],
                          bounds=([1e-4, -1.0, 0.5, 0.5, 0.5], [100.0, 3.0, 100.0, 20.0, 2.0]))
    error = float(np.sqrt(np.mean(found.fun**2)))
    check_fit("droop cascode", found, error, GATE_SWEEP_RESIDUAL)
    specific, pinch, slope, sharpness, _ = found.x * scale
    return {"cascode_specific": specific, "cascode_pinch": pinch, "cascode_slope": slope,
            "cascode_sharpness": sharpness}, error


def fit_headroom(source_gate, current):
    """Fit the release output as the gate nears VIN, with the path driven to its limit."""
    source_gate, current = check_sweep("release headroom", source_gate, current)
    top = current.max()
    if top <= 0 or current[np.argmin(source_gate)] > 0.5 * top:
        raise ModelError("the release output does not lose its headroom as the gate nears VIN")
    knee = source_gate[np.argmin(np.abs(current - 0.5 * top))]
    scale = np.array([top / max(knee, 0.01), 1.0, top])

    def residual(x):
        conductance, sharpness, drive = x * scale
        model = limited(drive, headroom_current(source_gate, {"release_conductance": conductance}), sharpness)
        return (model - current) / (np.abs(current) + 0.02 * top)

    found = least_squares(residual, [0.5, 2.0, 1.0], bounds=([1e-3, 0.5, 0.5], [100.0, 20.0, 2.0]))
    error = float(np.sqrt(np.mean(found.fun**2)))
    check_fit("release headroom", found, error, GATE_SWEEP_RESIDUAL)
    conductance, sharpness, _ = found.x * scale
    return {"release_conductance": conductance, "headroom_sharpness": sharpness}, error


PAIR_NAMES = ("droop_specific", "droop_pinch", "droop_slope", "droop_theta",
              "release_specific", "release_pinch", "release_slope", "release_theta",
              "droop_gain", "droop_limit", "droop_keep", "release_gain", "release_limit", "release_keep",
              "limit_sharpness", "dead_width")


def fit_pair(couple, pair, drive, source_gate, stages, thermal_voltage):
    """Fit the pair's legs and both paths to the held coupling node's sweep.

    pair is the current the pair gives the node, drive the boost's current into the gate held
    source_gate below VIN, and stages the fitted cascode and headroom. Returns the parameters and the
    rms relative errors of the pair and of the drive.
    """
    couple, pair = check_sweep("coupling node", couple, pair, 50)
    _, drive = check_sweep("coupling node", couple, drive, 50)
    if np.any(np.diff(couple) <= 0) or not pair[0] > 0 > pair[-1]:
        raise ModelError("the pair's current does not fall through zero as the coupling node rises")
    crossing = np.nonzero(np.diff(np.sign(pair)))[0][0]
    rest = np.interp(0.0, [pair[crossing + 1], pair[crossing]], [couple[crossing + 1], couple[crossing]])
    conductance = -np.gradient(pair, couple)[crossing]
    top = np.abs(drive).max()
    if conductance <= 0 or drive.min() >= 0 or drive.max() <= 0:
        raise ModelError("the held boost does not pull the gate down below rest and up above it")

    # Each weak-inversion leg carries about the conductance times n Vt over two at rest.
    slope = 2 * 1.3 * thermal_voltage
    specific = conductance * slope / 4 / (math.log(2) ** 2)
    start = {"droop_specific": specific, "droop_pinch": rest, "droop_slope": slope, "droop_theta": 0.5,
             "release_specific": specific, "release_pinch": rest, "release_slope": slope, "release_theta": 0.5,
             "droop_gain": 20.0, "droop_limit": 10 * specific, "droop_keep": 1.5,
             "release_gain": 100.0, "release_limit": 10 * specific, "release_keep": 1.5,
             "limit_sharpness": 2.0, "dead_width": 0.05 * specific}
    scale = np.array([start[name] for name in PAIR_NAMES])
    lower = np.array([1e-3, rest - 0.5, 0.1, 0, 1e-3, rest - 0.5, 0.1, 0, 1e-2, 1e-2, 0.1, 1e-2, 1e-2, 0.1, 0.5, 0.05])
    upper = np.array([1e3, rest + 0.5, 10, 100, 1e3, rest + 0.5, 10, 100, 1e3, 1e3, 20, 1e4, 1e3, 20, 20, 10])
    for index in (1, 5):
        lower[index], upper[index] = lower[index] / rest, upper[index] / rest
    weight = 1 / (1 + np.abs(couple - rest) / 0.15)

    def unpack(x):
        return {**stages, **dict(zip(PAIR_NAMES, x * scale))}

    def residual(x):
        parameters = unpack(x)
        droop_leg, release_leg = pair_legs(couple, parameters)
        model = gate_current(*path_drives(droop_leg, release_leg, parameters), source_gate, parameters)
        pair_error = weight * (droop_leg - release_leg - pair) / (np.abs(pair) + 0.1 * specific)
        drive_error = (model - drive) / (np.abs(drive) + 0.02 * top)
        return np.concatenate((pair_error, drive_error))

    found = least_squares(residual, np.ones(len(PAIR_NAMES)), bounds=(lower, upper))
    count = len(couple)
    pair_error = float(np.sqrt(np.mean(found.fun[:count] ** 2)))
    drive_error = float(np.sqrt(np.mean(found.fun[count:] ** 2)))
    check_fit("boost pair", found, pair_error, PAIR_RESIDUAL)
    check_fit("boost drive", found, drive_error, DRIVE_RESIDUAL)
    return {name: value for name, value in unpack(found.x).items() if name in PAIR_NAMES}, pair_error, drive_error


# RAMPS

def couple_response(time, sense, parameters, capacitance):
    """The coupling node's voltage as VOUT moves, from the fitted legs on the coupling capacitor."""
    time, sense = np.asarray(time, dtype=float), np.asarray(sense, dtype=float)
    slopes = np.diff(sense) / np.diff(time)

    def pair(couple):
        droop_leg, release_leg = pair_legs(couple, parameters)
        return droop_leg - release_leg

    rest = brentq(pair, parameters["release_pinch"] - 1.0, parameters["droop_pinch"] + 1.0)

    def change(now, couple):
        index = min(max(np.searchsorted(time, now, side="right") - 1, 0), len(slopes) - 1)
        return slopes[index] + pair(couple) / capacitance

    found = solve_ivp(change, (time[0], time[-1]), [rest], method="LSODA", t_eval=time, max_step=5e-9,
                      rtol=1e-6, atol=1e-7)
    if not found.success:
        raise ModelError(f"the coupling node's response did not integrate: {found.message}")
    return found.y[0]


def lagged(time, signal, tau):
    """signal through a first-order lag of time constant tau, from rest."""
    result = np.zeros_like(signal)
    decay = np.exp(-np.diff(time) / tau)
    for index in range(1, len(time)):
        result[index] = decay[index - 1] * result[index - 1] + (1 - decay[index - 1]) * signal[index]
    return result


def fit_lags(time, sense, drive, source_gate, parameters, capacitance):
    """Fit each path's lag to the free boost's peak gate currents over VOUT's ramps.

    Returns the two lags and the largest relative error of a peak.
    """
    time, sense, drive = (np.asarray(value, dtype=float) for value in (time, sense, drive))
    if not time.shape == sense.shape == drive.shape or np.any(np.diff(time) <= 0):
        raise ModelError("the boost's ramp vectors differ in length or time does not rise")
    windows = edges(time, sense)
    if len(windows) < 4 or {sign for *_, sign in windows} != {-1.0, 1.0}:
        raise ModelError("the boost's ramp holds no falls and rises of VOUT")
    couple = couple_response(time, sense, parameters, capacitance)
    droop, release = path_drives(*pair_legs(couple, parameters), parameters)

    def response(droop_lag, release_lag):
        return gate_current(lagged(time, droop, droop_lag), lagged(time, release, release_lag), source_gate, parameters)

    def peaks(current):
        return np.array([(current[(time >= start) & (time < end)] * sign).max() for start, _, end, sign in windows])

    measured = peaks(drive)
    if np.any(measured <= 0):
        raise ModelError("a ramp of VOUT leaves its path's gate current at zero")

    def error(log_lag, sign):
        lag = math.exp(log_lag)
        ratio = peaks(response(lag, lag)) / measured
        return sum(math.log(max(value, 1e-6)) ** 2 for value, (*_, edge) in zip(ratio, windows) if edge == sign)

    lags = []
    for sign in (-1.0, 1.0):
        found = minimize_scalar(error, bounds=(math.log(1e-10), math.log(1e-6)), args=(sign,), method="bounded")
        lags.append(math.exp(found.x))
    worst = float(np.max(np.abs(peaks(response(*lags)) / measured - 1)))
    if worst > PEAK_RESIDUAL:
        raise ModelError(f"the boost's fitted peaks miss the ramps' by up to {worst * 100:.0f}%")
    return lags[0], lags[1], worst


