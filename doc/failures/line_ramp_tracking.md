# VOUT rises while VIN ramps at 0.33 V/us

In the poweron bench at fast_hot, VIN climbs from 0 to 3.3 V in 10 us. The lock-out releases at 2.1 V, and VOUT settles while VIN is still climbing. VOUT then stands about 50 mV high until the ramp ends, and row poweron_vout_peak (1.236 V) is missed. With the extracted core and Cc of 3.2 pF the peak reads 1.249 V (`signoff sim signoff/homeward_rail.toml poweron --corner fast_hot --at tramp=10u`). At the slow corners the ramp ends at 2.5 V before the loop settles, so VOUT never exceeds 1.200 V. On the falling ramp the error has the other sign, and VOUT reads 1.150 V at fast_hot while VIN is still above 2.5 V, which misses row poweron_vout_fall_low (1.164 V).

## Cause

This is the regulated loop's response to a line ramp, not a start-up effect. With the macro settled at 2.5 V and VIN ramped to 3.3 V in 2.4 us, fb stands 25 mV above VREF for the whole ramp. The amplifier output and the pass gate must rise with VIN while VOUT stays put, so Cc carries Cc times dVIN/dt, about 1 uA. The amplifier can only deliver it with an input error of that current over gm1. In that run the out-side cascode sank 2.84 uA against 3.82 uA from the PMOS load, and the current into Cc read 0.97 uA. The peak scales with Cc. It read 1.261 V with the earlier Cc of 4.0 pF.

## Attempts

1. A 4 pF capacitor from VIN to the amplifier output. It changed nothing, because the output moves with VIN and the capacitor carries no current.
2. A capacitor from VIN to fold2, the fold node on the output side, so that dVIN/dt takes current out of the output cascode and the PMOS load raises out without an input error. On a copy of the schematic netlist with ideal R and C, run with plain ngspice at fast_hot, 3.2 pF alone brought the line-ramp peak from 1.250 to 1.205 V, but it loads the fold node and cut the 100 pF domain phase margin from 48.2 to 40.8 deg. With 100 to 300 kOhm in series the margin stayed within 1 deg, the peak read 1.223 to 1.234 V, and the load-release overshoot at slow_hot rose from 147.9 mV to 150.4 to 153.5 mV, over its 150 mV row. Not kept.

## State

Not fixed. The row is in signoff/pending. The 200 us ramps stay under 1.204 V at every corner.
