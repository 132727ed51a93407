.subckt bias vin vss en enb pb nb

* BETA MULTIPLIER
xmp1 pb pb vin vin sg13_hv_pmos w=4u l=4u     $ unit source, pb is its diode
xmp2 nb pb vin vin sg13_hv_pmos w=4u l=4u     $ unit source, long L holds the ratio over VIN
xmn1 nb nb vss vss sg13_hv_nmos w=2u l=4u     $ unit sink, nb is its diode
xmn2 pb nb src vss sg13_hv_nmos w=8u l=4u ng=4     $ four units, K = 4 sets the degeneration
xr1 src r1 vss rppd w=1u l=57.5u     $ 230 squares in four bars give 2 uA at tt with xms5's share in them
xr2 r1 r2 vss rppd w=1u l=57.5u
xr3 r2 r3 vss rppd w=1u l=57.5u
xr4 r3 vss vss rppd w=1u l=57.5u

* START-UP
* The trickle keeps kick up while nb is dead, so the zero-current state has no DC solution.
* The kick is a mirror of what the trickle has left over, so it fades as nb rises and cannot overshoot by delay.
xms1 kick enb vin vin sg13_hv_pmos w=0.3u l=60u     $ trickle of 0.2 to 0.6 uA, the start-up's running cost
xms2 kick nb vss vss sg13_hv_nmos w=2u l=2u     $ two units, take the whole trickle at 5 to 20% of the final current
xms3 pb kick nb vss sg13_hv_nmos w=2u l=1u     $ eight times xms4, draws pb down into nb
xms4 kick kick nb vss sg13_hv_nmos w=0.5u l=2u     $ diode, holds kick one gate voltage above nb

* BOOST
* While nb is low, xmn2 sinks more than its four units of xmn1 would, because its degeneration still carries little.
* xms5 and xms6 copy both at nb, and the boost feeds nb until the two agree within 17%, near two thirds of the final current.
* This needs no reference, so the release tracks the working point at every corner.
xms5 boost nb src vss sg13_hv_nmos w=1.8u l=8u     $ 0.45 unit on xmn2's degeneration, long for matching
xms6 plain nb vss vss sg13_hv_nmos w=1.05u l=16u     $ 0.131 unit copy of xmn1, sets the release at 0.131/(0.45/4) = 1.17
xms7 plain plain vin vin sg13_hv_pmos w=0.3u l=4u     $ narrow and long: small gate charge and about 2% current mismatch
xms8 boost plain vin vin sg13_hv_pmos w=0.3u l=4u     $ returns xms6's current against xms5
xms9 boost boost vin vin sg13_hv_pmos w=0.3u l=4u     $ diode, takes the excess of xms5 over xms8
xms10 nb boost vin vin sg13_hv_pmos w=1.5u l=0.5u     $ 40 times xms9, feeds nb
xms11 boost en vin vin sg13_hv_pmos w=0.5u l=0.5u     $ holds the boost off in power-down

* POWER-DOWN
xmi1 enb en vin vin sg13_hv_pmos w=1u l=0.5u     $ inverter, drives a few gates
xmi2 enb en vss vss sg13_hv_nmos w=0.5u l=0.5u     $ inverter
xmpu pb en vin vin sg13_hv_pmos w=2u l=0.5u     $ pulls the pb load to VIN within 100 ns
xmnd nb enb vss vss sg13_hv_nmos w=1u l=0.5u     $ pulls the nb load to VSS within 100 ns

.ends
