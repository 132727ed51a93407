# Boost sensing, dead zones and recovery

The boost senses the slope of VOUT through a capacitor into a common-gate pair and acts on the pass gate. The first netlists failed in four ways before the present one. Unless a line says otherwise, each figure below is from scratch copies of the loadstep bench with a single edge (2 us at the first load, the edge, 6 us in all), run in plain ngspice on the netlist of `signoff sim signoff/homeward_rail.toml loadstep --corner slow_hot`, so the core is its extraction and the other blocks are schematic.

## Starved mirror chains

The first netlist copied each side of the pair once, subtracted a fixed share of a pb or nb unit as the dead zone, and mirrored the excess 60 times (droop) and 150 times (release) onto the gate, with no limit. `signoff sim signoff/homeward_rail.toml loadstep --corner slow_hot --at cdomain=0` read 614.3 mV of undershoot and 1031.7 mV of overshoot. The two paths took turns at about 10 MHz with milliamperes at their outputs, and VOUT swung between 0.78 and 2.4 V. With each path capped at 2 uA before a 30 and 100 times output mirror, the droop path alone still rang (476.7 mV undershoot), while the release path alone gave 112.3 and 127.2 mV.

An AC sweep with an ideal differentiator in place of the boost shows why. At 10 mA and slow_hot, a path of 10 pF times its current gain peaks at 19.3 dB near 20 MHz, where the inner Miller loop already peaks, and crosses 0 dB at 71 MHz with 23 deg of margin. 1 pF peaks at -0.9 dB. At 0.1 mA, 10 pF peaks at -2.9 dB. A linear path strong enough to matter is therefore unstable at full load, so both paths are off at rest and the droop path is scaled down as the pass current rises.

## What the release path must deliver

Ideal current pulses into the pass gate, 0.3 us long and starting 0.2 us before the end of the 1 us release ramp, gave these overshoots against 149.3 mV without them.

| Pulse | Overshoot |
|---|---|
| 2 uA | 145.4 mV |
| 20 uA | 120.6 mV |
| 100 uA | 241.9 mV |
| 300 uA | 524.9 mV |
| 20 uA, starting 0.1 us before the end | 105.2 mV |

The buffer's follower stays on through the release, so a current into the gate lifts it only by the follower's extra source-gate voltage. 2 uA, the plan's figure, is lost in the follower's 20 uA. Tens of microamperes at the right time help, and more cuts the pass current so far that VOUT overshoots once the pulse ends. The release path is therefore a proportional path of some tens of microamperes, and timing matters more than strength.

## Fixed dead zones

With a pb keeper of 0.5 uA as the release dead zone and a small replica of the pass device to weaken the path at heavy load, the release path did nothing at 1 us (149.3 to 149.9 mV). The release side of the pair rose only from 0.15 to 0.5 uA during the event, and the keeper and the replica took all of it. The output mirror's gate then charged from the small excess and acted after the peak.

We replaced the fixed keepers by cross-coupled ones. Each side of the pair is copied into its own path and, a little larger, into the other path as its keeper. At rest both sides carry the same current, and in an event the keeper of the active path dies while its copy grows. With copies of 4 and keepers of 5 the release overshoot fell to 108.2 mV and the undershoot to 96.4 mV, and a 100 times release mirror brought the overshoot to 93.2 mV. The release replica was then dropped, since it still delayed the release at 100 ns edges (279.4 mV against 159.5 mV without it).

## Recovery

With copies of 4, keepers of 5 and 0.15 uA in the pair, the boost bench read 1.33 us for the droop output and 1.64 us for the release output to fall under 0.1 uA after a 100 mV step in 100 ns (`signoff sim signoff/homeward_rail.toml boost --corner slow_hot`). Keepers of 6 gave 1.06 and 1.43 us. We raised the pair to 0.25 uA and set the copies to 3 and the keepers to 4.5, which gives 0.63 and 0.87 us, with 1.63 uA at rest in the block.
