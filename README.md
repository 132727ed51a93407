# Homeward-Rail

Homeward-Rail is an output-capacitorless LDO hard macro on IHP SG13G2. It regulates a 2.5 to 3.3 V battery-side rail to 1.2 V at 0 to 10 mA, with 150 pF of on-chip MIM capacitance and no external capacitor. EN powers it down, and from the DC operating point with VIN present and EN low it reaches regulation with PG high in under 4 us with the core drawn and extracted, so firmware can duty-cycle an always-on sensor domain. The first wake after a power-on with EN held low is slower at every corner, because the amplifier's floating nodes start where the VIN ramp left them.

The circuit is the three-stage capless regulator: a PMOS-input folded-cascode error amplifier, a PMOS source follower on the pass gate, and a multi-finger PMOS pass device, with Miller compensation from the amplifier output to VOUT through a nulling resistor and an always-on bleed. A VIN lock-out, free of VREF, holds every block off until VIN passes about 2.1 V. A fast transient path carries what the loop is too slow for: the boost block pulls the pass gate down on a fast fall of VOUT and up on a fast rise, with no static output current, and a two-path feed-forward in the amplifier carries the Miller current of a VIN step. Every device is sg13_hv. The datasheet is doc/datasheet.md.

```
 VIN ──┬───────────┬──────────────┬───────────────┐
       │ bias      │ EA           │ buffer        │ pass (PMOS, 3072 um)
  EN ──┤ beta-mult ├─pb,nb─► ref ─┤ out ─► in ────┤ gate ──────────┐
       │ +start-up │        fbin ─┤   │  +pull-up  │                │
       └───────────┘              │   └── Cc ── Rz ─────────────────┴── VOUT ──┬── Cout 150 pF
  VREF 0.6 V ─── ref, pgood        └◄── fb ◄── divider ◄────────────────────────┤── bleed 40 uA
  PG ◄── pgood ◄── pgr, pgf ◄── divider                                           └── load
  EN, VIN ── uvlo ── ena, the enable of every other block
  VOUT ── boost ── gate, fast droop and release
```

## Results

doc/datasheet.md holds the table of every row, from the whole `signoff run signoff/homeward_rail.toml` in `bash .ci/run` on a clean clone of commit 07fb0ee, at tt, slow_cold, slow_hot and fast_hot, with the five core cells simulated from their Magic extraction. That run ended SIGNOFF OPEN, with only the two 100 ns load-edge rows of signoff/pending failing, and `signoff run signoff/core.toml` passed DRC, LVS and extraction for all five cells. The Verilog-A model, fitted at each corner, matches the transistors' load-step undershoot within 4.4%, their overshoot within 16.4% and their wake-up within 6.8%. The three planted faults fail their rows. doc/crossings.md holds the crossed corners and doc/records.md the long records on the model, both run outside CI.

| Figure | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| Undershoot, 0.1 to 10 mA in 1 us | at most 150 mV (project 100 mV) | 97.95 mV | slow_hot | extracted core |
| Load-release overshoot, 10 to 0.1 mA in 1 us | at most 100 mV | 95.07 mV | slow_hot | extracted core |
| Undershoot, 0.1 to 10 mA in 100 ns | at most 200 mV | 268.88 mV, missed | slow_hot | extracted core |
| VOUT deviation, VIN 2.5 to 3.3 V and back in 1 us | at most 60 mV | 25.74 mV | slow_cold | extracted core |
| Phase margin with 100 pF of domain capacitance | at least 45 deg | 47.6 deg | fast_hot | extracted core |
| Wake-up to VOUT within 2% with PG high, 1 mA | at most 10 us | 3.83 us | slow_cold | extracted core |
| Quiescent current at zero load | at most 100 uA | 98.5 uA | tt | extracted core |
| Power-down input current at 3.3 V, 85 C | at most 1 uA | 0.075 uA | fast_hot | extracted core |
| PSR at 1 kHz, 10 mA | at most -36 dB | -67.1 dB | fast_hot | extracted core |
| PSR at 1 MHz, 10 mA (stretch) | at most -20 dB | -21.2 dB | slow_hot | extracted core |
| Model against transistors, load-release overshoot | at most 20% | 16.4% | fast_hot | model |

