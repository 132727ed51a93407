# Bias start-up overshoot

The first start-up kick pulled pb straight to VSS. The bias started within 90 ns, but the mirror current overshot to 23 times its final value and took 1.6 us to come back within 10%.

We now feed the kick into nb instead of VSS, so the start is self-limiting, and a half-unit release device lets go of the kick near half current. On the bias bench of that time the slow tail went from 1.9 to 2.6 us down to 1.05 to 1.9 us over the corners, with no overshoot.

## The bench under-loaded nb

That bench loaded pb and nb with 320 um2 of gate each and 300 fF. The macro puts 560 um2 of gate on nb (EA fold sinks and cascode-bias sink, bleed sink) and 276 um2 on pb (EA tail and cascode source, buffer source, pgood). With the heavier nb, nb rises more slowly, the release device lets go of the kick later, and pb is pulled further down. The old bench hid most of this. It read no overshoot at tt and slow_cold, and 22.7% at ff, -20 C, 3.3 V with high R and C.

The bias bench now carries the macro's own devices on pb and nb and an estimate of 100 fF of wire each. We ran it with `signoff sim` on the schematic at the four corners, and at ff, -20 C, 3.3 V with high R and C from a corner file outside the configuration.

| Corner | Start-up, worst of first start and restart | pb mirror overshoot | nb mirror overshoot |
|---|---|---|---|
| tt | 0.88 us | 99% | 31% |
| slow_cold | 0.27 us | 44% | 0% |
| slow_hot | 1.48 us | 0% | 0% |
| fast_hot | 0.72 us | 80% | 22% |
| ff, -20 C, 3.3 V, high R and C | 1.42 us | 345% | 178% |

A single run of the whole macro on the schematic agrees. With EN rising at 1 mA and no wire loads, the current of the EA's cascode-source unit, a pb unit, overshoots 85% at tt, 35% at slow_cold and 309% at the ff crossing.

Row bias_startup (at most 5 us) is met at every corner. The kick still overshoots, by up to 4.5 times the final current at the ff crossing, and settles within 1.5 us. No row bounds the overshoot yet.
