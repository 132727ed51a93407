import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..raw import RawFileError, read
from . import ModelError

ROOT = Path(__file__).resolve().parents[2]
OSDI = ROOT / "build" / "model.osdi"
BOLTZMANN_OVER_CHARGE = 8.617333262e-5

ERROR_LINE = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|failed!|no such vector|Unknown model type|Unable to find definition",
    re.M,
)
VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)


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


# LOG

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


# RUNS

def prepare(corner, environment):
    """Give the run folder the start-up file that loads the kit's OSDI models, as signoff's environment has it."""
    source = Path(environment.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
    if not source.is_file():
        raise ModelError("SPICE_USERINIT_DIR holds no .spiceinit, so ngspice would not load the kit's models")
    shutil.copy(source, corner.folder / ".spiceinit")
    if not OSDI.is_file():
        raise ModelError(f"{OSDI} is missing: run make build/model.osdi")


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


def stop(process):
    process.kill()
    process.wait()
    process.log.close()


def simulate(corner, name, text, expected=()):
    return finish(corner, start(corner, name, text), expected)


def vectors(corner, name, names):
    try:
        found = read(corner.folder / name, names)
    except RawFileError as error:
        raise ModelError(str(error)) from None
    return {key: np.real(value) if key in ("time", "frequency") or not np.iscomplexobj(value) else value
            for key, value in found.items()}
