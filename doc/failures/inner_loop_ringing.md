# Under-damped inner Miller loop

With a 100 um follower in the buffer and Rz of 22 kOhm, the loop rang at 26 MHz with a damping ratio near 0.1. The output impedance peaked 3.3 times and the gain margin at 10 mA was only 14 dB.

Rz worked against the capacitance on the amplifier output. Above the gate pole the follower's input capacitance is no longer bootstrapped, which puts a pole inside the inner loop below its 60 to 70 MHz crossover. We cut the follower to 40 um and Rz to 15.7 kOhm, and raised gm1 to 37 uS to keep the zero near 4 times the unity gain. The output impedance now peaks 1.7 to 2.1 times, and the ring after a 10 to 10.5 mA step loses about 84% of its swing each cycle (row full_load_ring).
