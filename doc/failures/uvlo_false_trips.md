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

## Falling threshold and EN-rise delay at crossed corners

The lock-out has no reference, so its threshold moves with process, temperature and the passives. `make crossings` ran the uvlo bench at five crossed corners on the schematic with the circuit of commit 4582e0f. At fast_cold_high_rc (ff, -20 C, 3.3 V, wcs passives) the rising threshold read 1.856 V and the falling threshold 1.731 V (mean - 3 sigma of 20 samples), and the falling threshold at fast_high_rc was also under 1.80 V. At slow_low_rc (ss, -20 C, 2.5 V, bcs passives) the rising threshold was 2.224 V, which leaves little overdrive at 2.5 V, and ena rose 0.474 us after EN.

Two things make the EN rise slow at small overdrive. The start pulse lifts base well above its final level, so the reference pulls the mirror node to 0 V, and the node recovers through the degeneration into the gates of the mirror. Then detect falls with only the difference of the sense and mirrored currents, which was 60 nA against 0.3 uA in the mirror at slow_low_rc, with VIN at 2.5 V and detect held at 1.2 V (block alone, plain ngspice, with the upper string at 4 x 190 kOhm).

We raised the upper string from 4 x 155 to 4 x 195 kOhm and cut the shorted hysteresis from 224 to 204 kOhm, so the falling threshold rises more than the rising one. To win back EN-rise time, the comparator runs at twice its current, with xreference at half of xdiode and xsense at 12/6 um. The mirror devices shrank from 3/4 to 2/2 um, and the PMOS of the inverter behind detect is six times wider, so that it switches above VIN/2.

Several steps on the way failed, each on the schematic:

- Halving the degeneration to 150 kOhm brought the EN rise at slow_low_rc to 0.24 us and met every uvlo row, but the macro's operating point then failed again in the stb bench at slow_cold, and 220 kOhm failed too. At 300 kOhm it failed with the inverter PMOS at 1 um, at 2 um in 3 of the 20 mismatch samples of the stb bench at slow_cold, at 4 um in the dcreg bench at slow_cold and 3.3 V, and at 6 um still in one stb sample at slow_cold (sample 2 at 0 mA). The original lock-out converges in that dcreg run.
- At 300 kOhm with the doubled sense device, the 4/0.5 um precharge lifted base so far that tap lagged it after the pulse, and the EN pulse at 1.85 V raised ena at fast_high_rc. The precharge is now 2/0.5 um.
- Mirror devices of 2/1 um widened the threshold spread by a third with 150 kOhm. A capacitor of 2 um square from detect to VIN let a 30 ns ramp to 2.0 V with EN tied raise ena at fast_hot. At 2.6 um square one tt sample of the uvlo bench stopped on a timestep failure, and 2.7 um square runs every sample.
- Capacitors across the degeneration resistors, or a bypassed resistor in series with the pull-up on detect, kept the operating point but slowed the EN rise or let ena rise below 1 V on the transient from 0 V.

The uvlo bench now meets every threshold, current and EN-fall row at the four corners and the five crossed corners on the schematic, and the EN-rise row at all but slow_low_rc (`signoff sim build/crossings/crossings.toml uvlo -j 2` at all nine corners). The lowest rising threshold is 1.933 V and the lowest falling threshold 1.818 V, both at fast_cold_high_rc, and the highest rising threshold is 2.399 V at slow_hot. The EN rise at slow_low_rc still takes 0.346 us against 0.3 us, and 0.196 us at slow_cold. The lock-out draws 3.5 uA at tt instead of 3.1 uA.

On the block alone with plain ngspice, an EN rise with VIN held 30 mV under the rising threshold left ena low at tt, slow_cold, slow_hot, fast_hot, slow_low_rc and fast_cold_high_rc, with detect no lower than 1.47 V. Ramps from 0 V with EN tied to VIN, in 30 ns and 10 us to 2.0 V at fast_hot and to 1.85 V at fast_cold_high_rc, and in 30 ns to 2.05 V at tt and slow_cold, never raised ena. We ran these ramps with the inverter PMOS at 2 um, and repeated the 30 ns ramp at fast_hot and the 10 us ramp at fast_cold_high_rc at 6 um.

## 150 kOhm degeneration with the node shunt

Once every bench had the node shunt and the stability bench started its operating point at regulation, we tried the 150 kOhm degeneration again, in a scratch copy. The EN rise at slow_low_rc fell to 0.273 us, and at fast_cold_high_rc the rising threshold held at 1.924 V and the falling threshold at 1.809 V (mean and 3 sigma of 20 samples, schematic, `signoff sim build/crossings/crossings.toml uvlo --corner slow_low_rc,fast_cold_high_rc`). The stb bench at slow_cold and 0 mA then found no operating point in mismatch sample 1 (`signoff sim signoff/homeward_rail.toml stb --corner slow_cold --at iload=0 --at cdomain=0 --samples 10`). ngspice's transient fallback returned VOUT at VIN, and the loop measure refused it as positive feedback. Nodesets on VOUT, fb, fbin, ena and the pass gate did not help, so we kept 300 kOhm. This is the third recorded attempt at the EN-rise delay at slow_low_rc, after the first lock-out (0.474 us) and the raised string with the doubled comparator current (0.346 us).

## Operating point with the crossed-corner sizes

The failing runs above stopped in the first operating point with NaN on every node, the same failure that some crossed-corner runs of the stb, wakeup and ea benches had shown with the earlier lock-out. Every bench of the whole macro now includes benches/shunt.inc, a 1 TOhm shunt on each node (`.option rshunt=1e12`), which gives the nodes of the powered-down and lock-out paths a DC path and changes no working figure by a visible amount. With it, the stb bench at slow_cold converged in all 10 mismatch samples at 0 mA, and the dcreg bench at tt in all 20 samples, where sample 8 had failed without the shunt (`signoff sim signoff/homeward_rail.toml stb --corner slow_cold,tt --at iload=0 --at cdomain=0` and `... dcreg --corner tt`, extracted core). The leakage benches pd and uvlo carry no shunt, since it would add picoamperes a node to the currents they measure.

## Mirror wells tied to their sources

The mirror devices later moved into n-wells of their own, tied to their sources, to mend the operating point without the node shunt (doc/failures/operating_point_without_shunt.md). With no body effect on either device, the EN rise at slow_low_rc reads 0.283 us against 0.3 us, and every other lock-out row holds at the five crossed corners, with the lowest rising threshold at 1.930 V, the lowest falling threshold at 1.814 V and the least hysteresis at 0.115 V, all at fast_cold_high_rc (`signoff sim build/crossings/crossings.toml uvlo --corner fast_hot_low_vin,slow_cold_high_vin,slow_low_rc,fast_high_rc,fast_cold_high_rc -j 2`, schematic, 20 samples). The EN-rise row at slow_low_rc is met with 17 ns to spare, so it left signoff/pending. doc/crossings.md still holds the earlier run until `make crossings` is run again.
