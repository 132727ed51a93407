import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from .model import ModelError
from .model.measures import average, extreme
from .model.measures import step_figures as undershoot_and_overshoot
from .raw import read

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model.osdi"
FITS = ROOT / "build" / "signoff" / "homeward_rail.sim.model" / "spec" / "model"
FOLDER = ROOT / "build" / "records"
LIMITS = ROOT / "signoff" / "homeward_rail.limits.toml"
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]

# DUTY CYCLE
# Each cycle wakes the domain, runs a sensor burst once PG should be high, and powers it down.
PERIOD = 1e-3
AWAKE = 10e-6
CYCLES = 100
BURST_START = 5e-6
BURST_LENGTH = 3e-6
IDLE_LOAD = 0.1e-3
BURST_LOAD = 10e-3
BURST_EDGE = 1e-6

# LOAD-STEP SWEEP
STEP_HIGHS = ["1m", "2m", "5m", "10m"]
STEP_EDGES = ["100n", "300n", "1u", "3u", "10u"]
STEP_LOW = 0.1e-3
STEP_UP = 10e-6
STEP_DOWN = 50e-6
STEP_END = 90e-6


class RecordError(Exception):
    pass


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.e]+)([fpnumk]?)", text)
    if not match:
        raise RecordError(f"unreadable number {text}")
    return float(match[1]) * scale.get(match[2], 1.0)


def corners():
    table = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    missing = [name for name in CORNERS if name not in table]
    if missing:
        raise RecordError(f"{LIMITS} has no corner {', '.join(missing)}")
    return {name: table[name] for name in CORNERS}


def fitted_card(corner):
    path = FITS / corner / "model_card.spice"
    if not path.is_file():
        raise RecordError(f"{path} is missing: the model bench did not fit corner {corner}")
    card = path.read_text()
    if ".model homeward_rail_fitted homeward_rail" not in card:
        raise RecordError(f"{path} holds no card of the homeward_rail model")
    return card


def fit_setup(corner, folder):
    """Copy the fit's corner header and ngspice start-up file, so a record runs at the fit's models and temperature."""
    for name in ["header.spice", ".spiceinit"]:
        source = FITS / corner / name
        if not source.is_file():
            raise RecordError(f"{source} is missing: the model bench did not fit corner {corner}")
        folder.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(source.read_text())


# DECKS
# The load is the transistor benches' NMOS mirror (benches/fixture.inc), so a record's step matches
# theirs and the load collapses near 0 V in power-down.
FIXTURE = ROOT / "benches" / "fixture.inc"
LOAD_CURRENT = "@n.xload.xoutput.nsg13_hv_nmos[ids]"


def deck(title, card, vin, enable, demand, analysis, raw):
    return "\n".join([
        f"* {title}",
        ".include header.spice",
        f".include {FIXTURE}",
        card.strip(),
        f"vsup supply 0 {vin}",
        "rsup supply vin 0.5",
        f"ven enable 0 {enable}",
        "ren enable en 1k",
        "vref reference 0 0.6",
        "rref reference vref 1k",
        "ndut vin 0 en vref vout pg homeward_rail_fitted",
        "cpg pg 0 50f",
        f"iset 0 set {demand}",
        "xload vout 0 set load_sink",
        ".control",
        f"pre_osdi {OSDI}",
        f"save v(vout) v(pg) i(vsup) {LOAD_CURRENT}",
        analysis,
        f"let load = {LOAD_CURRENT}",
        f"write {raw} v(vout) v(pg) i(vsup) load",
        ".endc",
        ".end",
        "",
    ])


def duty_deck(card, vin):
    enable = f"pulse(0 {vin} {PERIOD / 2:g} 10n 10n {AWAKE:g} {PERIOD:g})"
    points = [(0, 0)]
    for cycle in range(CYCLES):
        rise = PERIOD / 2 + cycle * PERIOD
        points += [(rise, 0), (rise + 10e-9, IDLE_LOAD)]
        start = rise + BURST_START
        points += [(start, IDLE_LOAD), (start + BURST_EDGE, BURST_LOAD)]
        points += [(start + BURST_LENGTH, BURST_LOAD), (start + BURST_LENGTH + BURST_EDGE, IDLE_LOAD)]
        fall = rise + AWAKE
        points += [(fall, IDLE_LOAD), (fall + 10e-9, 0)]
    demand = "pwl(" + " ".join(f"{time:.9g} {current:g}" for time, current in points) + ")"
    stop = PERIOD / 2 + CYCLES * PERIOD
    return deck("Homeward-Rail duty-cycle record on the model", card, vin, enable, demand, f"tran 20n {stop:g}", "duty.raw")


def step_deck(card, vin, high, edge):
    demand = (f"pwl(0 {STEP_LOW:g} {STEP_UP:g} {STEP_LOW:g} {STEP_UP + edge:g} {high:g} "
              f"{STEP_DOWN:g} {high:g} {STEP_DOWN + edge:g} {STEP_LOW:g})")
    return deck("Homeward-Rail load step on the model", card, vin, f"{vin}", demand, f"tran 5n {STEP_END:g}", "step.raw")


