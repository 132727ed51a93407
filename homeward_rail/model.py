import json
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

from .raw import RawFileError, read

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model.osdi"
FIXTURE = ROOT / "benches" / "fixture.inc"
SHUNT = ROOT / "benches" / "shunt.inc"
CARD = "model_card.spice"
PARAMETERS = "model_parameters.json"
BOLTZMANN_OVER_CHARGE = 8.617333262e-5

# LOAD STEP
# As benches/loadstep.sp: 0.1 to 10 mA with 1 us edges, up at 10 us and down at 30 us.
LOW_LOAD = 0.1e-3
HIGH_LOAD = 10e-3
EDGE = 1e-6
STEP_UP = 10e-6
STEP_DOWN = 30e-6
STOP = 50e-6

# WAKE-UP
# As benches/wakeup.sp: EN rises at 2 us with 1 mA drawn.
WAKE_LOAD = 1e-3
WAKE_EDGE = 2e-6
WAKE_STOP = 30e-6

# BIAS START-UP
# EN rises at 1 us, and the last 2 us give the final currents.
ENABLE_STOP = 12e-6

# PASS SWEEPS
# The drain sits at VIN less each of these, which spans VOUT over the load step.
PASS_DRAINS = (1.0, 1.2, 1.4)
GATE_POINTS = np.round(np.arange(0.30, 1.201, 0.05), 3)

# FIT BOUNDS
# Each is the largest rms relative error a fit may leave before the bench fails.
PASS_RESIDUAL = 0.05
SLEW_RESIDUAL = 0.10
POLE_RESIDUAL = 0.05
LAG_RESIDUAL = 0.05
GATE_RESIDUAL = 0.03
MILLER_RESIDUAL = 0.02

# FIT BANDS
# The loop crosses unity near 1 MHz. The amplifier's delay from VOUT, through the divider's spread
# capacitance and the fold, fits two equal poles up to 8 MHz. The buffer fits one pole up to 30 MHz,
# and the Miller network reads as a resistor and capacitor up to 10 MHz, above which Rz's own spread
# capacitance shows.
BUFFER_TOP = 30e6
MILLER_TOP = 10e6
LAG_TOP = 8e6

ERROR_LINE = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|failed!|no such vector|Unknown model type|Unable to find definition",
    re.M,
)
VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)


class ModelError(Exception):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    folder: Path
    header: Path
    netlist: Path

    @property
    def thermal_voltage(self):
        return BOLTZMANN_OVER_CHARGE * (self.temp + 273.15)


def corner_from(environment):
    names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise ModelError(f"the environment lacks {', '.join(missing)}")
    try:
        vdd, temp = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"])
    except ValueError as error:
        raise ModelError(f"SIGNOFF_VDD or SIGNOFF_TEMP is not a number ({error})") from None
    corner = Corner(environment["SIGNOFF_CORNER"], vdd, temp, Path(environment["SIGNOFF_DIR"]),
                    Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"]))
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise ModelError(f"{path} does not exist")
    if not corner.folder.is_dir():
        raise ModelError(f"{corner.folder} is not a folder")
    return corner


# SIMULATION

def values_of(text):
    """The lines 'name = number' of an ngspice log, as floats; a name printed twice keeps its last value."""
    found = {}
    for name, word in VALUE_LINE.findall(text):
        try:
            found[name.lower()] = float(word)
        except ValueError:
            continue
    return found


def errors_of(text):
    return [line.strip() for line in text.split("\n") if ERROR_LINE.search(line)]


def prepare(corner, environment):
    """Give the run folder the start-up file that loads the kit's OSDI models, as signoff's environment has it."""
    source = Path(environment.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
    if not source.is_file():
        raise ModelError("SPICE_USERINIT_DIR holds no .spiceinit, so ngspice would not load the kit's models")
    shutil.copy(source, corner.folder / ".spiceinit")
    if not OSDI.is_file():
        raise ModelError(f"{OSDI} is missing: run make build/model.osdi")


def deck_text(corner, title, body, model=False):
    lines = [f"Homeward-Rail model bench, {title}", f".include {corner.header}", f".include {corner.netlist}"]
    if model:
        lines += [".control", f"pre_osdi {OSDI}", ".endc", f".include {CARD}"]
    return "\n".join(lines + [body, ".end", ""])


def start(corner, name, text):
    (corner.folder / f"{name}.sp").write_text(text)
    log = open(corner.folder / f"{name}.log", "w")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(corner.folder), OPENBLAS_NUM_THREADS="1")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=corner.folder, stdout=log, stderr=subprocess.STDOUT,
                               env=environment)
    process.log = log
    process.name = name
    return process


