# Model of the boost and the class-AB feed-forward

The model now carries the boost's coupling node and class-AB common-gate pair, each path's dead zone against the other leg's keep, its limit current, one lag for its output mirror's gate, the droop cascode and the release headroom, the pgood hold, the release path's arming delay, and both paths of the amplifier's line feed-forward. The bench fits them at each corner from the boost alone (benches/model/boost.sp), the pgood hold (ready.sp) and the amplifier with VIN ramps (feedforward.sp). This note records what failed on the way. Every figure comes from `signoff sim signoff/homeward_rail.toml model` at the corner named, with the five core cells extracted and the boost, pass, bleed, cout, pgood and uvlo on their schematics.

## Without the boost

Once the boost was in the macro, the model without it read 150.8 mV of load-release overshoot at slow_hot against the transistors' 95.2 mV, an error of 58.5%, and woke 3.17 us after EN against 4.98 us (36.4%). The boost's later arming of its release path brought the transistors' wake-up back to 3.32 us.

## Attempts

1. The dead zone's width came out of the fit at 56 pA at fast_hot, and the model's load step stopped with a time step too small on the droop mirror's state. The width is now held to at least a twentieth of its starting value, about 1 nA.
2. A lag fitted to the whole ramp waveforms gave the release path 92 ns at slow_hot and peaks 15% under the transistors' at 1 and 3 V/us. Fitted to the peaks, it gives 36 ns and peaks within 8.5%.
3. We modelled each output mirror's gate as a node, with its capacitance read by AC and its input and output devices fitted from the gate forced across its range, then each leg's diode the same way. The ramps' peaks came within 9 to 15%, but on the macro the release path fired about 50 ns late. At tt the overshoot error rose to 22.1% (102.4 against 83.9 mV) and the undershoot error to 14.0%. With the keep leaving saturation near the rail added, fast_hot read 8.6% on the undershoot and 10.8% on the overshoot, against 1.8% and 16.3% with one lag. The release output goes from 1.5 to 25 uA over 10 mV of the coupling node at tt, so a millivolt on the edge of the dead zone moves the firing time, and devices fitted one by one do not hold the edge that closely.
4. Two equal lags in each path, fitted to the peaks, kept the peaks within 10.3% at tt, but the undershoot error at fast_hot, where the droop path rings, rose to 24.1% (102.2 against 82.4 mV).

We kept one lag in each path, after a dead zone and limits fitted to the held coupling node's sweep.

## Supply deck in power-down

With the boost assembled, the supply deck's power-down operating point found no solution at tt, and ngspice's transient fallback stopped with a time step too small. The deck now takes the power-down current from a transient, 9 us after EN falls.

## Feed-forward

With the amplifier output held a fixed drop under VIN, its own current at rest moves by up to 3.6 uA between 2.9 and 3.3 V at slow_hot, and a fast ramp leaves no steady reading against it. The ramps now run between 2.5 and 2.9 V, and a DC sweep of VIN is taken from each reading. With the feed node parked at its rest level in power-down, the model woke 8.0% late at tt (2.591 against 2.400 us). The amplifier resets ff to VSS in power-down, and with the model's feed node reset the same way the model wakes 5.6 to 6.8% early at the four corners, since its feed node recharges at once while the transistors' waits for the cascode bias.

## Result

| Corner | Undershoot, model and transistors | Overshoot, model and transistors | Wake-up, model and transistors |
|---|---|---|---|
| tt | 80.54 and 81.28 mV (0.9%) | 80.06 and 83.77 mV (4.4%) | 2.264 and 2.400 us (5.6%) |
| slow_cold | 73.95 and 75.15 mV (1.6%) | 82.97 and 78.41 mV (5.8%) | 3.604 and 3.825 us (5.8%) |
| slow_hot | 102.20 and 97.95 mV (4.3%) | 95.67 and 95.07 mV (0.6%) | 3.053 and 3.259 us (6.3%) |
| fast_hot | 80.65 and 83.59 mV (3.5%) | 79.29 and 94.82 mV (16.4%) | 1.542 and 1.654 us (6.8%) |

The overshoot at fast_hot is the closest to its 20% row. There the model's release path fires earlier at the end of the load edge than the transistors', whose output mirror first has to leave its rail.
