# Model undershoot short of the transistors'

The first fitted model gave 75 mV of undershoot at tt against 88.6 mV on the transistors, an error of 15%. The lowest point comes 80 ns into the 1 us ramp, so every delay between VOUT and the pass current counts, and the first model had too few of them. Each step below was run on the model bench at tt, with the core cells extracted.

| change | model undershoot | error |
| --- | --- | --- |
| first fit | 75.2 mV | 15.1% |
| amplifier delay from VOUT, gate coupling to VOUT from the gate's side | 82.1 mV | 7.4% |
| buffer gain below 1 | 82.7 mV | 6.7% |
| gate capacitance rising with source-gate voltage | 85.5 mV | 3.6% |
| pgood's replica in the buffer's load | 88.1 mV | 0.6% |

The amplifier's transconductance seen from VOUT has 25 to 29 ns of delay over the four corners, mostly from the divider's spread capacitance, with nearly flat gain up to 4 MHz. One pole of that time constant attenuates too much, so the model takes two equal lags.

The pass device's drain charge moves with the gate by 0.77 pF, but the gate's charge moves with the drain by only 0.56 pF in saturation. VOUT drives the gate through the second, so the bench now reads the gate current with the drain driven.

The buffer's gain is 0.992, since the follower and its source carry more current as the gate falls. Without it the model's gate ran 3 mV ahead of the transistors' through the ramp. Over the same ramp the gate capacitance rises from 3.2 to 3.8 pF, which slows the buffer's pole, and the model now takes a gate charge whose capacitance rises from c_gate_low to c_gate_high about c_gate_centre. Last, pgood's replica device hangs on the pass gate, and the buffer's pole fell from 13.2 to 12.8 MHz once the bench loaded the buffer with it.
