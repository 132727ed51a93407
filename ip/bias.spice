.subckt bias vin vss en enb pb nb

* BETA MULTIPLIER
xmp1 pb pb vin vin sg13_hv_pmos w=4u l=4u     $ unit source, pb is its diode
xmp2 nb pb vin vin sg13_hv_pmos w=4u l=4u     $ unit source, long L holds the ratio over VIN
xmn1 nb nb vss vss sg13_hv_nmos w=2u l=4u     $ unit sink, nb is its diode
xmn2 pb nb src vss sg13_hv_nmos w=8u l=4u ng=4     $ four units, K = 4 sets the degeneration
xr1 src r1 vss rppd w=1u l=64u     $ 256 squares in four bars give 2 uA at tt
xr2 r1 r2 vss rppd w=1u l=64u
xr3 r2 r3 vss rppd w=1u l=64u
xr4 r3 vss vss rppd w=1u l=64u

* START-UP
* The trickle keeps kick high while nb is dead, so the zero-current state has no DC solution.
* The kick feeds nb rather than VSS and lets go near half current, which avoids an overshoot.
xms1 kick enb vin vin sg13_hv_pmos w=0.3u l=60u     $ trickle of 0.2 to 0.6 uA, the start-up's running cost
xms2 kick nb vss vss sg13_hv_nmos w=2u l=8u     $ half a unit, holds kick under 0.15 V against the trickle
xms3 pb kick nb vss sg13_hv_nmos w=1u l=1u     $ draws pb down into nb while the core is dead
xms4 kick enb vss vss sg13_hv_nmos w=0.5u l=0.5u     $ keeps the kick off in power-down

* POWER-DOWN
xmi1 enb en vin vin sg13_hv_pmos w=1u l=0.5u     $ inverter, drives a few gates
xmi2 enb en vss vss sg13_hv_nmos w=0.5u l=0.5u     $ inverter
xmpu pb en vin vin sg13_hv_pmos w=2u l=0.5u     $ pulls the pb load to VIN within 100 ns
xmnd nb enb vss vss sg13_hv_nmos w=1u l=0.5u     $ pulls the nb load to VSS within 100 ns

.ends