def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    problems = [line for line in log.splitlines() if re.search(r"(?i)\berror\b|timestep too small|singular", line)]
    if done.returncode != 0 or problems:
        raise RecordError(f"ngspice failed in {folder}: {problems[0] if problems else f'exit {done.returncode}'}")


# MEASURES
# The model bench's time average and extremes serve here too, with the record's own windows.

def duty_figures(vectors, vin):
    time = np.real(vectors["time"])
    vout, pg = np.real(vectors["v(vout)"]), np.real(vectors["v(pg)"])
    supply = -np.real(vectors["i(vsup)"])
    load = np.abs(np.real(vectors["i(load)"]))
    try:
        cycles = []
        for cycle in range(CYCLES):
            start = cycle * PERIOD
            rise = start + PERIOD / 2
            burst = rise + BURST_START
            cycles.append({
                "cycle": cycle + 1,
                "current_ua": average(time, supply, start, start + PERIOD) * 1e6,
                "overhead_ua": average(time, supply - load, start, start + PERIOD) * 1e6,
                "pg_before_burst": bool(np.interp(burst, time, pg) > vin / 2),
                "lowest_in_burst_v": float(extreme(time, vout, burst, burst + BURST_LENGTH + BURST_EDGE, np.min)),
                "highest_awake_v": float(extreme(time, vout, rise, rise + AWAKE, np.max)),
            })
        run_average = average(time, supply, 0, CYCLES * PERIOD) * 1e6
        run_overhead = average(time, supply - load, 0, CYCLES * PERIOD) * 1e6
    except ModelError as error:
        raise RecordError(str(error)) from None
    return cycles, run_average, run_overhead


def step_figures(vectors):
    time, vout = np.real(vectors["time"]), np.real(vectors["v(vout)"])
    try:
        undershoot, overshoot = undershoot_and_overshoot(time, vout, STEP_UP, STEP_DOWN, STEP_END)
        regulation = average(time, vout, STEP_UP - 2e-6, STEP_UP) - average(time, vout, STEP_DOWN - 2e-6, STEP_DOWN)
    except ModelError as error:
        raise RecordError(str(error)) from None
    return {"undershoot_mv": undershoot * 1e3, "overshoot_mv": overshoot * 1e3, "load_regulation_mv": regulation * 1e3}


# RECORDS

def duty_record(corner, settings):
    folder = FOLDER / corner / "duty"
    try:
        fit_setup(corner, folder)
        simulate(folder, duty_deck(fitted_card(corner), settings["vdd"]))
        vectors = read(folder / "duty.raw", ["time", "v(vout)", "v(pg)", "i(vsup)", "i(load)"])
        cycles, run_average, run_overhead = duty_figures(vectors, settings["vdd"])
        return {"corner": corner, "cycles": cycles, "average_ua": run_average, "overhead_ua": run_overhead, "vectors": vectors}
    except Exception as error:
        return {"corner": corner, "failed": str(error)}


def step_record(corner, settings, high, edge):
    folder = FOLDER / corner / f"step_{high}_{edge}"
    try:
        fit_setup(corner, folder)
        simulate(folder, step_deck(fitted_card(corner), settings["vdd"], number(high), number(edge)))
        vectors = read(folder / "step.raw", ["time", "v(vout)"])
        return {"corner": corner, "high": high, "edge": edge, **step_figures(vectors), "vectors": vectors}
    except Exception as error:
        return {"corner": corner, "high": high, "edge": edge, "failed": str(error)}


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    if not head:
        raise RecordError("no git commit to name the run by")
    return head + (" with uncommitted changes" if dirty else "")


# REPORT

def duty_table(duty):
    lines = [
        "| Corner | Average input current over the run (uA) | Least and greatest a cycle (uA) | Macro's own share (uA) | Cycles with PG high at the burst | Lowest VOUT in a burst (V) | Highest VOUT awake (V) |",
        "|---|---|---|---|---|---|---|",
    ]
    for record in duty:
        if "failed" in record:
            lines.append(f"| {record['corner']} | failed: {record['failed']} | | | | | |")
            continue
        cycles = record["cycles"]
        currents = [cycle["current_ua"] for cycle in cycles]
        held = sum(cycle["pg_before_burst"] for cycle in cycles)
        lines.append(
            f"| {record['corner']} | {record['average_ua']:.3f} | {min(currents):.3f} to {max(currents):.3f} | {record['overhead_ua']:.3f} | "
            f"{held} of {len(cycles)} | {min(cycle['lowest_in_burst_v'] for cycle in cycles):.4f} | "
            f"{max(cycle['highest_awake_v'] for cycle in cycles):.4f} |"
        )
    return lines


def step_table(steps):
    lines = ["| Corner | Step to | Edge | Undershoot (mV) | Overshoot (mV) | Load regulation (mV) |", "|---|---|---|---|---|---|"]
    for record in steps:
        if "failed" in record:
            lines.append(f"| {record['corner']} | {record['high']}A | {record['edge']}s | failed: {record['failed']} | | |")
        else:
            lines.append(
                f"| {record['corner']} | {record['high']}A | {record['edge']}s | {record['undershoot_mv']:.1f} | "
                f"{record['overshoot_mv']:.1f} | {record['load_regulation_mv']:.2f} |"
            )
    return lines


