import json
import math
import os
import sys

import numpy as np

from . import ModelError
from .boost import fit_cascode, fit_headroom, fit_lags, fit_pair
from .decks import (CARD, ENABLE_STOP, GATE_POINTS, LOW_LOAD, PASS_DRAINS, amplifier_deck, boost_deck,
                    enable_deck, feedforward_deck, miller_deck, output_deck, pass_deck, ready_deck, step_deck, supply_deck,
                    wake_deck, write_macro)
from .fits import (BUFFER_TOP, LAG_TOP, MILLER_TOP, bleed_knee, enable_tau, fit_feedforward, fit_gate, fit_lag, fit_pass,
                   fit_pole, fit_series_rc, fit_slew)
from .measures import (arm_delay, average, check_bias, error_pct, first_crossing, mean_delay, step_figures,
                       wake_time)
from .simulation import corner_from, finish, prepare, simulate, start, stop, vectors

PARAMETERS = "model_parameters.json"


def card(parameters):
    words = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    return f".model homeward_rail_fitted homeward_rail {words}"


def fit(corner):
    """Fit every parameter from block simulations at the corner; returns the parameters and the figures of the fits."""
    residuals = {}

    # DIVIDER, BLEED AND OUTPUT CAPACITANCE
    output = simulate(corner, "output", output_deck(corner),
                      ["ratio_fb", "ratio_rise", "ratio_fall", "r_divider", "ibleed", "c_others", "ibleed_low"])
    light = LOW_LOAD + output["ibleed"] + 1.2 / output["r_divider"]

    # PASS DEVICE
    gate_names = [f"c_gate_{number}" for number in range(len(GATE_POINTS))]
    passed = simulate(corner, "pass", pass_deck(corner, light),
                      ["vsg_light", "c_gate", "c_gate_drain", "c_drain", *gate_names])
    gate_source = np.array([passed[name] for name in gate_names]) - passed["c_gate_drain"]
    gate_parameters, residuals["gate"] = fit_gate(GATE_POINTS, gate_source)
    sweeps = [vectors(corner, f"pass_{number}.raw", ["source_gate", "i(current)"]) for number in range(len(PASS_DRAINS))]
    pass_parameters, residuals["pass"] = fit_pass(
        np.concatenate([sweep["source_gate"] for sweep in sweeps]),
        np.concatenate([np.full(len(sweep["source_gate"]), corner.vdd - drop) for sweep, drop in zip(sweeps, PASS_DRAINS)]),
        np.concatenate([sweep["i(current)"] for sweep in sweeps]), corner.thermal_voltage)

    # AMPLIFIER AND BUFFER
    amplifier = simulate(corner, "amplifier", amplifier_deck(corner, passed["vsg_light"]),
                         ["ea_rest", "buffer_shift", "source_gate", "buffer_current"])
    if abs(amplifier["source_gate"] - passed["vsg_light"]) > 0.01 or not 0 < amplifier["buffer_shift"] < 1.5:
        raise ModelError(f"the amplifier deck holds the pass gate {amplifier['source_gate']:.3f} V below VIN, "
                         f"not {passed['vsg_light']:.3f} V, with a buffer shift of {amplifier['buffer_shift']:.3f} V")
    transconductance = vectors(corner, "amplifier_gm.raw", ["frequency", "i(vinject)"])
    gm = abs(transconductance["i(vinject)"][0]) / output["ratio_fb"]
    lag, residuals["lag"] = fit_lag(transconductance["frequency"], transconductance["i(vinject)"], LAG_TOP)
    held = vectors(corner, "amplifier_output.raw", ["frequency", "i(vinject)", "v(gate)", "v(out)"])
    admittance = -held["i(vinject)"]
    conductance = admittance[0].real
    at_100k = np.argmin(np.abs(held["frequency"] - 1e5))
    c_ea = admittance[at_100k].imag / (2 * np.pi * held["frequency"][at_100k])
    if conductance <= 0 or c_ea <= 0:
        raise ModelError("the amplifier output reads no positive conductance or capacitance")
    sink, source = (vectors(corner, f"amplifier_{side}.raw", ["difference", "i(current)"]) for side in ("sink", "source"))
    islew, residuals["slew"] = fit_slew(np.concatenate((sink["difference"][::-1], source["difference"])),
                                        np.concatenate((sink["i(current)"][::-1], source["i(current)"])), gm)
    swing = vectors(corner, "amplifier_swing.raw", ["headroom", "v(out_swing)"])
    gain, pole, residuals["buffer"] = fit_pole(held["frequency"], held["v(gate)"] / held["v(out)"], BUFFER_TOP)

    # LINE FEED-FORWARD
    simulate(corner, "feedforward", feedforward_deck(corner, passed["vsg_light"], amplifier["buffer_shift"]))
    line = vectors(corner, "feedforward.raw", ["time", "v(vin)", "i(current)"])
    feedforward, residuals["feedforward"] = fit_feedforward(line["time"], line["v(vin)"], line["i(current)"])

    # BOOST
    # The outputs are fitted at the light-load gate level, where the droop path is strongest.
    boost_values = simulate(corner, "boost", boost_deck(corner, passed["vsg_light"]), ["c_couple", "c_boost_gate"])
    sweep = vectors(corner, "boost_droop.raw", ["source_gate", "i(drive)"])
    cascode, residuals["cascode"] = fit_cascode(sweep["source_gate"], -sweep["i(drive)"])
    sweep = vectors(corner, "boost_release.raw", ["source_gate", "i(drive)"])
    headroom, residuals["headroom"] = fit_headroom(sweep["source_gate"], sweep["i(drive)"])
    sweep = vectors(corner, "boost_couple.raw", ["v(couple)", "i(pair)", "i(drive)"])
    pair, residuals["pair"], residuals["boost_drive"] = fit_pair(sweep["v(couple)"], sweep["i(pair)"], sweep["i(drive)"],
                                                                passed["vsg_light"], cascode | headroom,
                                                                corner.thermal_voltage)
    boost = cascode | headroom | pair
    ramps = vectors(corner, "boost_ramps.raw", ["time", "v(ramp)", "i(drive)", "i(arming)", "v(armed_ready)"])
    droop_lag, release_lag, residuals["boost_peak"] = fit_lags(ramps["time"], ramps["v(ramp)"], ramps["i(drive)"],
                                                               passed["vsg_light"], boost, boost_values["c_couple"])
    armed = arm_delay(ramps["time"], ramps["v(armed_ready)"], ramps["i(arming)"], corner.vdd)
    hold = simulate(corner, "ready", ready_deck(corner), ["ready_low", "ready_vsg"])
    if hold["ready_low"] > corner.vdd / 2 or not 0 < hold["ready_vsg"] < passed["vsg_light"]:
        raise ModelError(f"the pgood hold releases at {hold['ready_vsg']:.3f} V of source-gate voltage, "
                         f"not between 0 and the light load's {passed['vsg_light']:.3f} V")

    # MILLER NETWORK
    simulate(corner, "miller", miller_deck(corner))
    miller = vectors(corner, "miller.raw", ["frequency", "impedance"])
    band = miller["frequency"] <= MILLER_TOP
    rz, cc, residuals["miller"] = fit_series_rc(miller["frequency"][band], miller["impedance"][band])

    # LOCK-OUT AND BIAS START-UP
    simulate(corner, "enable", enable_deck(corner))
    start_up = vectors(corner, "enable.raw", ["time", "v(vin)", "v(en)", "v(ena)", "i(source_current)", "i(sink_current)"])
    time, branches = start_up["time"], ("i(source_current)", "i(sink_current)")
    half = average(time, start_up["v(vin)"], ENABLE_STOP - 2e-6, ENABLE_STOP) / 2
    edge = first_crossing(time, start_up["v(en)"], half)
    lockout = first_crossing(time, start_up["v(ena)"], half, edge) - edge
    final = [average(time, start_up[name], ENABLE_STOP - 2e-6, ENABLE_STOP) for name in branches]
    if min(final) < 1e-6:
        raise ModelError(f"the bias settles at {min(final) * 1e6:.2f} uA, so it did not start")
    # The amplifier slews with whatever current the bias gives while it rises, so the enable step stands
    # where a step of the bias would carry the same charge, and not where the bias settles.
    bias = max(mean_delay(time, start_up[name], level, edge + lockout) for name, level in zip(branches, final))

    # SUPPLY CURRENTS
    supply = simulate(corner, "supply", supply_deck(corner), ["iq_on", "iq_off", "vout_on"])
    if not 1.1 < supply["vout_on"] < 1.3:
        raise ModelError(f"the macro's operating point at zero load has VOUT at {supply['vout_on']:.3f} V")
    if supply["iq_on"] <= 0 or supply["iq_off"] < 0:
        raise ModelError("the supply current without the pass device's share is negative")

    parameters = {
        "enable_tau": enable_tau(lockout, bias),
        "gm_ea": gm,
        "ro_ea": 1 / conductance,
        "c_ea": c_ea,
        "islew": islew,
        "ea_tau": lag,
        "ea_rest": amplifier["ea_rest"],
        "ea_headroom": float(swing["headroom"].min()),
        "ea_floor": float(swing["v(out_swing)"].min()),
        **feedforward,
        "cc": cc,
        "rz": rz,
        "buffer_shift": amplifier["buffer_shift"],
        "buffer_current": amplifier["buffer_current"],
        "buffer_gm": 2 * np.pi * pole * (passed["c_gate"] + boost_values["c_boost_gate"]),
        "buffer_gain": gain,
        **pass_parameters,
        **gate_parameters,
        "c_gate_drain": passed["c_gate_drain"],
        "c_couple": boost_values["c_couple"],
        "c_boost_gate": boost_values["c_boost_gate"],
        **boost,
        "droop_lag": droop_lag,
        "release_lag": release_lag,
        "ready_vsg": hold["ready_vsg"],
        "arm_delay": armed,
        "cout": output["c_others"] + passed["c_drain"] - passed["c_gate_drain"],
        "ibleed": output["ibleed"],
        "bleed_knee": bleed_knee(output["ibleed_low"] / output["ibleed"]),
        "r_divider": output["r_divider"],
        "ratio_fb": output["ratio_fb"],
        "ratio_rise": output["ratio_rise"],
        "ratio_fall": output["ratio_fall"],
        "iq_on": supply["iq_on"],
        "iq_off": supply["iq_off"],
    }
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise ModelError(f"the fitted {name} is not finite")
    figures = {f"{name}_fit_error_pct": value * 100 for name, value in residuals.items()}
    figures |= {"ea_gain_db": 20 * math.log10(gm / conductance), "buffer_pole_mhz": pole / 1e6,
                "vsg_light_v": passed["vsg_light"], "lockout_us": lockout * 1e6, "bias_start_us": bias * 1e6}
    return parameters, figures