def finish(corner, process, expected=()):
    code = process.wait()
    process.log.close()
    text = (corner.folder / f"{process.name}.log").read_text(errors="replace")
    problems = errors_of(text)
    if code != 0 or problems:
        reason = problems[0] if problems else f"exit code {code}"
        raise ModelError(f"{process.name}: ngspice failed: {reason}; see {corner.folder / process.name}.log")
    found = values_of(text)
    missing = [name for name in expected if name not in found or not math.isfinite(found[name])]
    if missing:
        raise ModelError(f"{process.name}: ngspice printed no {', '.join(missing)}")
    return found


def simulate(corner, name, text, expected=()):
    return finish(corner, start(corner, name, text), expected)


def vectors(corner, name, names):
    try:
        found = read(corner.folder / name, names)
    except RawFileError as error:
        raise ModelError(str(error)) from None
    return {key: np.real(value) if key in ("time", "frequency") or not np.iscomplexobj(value) else value
            for key, value in found.items()}


# MACRO FROM ITS FILES
# The top-level subcircuits are not cells, so they come from their own files, and the cells only from the netlist.

def top_levels():
    text = []
    for name in ("core.spice", "homeward_rail.spice"):
        lines = (ROOT / "ip" / name).read_text().split("\n")
        text += [line for line in lines if not line.lower().startswith(".include")]
    return "\n".join(text)


def metered_macro():
    """The macro with a zero-volt meter in the pass device's source, so its current parts from the rest of VIN's."""
    metered, count = re.subn(r"(?m)^xpass vin gate vout pass$", "vpass vin pass_source 0\nxpass pass_source gate vout pass",
                             top_levels())
    if count != 1:
        raise ModelError("ip/homeward_rail.spice holds no single line 'xpass vin gate vout pass' to meter")
    return metered


# DECKS

def output_deck(corner):
    return deck_text(corner, "divider, bleed and output capacitance", f"""
vsupply vin 0 {{vdd}}
venable en 0 {{vdd}}
xbias vin 0 en enb pb nb bias

* OUTPUT NODE
vforce force 0 dc 1.2 ac 1
vdivider_meter force divider_top 0
xdivider divider_top fb pgr pgf 0 divider
vbleed_meter force bleed_drain 0
xbleed bleed_drain 0 nb bleed
vcout_meter force cout_plate 0
xcout cout_plate 0 cout

.control
op
let ratio_fb = v(fb) / 1.2
let ratio_rise = v(pgr) / 1.2
let ratio_fall = v(pgf) / 1.2
echo "ratio_fb = $&ratio_fb"
echo "ratio_rise = $&ratio_rise"
echo "ratio_fall = $&ratio_fall"
let r_divider = 1.2 / abs(i(vdivider_meter))
let ibleed = abs(i(vbleed_meter))
echo "r_divider = $&r_divider"
echo "ibleed = $&ibleed"
ac lin 1 1meg 1meg
let c_others = imag(i(vdivider_meter) + i(vbleed_meter) + i(vcout_meter)) / (2 * pi * 1e6)
let c_others = abs(c_others)
echo "c_others = $&c_others"
alter vforce dc = 0.3
op
let ibleed_low = abs(i(vbleed_meter))
echo "ibleed_low = $&ibleed_low"
.endc
""")


