.subckt ea vin vss en pb nb ref fbin out

* TAIL AND INPUT PAIR
xtail tail pb vin vin sg13_hv_pmos w=16u l=4u ng=4           ; four pb units, 8 uA
xin1 fold1 fbin tail tail sg13_hv_pmos w=24u l=3u ng=2       ; gm1 near 37 uS at 4 uA, 72 um2 for offset
xin2 fold2 ref tail tail sg13_hv_pmos w=24u l=3u ng=2        ; matched to xin1

* FOLD SINKS
xsink1 fold1 nb vss vss sg13_hv_nmos w=17.25u l=12u ng=2     ; 2.875 nb units at long L, the rest of three feeds xff_sink; 207 um2 for offset
xsink2 fold2 nb vss vss sg13_hv_nmos w=17.25u l=12u ng=2     ; matched to xsink1

* NMOS CASCODES
xcasn1 mirror vcn fold1 vss sg13_hv_nmos w=4u l=1u           ; low overdrive keeps the low swing near 0.5 V
xcasn2 out vcn fold2 vss sg13_hv_nmos w=4u l=1u              ; as xcasn1

* WIDE-SWING PMOS LOAD
xload1 top1 mirror vin vin sg13_hv_pmos w=32u l=1.3u ng=4    ; weak inversion, saturated with 0.15 V across it; 1.3 um for a light mirror node, 42 um2 for offset
xload2 top2 mirror vin vin sg13_hv_pmos w=32u l=1.3u ng=4    ; matched to xload1
xcasp1 mirror vcp top1 vin sg13_hv_pmos w=48u l=1u ng=4      ; weak inversion, so out reaches VIN - 0.36 V with 60 dB of gain at fast_hot
xcasp2 out vcp top2 vin sg13_hv_pmos w=48u l=1u ng=4         ; as xcasp1, and carries xpush as well

* CASCODE BIAS
xbiasp vcp vcp vin vin sg13_hv_pmos w=4u l=2u                ; leaves 0.2 to 0.25 V across the loads
xbiasp_sink vcp nb vss vss sg13_hv_nmos w=2u l=4u            ; one nb unit
xbiasn vcn vcn vss vss sg13_hv_nmos w=2u l=14u               ; leaves about 0.35 V across the fold sinks
xbiasn_source vcn pb vin vin sg13_hv_pmos w=4u l=4u          ; one pb unit

* POWER-DOWN
xoff out en vin vin sg13_hv_pmos w=2u l=0.4u                 ; small, since out is the Miller node

* LINE FEED-FORWARD
* While VIN ramps, out must move with it and Cc takes Cc dVIN/dt. Two class-A paths supply that
* current without an input error, each without limit in one direction. Cff takes its current off
* the source of xff, up to the sink current while VIN rises and without limit while it falls. Crise
* draws its current through xrise_diode, which xpush copies three times into top2, without limit
* while VIN rises and up to the push current while it falls. At rest xpush supplies what xff sinks,
* so the loads carry neither.
xff_cap ff vin cap_cmim w=22u l=48u                          ; 1.6 pF, with three times Crise near Cc, top plate on ff
xff out vcn ff vss sg13_hv_nmos w=4u l=1u                    ; as xcasn2, so out sees the same cascode
xff_sink ff nb vss vss sg13_hv_nmos w=5.625u l=12u ng=3      ; 0.94 nb unit in three xrise_sink fingers, above Cff dVIN/dt at 0.8 V/us
xrise_cap rise vss cap_cmim w=22u l=16u                      ; 0.53 pF, top plate on rise
xrise_diode rise_diode rise vin vin sg13_hv_pmos w=8u l=2u   ; one finger of xpush, weak inversion like the loads
xrise_diode_cascode rise vcp rise_diode vin sg13_hv_pmos w=8u l=1u ; density of xcasp2, so the diode sees the source-drain voltage of xpush
xpush top2 rise vin vin sg13_hv_pmos w=24u l=2u ng=3         ; three xrise_diode fingers, so it supplies what xff_sink takes
xrise_cascode rise vcn rise_sink vss sg13_hv_nmos w=4u l=1u  ; as xff, so xrise_sink sees the drain voltage of xff_sink
xrise_sink rise_sink nb vss vss sg13_hv_nmos w=1.875u l=12u  ; 0.31 nb unit, a third of xff_sink, 22.5 um2 for offset

* FEED-FORWARD RESET
* ff has no DC path while nb is off, and a VIN ramp in power-down would pull it near VIN, leaving
* xff off for microseconds after EN. idle holds it at VSS until the bias runs.
xidle_up idle en vin vin sg13_hv_pmos w=1u l=0.5u             ; on in power-down, no static current
xidle_down idle nb vss vss sg13_hv_nmos w=0.5u l=0.5u          ; pulls idle low once nb runs
xff_reset ff idle vss vss sg13_hv_nmos w=1u l=0.5u             ; sinks Cff dVIN/dt at VIN of 1 V

.ends
