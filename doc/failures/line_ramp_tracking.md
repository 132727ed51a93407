# VOUT rises while VIN ramps at 0.33 V/us

In the poweron bench at fast_hot, VIN climbs from 0 to 3.3 V in 10 us. The lock-out releases at 2.1 V, and VOUT settles while VIN is still climbing. VOUT then stands 60 mV high, at up to 1.261 V, until the ramp ends, and row poweron_vout_peak (1.236 V) is missed. At tt the same ramp gives 1.220 V, and at the slow corners the ramp ends at 2.5 V before the loop settles, so VOUT never exceeds 1.200 V.

## Cause

This is the regulated loop's response to a line ramp, not a start-up effect. The same deck with the lock-out already released and VIN ramped from 3.0 to 3.3 V in 0.9 us gives the same 60 mV, and fb stands 31 mV above VREF for the whole ramp. The amplifier needs that input error to move its output and the pass gate up with VIN. A 4 pF capacitor from VIN to the amplifier output, which would supply the Miller current, changed nothing, so the current goes elsewhere in the amplifier or the follower. We have not isolated it.

## State

Not fixed. The row is in signoff/pending. The 200 us ramps stay under 1.204 V at every corner.
