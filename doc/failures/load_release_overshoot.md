# Load-release overshoot at slow and hot

The load release from 10 to 0.1 mA in 1 us lifted VOUT by 164 mV at slow_hot (ss, 2.5 V, 85 C, high R and C) with Cc at 4 pF and 30 uA of bleed, against 150 mV in the project's row. The other corners gave 131 mV.

## Cause

The amplifier stays in its linear range through the release. The pass gate has to rise by about 0.38 V as the pass current falls by two decades, and most of that rise comes from the amplifier charging Cc, so the output error integrates to about Cc times the gate step over beta gm1. The error peaks at the end of the ramp, when the pass current reaches its floor. At slow_hot the amplifier's gm1 is lowest and the high-R, high-C corner puts Cc at its largest, so the lag is longest there. A smaller Cc or a larger gm1 shortens it but raises the unity gain above the light-load output pole, which costs margin on the 100 pF domain row at fast_hot (49.2 deg before the change).

## Attempts

All runs are on the schematic, loadstep at slow_hot and stb at fast_hot with 100 pF, from copies of the `signoff sim` run folders with the cells edited.

| Attempt | Change | Overshoot | Domain phase margin, 0 mA | Gain margin, 10 mA |
|---|---|---|---|---|
| none | Cc 4.0 pF, Rz 61 um, bleed 30 uA | 163.7 mV | 49.2 deg | 12.9 dB |
| 1 | Cc 3.5 pF, Rz 70 um | 152.8 mV | 47.0 deg | 11.4 dB |
| 2 | bleed 40 uA | 162.0 mV | 54.9 deg | 12.9 dB |
| 3 | bleed 40 uA, Cc 3.2 pF, Rz 61 um | 147.1 mV | 48.5 deg | 12.7 dB |

More bleed hardly moves the overshoot but lifts the light-load output pole, and that margin pays for the smaller Cc. With Rz unchanged the zero moves up with the unity gain, so beta gm1 Rz stays at 0.29.

## Fix

We keep attempt 3. The bleed takes 40 uA from 20 nb units and Cc is one 46.2 um cap_cmim square. The quiescent current at tt rises from 81.1 to 91.1 uA before the lock-out's 3 uA, inside the 100 uA limit but above the plan's 93 uA budget. `signoff sim signoff/homeward_rail.toml loadstep --corner tt,slow_cold,slow_hot,fast_hot` gave 115.5, 116.9, 147.1 and 115.1 mV on the schematic, and the worst phase margin in the matching stb run is 48.5 deg (fast_hot, 100 pF, 0 mA).
