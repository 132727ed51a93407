# Homeward-Rail datasheet

Homeward-Rail is an output-capacitorless LDO hard macro on IHP SG13G2 for an always-on sensor domain. It regulates a 2.5 to 3.3 V input to 1.2 V for loads of 0 to 10 mA, with 150 pF of on-chip MIM capacitance and no external capacitor. EN powers it down, and PG reports regulation, so firmware can duty-cycle the domain.

Every figure in this document comes from ngspice 45 with the kit's corner models, and each says whether it comes from the Verilog-A model, the schematic or the extracted layout. In every transistor figure the five core cells (bias, ea, buffer, miller, divider) are simulated from their Magic extraction and the other blocks from their schematic in ip/, unless the figure says schematic alone. Unless a section names another run, the figures come from the whole `signoff run` in `bash .ci/run` on a clean clone of commit 07fb0ee, whose table is under Electrical characteristics.

## Design

The loop is the three-stage capless regulator of "Capacitor-less LDO design: a complete practical guide from loop stability to compensation" (translated from Chinese), section 3. A PMOS-input folded-cascode error amplifier drives a PMOS source follower, which drives a multi-finger PMOS pass device. Miller compensation runs from the amplifier output to VOUT through a series nulling resistor, and an always-on bleed of 40 uA keeps the light-load output pole in a known place. A continuous-time comparator with hysteresis drives PG.

```
 VIN ──┬───────────┬──────────────┬───────────────┐
       │ bias      │ EA           │ buffer        │ pass (PMOS, 3072 um)
  EN ──┤ beta-mult ├─pb,nb─► ref ─┤ out ─► in ────┤ gate ──────────┐
       │ +start-up │        fbin ─┤   │  +pull-up  │                │
       └───────────┘              │   └── Cc ── Rz ─────────────────┴── VOUT ──┬── Cout 150 pF
  VREF 0.6 V ─── ref, pgood        └◄── fb ◄── divider ◄────────────────────────┤── bleed 40 uA
  PG ◄── pgood ◄── pgr, pgf ◄── divider                                           └── load
  EN, VIN ── uvlo ── ena (enable of every other block)
  VOUT ── boost ── gate (fast droop and release, held off until the pgood hold releases)
```

We changed five things from the 130 nm, 2.7 V, 50 mA original that guide describes:

- Every device is sg13_hv, because the input reaches 3.3 V.
- The load is 10 mA and the on-chip output capacitance 150 pF, scaled to this domain. The pass device and the bleed shrink with the load, and the output pole at zero load sits near 1 MHz.
- The amplifier is a folded cascode and the buffer a PMOS follower, so the pass gate can rise to within a few hundred millivolts of VIN at light load. An NMOS follower, as in the original, would stop a threshold below the amplifier output.
- An enable path pulls the pass gate and the amplifier output to VIN and turns every bias off, for duty-cycled use. PG is held low after each enable until the pass device conducts, so a quick re-enable gives one clean PG edge.
- A VIN lock-out keeps the whole macro in power-down until VIN is high enough to regulate, so EN may be tied to VIN.

Beyond the original, a fast transient path (below) carries load edges and VIN steps that are faster than the main loop.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 2.5 to 3.3 V | input rail, and the supply of every block |
| VSS | ground | 0 V | substrate and return |
| EN | input | CMOS to VIN | high regulates, low powers down; it must be driven to the VIN level, and may be tied to VIN |
| VREF | input | 0.6 V | reference from the chip's bandgap; draws only gate leakage; must be within tolerance whenever the lock-out releases |
| VOUT | output | 1.2 V, 0 to 10 mA | regulated rail, at 0 V in power-down; at most 100 pF of domain capacitance |
| PG | output | CMOS to VIN | high while VOUT is regulated; low in power-down and while VIN is below the lock-out threshold, on VIN ramps of 10 us and slower between 0 V and the supply; a 2 us VIN fall leaves it high after VOUT has left regulation |

Where EN is tied to VIN, VREF must be valid before VIN reaches 1.90 V, the lowest rising threshold of the lock-out. VOUT and the PG thresholds follow VREF, so a reference that lags VIN would let the macro regulate to twice a low VREF with PG high.

The domain on VOUT may add up to 100 pF of its own capacitance (wells, gates, local decoupling). More than that lowers the light-load output pole too far: 500 pF more leaves 30.5 deg of phase margin at fast_hot with no load.

## Usage in a testbench

The macro's netlist is ip/homeward_rail.spice with the block files beside it, and it needs the kit's corner models and OSDI files. Two settings help its DC operating point converge in ngspice. With both, one of the 88 dcreg runs in CI still needed ngspice's transient fallback and reached the right operating point there.

- Set `.option rshunt=1e12`, a 1 TOhm shunt on every node. The macro holds several self-biased and latching stages (the beta multiplier, the lock-out's comparator, the pgood latch, the boost's class-AB pair), and without the shunt ngspice's gmin and source stepping failed at tt and 3.3 V in one of our 88 dcreg runs. Its transient fallback can then land in a wrong state with VOUT at VIN, and it did so once in an earlier sweep without the shunt. The shunt conducts 1.2 pA at VOUT, which moves no figure of this datasheet.
- A stability or AC bench that adds a second amplifier or a break in the loop should also give VOUT 1.2 V and the internal node xloop.ready a nodeset at VIN, so the pgood latch starts released, as it is after every wake-up.