| Corner | Process | VIN | Temperature | rppd and MIM | Why |
|---|---|---|---|---|---|
| tt | tt | 3.0 V | 27 C | typical | typical |
| slow_cold | ss | 2.5 V | -20 C | high R, high C | least bias current and pass drive |
| slow_hot | ss | 2.5 V | 85 C | high R, high C | largest undershoot and load-release overshoot |
| fast_hot | ff | 3.3 V | 85 C | low R, low C | leakage and stability |

## Tools

The project needs these on the machine:

- `signoff`, the project's sign-off command. It runs every bench at every corner and holds each figure to the specification, and for the drawn cells it runs the kit's DRC, LVS and extraction. Its last line is the verdict, and only SIGNOFF PASS is signed off. signoff/homeward_rail.toml ends with SIGNOFF OPEN, because the items in signoff/pending are not done yet.
- ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`.
- OpenVAF, which compiles model/homeward_rail.va into build/model.osdi. Every simulation loads it, so each make target that simulates builds it first.
- Magic 8.3 with the kit's magicrc, which draws the core cells, and the klayout Python module of `$PYTHON_EXE`, which adds EXTBlock over the rppd bodies, draws the layout plot and measures two of the kit's rules.
- netgen and KLayout, which signoff runs for LVS and DRC.
- Python 3 with numpy, scipy, matplotlib, pytest and spicelib, which `make` installs into `.venv` from requirements.txt. ngspice raw files are read with spicelib's reader.

## Use

Two commands do all the set-up:

```
make         # the function bench at tt, printing its figures
make test    # pytest, the kit-rule table, then both signoff runs
```

`make test` draws the core first (`make layout` writes build/gds/CELL.gds), then runs `signoff run signoff/core.toml`, which judges the five drawn cells, and `signoff run signoff/homeward_rail.toml`, which runs every bench of the macro with the drawn cells taken from their extraction.

One whole `bash .ci/run` on a clean clone, both signoff runs included, took 1139 s on eight cores (commit 07fb0ee), while `make plots` ran beside it.

While designing, `make sim BENCH=stb CORNER=slow_cold` runs one bench at one corner, and `make plots` redraws the datasheet curves in doc/ at every corner. `make layout_plot` redraws doc/layout.png from the GDS, and `make crossings` runs each block's shortest bench at crossed corners into doc/crossings.md. `make records` fits the Verilog-A model at every corner and runs the duty-cycle and load-step sweeps on it into doc/records.md and doc/load_step_sweep.png, and doc/duty_cycle.png where the duty-cycle record runs through, which it does not today. None of these runs in CI.

`make rules` prints a table of LU.b and the wide-metal spacing measured on each drawn cell's GDS by layout/rules.py, for the datasheet, while the kit's deck in signoff's DRC gives the verdict. `make test` prints it, and tests/test_rules.py checks the script on small layouts it writes.

## Layout of the project

| Folder | Contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit a block, with core.spice and homeward_rail.spice above them |
| model/ | the Verilog-A model of the macro |
| layout/ | Magic Tcl for the five core cells, the EXTBlock step, the layout plot and the rule measurements |
| benches/ | ngspice decks, one a figure group |
| homeward_rail/ | Python measurements: loop margins, undershoot, ringing, worst-case pick, raw-file reader, plots, crossed corners, the model bench and the long records |
| signoff/ | the macro's configuration, the locked limits it includes, the drawn cells' configuration core.toml, and the pending list |
| tests/ | pytest, with tests/cases/ for inputs the project writes and tests/faults/ for planted faults |
| doc/ | datasheet, design review table, design-failure notes and curves |

## Open items

signoff/pending lists what is not met or not built, each with its reason, and CI prints it. Today that is the undershoot and the ring of the 0.1 to 10 mA step with 100 ns edges, which the boost improves but does not bring within the project's rows after nine recorded attempts. The model's duty-cycle record stops after the first power-down (doc/failures/model_duty_record.md), and the whole macro drawn with its views is the next step.