def plot_duty(duty, path):
    figure, (wave, current) = plt.subplots(2, 1, figsize=(7, 5.5))
    for record in duty:
        if "failed" in record:
            continue
        vectors = record["vectors"]
        time = np.real(vectors["time"])
        first = (time >= PERIOD / 2 - 2e-6) & (time <= PERIOD / 2 + AWAKE + 5e-6)
        wave.plot((time[first] - PERIOD / 2) * 1e6, np.real(vectors["v(vout)"])[first], label=record["corner"])
        current.plot([cycle["cycle"] for cycle in record["cycles"]], [cycle["current_ua"] for cycle in record["cycles"]],
                     marker=".", linewidth=0.8, label=record["corner"])
    wave.set_xlabel("time from EN rising (us)")
    wave.set_ylabel("VOUT (V)")
    wave.set_title(f"First of {CYCLES} cycles: wake, {BURST_LOAD * 1e3:g} mA burst, power-down")
    wave.legend(fontsize=8)
    current.set_xlabel("cycle")
    current.set_ylabel("average input current (uA)")
    current.set_title(f"Input current a cycle, {AWAKE * 1e6:g} us awake in {PERIOD * 1e3:g} ms")
    for axis in (wave, current):
        axis.grid(True, alpha=0.3)
    finish(figure, path)


def plot_steps(steps, path):
    figure, axes = plt.subplots(1, 2, figsize=(8, 4), sharey=False)
    edges = [number(edge) for edge in STEP_EDGES]
    for corner in CORNERS:
        good = [record for record in steps if record["corner"] == corner and record["high"] == "10m" and "failed" not in record]
        good.sort(key=lambda record: number(record["edge"]))
        if good:
            axes[0].semilogx([number(record["edge"]) * 1e6 for record in good], [record["undershoot_mv"] for record in good], marker="o", label=corner)
            axes[1].semilogx([number(record["edge"]) * 1e6 for record in good], [record["overshoot_mv"] for record in good], marker="o", label=corner)
    for axis, name in zip(axes, ["undershoot", "overshoot"]):
        axis.set_xlabel("edge time (us)")
        axis.set_ylabel(f"{name} (mV)")
        axis.set_xlim(min(edges) * 1e6 / 1.5, max(edges) * 1e6 * 1.5)
        axis.axhline(150, color="0.5", linewidth=0.8)
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_title("0.1 to 10 mA")
    axes[1].set_title("10 to 0.1 mA")
    axes[0].legend(fontsize=8)
    finish(figure, path)


def finish(figure, path):
    figure.text(0.01, 0.005, "Verilog-A model fitted at each corner, make records", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main():
    workers, doc = int(sys.argv[1]), Path(sys.argv[2])
    settings = corners()
    named = commit()
    jobs = [("duty", corner) for corner in CORNERS] + [("step", corner, high, edge) for corner in CORNERS for high in STEP_HIGHS for edge in STEP_EDGES]
    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(lambda job: duty_record(job[1], settings[job[1]]) if job[0] == "duty" else step_record(job[1], settings[job[1]], job[2], job[3]), jobs))
    duty = [result for result in results if "cycles" in result or ("failed" in result and "high" not in result)]
    steps = [result for result in results if "high" in result]

    plot_duty(duty, doc / "duty_cycle.png")
    plot_steps(steps, doc / "load_step_sweep.png")
    failed = [result for result in results if "failed" in result]
    text = [
        "# Long records on the model",
        "",
        f"These tables are written by `make records` (homeward_rail/records.py) from a run at commit {named}. "
        "Every figure comes from the Verilog-A model, fitted at each corner by the model bench, and none from transistors.",
        "",
        "## Duty cycle",
        "",
        f"Each of {CYCLES} cycles of {PERIOD * 1e3:g} ms raises EN for {AWAKE * 1e6:g} us. The domain draws "
        f"{IDLE_LOAD * 1e3:g} mA while EN is high, and a burst of {BURST_LOAD * 1e3:g} mA for {BURST_LENGTH * 1e6:g} us "
        f"starts {BURST_START * 1e6:g} us after EN rises, with {BURST_EDGE * 1e6:g} us edges. The load is the NMOS mirror of the "
        "transistor benches. The input current includes the load, and the macro's own share is the input current less the mirror's current.",
        "",
        *duty_table(duty),
        "",
        "## Load-step sweep",
        "",
        f"The load steps from {STEP_LOW * 1e3:g} mA to each level at {STEP_UP * 1e6:g} us and back at {STEP_DOWN * 1e6:g} us, "
        "with both edges of the time given.",
        "",
        *step_table(steps),
        "",
        f"{len(failed)} of {len(results)} records failed." if failed else f"All {len(results)} records ran.",
        "",
    ]
    (doc / "records.md").write_text("\n".join(text))
    print("\n".join(text))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
