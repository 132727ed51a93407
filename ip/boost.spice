.subckt boost vin vss en pb nb ready sense gate

* COUPLING
* One capacitor feeds a class-AB common-gate pair at couple. A fall of VOUT draws its current
* through xdroop_gate and a rise through xrelease_gate, so couple is driven back to rest in both
* directions.
xcouple sense_local couple cap_cmim w=51.6u l=51.6u                 ; 4 pF, couple settles in 0.4 us at rest
xdroop_gate droop vbn couple vss sg13_hv_nmos w=5u l=1u             ; as xreplica_n, 0.25 uA at rest
xrelease_gate release vbp couple couple sg13_hv_pmos w=5u l=1u      ; as xreplica_p, own n-well on couple

* PAIR BIAS
* The replica stack sets vbn and vbp one NMOS and one PMOS gate voltage apart, so the pair carries
* a fixed share of the replica current with couple near 1.1 V.
xreplica_source vbn pb vin vin sg13_hv_pmos w=1u l=8u               ; an eighth of a pb unit, 0.25 uA
xreplica_n vbn vbn middle vss sg13_hv_nmos w=5u l=1u                ; weak inversion
xreplica_p vbp vbp middle middle sg13_hv_pmos w=5u l=1u             ; weak inversion, own n-well
xlevel vbp vbp vss vss sg13_hv_nmos w=20u l=1u ng=2                 ; lifts vbp, so xrelease_gate keeps 0.4 V across it

* PAIR MIRRORS
* Each side of the pair is copied three times into its own path and 4.5 times against the other.
* At rest the two sides carry the same current, so both dead zones are a ratio of 1.5 whatever
* the corner. In an event one side grows while the other dies, so the dead zone opens by itself.
* A ratio of 1.25 left the outputs on for up to 1.6 us after a 100 mV step.
xdroop_diode droop droop vin vin sg13_hv_pmos w=1u l=1u             ; input of the droop side
xdroop_copy droop_mirror droop droop_top vin sg13_hv_pmos w=3u l=1u ; three times, 0.5 uA at rest
xdroop_limit droop_top pb vin vin sg13_hv_pmos w=8u l=4u ng=2       ; two pb units, caps the droop copy at 4 uA
xrelease_keep release_mirror droop vin vin sg13_hv_pmos w=4.5u l=1u ; 4.5 times, holds the release path off
xrelease_diode release release vss vss sg13_hv_nmos w=1u l=1u       ; input of the release side
xrelease_copy release_mirror release release_bottom vss sg13_hv_nmos w=3u l=1u    ; three times, 0.5 uA at rest
xrelease_limit release_bottom nb vss vss sg13_hv_nmos w=4u l=4u     ; two nb units, caps the release copy at 4 uA
xdroop_keep droop_mirror release vss vss sg13_hv_nmos w=4.5u l=1u   ; 4.5 times, holds the droop path off

* DROOP OUTPUT
* xdroop_cascode passes less the lower the pass gate sits, as the pass device passes more, so the
* path's loop gain through the pass device stays near flat with load. A droop path as strong at
* 10 mA as at 0.1 mA rang at 14 MHz with the release path.
xdroop_input droop_mirror droop_mirror vss vss sg13_hv_nmos w=0.5u l=0.5u        ; output mirror diode
xdroop_output cascode_drain droop_mirror vss vss sg13_hv_nmos w=4u l=0.5u        ; eight times; twelve rang on a 1 us step
xdroop_cascode cascode_drain limit gate_local gate_local sg13_hv_pmos w=40u l=0.5u ng=4   ; 16 uA at 0.1 mA, 3 uA at 10 mA, own n-well
xlimit_top limit_top limit_top vin vin sg13_hv_pmos w=2.5u l=0.4u   ; pass density at 0.1 mA, as the pass device's L
xlimit limit limit limit_top limit_top sg13_hv_pmos w=0.5u l=4u     ; sets xdroop_cascode's share
xlimit_sink limit nb vss vss sg13_hv_nmos w=0.5u l=16u              ; a sixteenth of an nb unit, 0.11 uA
xlimit_hold limit vin cap_cmim w=10u l=10u                          ; 0.15 pF, holds limit against the pass gate's swing

* RELEASE OUTPUT
xrelease_input release_mirror release_mirror vin vin sg13_hv_pmos w=0.5u l=0.5u  ; output mirror diode
xrelease_output gate_local release_mirror vin vin sg13_hv_pmos w=65u l=0.5u ng=5 ; 130 times, outruns the buffer's 20 uA follower

* HOLD
* Both outputs stay off until ready, and couple and vbn are parked at VSS while en is low, so the
* charge the capacitor takes when VOUT collapses at EN fall never reaches the gate and the pair
* draws nothing. couple parked at VIN drew 115 uA through xrelease_gate at fast_hot.
xready_p ready_b ready_local vin vin sg13_hv_pmos w=1u l=0.5u       ; minimum inverter
xready_n ready_b ready_local vss vss sg13_hv_nmos w=0.5u l=0.5u     ; minimum inverter
xdroop_hold droop_mirror ready_b vss vss sg13_hv_nmos w=1u l=0.5u   ; shorts the droop output mirror
xenable_p enable_b en vin vin sg13_hv_pmos w=1u l=0.5u              ; minimum inverter
xenable_n enable_b en vss vss sg13_hv_nmos w=0.5u l=0.5u            ; minimum inverter
xpark couple enable_b vss vss sg13_hv_nmos w=1u l=0.5u              ; holds couple at VSS in power-down
xpark_bias vbn enable_b vss vss sg13_hv_nmos w=0.5u l=0.5u          ; holds xdroop_gate off in power-down

* RELEASE ARMING
* The release path stays off for about 3 us after ready, until the wake-up ramp of VOUT is over.
* Armed at ready, it held the gate up against the ramp while the amplifier wound down, and VOUT
* then overshot to 1.266 V after a 0.2 us power-down at 10 mA.
xrelease_hold release_mirror arm vin vin sg13_hv_pmos w=1u l=0.5u   ; shorts the release output mirror until arm nears VIN
xarm_charge arm pb vin vin sg13_hv_pmos w=1u l=16u                  ; a sixteenth of a pb unit, no current once arm is at VIN
xarm_reset arm ready_b vss vss sg13_hv_nmos w=0.5u l=0.5u           ; empties arm until ready
xarm_delay arm vss cap_cmim w=11.5u l=11.5u                         ; 0.2 pF, 3 us at 0.12 uA

* WIRE LOADS
* Estimate: sense is a 200 um Metal2 spur, 0.5 um wide, off the VOUT strap.
rsense sense sense_local 35
csense sense_local vss 20f
* Estimate: the outputs join the pass gate bus at its centre through 100 um of Metal2, 2 um wide.
rgate gate gate_local 4.4
cgate_local gate_local vss 15f
* Estimate: ready runs 150 um on Metal2 from the pgood latch.
rready ready ready_local 25
cready_local ready_local vss 8f
* Estimate: 20 to 40 um of Metal1 on each internal node.
ccouple couple vss 5f
cvbn vbn vss 3f
cvbp vbp vss 3f
cmiddle middle vss 2f
cdroop droop vss 3f
cdroop_mirror droop_mirror vss 3f
crelease release vss 3f
crelease_mirror release_mirror vss 3f
climit limit vss 2f
ccascode_drain cascode_drain vss 2f
cready_b ready_b vss 2f
cenable_b enable_b vss 2f
carm arm vss 2f

.ends boost
