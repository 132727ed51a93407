# Lock-out false trips and slow settling

The lock-out's string of about 1.2 MOhm of rppd carries under 1 uA, and its nodes settle in 0.1 to 0.4 us. Several first versions of the block met their DC thresholds and still let ena rise with VIN below the threshold. Each case below was found with VIN or EN steps at all four corners on the block alone.

## Tap ahead of base at EN rise

At EN rise the string charges from the top, so tap rises before base and the drop across xbottom briefly exceeds the density step. Near the threshold the comparator then read VIN good, and the hysteresis switch held the false state. A kick capacitor from EN onto base fixed the step but injected C dV/dt into base on every VIN ramp with EN tied, which moved the falling threshold of a 10 us ramp down to 1.0 V at slow_cold.

We replaced the kick with a 25 ns pulse after each EN rise that lifts base above its final level through a PMOS from VIN. Tap then settles from below against a strong reference. With EN tied to VIN there is no pulse, so ramps see nothing. A weaker pulse (1u/2u) left tap ahead of base and tripped falsely, so the device is 4u/0.5u.

## Mirror node riding up with VIN

With EN tied to VIN, ramps from 0 to 1.9 or 2.05 V in 0.1 to 3 us raised ena at tt and slow_cold. The mirror node of the reference current followed VIN up faster than xreference could pull it down, so the pull-up on detect lagged the sense side. A capacitor of 12 fF from the mirror node to VSS holds it back during the ramp. No ramp from 30 ns to 10 us to 1.9 or 2.05 V then trips, at any corner or over five mismatch samples at tt, slow_cold and fast_hot. 50 fF cost 120 ns of EN-rise delay at slow_hot.

## detect with nothing conducting

Below about 1.4 V neither side of the comparator conducts, and on a 10 us ramp detect followed its capacitance to VSS, which reads VIN good. ena rose at VIN of about 1.0 V. A 10 fF MIM capacitor from detect to VIN makes VIN the larger capacitance. In a DC sweep from 0 V the solver's gmin still sets a state with ena at half VIN below 1 V at slow_cold, so the uvlo bench reads its DC thresholds from 1.2 V and checks the range from 0 V in its transient.

## Series switch and leaking diode node

The 4 um string switch dropped enough at slow_cold to move the falling threshold by 30 mV and double the hysteresis spread; it is 20 um now. With EN low, base on the 512 um2 diode decayed only through its own subthreshold current, so the EN-low supply current was still 10 nA after 1 us at tt. A small NMOS now empties base in power-down.

## Operating point of the macro

With the lock-out inside, the macro's operating point no longer converged in the stb, dcreg and psr benches at any corner, and rewake failed at slow_cold and 10 mA. While ngspice steps gmin down, the shunts hold the mirror node low, so the pull-up on detect wins and ena stays low until the last steps. The whole macro then has to jump from power-down to regulation within one step, and gmin and source stepping both fail. The fallback transient operating point cannot close the loop of stb through its 1 GH break, so it returned VOUT at VIN.

We degenerated the PMOS mirror with 300 kOhm in each source. The pull-up on detect is then limited to a few microamps, the shunts pull detect low early in the stepping, and ena is high while the macro converges. Every stb, dcreg and psr run then converged at all four corners, and the EN-rise delay fell from up to 0.27 us to under 50 ns, since the pull-up no longer holds detect high for long after EN rises.
