# VOUT moves with a 1 us VIN step

The linestep bench steps VIN from 2.5 to 3.3 V in 1 us and back with a constant load, and rows linestep_deviation (at most 60 mV) and linestep_pg_held hold VOUT and PG through both edges. With the feed-forward of line_ramp_tracking.md, VOUT moved by 51 to 125 mV on the extracted core, worst on the rising edge.

| Corner | 0 mA, rising | 0 mA, falling | 10 mA, rising | 10 mA, falling |
|---|---|---|---|---|
| tt | 101.3 mV | 45.3 mV | 83.8 mV | 40.7 mV |
| slow_cold | 123.2 mV | 51.8 mV | 114.7 mV | 46.9 mV |
| slow_hot | 124.5 mV | 58.0 mV | 110.8 mV | 51.2 mV |
| fast_hot | 60.1 mV | 39.0 mV | 50.9 mV | 34.3 mV |

These come from `signoff sim signoff/homeward_rail.toml linestep --corner tt,slow_cold,slow_hot,fast_hot -j 2` on commit 1796ea1 with the new bench added. PG stayed high in every case.

## Cause

While VIN ramps at 0.8 V/us, the amplifier output must rise with it and Cc takes Cc dVIN/dt, 2.8 uA at slow_cold. The feed-forward took Cff's current off the source of xff, but only up to its half-unit sink, 0.78 uA at slow_cold, and the amplifier supplied the rest with an input error. After the ramp the charge that ff had gathered above its rest level came back, so the rising edge also dipped VOUT once VIN stopped. On the falling edge xff had no limit, but Cff was 0.74 of Cc, and at slow_hot the edge read 58 mV.

## Attempts

Attempts 1 to 3 ran on the schematic, on copies of the run folders of `signoff sim signoff/homeward_rail.toml linestep --schematic` (and of stb and loadstep for their figures) with the ea subcircuit edited, run by ngspice with the same settings. The figures are rising and falling deviation at slow_hot and 0 mA unless stated. That case read 126.2 and 56.7 mV there before any change.

1. The class-AB plan: a diode-connected NMOS on ff takes Cff's current beyond the sink, and its copy is mirrored into the amplifier output. With Cff at 2.4 pF and a 2/2 um diode mirrored 1:1 by a PMOS pair onto out, the rising edge read 98.8 mV. With Cff equal to Cc (3.2 pF) and the copy drawing from the mirror node, so that the diode's rest current is balanced, it read 102.2, 76.2 and 66.2 mV for diodes of 2, 10 and 20 um at 1 um, carrying 8, 33 and 63 nA at rest. The falling edge met the row at 21 mV once Cff equalled Cc. The diode carries the excess only after ff has risen about 0.2 V from its rest level of 0.44 V, and over that rise Cff loses about Cff times 0.2 V, 0.6 pC, at the start of the ramp. A larger rest current shortens the rise only logarithmically, and it makes ff a low-impedance node behind xff, which takes the cascode gain off out.
2. A 2.3 pF capacitor from the mirror node to VSS, beside a 1.0 pF Cff. The PMOS load then supplies the rising current without limit. The edges read 11.1 and 14.9 mV, but the phase margin at fast_hot with 100 pF and no load fell from 48.6 to 42.9 deg, because the mirror node carries half of the amplifier's signal and the capacitor slows it.
3. The kept structure below, inside the old budget of one nb unit for the feed-forward, so 0.75 unit for xff_sink and 0.25 unit for the rise branch, with xpush on out through its own cascode. slow_cold read 38.6 and 38.5 mV, and with more capacitance (Cff 1.8 pF, Crise 0.59 pF) 59.1 and 52.4 mV. Both paths reached their current limits at slow_cold, and the charge left on ff and on rise came back after each ramp. The cascode's drain on out also raised the load-release overshoot at slow_hot from 147.63 to 148.15 mV with xpush off.

## Fix

The feed-forward now has two class-A paths, each without limit in one direction, and their sum follows Cc.

