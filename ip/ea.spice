.subckt ea vin vss en pb nb ref fbin out

* TAIL AND INPUT PAIR
xtail tail pb vin vin sg13_hv_pmos w=16u l=4u ng=4           ; four pb units, 8 uA
xin1 fold1 fbin tail tail sg13_hv_pmos w=24u l=3u ng=2       ; gm1 near 37 uS at 4 uA, 72 um2 for offset
xin2 fold2 ref tail tail sg13_hv_pmos w=24u l=3u ng=2        ; matched to xin1

* FOLD SINKS
xsink1 fold1 nb vss vss sg13_hv_nmos w=18u l=12u ng=2        ; three nb units at long L, 216 um2 for offset
xsink2 fold2 nb vss vss sg13_hv_nmos w=18u l=12u ng=2        ; matched to xsink1

* NMOS CASCODES
xcasn1 mirror vcn fold1 vss sg13_hv_nmos w=4u l=1u           ; low overdrive keeps the low swing near 0.5 V
xcasn2 out vcn fold2 vss sg13_hv_nmos w=4u l=1u              ; as xcasn1

* WIDE-SWING PMOS LOAD
xload1 top1 mirror vin vin sg13_hv_pmos w=32u l=2u ng=4      ; near weak inversion, saturated with 0.15 V across it; 64 um2 for offset
xload2 top2 mirror vin vin sg13_hv_pmos w=32u l=2u ng=4      ; matched to xload1
xcasp1 mirror vcp top1 vin sg13_hv_pmos w=40u l=1u ng=4      ; weak inversion, so out reaches VIN - 0.32 V with 60 dB of gain at fast_hot
xcasp2 out vcp top2 vin sg13_hv_pmos w=40u l=1u ng=4         ; as xcasp1

* CASCODE BIAS
xbiasp vcp vcp vin vin sg13_hv_pmos w=4u l=2u                ; leaves 0.2 to 0.25 V across the loads
xbiasp_sink vcp nb vss vss sg13_hv_nmos w=2u l=4u            ; one nb unit
xbiasn vcn vcn vss vss sg13_hv_nmos w=2u l=14u               ; leaves about 0.35 V across the fold sinks
xbiasn_source vcn pb vin vin sg13_hv_pmos w=4u l=4u          ; one pb unit

* POWER-DOWN
xoff out en vin vin sg13_hv_pmos w=2u l=0.4u                 ; small, since out is the Miller node

* LINE FEED-FORWARD
* While VIN ramps, xff_cap takes Cff dVIN/dt off the source of xff, so out sinks that much less and
* rises with VIN without an input error. xtwin gives mirror the same DC sink, so the loads stay balanced.
xff_cap ff vin cap_cmim w=22u l=72u                          ; 2.4 pF over the cell, 0.74 of Cc, top plate on ff
xff out vcn ff vss sg13_hv_nmos w=4u l=1u                    ; as xcasn2, so out sees the same cascode
xff_sink ff nb vss vss sg13_hv_nmos w=3u l=12u               ; half an nb unit, above Cff dVIN/dt at 0.33 V/us; more current costs headroom
xtwin mirror vcn twin vss sg13_hv_nmos w=4u l=1u             ; matched to xff
xtwin_sink twin nb vss vss sg13_hv_nmos w=3u l=12u           ; matched to xff_sink, 36 um2 for offset

* FEED-FORWARD RESET
* ff has no DC path while nb is off, and a VIN ramp in power-down would pull it near VIN, leaving
* xff off for microseconds after EN. idle holds it at VSS until the bias runs.
xidle_up idle en vin vin sg13_hv_pmos w=1u l=0.5u             ; on in power-down, no static current
xidle_down idle nb vss vss sg13_hv_nmos w=0.5u l=0.5u          ; pulls idle low once nb runs
xff_reset ff idle vss vss sg13_hv_nmos w=1u l=0.5u             ; sinks Cff dVIN/dt at VIN of 1 V

.ends
