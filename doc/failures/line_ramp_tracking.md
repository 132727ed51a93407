# VOUT rises while VIN ramps at 0.33 V/us

In the poweron bench at fast_hot, VIN climbs from 0 to 3.3 V in 10 us. The lock-out releases at 2.1 V, and VOUT settles while VIN is still climbing. VOUT then stood about 50 mV high until the ramp ended, and row poweron_vout_peak (1.236 V) was missed until the fix below. With the extracted core and Cc of 3.2 pF the peak read 1.249 V (`signoff sim signoff/homeward_rail.toml poweron --corner fast_hot --at tramp=10u`). At the slow corners the ramp ends at 2.5 V before the loop settles, so VOUT never exceeds 1.200 V. On the falling ramp the error had the other sign, and VOUT read 1.150 V at fast_hot while VIN was still above 2.5 V, under the 1.164 V of row poweron_vout_fall_low. With the fix it reads 1.186 V there (extracted core, same command).

## Cause

This is the regulated loop's response to a line ramp, not a start-up effect. With the macro settled at 2.5 V and VIN ramped to 3.3 V in 2.4 us, fb stands 25 mV above VREF for the whole ramp. The amplifier output and the pass gate must rise with VIN while VOUT stays put, so Cc carries Cc times dVIN/dt, about 1 uA. The amplifier can only deliver it with an input error of that current over gm1. In that run the out-side cascode sank 2.84 uA against 3.82 uA from the PMOS load, and the current into Cc read 0.97 uA. The peak scales with Cc. It read 1.261 V with the earlier Cc of 4.0 pF.

## Attempts

1. A 4 pF capacitor from VIN to the amplifier output. It changed nothing, because the output moves with VIN and the capacitor carries no current.
2. A capacitor from VIN to fold2, the fold node on the output side, so that dVIN/dt takes current out of the output cascode and the PMOS load raises out without an input error. On a copy of the schematic netlist with ideal R and C, run with plain ngspice at fast_hot, 3.2 pF alone brought the line-ramp peak from 1.250 to 1.205 V, but it loads the fold node and cut the 100 pF domain phase margin from 48.2 to 40.8 deg. With 100 to 300 kOhm in series the margin stayed within 1 deg, the peak read 1.223 to 1.234 V, and the load-release overshoot at slow_hot rose from 147.9 mV to 150.4 to 153.5 mV, over its 150 mV row. Not kept.
3. A feed-forward path that gives the amplifier output the current Cc needs without an input error, kept (see Fix).

## Fix

A cap_cmim Cff of 2.4 pF (22 by 72 um, 0.74 of Cc) runs from VIN to ff, the source of xff, a common-gate NMOS like xcasn2 with its gate on vcn and its drain on out. Half an nb unit (3/12 um) sinks ff. While VIN rises, Cff supplies part of that sink, so out sinks Cff dVIN/dt less and rises with VIN. xtwin and its own half-unit sink give mirror the same DC current, so the PMOS loads stay balanced. The only new node, ff, sits behind the cascode's source and loads neither fold node. Cff lies over the whole amplifier cell with its bottom plate on VIN, and the new devices take two rows above the VIN well.

ff has no DC path while nb is off. A VIN ramp in power-down would then pull ff up with VIN, and after the lock-out released, xff stayed off until the half-unit sink had discharged Cff. A first version without a reset, with 3.2 pF and a whole nb unit, lengthened the slow_cold wake-up from 3.5 to 5.9 us. xff_reset now holds ff at VSS while idle is high. idle is driven by an inverter whose PMOS is gated by en and whose NMOS is gated by nb, so it falls once the bias runs and draws no static current. A diode clamp from ff to VSS, tried in its place, kept ff within a threshold of VSS but stopped the first operating point of the extracted stb bench at fast_hot and no load from converging.

The half-unit sinks were chosen for headroom, since each adds its current to the PMOS loads. With whole units the fast_hot ea headroom read 0.411 V against 0.4 V.

| Bench and corner | Figure | Before | Attempt 3, schematic | Attempt 3, extracted |
|---|---|---|---|---|
| poweron fast_hot, 10 us ramp | highest VOUT | 1.2494 V (schematic), 1.2493 V (extracted) | 1.2136 V | 1.2134 V |
| poweron fast_hot, 200 us ramp | highest VOUT | 1.2025 V (schematic) | 1.2006 V | 1.2006 V |
| poweron fast_hot, 10 us ramp | VIN at threshold to regulation | 3.70 us (schematic) | 2.32 us | 2.39 us |
| loadstep slow_hot | load-release overshoot | 147.87 mV (schematic), 149.74 mV (extracted) | 147.63 mV | 149.66 mV |
| stb fast_hot | phase margin, 0 mA | 60.04 deg (schematic), 58.26 deg (extracted) | 60.51 deg | 58.90 deg |
| stb fast_hot | phase margin, 100 pF, 0 mA | 48.16 deg (schematic), 46.63 deg (extracted) | 48.63 deg | 47.24 deg |
| ea fast_hot | headroom | 0.318 V (schematic) | 0.356 V | 0.356 V |
| iq tt | quiescent current | 94.46 uA (schematic) | 96.50 uA | 96.50 uA |
| wakeup slow_cold | EN to VOUT within 2% with PG, 1 mA | 3.50 us with 100 pF (schematic) | 3.42 us | 3.46 us |
| stb slow_cold | phase margin, 0 mA and 100 pF | not run | 63.13 and 52.69 deg | 61.81 and 51.51 deg |

Each figure is from `signoff sim signoff/homeward_rail.toml BENCH --corner CORNER`, with `--at tramp=...` for the poweron ramps and `--schematic` for the schematic figures. The extracted column simulates the five core cells from Magic's extraction after `signoff run signoff/core.toml` passed. The before figures on the extracted core come from the same commands on the commit before the change. The schematic wake-up at 1 mA did not converge there, so its 100 pF case stands in.

## State

Fixed. The row has left signoff/pending. The 200 us ramps stay under 1.201 V at every corner on the schematic, and the 10 us ramps under 1.207 V away from fast_hot (`signoff sim signoff/homeward_rail.toml poweron -j 2 --corner tt,slow_cold,slow_hot,fast_hot --schematic`). On the extracted core, tt, slow_cold and slow_hot read at most 1.2007 V with both ramps, and regulation with PG high comes 2.9 to 6.0 us after VIN passes the threshold (the same command with `--corner tt,slow_cold,slow_hot` and without `--schematic`).

The feed-forward has since been rebuilt for the 1 us line step (line_step.md). The half-unit sinks and the twin are gone, and Cff is 1.6 pF beside a second capacitor, Crise.