def pass_deck(corner, light_current):
    drains = [corner.vdd - drop for drop in PASS_DRAINS]
    gate_points = "\n".join(
        f"alter vsg dc = {point}\nac lin 1 1meg 1meg\nlet c_gate_{number} = abs(imag(i(vsg))) / (2 * pi * 1e6)\n"
        f'echo "c_gate_{number} = $&c_gate_{number}"' for number, point in enumerate(GATE_POINTS))
    sweeps = "\n".join(f"""alter vsd dc = {drain:.4f}
dc vsg 0.2 1.6 0.005
let current = -i(vsd)
let source_gate = v(vin) - v(gate)
write pass_{number}.raw source_gate current""" for number, drain in enumerate(drains))
    return deck_text(corner, "pass device", f"""
vsupply vin 0 {{vdd}}
vsg vin gate dc 0.6 ac 0
vsd vin vout dc {corner.vdd - 1.2:.4f} ac 0
xpass vin gate vout pass

.control
save v(vin) v(gate) i(vsd) i(vsg)
{sweeps}

* CAPACITANCE AT THE LIGHT LOAD
alter vsd dc = {corner.vdd - 1.2:.4f}
dc vsg 0.2 1.6 0.002
let current = -i(vsd)
meas dc vsg_light when current={light_current:.6e}
echo "vsg_light = $&vsg_light"
alter vsg dc = $&vsg_light
alter vsg ac = 1
ac lin 1 1meg 1meg
let c_gate = abs(imag(i(vsg))) / (2 * pi * 1e6)
let c_drain_gate = abs(imag(i(vsd))) / (2 * pi * 1e6)
echo "c_gate = $&c_gate"
echo "c_drain_gate = $&c_drain_gate"

* The gate's charge moves far less with the drain than the drain's with the gate in saturation,
* so the coupling of VOUT into the gate is read from the gate current with the drain driven.
alter vsg ac = 0
alter vsd ac = 1
ac lin 1 1meg 1meg
let c_drain = abs(imag(i(vsd))) / (2 * pi * 1e6)
let c_gate_drain = abs(imag(i(vsg))) / (2 * pi * 1e6)
echo "c_drain = $&c_drain"
echo "c_gate_drain = $&c_gate_drain"

* GATE CAPACITANCE AGAINST SOURCE-GATE VOLTAGE
alter vsd ac = 0
alter vsg ac = 1
{gate_points}
.endc
""")


def amplifier_deck(corner, vsg_light):
    return deck_text(corner, "amplifier and buffer", f"""
vsupply supply 0 {{vdd}}
rsupply supply vin 0.5
venable en 0 {{vdd}}
vreference ref 0 0.6
xbias vin 0 en enb pb nb bias

* HELD AMPLIFIER
* VOUT is held at 1.2 V and the amplifier output by vhold, at the level that gives the pass device
* its light-load source-gate voltage through the buffer. The divider follows VOUT plus vdifference,
* so the transconductance holds the divider's delay. A closed loop here lands in a wrong operating
* point at some corners.
vout vout 0 1.2
vdifference vout_held vout dc 0 ac 0
xdivider vout_held fb pgr pgf 0 divider
xea vin 0 en pb nb ref fb out ea
vhold hold 0 dc {corner.vdd - vsg_light - 0.6:.4f}
vinject out hold dc 0 ac 0
vbuffer_meter vin buffer_supply 0
xbuffer buffer_supply 0 en pb out gate buffer
xpass vin gate vout pass
xpgood vin 0 en enb pb ref pgr pgf gate pg pgood

* SWING COPY
vswing fb_swing ref dc 0
xea_swing vin 0 en pb nb ref fb_swing out_swing ea
xbuffer_swing vin 0 en pb out_swing gate_swing buffer

.control
* LIGHT-LOAD LEVEL
dc vhold {corner.vdd - 1.8:.4f} {corner.vdd - 0.2:.4f} 0.005
let source_gate = v(vin) - v(gate)
meas dc hold_level when source_gate={vsg_light:.6f}
alter vhold dc = $&hold_level

op
echo "ea_rest = $&v(out)"
let buffer_shift = v(gate) - v(out)
echo "buffer_shift = $&buffer_shift"
let source_gate = v(vin) - v(gate)
echo "source_gate = $&source_gate"
let buffer_current = abs(i(vbuffer_meter))
echo "buffer_current = $&buffer_current"

alter vdifference ac = 1
ac dec 10 1 1g
write amplifier_gm.raw i(vinject)
alter vdifference ac = 0
alter vinject ac = 1
ac dec 10 1 1g
write amplifier_output.raw i(vinject) v(gate) v(out)
alter vinject ac = 0

* Each sweep starts at the operating point, since a first step to -0.5 V does not converge.
dc vdifference 0 -0.5 -0.01
let difference = v(fb) - 0.6
let current = i(vinject)
write amplifier_sink.raw difference current
dc vdifference 0 0.5 0.01
let difference = v(fb) - 0.6
let current = i(vinject)
write amplifier_source.raw difference current

dc vswing -0.08 0.08 0.002
let headroom = v(vin) - v(out_swing)
write amplifier_swing.raw headroom v(out_swing)
.endc
""")


