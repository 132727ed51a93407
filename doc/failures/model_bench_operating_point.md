# Wrong operating points in the model bench

Three operating points came out wrong while the bench was built.

- The model's first operating point put VOUT at 22.9 V. The pass current's channel-length factor 1 + lambda VSD turned negative below VSD of -1/lambda, so the reverse current fed VOUT. The factor now takes a smoothed |VSD| and stays positive.
- The amplifier deck first closed the loop through the buffer, pass device and divider to find the amplifier's output level. At slow_hot and fast_hot the operating point landed with the amplifier output at VIN, once with VOUT at 3.3 V, and the buffer fit then failed. The deck now holds VOUT at 1.2 V and the amplifier output at the level that gives the pass device its light-load source-gate voltage, found by a DC sweep, and the bench checks that level before it fits.
- The swing copy first took its input from fb, which carries the AC drive in the held deck. Its open output then swung through the shared bias and corrupted the transconductance sweep. It now takes VREF plus its own offset.

A DC sweep of the input difference from -0.5 V did not converge in its first step, so the bench sweeps each side outwards from the operating point.
