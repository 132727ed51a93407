.subckt pgood vin vss en enb pb ref pgr pgf gate pg ready

* TAP SELECT
* PG low compares pgr (rising threshold), PG high compares pgf (falling threshold). The tap swap
* is the main hysteresis, so an in-spec undershoot never drops PG.
xrise_n tap pgb pgr vss sg13_hv_nmos w=1u l=0.5u     $ passes 0.5 to 0.7 V with gate at VIN
xrise_p tap pg pgr vin sg13_hv_pmos w=1u l=0.5u     $ complement, matched to the NMOS
xfall_n tap pg pgf vss sg13_hv_nmos w=1u l=0.5u     $ same as the rising gate
xfall_p tap pgb pgf vin sg13_hv_pmos w=1u l=0.5u     $ same as the rising gate

* COMPARATOR
* The pair's n-well is tied to the tail, which leaves over 1 V across the tail source at 2.5 V, ss, -20 C.
xtail tail pb vin vin sg13_hv_pmos w=4u l=4u     $ one unit, 2 uA
xin_tap o1 tap tail tail sg13_hv_pmos w=20u l=1u     $ weak inversion, 20 um2 for about 1 mV offset
xin_ref o2 ref tail tail sg13_hv_pmos w=20u l=1u     $ matched to xin_tap
xdiode1 o1 o1 vss vss sg13_hv_nmos w=2u l=8u     $ long, so load mismatch stays small at the input
xdiode2 o2 o2 vss vss sg13_hv_nmos w=2u l=8u     $ matched to xdiode1
* Cross-coupled devices 10% wider than the diodes give about 10 mV of hysteresis at the input.
* Much more would push the rising threshold past 95% of 1.2 V.
xcross1 o1 o2 vss vss sg13_hv_nmos w=2.2u l=8u     $ 1.1 times the diode
xcross2 o2 o1 vss vss sg13_hv_nmos w=2.2u l=8u     $ 1.1 times the diode

* GAIN STAGE
xgain stage o2 vss vss sg13_hv_nmos w=4u l=8u     $ twice the diode, trips at the balanced pair
xload stage pb vin vin sg13_hv_pmos w=4u l=4u     $ one unit, 2 uA
xpark stage en vin vin sg13_hv_pmos w=0.5u l=0.5u     $ holds stage high in power-down

* OUTPUT
xgood_p good stage vin vin sg13_hv_pmos w=1u l=0.5u     $ minimum inverter
xgood_n good stage vss vss sg13_hv_nmos w=0.5u l=0.5u     $ minimum inverter
xnand_pa pgb good vin vin sg13_hv_pmos w=1u l=0.5u     $ NAND of good and ready
xnand_pb pgb ready vin vin sg13_hv_pmos w=1u l=0.5u     $ NAND of good and ready
xnand_na pgb good stack vss sg13_hv_nmos w=1u l=0.5u     $ doubled for the series stack
xnand_nb stack ready vss vss sg13_hv_nmos w=1u l=0.5u     $ doubled for the series stack
xpg_p pg_drive pgb vin vin sg13_hv_pmos w=2u l=0.5u     $ drives 50 fF and the tap gates in under 1 ns
xpg_n pg_drive pgb vss vss sg13_hv_nmos w=1u l=0.5u     $ drives 50 fF and the tap gates in under 1 ns

* HOLD
* The replica shares the pass device's gate and source. It outruns the sink once the pass carries
* about 10 uA, and the latch then releases PG for the rest of the enable.
xreplica sense gate_local vin vin sg13_hv_pmos w=100u l=0.4u ng=10     $ 1/30 of the pass device
xsink_src nbias pb vin vin sg13_hv_pmos w=1u l=4u     $ quarter unit, 0.5 uA
xsink_diode nbias nbias vss vss sg13_hv_nmos w=1u l=4u     $ local NMOS bias, pgood has no nb
xsink sense nbias vss vss sg13_hv_nmos w=1u l=8u     $ half the diode, about 0.25 uA
xclear sense enb vss vss sg13_hv_nmos w=0.5u l=0.5u     $ empties sense in power-down against replica leakage

* LATCH
* Cross-coupled NOR gates, reset by enb and set by sense
xreset_p1 reset_stack enb vin vin sg13_hv_pmos w=1u l=0.5u     $ series pair of the reset NOR
xreset_p2 ready readyb reset_stack vin sg13_hv_pmos w=1u l=0.5u     $ series pair of the reset NOR
xreset_n1 ready enb vss vss sg13_hv_nmos w=0.5u l=0.5u     $ minimum
xreset_n2 ready readyb vss vss sg13_hv_nmos w=0.5u l=0.5u     $ minimum
xset_p1 set_stack sense vin vin sg13_hv_pmos w=1u l=0.5u     $ series pair of the set NOR
xset_p2 readyb ready set_stack vin sg13_hv_pmos w=1u l=0.5u     $ series pair of the set NOR
xset_n1 readyb sense vss vss sg13_hv_nmos w=0.5u l=0.5u     $ minimum
xset_n2 readyb ready vss vss sg13_hv_nmos w=0.5u l=0.5u     $ minimum

* WIRE LOADS
* Estimate: PG runs 300 um on Metal2, 0.5 um wide, to its pin; the tap gates hang on the pin side.
rpg pg_drive pg 50
cpg_drive pg_drive vss 15f
cpg pg vss 15f
* Estimate: the replica gate is a 150 um Metal2 spur off the pass gate bus.
rgate gate gate_local 25
cgate_local gate_local vss 15f
* Estimate: 100 um of Metal2 from the divider taps and 200 um from the VREF pin.
cpgr pgr vss 10f
cpgf pgf vss 10f
cref ref vss 20f
* Estimate: 20 to 40 um of Metal1 on each internal node.
ctap tap vss 3f
co1 o1 vss 4f
co2 o2 vss 4f
cstage stage vss 3f
cgood good vss 2f
cpgb pgb vss 2f
csense sense vss 3f
cnbias nbias vss 3f
cready ready vss 2f
creadyb readyb vss 2f

.ends