def miller_deck(corner):
    return deck_text(corner, "Miller network", """
vea ea 0 dc 1.6 ac 1
vout vout 0 dc 1.2
xmiller ea vout 0 miller

.control
ac dec 10 10k 100meg
let impedance = v(ea) / (-i(vea))
write miller.raw impedance
.endc
""")


def enable_deck(corner):
    # The bias loads repeat those of benches/bias.sp: the macro's pb and nb gates, with their drains
    # where the macro holds them.
    return deck_text(corner, "lock-out delay and bias start-up", f"""
vsupply supply 0 {{vdd}}
rsupply supply vin 0.5
venable enable 0 pwl(0 0 1u 0 1.01u {{vdd}})
renable enable en 1k
xuvlo vin 0 en ena uvlo
xbias vin 0 ena enb pb nb bias

* PB LOAD
xpsense psense pb vin vin sg13_hv_pmos w=4u l=4u
vpsense psense 0 1.2
xptail pload pb vin vin sg13_hv_pmos w=16u l=4u ng=4
xpsource pload pb vin vin sg13_hv_pmos w=40u l=4u ng=10
xppgood pload pb vin vin sg13_hv_pmos w=8u l=4u ng=2
xppgood_sink pload pb vin vin sg13_hv_pmos w=1u l=4u
vpload pload 0 1.2

* NB LOAD
xnsense nsense nb 0 0 sg13_hv_nmos w=2u l=4u
vnsense nsense 0 1.2
xnfold1 nfold nb 0 0 sg13_hv_nmos w=18u l=12u ng=2
xnfold2 nfold nb 0 0 sg13_hv_nmos w=18u l=12u ng=2
vnfold nfold 0 0.35
xnbleed nbleed nb 0 0 sg13_hv_nmos w=40u l=4u ng=20
vnbleed nbleed 0 1.2
cpb pb 0 100f
cnb nb 0 100f

.control
save v(vin) v(en) v(ena) i(vpsense) i(vnsense)
tran 5n {ENABLE_STOP}
let source_current = abs(i(vpsense))
let sink_current = abs(i(vnsense))
write enable.raw v(vin) v(en) v(ena) source_current sink_current
.endc
""")


def supply_deck(corner):
    return deck_text(corner, "supply currents", f"""
{metered_macro()}
vsupply supply 0 {{vdd}}
rsupply supply vin 0.5
venable enable 0 {{vdd}}
renable enable en 1k
vreference reference 0 0.6
rreference reference vref 1k
xdut vin 0 en vref vout pg homeward_rail
cpg pg 0 50f

.control
op
let iq_on = abs(i(vsupply)) - abs(i(v.xdut.xloop.vpass))
echo "iq_on = $&iq_on"
echo "vout_on = $&v(vout)"
alter venable dc = 0
op
let iq_off = abs(i(vsupply)) - abs(i(v.xdut.xloop.vpass))
echo "iq_off = $&iq_off"
echo "vout_off = $&v(vout)"
.endc
""")


def step_deck(corner, model):
    dut = MODEL_DUT if model else f"{top_levels()}\n{TRANSISTOR_DUT}"
    return deck_text(corner, "load step on the " + ("model" if model else "transistors"), f"""
.include {FIXTURE}
{dut}
vsup supply 0 {{vdd}}
rsup supply vin 0.5
ven enable 0 {{vdd}}
ren enable en 1k
vref reference 0 0.6
rref reference vref 1k
cpg pg 0 50f
iset 0 set pwl(0 {LOW_LOAD} {STEP_UP} {LOW_LOAD} {STEP_UP + EDGE} {HIGH_LOAD}
+ {STEP_DOWN} {HIGH_LOAD} {STEP_DOWN + EDGE} {LOW_LOAD})
xload vout 0 set load_sink
.include {SHUNT}

.control
save v(vout) v(pg) v(vin)
tran 2n {STOP}
write {"model" if model else "transistor"}_step.raw v(vout) v(pg) v(vin)
.endc
""", model)