doc/failures/operating_point_without_shunt.md records the runs behind both settings.

## Blocks

The block currents are the shares that the iq_shares bench prints at tt on the schematic (`signoff sim signoff/homeward_rail.toml iq_shares --corner tt --schematic`, run with the boost and the two-path feed-forward in), since an extracted core renumbers the devices it reads. The operating point there totals 98.7 uA. The divider and pgood currents come from their own benches (outstage and pgood) at tt.

| Block | Main devices | Current at tt |
|---|---|---|
| bias | beta multiplier, unit PMOS 4/4 um and NMOS 2/4 um, rppd 4 x 57.5 um, DC start-up kick and a boost released at the working point | 4.8 uA |
| ea | tail 8 uA, input pair 2 x 24/3 um, fold sinks 17.25/12 um, wide-swing PMOS cascode load, line feed-forward with Cff 1.6 pF into a common-gate NMOS and Crise 0.53 pF through a PMOS diode copied three times into the load | 18.8 uA |
| buffer | PMOS follower 40/0.4 um on its own n-well, ten pb units | 19.8 uA |
| miller | Rz 15.7 kOhm (rppd 1/61 um), Cc 3.2 pF (cap_cmim 46.2 um square) | none |
| divider | 26 rppd units of 9.2 kOhm, fb at 13/26, pgr at 14/26, pgf at 16/26, a dummy at each end | 5.0 uA |
| pass | 12 instances of sg13_hv_pmos 256/0.4 um in 32 fingers, 3072 um in all | load |
| bleed | sg13_hv_nmos 40/4 um, 20 nb units | 40.1 uA |
| cout | 18 cap_cmim units of 74.5 um square, 99,900 um2, 150 pF | none |
| pgood | PMOS pair 20/1 um with cross-coupled load, gain stage, NAND with the hold latch, replica of 1/30 of the pass | 4.8 uA |
| uvlo | PMOS and NMOS diodes with a 1.1 MOhm rppd string, density-step comparator, start pulse, enable NAND | 3.5 uA |
| boost | 4 pF cap_cmim into a class-AB common-gate pair at 0.25 uA a side, cross-coupled keepers, droop pull-down of eight times with a load-dependent cascode, release pull-up of 130 times, hold until ready and release arming | 1.8 uA |

The uvlo current is on_ua of the uvlo bench at tt (`signoff sim signoff/homeward_rail.toml uvlo --corner tt`, schematic), and 4.9 uA at fast_hot. With it and the boost the iq bench reads 98.5 uA for the whole macro at tt on the extracted core, in the run of the table below.

The output capacitor takes 18 MIM devices, each just under the kit's 5625 um2 limit, and 99,900 um2 in all. The outstage bench, run with plain ngspice while the block was designed, measured 150.1 pF at typical, 165.0 pF at wcs and 135.1 pF at bcs.

## Normal operation

The amplifier compares fb, half of VOUT, with VREF. The follower shifts the amplifier output up by 0.6 to 0.8 V onto the pass gate, and the pass device supplies the load. The loop crosses unity gain near 1 MHz over the loads and corners (stb bench, extracted core), with the nulling zero about four times higher, and the inner loop through the follower and the pass device is damped by Rz.

PG rises when VOUT passes about 93.7% of 1.2 V, measured on the 14/26 tap, and falls only when VOUT drops to about 0.97 V, measured on the 16/26 tap. An undershoot inside the specification therefore never drops PG.

## Fast transient path

The main loop crosses unity gain near 1 MHz, set by the light-load output pole, so on its own it cannot follow load edges much faster than a microsecond or steps of VIN. Two additions carry the fast part of those events with no static current at their outputs.

The boost block acts on the pass gate in both directions. A 4 pF cap_cmim feeds the slope of VOUT into a class-AB common-gate pair that rests at 0.25 uA a side. Each side is copied three times into its own path and 4.5 times into the other path as a keeper, so at rest both output mirrors sit at their rails and no current reaches the gate. When VOUT falls fast, the droop side grows, its keeper dies, and the excess is mirrored eight times into a pull-down on the gate. A PMOS cascode referred to the pass device's own density cuts the droop path back as the load grows, from 16 uA at 0.1 mA to 3 uA at 10 mA at slow_hot, since a path as strong at full load rang with the inner loop. When VOUT rises fast, the release side is mirrored 130 times into a pull-up on the gate, tens of microamperes, which outruns the buffer's 20 uA follower. The boost draws 1.2 to 2.3 uA at rest over the corners (boost bench).

The boost is parked while EN is low, with its coupling node and the pair's bias at VSS, so the charge the capacitor takes when VOUT collapses at power-down never reaches the gate. Both outputs stay off after EN rises until the pgood hold releases, which marks pass conduction, and the release output for about 3 us more, so the wake-up ramp of VOUT is not taken for a load release.

