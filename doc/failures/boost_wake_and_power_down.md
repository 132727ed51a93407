# Boost at wake-up and in power-down

Three faults of the boost showed only in the benches that start from power-down or in an operating point.

## Release path against the wake-up ramp

With the release path armed at ready, `signoff sim signoff/homeward_rail.toml rewake --corner slow_hot,fast_hot` read a highest VOUT after EN rises of 1.2248 to 1.2659 V, over the 1.236 V of rewake_vout_peak at 10 of 12 points, and the wakeup bench at slow_cold took 5.24 us against 3.70 us before the boost. The pass starts to conduct, ready goes high, and VOUT then ramps to 1.2 V at up to 1 V/us, which the release path takes for a load release. It held the gate up against the ramp while the amplifier wound its output down, and when the ramp ended the gate fell to that lower level and VOUT overshot.

In a scratch copy of the rewake run at fast_hot, 10 mA and 0.2 us off, VOUT peaked at 1.2001 V with no boost, 1.2001 V without the release output and 1.2660 V without the droop output. The release path now stays off for about 3 us after ready, while a sixteenth of a pb unit charges 0.2 pF, and the same run peaks at 1.2001 V. The rewake bench then reads 1.1999 to 1.2074 V at both corners, the wakeup bench 3.76 us, and the release at the end of a 1 us load step is unchanged (95.2 mV at slow_hot).

## Coupling node parked at VIN

The first hold parked couple at VIN while en was low. The pair's bias then collapsed, so xrelease_gate had VIN on its source and its gate near VSS, and `signoff sim signoff/homeward_rail.toml pd --corner fast_hot` read 114.6 uA against the 1 uA of power_down. couple and vbn are now parked at VSS through an inverter on en, and the same run reads 0.075 uA.

## Operating point of the stability bench

With the boost in the loop, the stb bench at slow_hot and 0.1 mA found its operating point with VOUT at 2.499 V, and the loop measure refused it as positive feedback, with and without 100 pF (`signoff sim signoff/homeward_rail.toml stb --corner slow_hot`). The pgood latch holds at DC either way. With a nodeset that starts it released, as it is after every wake-up, the same point converges at 1.1999 V with ready at VIN, so both stability benches now carry that nodeset and print ready's level.
