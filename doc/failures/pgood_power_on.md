# PG high with VOUT near 0 V while VIN ramps

With EN tied to VIN and VIN ramped from 0 to 3.0 V in 10 us at 1 mA, PG sat at VIN while VIN was 0.9 to 1.3 V and VOUT was under 0.2 V (tt), and VOUT later overshot to 1.27 V. The same happened at slow_cold and fast_hot and with slower ramps.

## Cause

Every enable in the macro followed EN alone, and EN was high from the first millivolt of VIN.

- The pass-gate and amplifier pull-ups were off, and pb was dead below about 1.5 V, so nothing held the pass gate. It rested low, the pass conducted, and VOUT followed VIN up.
- The pgood latch is reset only by enb. With EN high from the start it never saw a reset, so it came up in whatever state the ramp left it.
- The pgood stage node is pulled up only by its pb current source and parked high only while EN is low. With pb dead and EN high it floated low, so the output NAND saw good high.

## Fix

The uvlo block now makes an internal enable ena from EN and VIN, and every other block takes its en from ena.

- ena stays low until VIN passes the rising threshold of 2.0 to 2.3 V. While it is low the pull-ups hold the pass gate and the amplifier output at VIN, pb sits at VIN and nb at VSS, the pgood stage is parked high, and enb from the bias cell holds the pgood latch in reset. The pull-ups are PMOS devices with their gates at ena = 0 V, so they conduct from VIN of about 0.8 V.
- The latch therefore gets its reset on every power-on, and the stage node is parked until the macro is enabled at a VIN where pb starts.
- With the pass gate held, VOUT stays at 0 V until ena rises, and the former overshoot from VOUT riding up with VIN is gone.

The poweron bench covers it: PG rising edges, entries into PG high with VOUT under 1.10 V on the way up and down, the highest VOUT and the time to regulation, for ramps of 10 and 200 us at every corner.