def run(corner):
    # The transistor step takes the longest, so it runs beside the block simulations and the transistor
    # wake-up, two processes at most.
    write_macro(corner)
    transistors = start(corner, "transistor_step", step_deck(corner, False))
    try:
        parameters, figures = fit(corner)
        (corner.folder / PARAMETERS).write_text(json.dumps(parameters, indent=2) + "\n")
        (corner.folder / CARD).write_text(card(parameters) + "\n")
        simulate(corner, "model_step", step_deck(corner, True))
        simulate(corner, "model_wake", wake_deck(corner, True))
        simulate(corner, "transistor_wake", wake_deck(corner, False))
    except BaseException:
        stop(transistors)
        raise
    finish(corner, transistors)

    # LOAD STEP
    model_step = vectors(corner, "model_step.raw", ["time", "v(vout)"])
    transistor_step = vectors(corner, "transistor_step.raw", ["time", "v(vout)"])
    model_under, model_over = step_figures(model_step["time"], model_step["v(vout)"])
    transistor_under, transistor_over = step_figures(transistor_step["time"], transistor_step["v(vout)"])

    # WAKE-UP
    wake = vectors(corner, "model_wake.raw", ["time", "v(vout)", "v(pg)", "v(vin)", "v(en)"])
    model_wake = wake_time(wake["time"], wake["v(vout)"], wake["v(pg)"], wake["v(en)"], wake["v(vin)"])
    wake = vectors(corner, "transistor_wake.raw", ["time", "v(vout)", "v(pg)", "v(vin)", "v(en)", "i(v.xprobe.vmeter)"])
    check_bias(wake["time"], wake["i(v.xprobe.vmeter)"])
    transistor_wake = wake_time(wake["time"], wake["v(vout)"], wake["v(pg)"], wake["v(en)"], wake["v(vin)"])

    results = {
        "undershoot_error_pct": error_pct(model_under, transistor_under),
        "overshoot_error_pct": error_pct(model_over, transistor_over),
        "wakeup_error_pct": error_pct(model_wake, transistor_wake),
        "model_undershoot_mv": model_under * 1e3,
        "transistor_undershoot_mv": transistor_under * 1e3,
        "model_overshoot_mv": model_over * 1e3,
        "transistor_overshoot_mv": transistor_over * 1e3,
        "model_wake_us": model_wake * 1e6,
        "transistor_wake_us": transistor_wake * 1e6,
    }
    return results, figures, parameters


def main():
    try:
        corner = corner_from(os.environ)
        prepare(corner, os.environ)
        results, figures, parameters = run(corner)
    except (ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in (results | figures | parameters).items():
        print(f"{name} = {value:.6g}")
    return 0

