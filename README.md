# Homeward-Rail

Homeward-Rail is an output-capacitorless LDO hard macro on IHP SG13G2. It regulates a 2.5 to 3.3 V battery-side rail to 1.2 V at 0 to 10 mA, with 150 pF of on-chip MIM capacitance and no external capacitor. EN powers it down, and from power-down it reaches regulation with PG high in under 4 us on the schematic, so firmware can duty-cycle an always-on sensor domain.

The circuit is the three-stage capless regulator: a PMOS-input folded-cascode error amplifier, a PMOS source follower on the pass gate, and a multi-finger PMOS pass device, with Miller compensation from the amplifier output to VOUT through a nulling resistor and an always-on bleed. Every device is sg13_hv. The datasheet is doc/datasheet.md.

```
 VIN ──┬───────────┬──────────────┬───────────────┐
       │ bias      │ EA           │ buffer        │ pass (PMOS, 3072 um)
  EN ──┤ beta-mult ├─pb,nb─► ref ─┤ out ─► in ────┤ gate ──────────┐
       │ +start-up │        fbin ─┤   │  +pull-up  │                │
       └───────────┘              │   └── Cc ── Rz ─────────────────┴── VOUT ──┬── Cout 150 pF
  VREF 0.6 V ─── ref, pgood        └◄── fb ◄── divider ◄────────────────────────┤── bleed 40 uA
  PG ◄── pgood ◄── pgr, pgf ◄── divider                                           └── load
```

## Results

The figures below are the worst over the corners tt, slow_cold and fast_hot, from spec/table.md of a whole `signoff run signoff/homeward_rail.toml` of commit e774ce3. All of them come from the schematic netlist. The core is not drawn yet, and the Verilog-A model is not built yet.

| Row | Limit | Worst (schematic) | Where |
|---|---|---|---|
| VOUT error, whole circuit, every corner | at most 3% | 0.007% | slow_cold |
| Phase margin at 0, 0.1, 1 and 10 mA | at least 45 deg | 59.8 deg | fast_hot, 0 mA |
| Undershoot, 0.1 to 10 mA in 1 us | at most 150 mV | 96.6 mV | fast_hot |
| Wake-up to VOUT within 2% and PG high, 1 mA | at most 10 us | 3.70 us | slow_cold |
| Wake-up, stretch | at most 5 us | 3.70 us | slow_cold |
| Lowest and highest VOUT over load and line | 1.164 to 1.236 V | 1.1999 to 1.2000 V | every corner |
| VOUT with mismatch, 3 sigma of 20 samples | 1.164 to 1.236 V | 1.1908 to 1.2084 V | fast_hot |
| PSR at 1 kHz, 10 mA | at most -36 dB | -55.7 dB | slow_cold |
| PSR at 1 MHz, stretch | at most -20 dB | -3.1 dB (missed) | slow_cold |
| Quiescent current, zero load, tt | at most 100 uA | 81.1 uA | tt |
| Power-down current at 3.3 V and 85 C | at most 1 uA | 0.074 uA | fast_hot |
| Bias start-up | at most 5 us | 1.92 us | slow_cold |
| Amplifier high swing below VIN | at most 0.4 V | 0 V | every corner |
| Pass current at 1.0 V source-gate voltage | at least 10 mA | 12.3 mA | slow_cold |
| Model undershoot against transistors | at most 20% | not measured | model not built |

The project's own rows (quick re-enable, PG thresholds, PG through a load step, amplifier offset, ringing at full load, and 100 pF of domain capacitance on VOUT) are in the datasheet's table and are all met.

## Tools

The project needs these on the machine:

- `signoff`, the project's sign-off command. It runs every bench at every corner and holds each figure to the specification, and for the drawn cells it runs the kit's DRC, LVS and extraction. Its last line is the verdict, and only SIGNOFF PASS is signed off. signoff/homeward_rail.toml ends with SIGNOFF OPEN, because the items in signoff/pending are not done yet.
- ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`.
- Magic 8.3 with the kit's magicrc, which draws the core cells, and the klayout Python module of `$PYTHON_EXE`, which adds EXTBlock over the rppd bodies and draws the layout plot.
- netgen and KLayout, which signoff runs for LVS and DRC.
- Python 3 with numpy, scipy, matplotlib, pytest and spicelib, which `make` installs into `.venv` from requirements.txt. ngspice raw files are read with spicelib's reader.

## Use

Two commands do all the set-up:

```
make         # the function bench at tt, printing its figures
make test    # pytest, then both signoff runs
```

`make test` draws the core first (`make layout` writes build/gds/CELL.gds), then runs `signoff run signoff/core.toml`, which judges the five drawn cells, and `signoff run signoff/homeward_rail.toml`, which runs every bench of the macro with the drawn cells taken from their extraction.

A whole `signoff run` took 685 s on two cores (`taskset -c 0,1 signoff run signoff/homeward_rail.toml -j 2`, commit e774ce3). On eight cores, `bash .ci/run` on a clean clone took 222 s in all, 192 s of it in the spec check.

While designing, `make sim BENCH=stb CORNER=slow_cold` runs one bench at one corner, and `make plots` redraws the datasheet curves in doc/ at every corner. `make layout_plot` redraws doc/layout.png from the GDS, and `make crossings` runs each block's shortest bench at crossed corners into doc/crossings.md. Neither runs in CI.

## Layout of the project

| Folder | Contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit a block, with core.spice and homeward_rail.spice above them |
| layout/ | Magic Tcl for the five core cells, the EXTBlock step and the layout plot |
| benches/ | ngspice decks, one a figure group |
| homeward_rail/ | Python measurements: loop margins, undershoot, ringing, worst-case pick, raw-file reader, plots, crossed corners |
| signoff/ | the macro's configuration, the locked limits it includes, the drawn cells' configuration core.toml, and the pending list |
| tests/ | pytest, with tests/cases/ for inputs the project writes and tests/faults/ for planted faults |
| doc/ | datasheet, design review table, design-failure notes and curves |

## Open items

signoff/pending lists what is not met or not built, each with its reason, and CI prints it. Today that is the Verilog-A model and its row, the drawn and extracted core, the faults that come with those two, and the PSR stretch row at 1 MHz.