def wake_deck(corner):
    return deck_text(corner, "wake-up on the model", f"""
.include {FIXTURE}
{MODEL_DUT}
vsup supply 0 {{vdd}}
rsup supply vin 0.5
ven enable 0 pwl(0 0 {WAKE_EDGE} 0 {WAKE_EDGE + 10e-9} {{vdd}})
ren enable en 1k
vref reference 0 0.6
rref reference vref 1k
cpg pg 0 50f
iset 0 set {WAKE_LOAD}
xload vout 0 set load_sink

.control
save v(vout) v(pg) v(vin) v(en)
tran 2n {WAKE_STOP}
write model_wake.raw v(vout) v(pg) v(vin) v(en)
.endc
""", True)


TRANSISTOR_DUT = "xdut vin 0 en vref vout pg homeward_rail"
MODEL_DUT = "ndut vin 0 en vref vout pg homeward_rail_fitted"


# MEASURES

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


def settle_time(time, signal, final, band, after):
    """Last time after `after` at which signal stands outside final * (1 +- band)."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    outside = (time >= after) & (np.abs(signal - final) > band * abs(final))
    if not outside.any():
        return after
    return time[outside][-1]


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


# FITS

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


def error_pct(model, transistors):
    if transistors <= 0:
        raise ModelError(f"the transistor undershoot is {transistors * 1e3:.2f} mV, so no error can be taken")
    return abs(model - transistors) / transistors * 100


# BENCH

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
    bias = max(settle_time(time, start_up[name], level, 0.1, edge) for name, level in zip(branches, final)) - edge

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
        "cc": cc,
        "rz": rz,
        "buffer_shift": amplifier["buffer_shift"],
        "buffer_current": amplifier["buffer_current"],
        "buffer_gm": 2 * np.pi * pole * passed["c_gate"],
        "buffer_gain": gain,
        **pass_parameters,
        **gate_parameters,
        "c_gate_drain": passed["c_gate_drain"],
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
    # The transistor step takes the longest, so it runs beside the block simulations, two processes at most.
    transistors = start(corner, "transistor_step", step_deck(corner, False))
    try:
        parameters, figures = fit(corner)
        (corner.folder / PARAMETERS).write_text(json.dumps(parameters, indent=2) + "\n")
        (corner.folder / CARD).write_text(card(parameters) + "\n")
        simulate(corner, "model_step", step_deck(corner, True))
        simulate(corner, "model_wake", wake_deck(corner))
    except BaseException:
        transistors.kill()
        transistors.wait()
        transistors.log.close()
        raise
    finish(corner, transistors)

    model_step = vectors(corner, "model_step.raw", ["time", "v(vout)"])
    transistor_step = vectors(corner, "transistor_step.raw", ["time", "v(vout)"])
    model_under, model_over = step_figures(model_step["time"], model_step["v(vout)"])
    transistor_under, transistor_over = step_figures(transistor_step["time"], transistor_step["v(vout)"])
    wake = vectors(corner, "model_wake.raw", ["time", "v(vout)", "v(pg)", "v(vin)", "v(en)"])
    wake_us = wake_time(wake["time"], wake["v(vout)"], wake["v(pg)"], wake["v(en)"], wake["v(vin)"]) * 1e6

    results = {
        "undershoot_error_pct": error_pct(model_under, transistor_under),
        "model_undershoot_mv": model_under * 1e3,
        "transistor_undershoot_mv": transistor_under * 1e3,
        "model_overshoot_mv": model_over * 1e3,
        "transistor_overshoot_mv": transistor_over * 1e3,
        "model_wake_us": wake_us,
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


if __name__ == "__main__":
    sys.exit(main())
