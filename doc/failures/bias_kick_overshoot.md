# Bias start-up overshoot

The first start-up kick pulled pb straight to VSS. The bias started within 90 ns, but the mirror current overshot to 23 times its final value and took 1.6 us to come back within 10%.

We then fed the kick into nb instead of VSS, so the start was self-limiting, and a half-unit release device let go of the kick near half current. On the bias bench of that time the slow tail went from 1.9 to 2.6 us down to 1.05 to 1.9 us over the corners, with no overshoot.

## The bench under-loaded nb

That bench loaded pb and nb with 320 um2 of gate each and 300 fF. The macro puts 600 um2 of gate on nb (EA fold sinks and cascode-bias sink, bleed sink) and 276 um2 on pb (EA tail and cascode source, buffer source, pgood). With the heavier nb, nb rises more slowly, the release device lets go of the kick later, and pb is pulled further down. The old bench hid most of this. It read no overshoot at tt and slow_cold, and 22.7% at ff, -20 C, 3.3 V with high R and C.

The bias bench now carries the macro's own devices on pb and nb and an estimate of 100 fF of wire each. We ran the circuit of commit bf3fea0 on it with `signoff sim signoff/homeward_rail.toml bias --corner tt,slow_cold,slow_hot,fast_hot --samples 0`, once on the schematic (`--schematic`) and once with the drawn cell as Magic extracts it. The crossing, ff, -20 C, 3.3 V with high R and C, came from a copy of the configuration outside the project with that corner alone.

| Corner | Start-up, schematic | pb overshoot, schematic | nb overshoot, schematic | pb overshoot, extracted | nb overshoot, extracted |
|---|---|---|---|---|---|
| tt | 1.00 us | 126% | 38% | 108% | 29% |
| slow_cold | 0.27 us | 65% | 1% | 54% | 0% |
| slow_hot | 1.42 us | 0% | 0% | 0% | 0% |
| fast_hot | 0.84 us | 101% | 28% | 84% | 20% |
| ff, -20 C, 3.3 V, high R and C | 1.50 us | 405% | 192% | 363% | 172% |

The macro shows the same. We reran the wakeup deck that `signoff sim` writes (1 mA, drawn core extracted, the rest schematic) by hand with the current of the EA's cascode-source unit saved, which is a pb unit. It overshot 93% at tt, 43% at slow_cold, 71% at fast_hot and 326% at the crossing.

## Cause

The kick was a 1/1 um device with up to VIN on its gate, and it was released by nb. Every coulomb it took from pb went into nb, but nb carries twice pb's gate, so pb passed its working point while nb was still low. The release compared nb's current with the trickle, which follows VIN and mobility, while the working current follows 1/(mobility R^2). It let go near 80% of the final current at the crossing and near 35% at slow_cold. A trip point set against the trickle cannot serve both. Early enough for the crossing, it leaves the core to climb alone at slow_cold, and near its working point the core charges nb only with the small difference between the xmp2 and xmn1 currents, which took 2 to 4 us at slow_cold in our trials of such trip points on the schematic.

## Fix

ip/bias.spice now starts the core in two parts.

- The kick takes the core out of the zero-current state, at DC too. The trickle xms1 lifts the kick node as before, and xms2 (two units) takes the whole trickle once nb carries 5 to 20% of its final current. The diode xms4 holds the kick node one gate voltage above nb, and xms3 mirrors eight times what the trickle has left over into pb. The kick therefore fades as nb rises, with no node to slew, and cannot overshoot by delay.
- The boost carries nb the rest of the way. xms5 copies xmn2 on its degeneration and xms6 copies xmn1, both with their gates on nb. Below the working point the degenerated sink draws more per unit than the plain one, because its resistor still carries little. At the working point the two agree. xms10 feeds nb from VIN with 40 times what xms5 draws beyond xms6's mirrored current, so the boost fades where the ratio falls to 1.17, at 65 to 69% of the final current over the corners, without a reference. pb follows nb through xmn2 and approaches from below.
- xms5's current flows through the resistor string, which is 230 squares instead of 256, so the working current stays 1.99 uA at tt.
- In power-down xms11 holds the boost off, the trickle is off and the kick node sits at nb, so the start-up draws nothing.

xms5 and xms6 are long (8 and 16 um) and their mirror xms7, xms8 is narrow and long, so that mismatch cannot pull the release ratio to one, where the boost would stay on and raise the current. The layout puts xms5 beside xmn2 on the same source track and xms6, too long for the row, under the resistor bank.

## Results

We ran the same bias bench commands on the fixed circuit, with the crossing again from the copy of the configuration.

| Corner | Start-up, extracted | pb overshoot, extracted | nb overshoot, extracted | Start-up, schematic | pb overshoot, schematic | nb overshoot, schematic |
|---|---|---|---|---|---|---|
| tt | 0.96 us | 0% | 0% | 1.23 us | 0% | 0% |
| slow_cold | 1.37 us | 0% | 0% | 1.27 us | 0% | 0% |
| slow_hot | 1.79 us | 0% | 0% | 1.79 us | 0% | 0% |
| fast_hot | 0.83 us | 0% | 5.5% | 1.23 us | 0% | 0% |
| ff, -20 C, 3.3 V, high R and C | 0.69 us | 0% | 7.9% | 0.61 us | 0% | 1.4% |

The operating point with EN high gives the final current at every corner, so the start-up still removes the zero-current state at DC. With 20 mismatch samples at each of the four corners (extracted), the start-up is at most 2.24 us (slow_hot), the pb overshoot at most 1.7% and the nb overshoot at most 27% (fast_hot). Row bias_overshoot now holds the pb figure to 25% at every corner.

In the macro, with the drawn core extracted and the rest schematic:

| Figure | Corner | Before | After |
|---|---|---|---|
| EA cascode-source unit overshoot, wakeup deck by hand | tt | 93% | 7.3% |
| EA cascode-source unit overshoot, wakeup deck by hand | slow_cold | 43% | 6.0% |
| EA cascode-source unit overshoot, wakeup deck by hand | fast_hot | 71% | 7.0% |
| EA cascode-source unit overshoot, wakeup deck by hand | crossing | 326% | 11.3% |
| wakeup.wake_us | slow_cold | 3.16 us | 3.58 us |
| iq.iq_ua | tt | 91.11 uA | 91.36 uA |
| pd.ipd_ua | fast_hot | 0.074 uA | 0.074 uA |
| stb.pm_deg at 0 mA, without and with 100 pF on VOUT | tt | 62.0 and 50.8 deg | 61.9 and 50.8 deg |

The wake-up takes 0.42 us longer at slow_cold, because the bias no longer overshoots on its way up. The bias block draws 4.85 uA at tt on the schematic (iq_shares), 0.46 uA more than before, and the macro 0.25 uA more, since the slightly lower working current takes a little off the bleed and the other mirrors. `signoff run signoff/core.toml` passes drc, lvs and pex. The bias cell grew from 2301 to 2424 um2 and its wiring from 118 to 139 fF, and row bias_mirror reads 1.56 uA.