The amplifier's line feed-forward carries Cc dVIN/dt while VIN moves, so VOUT follows a VIN step without an input error. Cff of 1.6 pF takes its current off the source of a common-gate NMOS on the amplifier output, up to its 0.94-unit sink while VIN rises and without limit while it falls. Crise of 0.53 pF draws its current through a PMOS diode, which a threefold copy feeds into the output side of the PMOS load, without limit while VIN rises. At rest the copy supplies exactly what the common-gate device sinks, so the loads carry only the fold current and the amplifier's share of the quiescent current did not grow.

With both in, the 0.1 to 10 mA step with 1 us edges undershoots by 75.2 to 98.0 mV and overshoots by 78.4 to 95.1 mV on release, where the overshoot read up to 149.7 mV before, and a VIN step between 2.5 and 3.3 V in 1 us moves VOUT by 8.0 to 25.7 mV at 0 and 10 mA, where it moved up to 125 mV before (CI run, extracted core). With 100 ns load edges the boost is too slow at full load, as the known limits say.

## Power-down and wake-up

With EN low, pb is pulled to VIN and nb to VSS, so every current source is off. The amplifier output and the pass gate are pulled to VIN, VOUT falls to 0 V through the divider and the load, and PG is low. The input current is then leakage, at most 74 nA at fast_hot.

When EN rises, the bias starts in 1.0 to 1.9 us, the amplifier slews its output down until the pass conducts, and VOUT ramps at the slew rate set by Cc. PG is held low until a replica of the pass device conducts about 10 uA, then follows its comparator. VOUT is within 2% with PG high 1.65 to 3.83 us after EN rises at 1 mA, in the wakeup bench, which starts from the DC operating point with VIN present and EN low. The first wake after a power-on with EN held low is slower at every corner, because the amplifier's floating nodes start where the VIN ramp left them (runs outside the project's benches, extracted core). Where the domain starts its work at PG's rising edge with a 0.1 to 10 mA step in 1 us, PG stays high and VOUT stays above 1.087 V (wakestep bench, worst at slow_hot).

## VIN lock-out and power-on

The lock-out releases the internal enable ena only while EN is high and VIN is above its threshold, with no use of VREF. VIN trips at the drops of a PMOS and an NMOS diode plus the current of a 1.1 MOhm rppd string times its resistance. A comparator fixes that current where the drop across the bottom 115 kOhm equals the density step between two NMOS devices. The diodes fall with temperature and the density step rises with it, so the threshold moves mostly with process. The hysteresis shorts 204 kOhm of the string once VIN is good. A 25 ns pulse after each EN rise lifts the diode node so that the comparator settles from the safe side. EN falling drives ena low through one NAND gate and the output driver.

While ena is low, the pass gate and the amplifier output are pulled to VIN, pb and nb are off, the pgood latch is held in reset and PG is low. These pull-ups are PMOS devices whose gates sit at 0 V, so they hold from VIN of about 0.8 V. VOUT stays at 0 V until ena rises.

The lock-out figures come from the uvlo bench, which drives the real ena and enb gate load of the macro, at the four corners of the configuration and at the five crossed corners that `make crossings` adds in build/crossings/crossings.toml (`signoff sim build/crossings/crossings.toml uvlo -j 2` at all nine corners, schematic). The thresholds are mean - 3 sigma and mean + 3 sigma of 20 mismatch samples. fast_hot_low_vin is fast_hot at 2.5 V and slow_cold_high_vin is slow_cold at 3.3 V. slow_low_rc is ss at -20 C and 2.5 V with bcs passives, fast_high_rc is fast_hot with wcs passives, and fast_cold_high_rc is ff at -20 C and 3.3 V with wcs passives.

| Corner | Rising threshold (V) | Falling threshold (V) | Hysteresis (V) | EN-low current (nA) | EN fall to ena (ns) | EN rise to ena (us) |
|---|---|---|---|---|---|---|
| tt | 2.141 to 2.246 | 1.994 to 2.087 | 0.146 to 0.160 | 0.30 | 6.4 | 0.035 |
| slow_cold | 2.167 to 2.275 | 2.046 to 2.137 | 0.120 to 0.138 | 0.35 | 6.4 | 0.196 |
| slow_hot | 2.297 to 2.399 | 2.120 to 2.206 | 0.176 to 0.194 | 0.49 | 6.6 | 0.057 |
| fast_hot | 2.145 to 2.249 | 1.966 to 2.056 | 0.177 to 0.193 | 0.90 | 6.4 | 0.027 |
| fast_hot_low_vin | 2.145 to 2.249 | 1.966 to 2.056 | 0.177 to 0.193 | 0.67 | 6.5 | 0.042 |
| slow_cold_high_vin | 2.167 to 2.275 | 2.046 to 2.137 | 0.120 to 0.138 | 0.54 | 6.4 | 0.035 |
| slow_low_rc | 2.241 to 2.352 | 2.112 to 2.207 | 0.128 to 0.146 | 0.11 | 6.4 | 0.346 |
| fast_high_rc | 2.058 to 2.158 | 1.887 to 1.972 | 0.170 to 0.187 | 1.32 | 6.4 | 0.029 |
| fast_cold_high_rc | 1.933 to 2.039 | 1.818 to 1.905 | 0.113 to 0.135 | 0.63 | 6.2 | 0.028 |

