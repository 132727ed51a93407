import re

import numpy as np

from . import ModelError
from .simulation import OSDI, ROOT

DECKS = ROOT / "benches" / "model"
FIXTURE = ROOT / "benches" / "fixture.inc"
SHUNT = ROOT / "benches" / "shunt.inc"
CARD = "model_card.spice"
MACRO = "macro.spice"
FIELD = re.compile(r"\{\{(\w+)\}\}")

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

# LINE RAMPS
# VIN moves by FEED_SWING at each slope, up and back or down and back, within the 2.5 to 3.3 V range.
FEED_SLOPES = (0.1e6, 0.2e6, 0.4e6, 0.8e6)
FEED_SWING = 0.5
FEED_HOLD = 4e-6
FEED_START = 2e-6
VIN_TOP = 3.3


def fill(corner, name, **fields):
    """The deck benches/model/NAME.sp with each {{field}} filled in; every field must be both given and used."""
    path = DECKS / f"{name}.sp"
    if not path.is_file():
        raise ModelError(f"{path} does not exist")
    text = path.read_text()
    fields = {"header": corner.header, "netlist": corner.netlist, **fields}
    wanted = set(FIELD.findall(text))
    missing, unused = sorted(wanted - fields.keys()), sorted(fields.keys() - wanted)
    if missing:
        raise ModelError(f"{path} needs {', '.join(missing)}, which the bench does not give")
    if unused:
        raise ModelError(f"{path} has no place for {', '.join(unused)}")
    return FIELD.sub(lambda match: str(fields[match[1]]), text)


# MACRO FROM ITS FILES
# The top-level subcircuits are not cells, so they come from their own files, and the cells only from the netlist.

def top_levels():
    text = []
    for name in ("core.spice", "homeward_rail.spice"):
        lines = (ROOT / "ip" / name).read_text().split("\n")
        text += [line for line in lines if not line.lower().startswith(".include")]
    return "\n".join(text)


def blocks(text, subcircuit=None):
    """The subcircuits instanced in text, sorted: at the top level, or inside the named subcircuit."""
    found, inside = [], subcircuit is None
    for line in re.sub(r"\n\+", " ", text).split("\n"):
        words = line.split(";")[0].split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt":
            inside = subcircuit is not None and words[1].lower() == subcircuit
        elif first == ".ends":
            inside = subcircuit is None
        elif inside and first.startswith("x"):
            found.append([word for word in words if "=" not in word][-1].lower())
    return sorted(found)


def write_macro(corner):
    (corner.folder / MACRO).write_text(top_levels())


# DECKS

def output_deck(corner):
    return fill(corner, "output")


def pass_deck(corner, light_current):
    return fill(corner, "pass", drain=f"{corner.vdd - 1.2:.4f}",
                drains=" ".join(f"{corner.vdd - drop:.4f}" for drop in PASS_DRAINS),
                gate_points=" ".join(str(float(point)) for point in GATE_POINTS),
                light_current=f"{light_current:.6e}")


def amplifier_deck(corner, vsg_light):
    return fill(corner, "amplifier", hold=f"{corner.vdd - vsg_light - 0.6:.4f}", hold_low=f"{corner.vdd - 1.8:.4f}",
                hold_high=f"{corner.vdd - 0.2:.4f}", vsg_light=f"{vsg_light:.6f}")


def boost_deck(corner, vsg_light):
    return fill(corner, "boost", gate=f"{corner.vdd - vsg_light:.4f}", top=f"{corner.vdd:.4f}",
                gate_bottom=f"{corner.vdd - 2.0:.4f}")


def ready_deck(corner):
    return fill(corner, "ready", half=f"{corner.vdd / 2:.4f}")


def feed_ramps(vdd):
    """VIN's corners for the feed-forward deck, from vdd towards the inside of the supply range first."""
    sign = 1 if vdd + FEED_SWING <= VIN_TOP + 1e-9 else -1
    time, level = FEED_START, vdd
    corners = [(0.0, vdd), (time, vdd)]
    for slope in FEED_SLOPES:
        for direction in (sign, -sign):
            time += FEED_SWING / slope
            level += direction * FEED_SWING
            corners.append((time, level))
            time += FEED_HOLD
            corners.append((time, level))
    return corners


def feedforward_deck(corner, vsg_light, buffer_shift):
    corners = feed_ramps(corner.vdd)
    return fill(corner, "feedforward", ramps=" ".join(f"{time:.6g} {level:.4f}" for time, level in corners),
                swing=FEED_SWING, drop=f"{vsg_light + buffer_shift:.4f}", stop=f"{corners[-1][0]:.6g}")


def miller_deck(corner):
    return fill(corner, "miller")


def enable_deck(corner):
    return fill(corner, "enable", stop=ENABLE_STOP)


def supply_deck(corner):
    """The supply deck, whose own assembly of the macro must hold the blocks of homeward_rail_loop."""
    text = fill(corner, "supply", macro=MACRO)
    macro, assembled = blocks(top_levels(), "homeward_rail_loop"), blocks(text)
    if not macro:
        raise ModelError("ip/homeward_rail.spice holds no homeward_rail_loop with blocks")
    if macro != assembled:
        raise ModelError(f"benches/model/supply.sp assembles {', '.join(assembled)}, but homeward_rail_loop holds "
                         f"{', '.join(macro)}")
    return text


def device_under_test(model, probe=False):
    if model:
        return "\n".join([".control", f"pre_osdi {OSDI}", ".endc", f".include {CARD}",
                          "ndut vin 0 en vref vout pg homeward_rail_fitted"])
    lines = [f".include {MACRO}", "xdut vin 0 en vref vout pg homeward_rail"]
    return "\n".join(lines + ["xprobe xdut.xloop.nb 0 bias_probe"] * probe)


def step_deck(corner, model):
    return fill(corner, "step", fixture=FIXTURE, shunt=SHUNT, dut=device_under_test(model), low_load=LOW_LOAD,
                high_load=HIGH_LOAD, edge=EDGE, step_up=STEP_UP, step_down=STEP_DOWN, stop=STOP,
                raw=("model" if model else "transistor") + "_step.raw")


def wake_deck(corner, model):
    """The wake-up of benches/wakeup.sp, on the transistors with its bias probe on nb."""
    vectors = "v(vout) v(pg) v(vin) v(en)" + ("" if model else " i(v.xprobe.vmeter)")
    return fill(corner, "wake", fixture=FIXTURE, shunt=SHUNT, dut=device_under_test(model, probe=not model),
                load=WAKE_LOAD, enable_edge=WAKE_EDGE, stop=WAKE_STOP, vectors=vectors,
                raw=("model" if model else "transistor") + "_wake.raw")
