import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from homeward_rail.model import ModelError, bench, boost, decks, fits, measures, simulation

CASES = Path(__file__).parent / "cases"
THERMAL = 0.02585
PASS = {"pass_k": 0.09, "pass_vth": 0.56, "pass_n": 1.35, "pass_theta": 0.2, "pass_lambda": 0.1}


# FITS

def pass_sweep(parameters):
    vsg = np.tile(np.arange(0.2, 1.6, 0.005), 3)
    vsd = np.repeat([2.0, 1.8, 1.6], len(vsg) // 3)
    return vsg, vsd, fits.pass_current(vsg, vsd, *parameters.values(), THERMAL)


def test_pass_fit_recovers_its_parameters():
    found, error = fits.fit_pass(*pass_sweep(PASS), THERMAL)
    assert error < 1e-3
    for name, value in PASS.items():
        assert found[name] == pytest.approx(value, rel=0.02, abs=1e-3)


def test_pass_fit_follows_twice_the_current():
    vsg, vsd, current = pass_sweep(PASS)
    found, _ = fits.fit_pass(vsg, vsd, 2 * current, THERMAL)
    assert found["pass_k"] == pytest.approx(2 * PASS["pass_k"], rel=0.02)
    assert found["pass_vth"] == pytest.approx(PASS["pass_vth"], abs=2e-3)


def test_pass_fit_rejects_a_short_or_garbled_sweep():
    vsg, vsd, current = pass_sweep(PASS)
    with pytest.raises(ModelError):
        fits.fit_pass(vsg[:-1], vsd, current, THERMAL)
    with pytest.raises(ModelError):
        fits.fit_pass(vsg, vsd, current * 1e-4, THERMAL)
    with pytest.raises(ModelError):
        fits.fit_pass(vsg, vsd, current * (1 + 0.3 * np.sin(40 * vsg)), THERMAL)


def test_slew_fit_recovers_the_limit():
    difference = np.linspace(-0.25, 0.25, 101)
    current = 5e-6 * np.tanh(36e-6 * difference / 5e-6)
    islew, error = fits.fit_slew(difference, current, 36e-6)
    assert islew == pytest.approx(5e-6, rel=0.01)
    assert error < 1e-3


def test_slew_fit_rejects_a_current_that_falls_with_the_input():
    difference = np.linspace(-0.25, 0.25, 101)
    with pytest.raises(ModelError):
        fits.fit_slew(difference, -5e-6 * np.tanh(36e-6 * difference / 5e-6), 36e-6)
    with pytest.raises(ModelError):
        fits.fit_slew(difference, np.zeros_like(difference), 36e-6)


def test_pole_fit_recovers_gain_and_pole():
    frequency = np.logspace(0, 9, 91)
    gain, pole, error = fits.fit_pole(frequency, 0.99 / (1 + 1j * frequency / 13e6), 30e6)
    assert gain == pytest.approx(0.99, rel=1e-3)
    assert pole == pytest.approx(13e6, rel=1e-3)
    assert error < 1e-3


def test_pole_fit_rejects_a_second_pole():
    frequency = np.logspace(0, 9, 91)
    transfer = 1 / ((1 + 1j * frequency / 13e6) * (1 + 1j * frequency / 15e6))
    with pytest.raises(ModelError):
        fits.fit_pole(frequency, transfer, 30e6)


def test_lag_fit_recovers_the_delay():
    frequency = np.logspace(0, 9, 91)
    for tau in (10e-9, 20e-9):
        transfer = -18e-6 / (1 + 0.5j * 2 * np.pi * frequency * tau) ** 2
        found, error = fits.fit_lag(frequency, transfer, 8e6)
        assert found == pytest.approx(tau, rel=1e-3)
        assert error < 1e-3


def test_lag_fit_rejects_a_lead():
    frequency = np.logspace(0, 9, 91)
    with pytest.raises(ModelError):
        fits.fit_lag(frequency, 1 + 1j * frequency / 1e6, 8e6)


def test_gate_fit_recovers_the_rise():
    vsg = decks.GATE_POINTS
    capacitance = fits.gate_capacitance(vsg, 2.2e-12, 4.2e-12, 0.61, 0.064)
    found, error = fits.fit_gate(vsg, capacitance)
    assert error < 1e-3
    assert found["c_gate_low"] == pytest.approx(2.2e-12, rel=0.01)
    assert found["c_gate_high"] == pytest.approx(4.2e-12, rel=0.01)
    assert found["c_gate_centre"] == pytest.approx(0.61, abs=2e-3)


def test_gate_fit_rejects_a_negative_capacitance():
    with pytest.raises(ModelError):
        fits.fit_gate(decks.GATE_POINTS, -np.ones(len(decks.GATE_POINTS)) * 1e-12)


def test_series_rc_fit_recovers_rz_and_cc():
    frequency = np.logspace(4, 7, 31)
    impedance = 15.7e3 + 1 / (1j * 2 * np.pi * frequency * 3.2e-12)
    resistance, capacitance, error = fits.fit_series_rc(frequency, impedance)
    assert resistance == pytest.approx(15.7e3, rel=1e-3)
    assert capacitance == pytest.approx(3.2e-12, rel=1e-3)
    assert error < 1e-3


def test_series_rc_fit_rejects_a_parallel_network():
    frequency = np.logspace(4, 7, 31)
    impedance = 1 / (1 / 15.7e3 + 1j * 2 * np.pi * frequency * 3.2e-12)
    with pytest.raises(ModelError):
        fits.fit_series_rc(frequency, impedance)


def test_bleed_knee_inverts_its_ratio():
    ratio = math.tanh(0.3 / 0.15) / math.tanh(1.2 / 0.15)
    assert fits.bleed_knee(ratio) == pytest.approx(0.15, rel=1e-6)
    with pytest.raises(ModelError):
        fits.bleed_knee(1.02)


def test_enable_tau_reaches_the_gating_point_after_both_delays():
    tau = fits.enable_tau(0.1e-6, 0.9e-6)
    assert 1 - math.exp(-1e-6 / tau) == pytest.approx(0.9)
    with pytest.raises(ModelError):
        fits.enable_tau(-0.1e-6, 0.9e-6)


# BOOST FITS

BOOST = {"droop_specific": 1.6e-5, "droop_pinch": 1.05, "droop_slope": 0.038, "droop_theta": 10.0,
         "release_specific": 5.7e-7, "release_pinch": 1.11, "release_slope": 0.094, "release_theta": 0.033,
         "droop_gain": 17.0, "droop_limit": 2e-6, "droop_keep": 1.75, "release_gain": 160.0, "release_limit": 2.9e-6,
         "release_keep": 2.5, "limit_sharpness": 1.5, "dead_width": 1e-9,
         "cascode_specific": 7.3e-6, "cascode_pinch": 0.83, "cascode_slope": 0.086, "cascode_sharpness": 5.0,
         "release_conductance": 2.4e-3, "headroom_sharpness": 2.0}
SOURCE_GATE = np.linspace(0.0, 1.9, 381)
COUPLE = np.linspace(0.2, 2.5, 461)


def boost_sweep(parameters, source_gate=0.52):
    droop_leg, release_leg = boost.pair_legs(COUPLE, parameters)
    drive = boost.gate_current(*boost.path_drives(droop_leg, release_leg, parameters), source_gate, parameters)
    return droop_leg - release_leg, drive


def test_cascode_fit_recovers_its_parameters():
    current = boost.limited(35e-6, boost.cascode_current(SOURCE_GATE, BOOST), BOOST["cascode_sharpness"])
    found, error = boost.fit_cascode(SOURCE_GATE, current)
    assert error < 1e-3
    for name in ("cascode_pinch", "cascode_slope", "cascode_sharpness"):
        assert found[name] == pytest.approx(BOOST[name], rel=0.02)


def test_cascode_fit_rejects_an_output_that_stays_on():
    with pytest.raises(ModelError):
        boost.fit_cascode(SOURCE_GATE, np.full_like(SOURCE_GATE, 35e-6))
    with pytest.raises(ModelError):
        boost.fit_cascode(SOURCE_GATE[:-1], np.full_like(SOURCE_GATE, 35e-6))


def test_headroom_fit_recovers_its_parameters():
    current = boost.limited(470e-6, boost.headroom_current(SOURCE_GATE, BOOST), BOOST["headroom_sharpness"])
    found, error = boost.fit_headroom(SOURCE_GATE, current)
    assert error < 1e-3
    assert found["release_conductance"] == pytest.approx(2.4e-3, rel=0.01)
    assert found["headroom_sharpness"] == pytest.approx(2.0, rel=0.01)


def test_headroom_fit_rejects_a_garbled_sweep():
    current = boost.limited(470e-6, boost.headroom_current(SOURCE_GATE, BOOST), 2.0)
    with pytest.raises(ModelError):
        boost.fit_headroom(SOURCE_GATE, current[::-1])
    with pytest.raises(ModelError):
        boost.fit_headroom(SOURCE_GATE, np.where(SOURCE_GATE > 1.0, np.nan, current))


def test_pair_fit_reproduces_the_pair_and_both_paths():
    pair, drive = boost_sweep(BOOST)
    stages = {name: BOOST[name] for name in BOOST if name not in boost.PAIR_NAMES}
    found, pair_error, drive_error = boost.fit_pair(COUPLE, pair, drive, 0.52, stages, 0.0309)
    assert pair_error < 0.01 and drive_error < 0.01
    refitted_pair, refitted_drive = boost_sweep(stages | found)
    near = np.abs(COUPLE - 1.1) < 0.3
    assert np.abs(refitted_pair - pair)[near].max() < 0.02 * np.abs(pair[near]).max()
    assert np.abs(refitted_drive - drive).max() < 0.02 * np.abs(drive).max()


def test_pair_fit_rejects_a_pair_without_rest_or_drive():
    pair, drive = boost_sweep(BOOST)
    stages = {name: BOOST[name] for name in BOOST if name not in boost.PAIR_NAMES}
    with pytest.raises(ModelError):
        boost.fit_pair(COUPLE, np.abs(pair), drive, 0.52, stages, 0.0309)
    with pytest.raises(ModelError):
        boost.fit_pair(COUPLE, pair, np.zeros_like(drive), 0.52, stages, 0.0309)


def test_edges_of_a_ramp():
    time = np.array([0, 1, 2, 3, 4, 5, 6, 7.0])
    signal = np.array([1, 1, 0.5, 0, 0, 0, 1, 1.0])
    assert measures.edges(time, signal) == [(1.0, 3.0, 5.0, -1.0), (5.0, 6.0, 7.0, 1.0)]


def ramp_run(parameters, droop_lag, release_lag):
    corners = [(0, 1.2), (1e-6, 1.2), (1.1e-6, 1.1), (4e-6, 1.1), (4.1e-6, 1.2), (7e-6, 1.2), (8e-6, 1.1),
               (11e-6, 1.1), (12e-6, 1.2), (15e-6, 1.2)]
    time = np.unique(np.concatenate([np.linspace(0, 15e-6, 7501), [moment for moment, _ in corners]]))
    sense = np.interp(time, *zip(*corners))
    couple = boost.couple_response(time, sense, parameters, 4.4e-12)
    droop, release = boost.path_drives(*boost.pair_legs(couple, parameters), parameters)
    drive = boost.gate_current(boost.lagged(time, droop, droop_lag), boost.lagged(time, release, release_lag), 0.52,
                              parameters)
    return time, sense, drive


def test_lag_fit_recovers_both_lags():
    time, sense, drive = ramp_run(BOOST, 20e-9, 50e-9)
    droop_lag, release_lag, worst = boost.fit_lags(time, sense, drive, 0.52, BOOST, 4.4e-12)
    assert droop_lag == pytest.approx(20e-9, rel=0.05)
    assert release_lag == pytest.approx(50e-9, rel=0.05)
    assert worst < 0.01


def test_lag_fit_rejects_a_run_without_peaks():
    time, sense, drive = ramp_run(BOOST, 20e-9, 50e-9)
    with pytest.raises(ModelError):
        boost.fit_lags(time, sense, np.zeros_like(drive), 0.52, BOOST, 4.4e-12)
    with pytest.raises(ModelError):
        boost.fit_lags(time, np.full_like(sense, 1.2), drive, 0.52, BOOST, 4.4e-12)


# FEED-FORWARD FIT

def feedforward_run(cff, sink, tau):
    corners = decks.feed_ramps(2.5)
    time = np.unique(np.concatenate([np.linspace(0, corners[-1][0], 60001), [moment for moment, _ in corners]]))
    vin = np.interp(time, *zip(*corners))
    current = np.zeros_like(time)
    settled = np.minimum(cff * np.gradient(vin, time), sink)
    settled[np.abs(np.gradient(vin, time)) < 1] = 0
    for index in range(1, len(time)):
        decay = math.exp(-(time[index] - time[index - 1]) / tau)
        current[index] = decay * current[index - 1] + (1 - decay) * settled[index]
    return time, vin, current


def test_feedforward_fit_recovers_cff_sink_and_slope():
    found, error = fits.fit_feedforward(*feedforward_run(2.4e-12, 1e-6, 0.1e-6))
    assert error < 0.02
    assert found["cff"] == pytest.approx(2.4e-12, rel=0.02)
    assert found["ff_sink"] == pytest.approx(1e-6, rel=0.02)
    assert found["ff_slope"] == pytest.approx(0.1e-6 * 1e-6 / (2.4e-12 * math.log(2)), rel=0.05)


def test_feedforward_fit_rejects_a_current_against_the_slope():
    time, vin, current = feedforward_run(2.4e-12, 1e-6, 0.1e-6)
    with pytest.raises(ModelError):
        fits.fit_feedforward(time, vin, -current)
    with pytest.raises(ModelError):
        fits.fit_feedforward(time, np.full_like(vin, 2.5), current)


def test_feed_ramps_stay_inside_the_supply_range():
    for vdd in (2.5, 3.0, 3.3):
        levels = [level for _, level in decks.feed_ramps(vdd)]
        assert min(levels) >= 2.5 - 1e-9 and max(levels) <= 3.3 + 1e-9
        assert levels[0] == levels[-1] == vdd


# MEASURES

STEP_TIME = np.linspace(0, 50e-6, 50001)


def step_waveform(dip, peak):
    after_up = np.clip(STEP_TIME - 10e-6, 0, None)
    after_down = np.clip(STEP_TIME - 30e-6, 0, None)
    shape_up = (after_up / 0.1e-6) * np.exp(1 - after_up / 0.1e-6)
    shape_down = (after_down / 0.3e-6) * np.exp(1 - after_down / 0.3e-6)
    return 1.2 - dip * shape_up + peak * shape_down


def test_step_figures_read_the_dip_and_the_peak():
    undershoot, overshoot = measures.step_figures(STEP_TIME, step_waveform(0.088, 0.117))
    assert undershoot == pytest.approx(0.088, abs=1e-5)
    assert overshoot == pytest.approx(0.117, abs=1e-5)


def test_step_figures_need_the_whole_run():
    with pytest.raises(ModelError):
        measures.step_figures(STEP_TIME[:40000], step_waveform(0.088, 0.117)[:40000])
    with pytest.raises(ModelError):
        measures.step_figures(STEP_TIME[::-1], step_waveform(0.088, 0.117))


def test_average_of_a_ramp():
    time = np.linspace(0, 1, 11)
    assert measures.average(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)
    with pytest.raises(ModelError):
        measures.average(time, time, 0.5, 1.5)


def test_first_crossing():
    time = np.linspace(0, 10e-6, 10001)
    signal = 1 - np.exp(-time / 1e-6)
    assert measures.first_crossing(time, signal, 0.5) == pytest.approx(1e-6 * math.log(2), rel=1e-3)
    with pytest.raises(ModelError):
        measures.first_crossing(time, signal, 2.0)


def test_mean_delay_of_a_lag_and_a_ramp():
    time = np.linspace(0, 20e-6, 20001)
    lag = np.where(time < 1e-6, 0.0, 2e-6 * (1 - np.exp(-(time - 1e-6) / 0.5e-6)))
    ramp = np.clip((time - 1e-6) / 1.2e-6, 0, 1) * 2e-6
    assert measures.mean_delay(time, lag, 2e-6, 1e-6) == pytest.approx(0.5e-6, rel=1e-3)
    assert measures.mean_delay(time, ramp, 2e-6, 1e-6) == pytest.approx(0.6e-6, rel=1e-3)
    assert measures.mean_delay(time, lag, 2e-6, 0) == pytest.approx(1.5e-6, rel=1e-3)


def test_mean_delay_rejects_a_dead_bias_or_a_late_start():
    time = np.linspace(0, 20e-6, 201)
    with pytest.raises(ModelError):
        measures.mean_delay(time, np.zeros_like(time), 0.0, 1e-6)
    with pytest.raises(ModelError):
        measures.mean_delay(time, np.ones_like(time), 1.0, 25e-6)


def wake_waveforms(settle, pg_rise):
    time = np.linspace(0, 30e-6, 30001)
    vin = np.full_like(time, 3.0)
    en = np.where(time >= 2e-6, 3.0, 0.0)
    vout = np.where(time < 2e-6, 0.0, 1.2 * (1 - np.exp(-(time - 2e-6) / (settle / math.log(50)))))
    pg = np.where(time >= 2e-6 + pg_rise, 3.0, 0.0)
    return time, vout, pg, en, vin


def test_wake_time_takes_the_later_of_vout_and_pg():
    assert measures.wake_time(*wake_waveforms(3e-6, 1e-6)) == pytest.approx(3e-6, rel=2e-3)
    assert measures.wake_time(*wake_waveforms(1e-6, 4e-6)) == pytest.approx(4e-6, rel=2e-3)


def test_wake_time_rejects_an_output_that_never_settles():
    time, vout, pg, en, vin = wake_waveforms(3e-6, 1e-6)
    with pytest.raises(ModelError):
        measures.wake_time(time, vout, np.zeros_like(pg), en, vin)
    with pytest.raises(ModelError):
        measures.wake_time(time, vout * 0.5, pg, en, vin)


def test_bias_check_takes_a_started_probe_and_refuses_others():
    time = np.linspace(0, 30e-6, 3001)
    started = np.where(time < 2.5e-6, -1e-12, -2e-6)
    measures.check_bias(time, started)
    with pytest.raises(ModelError, match="before EN"):
        measures.check_bias(time, np.full_like(time, -2e-6))
    with pytest.raises(ModelError, match="before EN"):
        measures.check_bias(time, np.where(time < 2.5e-6, -1e-12, -0.5e-6))


def test_arm_delay_from_ready_to_half_the_release():
    time = np.linspace(0, 52e-6, 52001)
    ready = np.where(time >= 2e-6, 2.5, 0.0)
    current = np.where(time >= 5e-6, 400e-6 * (1 - np.exp(-(time - 5e-6) / 0.1e-6)), 0.0)
    assert measures.arm_delay(time, ready, current, 2.5) == pytest.approx(3e-6 + 0.1e-6 * math.log(2), rel=1e-3)


def test_arm_delay_rejects_a_release_on_before_ready():
    time = np.linspace(0, 52e-6, 52001)
    ready = np.where(time >= 2e-6, 2.5, 0.0)
    with pytest.raises(ModelError):
        measures.arm_delay(time, ready, np.full_like(time, 400e-6), 2.5)
    with pytest.raises(ModelError):
        measures.arm_delay(time, ready, np.zeros_like(time), 2.5)


def test_error_pct():
    assert measures.error_pct(0.0825, 0.0886) == pytest.approx(6.885, rel=1e-3)
    assert measures.error_pct(0.0947, 0.0886) == pytest.approx(6.885, rel=1e-3)
    with pytest.raises(ModelError):
        measures.error_pct(0.08, 0.0)


# BENCH PLUMBING

def test_log_values_and_errors():
    text = "ratio_fb = 5.0E-01\nibleed = 4.00695e-05\nvsg_light = failed\nError: no such vector x\n"
    assert simulation.values_of(text) == {"ratio_fb": 0.5, "ibleed": 4.00695e-05}
    assert simulation.errors_of(text) == ["Error: no such vector x"]
    assert simulation.errors_of("meas dc vsg_light failed!\n") == ["meas dc vsg_light failed!"]


def test_corner_needs_the_whole_environment(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "3.0", "SIGNOFF_TEMP": "27", "SIGNOFF_DIR": str(tmp_path),
                   "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}
    assert simulation.corner_from(environment).vdd == 3.0
    with pytest.raises(ModelError):
        simulation.corner_from({key: value for key, value in environment.items() if key != "SIGNOFF_NETLIST"})
    with pytest.raises(ModelError):
        simulation.corner_from(environment | {"SIGNOFF_VDD": "three"})
    with pytest.raises(ModelError):
        simulation.corner_from(environment | {"SIGNOFF_HEADER": str(tmp_path / "missing.spice")})


def scratch_corner(tmp_path):
    return simulation.Corner("tt", 3.0, 27.0, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


def test_macro_is_taken_without_includes():
    text = decks.top_levels()
    assert ".include" not in text.lower()
    assert ".subckt homeward_rail vin vss en vref vout pg" in text


def test_blocks_of_a_subcircuit_and_of_the_top():
    text = "x1 a b inner\n.subckt loop a b\nxpass a b\n+ c pass\nxfold a b fold w=2u ; estimate\n.ends loop\nxtop a b loop\n"
    assert decks.blocks(text, "loop") == ["fold", "pass"]
    assert decks.blocks(text) == ["inner", "loop"]
    assert decks.blocks(text, "absent") == []


def test_supply_deck_assembles_the_loop(tmp_path):
    text = decks.supply_deck(scratch_corner(tmp_path))
    assert decks.blocks(text) == ["bleed", "boost", "core", "cout", "pass", "pgood", "uvlo"]
    assert "vpass vin pass_source 0\nxpass pass_source gate vout pass" in text


def test_supply_deck_refuses_a_block_short_or_over(tmp_path, monkeypatch):
    corner = scratch_corner(tmp_path)
    loop = decks.top_levels()
    extra = "xcout vout vss cout\nxclamp vin vss vout clamp\n"
    monkeypatch.setattr(decks, "top_levels", lambda: loop.replace("xcout vout vss cout\n", extra))
    with pytest.raises(ModelError, match="clamp"):
        decks.supply_deck(corner)
    monkeypatch.setattr(decks, "top_levels", lambda: loop.replace("xcout vout vss cout\n", ""))
    with pytest.raises(ModelError, match="cout"):
        decks.supply_deck(corner)


PROBE = "Probe\n.include {{header}}\n.include {{netlist}}\nvhold hold 0 {{hold}}\nvsupply vin 0 {vdd}\n"


def test_deck_fields_are_filled(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "DECKS", tmp_path)
    (tmp_path / "probe.sp").write_text(PROBE)
    text = decks.fill(scratch_corner(tmp_path), "probe", hold="1.5500")
    assert text.split("\n")[1:] == [f".include {tmp_path / 'header.spice'}", f".include {tmp_path / 'cells.spice'}",
                                    "vhold hold 0 1.5500", "vsupply vin 0 {vdd}", ""]


def test_deck_fields_must_match(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "DECKS", tmp_path)
    (tmp_path / "probe.sp").write_text(PROBE)
    corner = scratch_corner(tmp_path)
    with pytest.raises(ModelError, match="needs hold"):
        decks.fill(corner, "probe")
    with pytest.raises(ModelError, match="no place for drain"):
        decks.fill(corner, "probe", hold="1.55", drain="1.8")
    with pytest.raises(ModelError, match="does not exist"):
        decks.fill(corner, "absent")


def test_every_deck_is_filled(tmp_path):
    corner = scratch_corner(tmp_path)
    texts = [decks.output_deck(corner), decks.pass_deck(corner, 1.45e-4), decks.amplifier_deck(corner, 0.53),
             decks.miller_deck(corner), decks.enable_deck(corner), decks.supply_deck(corner),
             decks.step_deck(corner, True), decks.step_deck(corner, False), decks.wake_deck(corner, True),
             decks.wake_deck(corner, False), decks.boost_deck(corner, 0.52), decks.ready_deck(corner),
             decks.feedforward_deck(corner, 0.53, 1.35)]
    for text in texts:
        assert "{{" not in text and "}}" not in text
        assert text.rstrip().endswith(".end")
    assert "foreach drain 2.0000 1.8000 1.6000" in texts[1]
    assert "vhold hold 0 dc 1.8700" in texts[2]
    assert "bias_probe" not in texts[-5] and "xprobe xdut.xloop.nb 0 bias_probe" in texts[-4]
    assert "vgate gate 0 dc 2.4800 ac 0" in texts[-3]
    assert "vhold vin out dc 1.8800" in texts[-1] and "pwl(0 3.0000 2e-06 3.0000 7e-06 2.5000" in texts[-1]


def test_card_holds_every_parameter():
    line = bench.card({"gm_ea": 3.64595e-05, "cc": 3.22988e-12})
    assert line == ".model homeward_rail_fitted homeward_rail gm_ea=3.64595e-05 cc=3.22988e-12"


# COMPILED MODEL

def run_model_deck(tmp_path, deck):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the model decks cannot run")
    if not simulation.OSDI.is_file():
        pytest.fail(f"{simulation.OSDI} is missing: run make build/model.osdi")
    shutil.copy(simulation.OSDI, tmp_path / "model.osdi")
    shutil.copy(CASES / deck, tmp_path / deck)
    done = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0 and not simulation.errors_of(done.stdout), done.stdout + done.stderr
    return simulation.values_of(done.stdout)


def test_model_regulates_and_powers_down(tmp_path):
    found = run_model_deck(tmp_path, "model_dc.sp")
    assert found["vout_on"] == pytest.approx(1.2, abs=5e-3)
    assert found["pg_on"] == pytest.approx(3.0, abs=0.05)
    assert found["iin_on"] == pytest.approx(52e-6 + 45e-6 + 1e-3, rel=0.02)
    assert found["vout_off"] < 0.01
    assert found["pg_off"] < 0.01
    assert found["iin_off"] < 1e-6


def test_model_power_good_thresholds(tmp_path):
    found = run_model_deck(tmp_path, "model_pg.sp")
    assert found["pg_rise_v"] == pytest.approx(0.6 / 0.538461, abs=5e-3)
    assert found["pg_fall_v"] == pytest.approx(0.6 / 0.615384, abs=5e-3)


def test_boost_and_feed_forward_cut_the_steps(tmp_path):
    found = run_model_deck(tmp_path, "model_paths.sp")
    assert found["overshoot"] < 0.8 * found["overshoot_bare"]
    assert found["undershoot"] < found["undershoot_bare"]
    assert found["line_deviation"] < 0.8 * found["line_deviation_bare"]