The thresholds are lowest at fast_cold_high_rc and highest at slow_hot. The EN rise is slowest where the rising threshold is highest against a 2.5 V supply. The table was run before the mirror devices moved into wells tied to their sources. With the wells, the same nine corners give a rising threshold of 1.930 to 2.405 V, a falling threshold of at least 1.814 V, a hysteresis of at least 0.115 V and an EN rise of at most 0.283 us (slow_low_rc), so every lock-out row now holds at the crossed corners too (doc/failures/uvlo_false_trips.md).

The poweron figures come from the poweron bench, with EN tied to VIN through 1 kOhm, VREF rising with VIN and valid from 1.5 V, 1 mA, and VIN ramped from 0 V and back at the same rate (`signoff sim signoff/homeward_rail.toml poweron -j 6 --corner tt,slow_cold,slow_hot,fast_hot`, extracted core), before the boost and the two-path feed-forward. PG rose once in every case and never went high with VOUT under 1.10 V. With both in, the CI run reads a highest VOUT of at most 1.2007 V (fast_hot, 10 us), a lowest VOUT on the falling ramp of at least 1.1969 V, and regulation 2.97 to 6.54 us after VIN passes the threshold. PG follows the lock-out and VOUT down on VIN ramps of 10 us and slower. A VIN fall from the supply to 0 V in 2 us fails this, because the lock-out does not react, and PG stays high after VOUT has left regulation until VIN is far below the lock-out threshold (runs outside the project's benches, extracted core).

| Corner | Ramp | Highest VOUT (V) | Lowest VOUT while VIN falls to 2.5 V (V) | VIN at threshold to regulation with PG high (us) |
|---|---|---|---|---|
| tt | 10 us | 1.200 | 1.185 | 2.93 |
| tt | 200 us | 1.201 | 1.199 | 4.96 |
| slow_cold | 10 us | 1.200 | 1.196 | 3.62 |
| slow_cold | 200 us | 1.201 | 1.199 | 6.07 |
| slow_hot | 10 us | 1.200 | 1.196 | 3.62 |
| slow_hot | 200 us | 1.201 | 1.199 | 5.58 |
| fast_hot | 10 us | 1.213 | 1.186 | 2.38 |
| fast_hot | 200 us | 1.201 | 1.199 | 4.11 |

At fast_hot the 10 us ramp is still climbing at 0.33 V/us after the lock-out has released. The regulated loop must then lift the amplifier output and the pass gate with VIN, and Cc takes Cc dVIN/dt from the amplifier. The amplifier's line feed-forward delivers that current. With its first, single-path form VOUT stood 13 mV high on this ramp instead of 49 mV, and with the two paths of the fast transient path it stands under 1 mV high (doc/failures/line_ramp_tracking.md and doc/failures/line_step.md). With EN tied to VIN the wake-up ends 2.4 to 6.1 us after VIN passes the threshold. The wakeup bench, with VIN present and EN rising, reads 3.42 us at slow_cold on the schematic and 3.46 us on the extracted core (`signoff sim signoff/homeward_rail.toml wakeup --corner slow_cold`).

## Layout

We drew the five core cells in Magic from the kit's device generators, one Tcl script a cell under layout/, and every bench of the macro simulates them from Magic's extraction with their wire capacitance. The pass array, bleed, output capacitor, pgood, lock-out and boost stay schematic with estimated wire loads. `signoff run signoff/core.toml` judges the drawn cells alone with the kit's DRC deck, LVS and extraction, at tt, slow_cold and fast_hot, with one row on each cell.

| Cell | Drawing | Area (um2) | Wiring (fF) | Row on the cell alone |
|---|---|---|---|---|
| bias | beta multiplier with the resistor bank in one guard ring, start-up kick beside the trickle drain | 2424.5 | 138.7 | pb mirror current 1.2 to 3.5 uA |
| ea | input pair ABBA with a dummy finger at each end, cross-coupled fold sinks, loads ABBAABBA, feed-forward cascodes and sinks in rows above the VIN well, the rise branch's diode and push copy in one device, Crise over the first rows and Cff over the rest of the cell | 2666.9 | 284.1 | gain at mid swing at least 75 dB |
| buffer | follower in its own n-well beside the ten-unit source | 508.7 | 42.3 | level shift 0.50 to 0.80 V |
| miller | Rz beside a single 46.2 um cap_cmim square | 3779.5 | 47.6 | Cc 2.7 to 3.7 pF, Rz 10 to 200 kOhm |
| divider | 26 units interleaved in pairs with a dummy at each end | 2530.5 | 188.2 | fb ratio 0.4985 to 0.5015 |

Areas and wiring are the figures of `signoff run signoff/core.toml` on the extracted cells, in the CI run of commit 07fb0ee for ea and of commit f62bb93 for the other cells, which have not changed since. A planted slip in the divider script, a string left one unit short, must fail LVS there. The plot below is drawn from the GDS by `make layout_plot` (layout/plot_core.py), left to right bias, ea, buffer, miller and divider.

![The five drawn core cells](layout.png)

### Kit rules measured by our own script

layout/rules.py measures two of the kit's rules on each drawn cell's GDS with the klayout module of `$PYTHON_EXE`, and `make rules` prints its table. LU.b is the largest distance from any part of an N+ area outside a well to a contacted substrate tie. The wide-metal figure is the least space beside a line wider than the rule's width over a parallel run above its length. The kit's deck in `signoff run signoff/core.toml` stays the verdict. The figures below come from `make rules` on the GDS that `make layout` draws at commit 707a8c6, the drawn layout itself. The ea row comes from the same command in the CI run of commit 07fb0ee, after the cell was redrawn.

| Cell | LU.b, at most 20 um | Metal1 beside lines over 0.3 um, at least 0.22 um | Metal2 to 5 beside lines over 0.39 um, at least 0.24 um |
|---|---|---|---|
| bias | 7.92 um | 1.89 um | no wide line with a neighbour |
| ea | 10.53 um | 0.94 um | 2.00 um on Metal5 |
| buffer | no N+ area | 1.36 um | no wide line with a neighbour |
| miller | no N+ area | 24.20 um | 1.70 um on Metal5 |
| divider | no N+ area | 37.66 um | 1.60 um on Metal2 |

Only the redrawn ea has a line wider than 10 um with a neighbour over a 10 um run, where the Metal5 of the feed-forward capacitors stands 2.00 um from its neighbour against 0.6 um. No cell uses TopMetal2, so the 5 um class has nothing to measure. The buffer, miller and divider hold no NMOS, so they have no N+ area outside a well.

## Electrical characteristics

The table is spec/table.md of the whole `signoff run signoff/homeward_rail.toml` in `bash .ci/run` on a clean clone of commit 07fb0ee, at tt, slow_cold, slow_hot and fast_hot, which ended SIGNOFF OPEN with only the two rows of signoff/pending failing. The five core cells are simulated from their Magic extraction and uvlo, pass, bleed, cout, pgood and boost from the schematic, which the Status column still calls the schematic. The model rows compare and judge the Verilog-A model fitted at each corner. The rows of the specification come first, then the project's own rows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit wakes, regulates and flags power-good, typical corner | at most 3 | 0.0088333 | % | tt | 0.0088333 | 0.0088333 | met on the schematic |
| Whole circuit wakes, regulates and flags power-good, every corner | at most 3 | 0.016917 | % | slow_hot | 0.0041667 | 0.016917 | met on the schematic |
| Loop phase margin at 0, 0.1, 1 and 10 mA | at least 45 | 59.362 | deg | fast_hot iload=0 | 59.362 | 98.012 | met on the schematic |
| Undershoot, 0.1 to 10 mA step with 1 us edges | at most 150 | 97.952 | mV | slow_hot ihigh=10m ilow=0.1m tedge=1u | 75.151 | 97.952 | met on the schematic |
| Wake-up from EN to Vout within 2% with power-good high, 1 mA | at most 10 | 3.8252 | us | slow_cold iload=1m | 1.6539 | 3.8252 | met on the schematic |
| Wake-up within 5 us (stretch) | at most 5 | 3.8252 | us | slow_cold iload=1m | 1.6539 | 3.8252 | met on the schematic (stretch) |
| Lowest Vout over load and line, every corner | at least 1.164 | 1.2 | V | slow_cold vdd=3.3 | 1.2 | 1.2001 | met on the schematic |
| Highest Vout over load and line, every corner | at most 1.236 | 1.2002 | V | slow_hot vdd=2.5 | 1.2 | 1.2002 | met on the schematic |
| Lowest Vout over load with mismatch, mean - 3 sigma | at least 1.164 | 1.19 | V | fast_hot, 3sigma of 20 samples | 1.19 | 1.2108 | met on the schematic |
| Highest Vout over load with mismatch, mean + 3 sigma | at most 1.236 | 1.2108 | V | fast_hot, 3sigma of 20 samples | 1.1901 | 1.2108 | met on the schematic |
| PSR at 1 kHz, 10 mA | at most -36 | -67.092 | dB | fast_hot iload=10m | -83.856 | -67.092 | met on the schematic |
| PSR at 1 MHz, 10 mA (stretch) | at most -20 | -21.183 | dB | slow_hot iload=10m | -24.518 | -21.183 | met on the schematic (stretch) |
| Quiescent input current at zero load, bleed included | at most 100 | 98.453 | uA | tt iload=0 | 98.453 | 98.453 | met on the schematic |
| Power-down input current at 3.3 V and 85 C | at most 1 | 0.074616 | uA | fast_hot temp=85 vdd=3.3 | 0.0048372 | 0.074616 | met on the schematic |
| Beta-multiplier start-up, EN to 90% of final current, worst of first start and restart | at most 5 | 1.8743 | us | slow_hot | 0.96148 | 1.8743 | met |
| Error-amplifier output high swing, distance below VIN, loaded by the buffer | at most 0.4 | 0.3547 | V | fast_hot | 0.218 | 0.3547 | met |
| Pass-device current at 1.0 V source-gate voltage and 1.3 V source-drain voltage | at least 10 | 12.296 | mA | slow_cold | 12.296 | 12.296 | met on the schematic |
| Model undershoot against transistors, 0.1 to 10 mA with 1 us edges | at most 20 | 4.3341 | % | slow_hot | 0.90405 | 4.3341 | met on the schematic |
| PG rises exactly once after a short power-down | at least 1, at most 1 | 1 |  | tt iload=0 toff=0.2u | 1 | 1 | met on the schematic |
| Lowest VOUT once PG is high after a short power-down | at least 1 | 1.1871 | V | slow_cold iload=10m toff=5u | 1.1871 | 1.1997 | met on the schematic |
| Highest VOUT after EN rises from a short power-down | at most 1.236 | 1.2067 | V | fast_hot iload=0 toff=5u | 1.2 | 1.2067 | met on the schematic |
| PG stays high through the 0.1 to 10 mA load step | at most 0 | 0 |  | tt ihigh=10m ilow=0.1m tedge=1u | 0 | 0 | met on the schematic |
| Load-release overshoot, 10 to 0.1 mA in 1 us | at most 100 | 95.068 | mV | slow_hot ihigh=10m ilow=0.1m tedge=1u | 78.408 | 95.068 | met on the schematic |
| Undershoot, 0.1 to 10 mA in 1 us, with a third of the specification's 150 mV left over | at most 100 | 97.952 | mV | slow_hot ihigh=10m ilow=0.1m tedge=1u | 75.151 | 97.952 | met on the schematic |
| Undershoot, 0.1 to 10 mA in 100 ns | at most 200 | 268.88 | mV | slow_hot ihigh=10m ilow=0.1m tedge=100n | 222.61 | 268.88 | missed on the schematic |
| Load-release overshoot, 10 to 0.1 mA in 100 ns | at most 200 | 176.11 | mV | slow_cold ihigh=10m ilow=0.1m tedge=100n | 130.5 | 176.11 | met on the schematic |
| PG stays high through the 0.1 to 10 mA step and back with 100 ns edges | at most 0 | 0 |  | tt ihigh=10m ilow=0.1m tedge=100n | 0 | 0 | met on the schematic |
| Second to first ring swing after each 100 ns edge, the worse of the two | at most 0.25 | 1.3778 |  | slow_cold ihigh=10m ilow=0.1m tedge=100n | 0.6247 | 1.3778 | missed on the schematic |
| Boost loop phase margin with the main loop closed, 180 deg where its gain stays under 0 dB | at least 45 | 180 | deg | tt cdomain=0 iload=0 | 180 | 180 | met on the schematic |
| PG stays high through a 0.1 to 10 mA step in 1 us that starts at its rising edge after wake-up | at most 0 | 0 |  | tt ihigh=10m ilow=0.1m tedge=1u | 0 | 0 | met on the schematic |
| Lowest VOUT once PG is high, with the 0.1 to 10 mA step at the PG edge | at least 1 | 1.0874 | V | slow_hot ihigh=10m ilow=0.1m tedge=1u | 1.0874 | 1.1124 | met on the schematic |
| PG rising threshold as a share of 1.2 V | at least 91, at most 95 | 93.811 | % | slow_hot | 93.606 | 93.811 | met on the schematic |
| PG falling threshold | at most 1 | 0.96879 | V | slow_cold | 0.96737 | 0.96879 | met on the schematic |
| Amplifier input-referred offset, mean and 3 sigma | at least -7, at most 7 | 3.8447 | mV | tt, 3sigma of 20 samples | -3.4999 | 3.8447 | met |
| Second to first ring swing after a 10 to 10.5 mA step in 10 ns | at most 0.25 | 0 |  | tt ihigh=10m istep=0.5m tedge=10n | 0 | 0 | met on the schematic |
| Bias mirror overshoot at start-up with the macro's loads | at most 25 | 0 | % | tt | 0 | 0 | met |
| PG rising threshold as a share of 1.2 V, every mismatch sample | at least 91, at most 95 | 94.41 | % | slow_hot sample 6 | 93.196 | 94.41 | met on the schematic |
| PG falling threshold, every mismatch sample | at most 1 | 0.97274 | V | slow_cold sample 15 | 0.96067 | 0.97274 | met on the schematic |
| Beta-multiplier start-up, every mismatch sample must start | at most 5 | 2.3168 | us | slow_hot sample 20 | 0.69096 | 2.3168 | met |
| Loop phase margin at 0 and 10 mA, every mismatch sample | at least 45 | 60.111 | deg | tt iload=0 sample 6 | 60.111 | 97.028 | met on the schematic |
| Lock-out rising threshold, mean and 3 sigma | at least 1.9, at most 2.45 | 2.4053 | V | slow_hot, 3sigma of 20 samples | 2.1367 | 2.4053 | met on the schematic |
| Lock-out falling threshold, mean - 3 sigma, where bias, amplifier and pgood still work | at least 1.8 | 1.9644 | V | fast_hot, 3sigma of 20 samples | 1.9644 | 2.2107 | met on the schematic |
| Lock-out hysteresis, mean - 3 sigma | at least 0.1 | 0.11676 | V | slow_cold, 3sigma of 20 samples | 0.11676 | 0.19646 | met on the schematic |
| Lock-out supply current with EN low | at most 10 | 0.9037 | nA | fast_hot | 0.29362 | 0.9037 | met on the schematic |
| EN fall to ena low, from EN leaving 90% of VIN | at most 20 | 6.587 | ns | slow_hot | 6.384 | 6.587 | met on the schematic |
| EN rise to ena high with VIN at the corner's supply | at most 0.3 | 0.17993 | us | slow_cold | 0.026659 | 0.17993 | met on the schematic |
| PG rises exactly once over a power-on and power-off | at least 1, at most 1 | 1 |  | tt tramp=10u | 1 | 1 | met on the schematic |
| Times PG went high with VOUT under 1.10 V, up or down | at most 0 | 0 |  | tt tramp=10u | 0 | 0 | met on the schematic |
| Highest VOUT over a power-on and power-off | at most 1.236 | 1.2007 | V | fast_hot tramp=10u | 1.2 | 1.2007 | met on the schematic |
| Lowest VOUT while VIN falls through 3.3 to 2.5 V | at least 1.164 | 1.1969 | V | tt tramp=10u | 1.1969 | 1.2 | met on the schematic |
| VIN passing the rising threshold to VOUT within 2% with PG high | at most 10 | 6.535 | us | slow_cold tramp=200u | 2.9674 | 6.535 | met on the schematic |
| Largest VOUT deviation from its level before each VIN edge, 2.5 to 3.3 V and back in 1 us | at most 60 | 25.743 | mV | slow_cold iload=0 vhigh=3.3 vlow=2.5 | 7.98 | 25.743 | met on the schematic |
| PG stays high through the VIN steps between 2.5 and 3.3 V in 1 us | at most 0 | 0 |  | tt iload=0 vhigh=3.3 vlow=2.5 | 0 | 0 | met on the schematic |
| Undershoot of the fitted model, 0.1 to 10 mA with 1 us edges | at most 150 | 102.2 | mV | slow_hot | 73.95 | 102.2 | met on the schematic |
| Model load-release overshoot against transistors, 10 to 0.1 mA with 1 us edges | at most 20 | 16.375 | % | fast_hot | 0.63772 | 16.375 | met on the schematic |
| Model wake-up against transistors, EN to VOUT within 2% with PG high, 1 mA | at most 20 | 6.7678 | % | fast_hot | 5.6442 | 6.7678 | met on the schematic |
| Loop phase margin at 0, 0.1, 1 and 10 mA with 100 pF of domain capacitance | at least 45 | 47.633 | deg | fast_hot cdomain=100p iload=0 | 47.633 | 97.587 | met on the schematic |
| Undershoot, 0.1 to 10 mA in 1 us, with 100 pF of domain capacitance | at most 150 | 96.859 | mV | slow_hot cdomain=100p ihigh=10m ilow=0.1m tedge=1u | 74.1 | 96.859 | met on the schematic |
| Wake-up at 1 mA with 100 pF of domain capacitance | at most 10 | 3.8202 | us | slow_cold cdomain=100p iload=1m | 1.6476 | 3.8202 | met on the schematic |

## Verilog-A model

model/homeward_rail.va models the whole macro for system simulation in continuous time. It holds the amplifier's transconductance with a tanh slew limit and two lags for its delay from VOUT, both paths of the line feed-forward, the Miller network, the buffer as a level shift with its pole, the pass current and gate charge as smooth functions of source-gate voltage, the boost's coupling node, class-AB pair, dead zones, limits and output stages with their hold and release arming, the output capacitance, bleed and divider, an enable state, PG as a hysteretic state and the input current. Every state is a node with ddt(). `make build/model.osdi` compiles it with OpenVAF. A deck loads it with `pre_osdi build/model.osdi` in a control block and places it as `N1 vin vss en vref vout pg name` with `.model name homeward_rail`. Its defaults are the fit at tt.

The model bench (the package homeward_rail/model, with its block decks in benches/model/) fits every parameter at each corner from block simulations with the core cells extracted: the divider, bleed and output capacitance, the pass device, the amplifier with its buffer, the feed-forward under VIN ramps, the Miller network, the lock-out with the bias start-up, the boost alone, and the supply currents of the loop assembled from its blocks with a meter in the pass device's source lead. It writes the parameters to its run folder as model_parameters.json and model_card.spice, then runs the 0.1 to 10 mA load step with 1 us edges and the wake-up at 1 mA on the model and on the whole macro. The table comes from the model bench at commit 7300e8d, run by `make records`, with the same model and fits as the CI run. The transistor figures have the core cells extracted and the other blocks from their schematic.

| Corner | Undershoot, model / transistors (mV) | Error (%) | Overshoot, model / transistors (mV) | Error (%) | Wake-up, model / transistors (us) | Error (%) |
|---|---|---|---|---|---|---|
| tt | 80.54 / 81.28 | 0.90 | 80.06 / 83.77 | 4.43 | 2.264 / 2.400 | 5.64 |
| slow_cold | 73.95 / 75.15 | 1.60 | 82.97 / 78.41 | 5.82 | 3.604 / 3.825 | 5.77 |
| slow_hot | 102.20 / 97.95 | 4.33 | 95.67 / 95.07 | 0.64 | 3.053 / 3.259 | 6.32 |
| fast_hot | 80.65 / 83.59 | 3.51 | 79.29 / 94.82 | 16.38 | 1.542 / 1.654 | 6.77 |

Rows model_undershoot, model_overshoot and model_wakeup hold each error to 20%, and row model_load_step holds the model's own undershoot to the specification's 150 mV, since the model carries the long records. The overshoot at fast_hot is the closest, because the model's release path acts a little earlier than the circuit's there (doc/failures/model_boost_paths.md). A planted fault that draws every pass finger at twice the minimum length (tests/faults/pass_length_doubled.patch) must fail model_undershoot. At slow_hot the transistors' undershoot then reaches 204 mV while the fitted model reads 141 mV, in a `signoff sim` run of the model bench on the patched copy. A corner takes about a minute and a quarter with its two processes on two cores.

## Long records on the model

`make records` fits the model at the four corners with the model bench, then runs two records on those fits that are too long for CI (homeward_rail/records.py). Both use the transistor benches' NMOS load mirror and the fit's corner models and temperature. doc/records.md holds their full tables from the run at commit 7300e8d. Every figure in this section comes from the model.

The load-step sweep steps the load from 0.1 mA to 1, 2, 5 and 10 mA and back, with edges of 100 ns to 10 us, at every corner. With the specification's 1 us edges the 10 mA step reads 73.9 to 99.8 mV of undershoot and 77.5 to 100.0 mV of overshoot over the corners, against 75.2 to 98.0 mV and 78.4 to 95.1 mV on the transistors in CI. With 300 ns edges the 10 mA step reads 143.0 to 180.3 mV of undershoot, and with 100 ns edges 234.2 to 282.6 mV, where the transistors read 222.6 to 268.9 mV. The overshoot stays at or under 131.1 mV at every edge.

![Load-step sweep on the model](load_step_sweep.png)

The duty-cycle record raises EN for 10 us in each of 100 cycles of 1 ms, with a 10 mA burst of 3 us while awake. On the model with the boost it stops at every corner 19 to 29 us after the first EN fall, with a time step too small, while VOUT decays in power-down and the model's power-good and release-arming states fall towards zero (doc/failures/model_duty_record.md). doc/records.md keeps the failed rows. The record of the earlier model without the boost, at commit ee774ba, read an average input current of 30.8 to 31.6 uA with the macro's own share at 0.80 to 1.37 uA, and the boost adds at most 2.3 uA for 1% of the time.

## Curves

The curves come from `make plots` at commit 07fb0ee, which runs the stb, loadstep, wakeup and psr benches through `signoff sim` with the core extracted and draws them with homeward_rail/plots.py.

![Loop gain at tt](loop_gain.png)

![Load step at every corner](load_step.png)

![Wake-up at every corner](wake_up.png)

![Supply rejection at every corner](psr.png)

## Runs outside the corners

`make crossings` runs each block's shortest bench once at five corners that cross the locked ones, with the drawn cells from their extraction, and wrote doc/crossings.md from its run at commit f62bb93, before the fast transient path. Every row held there, over mismatch too, except the lock-out's EN-rise delay at ss, 2.5 V, -20 C with low R and C (0.346 us against 0.3 us). With the mirror wells the uvlo bench meets every lock-out row at all five crossed corners, the EN rise at slow_low_rc at 0.283 us (`signoff sim build/crossings/crossings.toml uvlo` at the five corners, schematic). We did not run `make crossings` again with the boost and the two-path feed-forward.

## Known limits

- A load edge of 100 ns is faster than the boost can follow at full load. The 0.1 to 10 mA step in 100 ns undershoots by 222.6 to 268.9 mV against the project's 200 mV, against 322 mV at slow_hot and 286 mV at fast_hot without the boost, and VOUT dips twice, so the ring ratio reads 0.62 to 1.38 against 0.25. Both rows stand in signoff/pending with their attempts in doc/failures/boost_fast_droop.md. During a 1 us droop the droop path also turns on and off at 12 to 14 MHz with swings of up to 30 mV that decay, inside the undershoot row.
- The release path is armed about 3 us after the pgood hold releases, so a load release within 3 us of a wake-up gets no help from it.
- The boost loop has no 0 dB crossing at rest, since both paths are off there, so row boost_phase_margin reads 180 deg and says nothing about an event. The faststep ring row is the check on the boost in action.
- The load-release overshoot meets its 100 mV row with 4.9 mV to spare at slow_hot (95.07 mV) and the undershoot its 100 mV row with 2.0 mV to spare (97.95 mV), on the extracted core.
- The quiescent current at tt is 98.5 uA against 100 uA, with the boost's 1.7 uA included. At fast_hot it is higher, since the specification limits it at typical only.
- The lock-out reads its threshold late on fast ramps: with VIN ramped over 10 us to 3.3 V and back, by up to 0.22 V on the way up and 0.24 V on the way down. This was measured on the block alone with plain ngspice while it was designed. On a 2 us VIN fall it does not react at all, and PG stays high after VOUT has left regulation, so the pin table gives PG for VIN ramps of 10 us and slower.
- Every bench of the whole macro needs the node shunt of the usage section. In the CI run one dcreg mismatch sample (slow_cold, sample 15) and the ea and bias benches at one point each still reached their operating point through ngspice's transient fallback, with figures inside their rows.
- The model's duty-cycle record stops after the first power-down (doc/failures/model_duty_record.md), and its overshoot at fast_hot lies 16.4% under the transistors', against the 20% row.
