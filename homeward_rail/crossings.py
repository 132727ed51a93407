import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = Path("signoff/homeward_rail.toml")
FOLDER = Path("build/crossings")

# CROSSED CORNERS
# Each pairs one end of the transistor corners with the other end of supply or passives.
CROSSINGS = [
    {"name": "fast_hot_low_vin", "process": "ff", "vdd": 2.5, "temp": 85, "rc": "bcs",
     "about": "ff, 2.5 V, 85 C, low R and C"},
    {"name": "slow_cold_high_vin", "process": "ss", "vdd": 3.3, "temp": -20, "rc": "wcs",
     "about": "ss, 3.3 V, -20 C, high R and C"},
    {"name": "slow_low_rc", "process": "ss", "vdd": 2.5, "temp": -20, "rc": "bcs",
     "about": "ss, 2.5 V, -20 C, low R and C"},
    {"name": "fast_high_rc", "process": "ff", "vdd": 3.3, "temp": 85, "rc": "wcs",
     "about": "ff, 3.3 V, 85 C, high R and C"},
    {"name": "fast_cold_high_rc", "process": "ff", "vdd": 3.3, "temp": -20, "rc": "wcs",
     "about": "ff, 3.3 V, -20 C, high R and C"},
]

# Shortest bench of each block, with the conditions that keep it short
BENCHES = [
    ("bias", []),
    ("ea", []),
    ("uvlo", []),
    ("pgood", []),
    ("stb", ["--at", "iload=0", "--at", "cdomain=0"]),
    ("loadstep", ["--at", "cdomain=0"]),
    ("wakeup", ["--at", "cdomain=0"]),
    ("rewake", []),
    ("poweron", []),
]


def write_config():
    FOLDER.mkdir(parents=True, exist_ok=True)
    text = CONFIG.read_text()
    for corner in CROSSINGS:
        text += (
            f'\n[[corner]]\nname = "{corner["name"]}"\nprocess = "{corner["process"]}"\n'
            f'vdd = {corner["vdd"]}\ntemp = {corner["temp"]}\n'
            f'res = "{corner["rc"]}"\ncap = "{corner["rc"]}"\nhbt = "{corner["rc"]}"\n'
        )
    path = FOLDER / "crossings.toml"
    path.write_text(text)
    return path


def rows_by_name():
    rows = {}
    for path in [CONFIG, Path("signoff/homeward_rail.limits.toml")]:
        for row in tomllib.loads(path.read_text()).get("spec", []):
            rows[row["name"]] = row
    return rows


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def holds(row, value):
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


def run_bench(config, bench, options, workers):
    corners = ",".join(corner["name"] for corner in CROSSINGS)
    command = ["signoff", "sim", str(config), bench, "--corner", corners, "-j", str(workers), *options]
    values = Path(f"build/signoff/crossings.sim.{bench}/spec/values.csv")
    values.unlink(missing_ok=True)
    result = subprocess.run(command, capture_output=True, text=True)
    log = FOLDER / f"{bench}.log"
    log.write_text(result.stdout + result.stderr)
    unmeasured = [line for line in result.stdout.splitlines() if line.startswith("row ") and "not measured" in line]
    if not values.exists():
        return None, unmeasured
    with values.open() as handle:
        return list(csv.DictReader(handle)), unmeasured


def split_where(where):
    corner, _, rest = where.partition(" ")
    corner = corner.rstrip(",")
    kind = ""
    if re.search(r"\bsample \d+", rest):
        rest = re.sub(r"\s*\bsample \d+", "", rest)
        kind = "worst sample"
    found = re.search(r"3sigma of (\d+) samples", rest)
    if found:
        rest = rest.replace(found.group(0), "")
        kind = f"mean and 3 sigma of {found.group(1)} samples"
    return corner, rest.strip(" ,"), kind


def margin(row, value):
    return min(value - row.get("min", -float("inf")), row.get("max", float("inf")) - value)


def main():
    workers = int(sys.argv[1]) if len(sys.argv) > 1 else 2
    output = Path(sys.argv[2]) if len(sys.argv) > 2 else Path("doc/crossings.md")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    config = write_config()
    rows = rows_by_name()
    names = [corner["name"] for corner in CROSSINGS]

    lines = []
    unmeasured_all = []
    misses = 0
    for bench, options in BENCHES:
        found, unmeasured = run_bench(config, bench, options, workers)
        unmeasured_all += unmeasured
        misses += len(unmeasured)
        if found is None:
            lines.append(f"| {bench} | run failed, see build/crossings/{bench}.log | | " + " | ".join("" for _ in names) + " |")
            misses += 1
            continue
        table = {}
        for entry in found:
            if entry["row"] not in rows or rows[entry["row"]].get("stretch"):
                continue
            corner, condition, kind = split_where(entry["where"])
            if corner not in names:
                continue
            row = rows[entry["row"]]
            value = float(entry["value"])
            key = (entry["row"], condition, kind)
            earlier = table.setdefault(key, {}).get(corner)
            if earlier is None or margin(row, value) < margin(row, earlier):
                table[key][corner] = value
        if not table:
            lines.append(f"| {bench} | no row printed a value | | " + " | ".join("" for _ in names) + " |")
            misses += 1
        for (name, condition, kind), values in sorted(table.items()):
            row = rows[name]
            cells = []
            for corner in names:
                if corner not in values:
                    cells.append("none")
                    misses += 1
                    continue
                mark = "" if holds(row, values[corner]) else " (missed)"
                misses += 0 if mark == "" else 1
                cells.append(f"{values[corner]:.4g}{mark}")
            label = " ".join(part for part in [name, condition] if part)
            if kind:
                label += f", {kind}"
            lines.append(f"| {bench} | {label} | {limit_text(row)} {row.get('unit', '')} | " + " | ".join(cells) + " |")

    header = [
        "# Crossed corners",
        "",
        "Each block's shortest bench runs once at corners that cross the locked ones, outside CI. "
        "The table is written by `make crossings` (homeward_rail/crossings.py) from `signoff sim` runs "
        "of build/crossings/crossings.toml, which is signoff/homeward_rail.toml with the corners below added. "
        "The drawn cells are simulated from their extraction and the rest from the schematic, as in "
        f"every other bench. A mismatch row shows its worst sample, or the worse end of mean and 3 sigma. A value marked missed fails its row there. This table comes from commit {commit or 'unknown'}.",
        "",
        "| Corner | Process, supply, temperature, rppd and MIM |",
        "|---|---|",
    ]
    header += [f"| {corner['name']} | {corner['about']} |" for corner in CROSSINGS]
    header += [
        "",
        "| Bench | Row | Limit | " + " | ".join(names) + " |",
        "|---|---|---|" + "---|" * len(names),
    ]
    footer = ["", "Rows with runs that gave no value, as signoff printed them:", ""]
    footer += [f"- {line}" for line in unmeasured_all] or ["- none"]
    footer += ["", f"Values outside their row or missing, and rows with unmeasured runs: {misses}.", ""]
    output.write_text("\n".join(header + lines + footer))
    print(f"{output}: {misses} values outside their row or missing")


if __name__ == "__main__":
    main()
