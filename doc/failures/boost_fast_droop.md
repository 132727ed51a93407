# Fast droop and ringing with the boost

With the boost as ip/boost.spice holds it, `signoff sim signoff/homeward_rail.toml faststep --corner tt,slow_cold,slow_hot,fast_hot` reads 222.3 to 268.5 mV of undershoot against the 200 mV of faststep_undershoot, and a ring ratio of 0.63 to 2.22 against the 0.25 of faststep_ring. The overshoot (132.1 to 176.4 mV) and PG meet their rows. Without the boost the same edges give 322.4 and 286.4 mV of undershoot at slow_hot and fast_hot, with no ring at all (ratio 0 after both edges), so the boost brings the ring in.

## Cause

On a 0.1 to 10 mA edge in 100 ns, VOUT falls by about 115 mV in the first 20 ns at slow_hot, before the pass device can follow. The droop path would have to pull some 60 uA from the gate until the pass carries 5 mA, and there its loop through the pass device is fast enough to ring with the path's own delay of 10 to 20 ns. Once it pulls more than the buffer's 20 uA, the follower is cut off and the gate is a bare capacitor, so the path and the pass device form a loop with two integrators. The droop path therefore acts fully only at light load, and gives up to 16 uA at 0.1 mA and 3 uA at 10 mA (boost bench, slow_hot).

The ring has two sources. After a 100 ns droop edge the path's first pull lifts VOUT for 30 ns while the load is still rising, so VOUT dips twice (0.977 V at 36 ns and 0.969 V at 101 ns at slow_cold), and the second swing is larger than the first. During a 1 us droop the path also slides on and off at 12 to 14 MHz, with 29 mV swings that lose about a quarter each cycle (loadstep at tt with 100 pF). After a 100 ns release at fast_hot the release path lifts the gate too far, and VOUT rings at about 7 MHz for three cycles. It does the same with the droop output removed.

## Attempts

All ran on scratch copies of the loadstep bench with one edge at slow_hot, unless a line names another corner. The undershoot is for the 100 ns edge and the 1 us edge, and the ring ratio for the 1 us edge at tt with 100 pF and at slow_hot. Lines marked earlier ran with the earlier pair (copies of 4, keepers of 5, 0.15 uA in the pair).

| Attempt | Undershoot, 100 ns | Undershoot, 1 us | Ring ratio, 1 us |
|---|---|---|---|
| droop output 8 times, cascode 40 um (kept) | 268.5 mV | 96.9 mV | 2.02, 1.33 |
| output 12 times | not run | 145.5 mV, rings | not run |
| output 6 times | not run | 94.5 mV | 0.55, 1.85 |
| release held off 0.3 us after a droop, and droop after a release | not run | 97.4 mV | 1.52, 1.22 |
| 0.2 pF from the gate to the droop mirror | not run | 117.9 mV | 0.61, 1.26 |
| earlier, output 16 times | 265.3 mV, 363.0 mV at fast_hot | not run | not run |
| earlier, output 12 times, cascode 60 um | 291.1 mV | not run | not run |
| earlier, output 24 times, cascode 100 um | 623.7 mV, rings with the release path | 638.4 mV | not run |
| earlier, copies fed from 0.6 pF reservoirs at 0.5 uA | 500.1 mV | release 149.9 mV | not run |

No attempt meets both rows, and most lose the 1 us undershoot, which loadstep_undershoot_margin holds at 100 mV. We keep the first line. A damped fast path on the pass gate needs either a gate driver with a lower impedance than the buffer's 20 uA follower, or a path whose delay stays under about 2 ns while it carries tens of microamperes, which the boost's 1.6 uA at rest does not allow.