- Cff (1.6 pF) feeds ff as before. xff_sink is three fingers of 0.31 nb unit, 0.94 unit in all. While VIN rises, xff's current falls by Cff dVIN/dt until the sink current is reached. While VIN falls, xff's current grows without limit.
- Crise (0.53 pF) runs from the new node rise to VSS. rise is the gate of xrise_diode, a PMOS diode on VIN fed by xrise_sink (0.31 nb unit) through the cascode xrise_cascode, and its drain sees xcasp2's source voltage through xrise_diode_cascode. xpush, three fingers of the diode, copies it into top2, so its current reaches out through xcasp2. While VIN rises, Crise draws its current through the diode and xpush pushes three times as much, without limit. While VIN falls, the push can drop only by its rest current.
- At rest xpush supplies what xff_sink takes, so the PMOS loads carry only the fold current, 0.875 nb unit in place of 1.5. We moved an eighth of a unit from each fold sink into the feed-forward (fold sinks 17.25 um in place of 18 um), so each path's limit lies above its share of Cc dVIN/dt at slow_cold, and the quiescent current does not grow.
- The loads are 1.3 um long in place of 2 um, which keeps the mirror node light, and the PMOS cascodes are 48 um wide, since xcasp2 now carries xpush too. Both keep the load-release overshoot and the high swing where they were.

The old twin and its sink are gone, and the loads see no feed-forward current. The reset of ff is unchanged. rise needs none: after a VIN fall from 3.3 to 2.5 V with EN low, rise stays above VIN, and a wake-up at slow_cold that follows settled to 2% in 3.29 us against 3.45 us before, with no overshoot (a copy of the schematic linestep folder with EN low from 5 to 30 us, run by ngspice).

In the drawn cell the diode and xpush are one four-finger PMOS beside the loads in row F with the diode's cascode, the sinks take two rows of two fingers above row H, and Crise lies under Cff with its top plate dropping to the rise riser at the right edge. The cell grows from 2178 to 2667 um2.

| Figure | Before, extracted | After, schematic | After, extracted |
|---|---|---|---|
| linestep, worst deviation | 124.5 mV, slow_hot, 0 mA | 21.6 mV, slow_cold, 0 mA | 25.5 mV, slow_cold, 0 mA |
| ea_headroom, fast_hot | 0.356 V | 0.356 V | 0.355 V |
| ea_offset, tt, 20 samples, mean and 3 sigma | -5.11 and 4.98 mV | -4.62 and 3.33 mV | -3.50 and 3.84 mV |
| ea_gain, fast_hot | 81.47 dB (schematic) | not run | 81.59 dB |
| quiescent current, tt | 96.90 uA | 96.76 uA | 96.78 uA |
| phase margin, fast_hot, 0 mA | 58.90 deg | 60.91 deg | 59.24 deg |
| phase margin, fast_hot, 100 pF, 0 mA | 47.24 deg | 48.96 deg | 47.52 deg |
| undershoot, slow_hot | 111.07 mV | 106.22 mV | 110.60 mV |
| load-release overshoot, slow_hot | 149.66 mV | 147.34 mV | 149.41 mV |
| undershoot with 100 pF, slow_hot | 115.77 mV | 111.18 mV | 115.27 mV |
| poweron fast_hot, 10 us, highest VOUT | 1.2134 V | 1.2006 V | 1.2007 V |
| poweron fast_hot, 10 us, lowest VOUT while VIN falls | 1.186 V | 1.1970 V | 1.1971 V |
| wake-up, slow_cold, 1 mA | 3.70 us | 3.68 us | 3.78 us |
| PSR at 1 MHz, 10 mA, worst corner | -9.8 dB | not run | -21.3 dB |

Each figure is from `signoff sim signoff/homeward_rail.toml BENCH`, with `--corner` as named, `--samples 0` outside the offset row, `--at tramp=10u` for poweron and `--schematic` for the schematic column. ea_gain is from `signoff run signoff/core.toml`, which passed DRC, LVS and extraction. The before column is the datasheet's CI run of commit f62bb93, except linestep. PSR at 1 kHz now reads -67.1 to -83.9 dB over the corners, against -67.7 to -70.1 dB before.

One stb mismatch sample at tt with the extracted amplifier then failed every gmin and source step in its first operating point, and it converged once any node had a nodeset. The stb bench now also sets rise a diode drop under VIN in both amplifiers.

## State

Fixed. linestep holds at every corner at 0 and 10 mA with PG high on the extracted core. The PSR stretch row at 1 MHz, which the feed-forward raised to -21.3 to -24.6 dB, has left signoff/pending.
