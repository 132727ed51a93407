# Bias start-up overshoot

The first start-up kick pulled pb straight to VSS. The bias started within 90 ns, but the mirror current overshot to 23 times its final value and took 1.6 us to come back within 10%.

We now feed the kick into nb instead of VSS, so the start is self-limiting, and a half-unit release device lets go of the kick near half current. The slow tail went from 1.9 to 2.6 us down to 1.05 to 1.9 us over the corners, with no overshoot (bench bias, row bias_startup).
