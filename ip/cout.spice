.subckt cout vout vss

* STRAPS
* Estimate: a TopMetal2 trunk at 0.011 Ohm/sq, 20 um wide, fed at the centre of the middle row, 78 um column pitch.
* The outer rows add a TopMetal1 strap at 0.018 Ohm/sq, 20 um wide and 78 um long.
rstrap_top1 vout plate_top1 0.18
rstrap_top2 vout plate_top2 0.13
rstrap_top3 vout plate_top3 0.09
rstrap_top4 vout plate_top4 0.09
rstrap_top5 vout plate_top5 0.13
rstrap_top6 vout plate_top6 0.18

rstrap_middle1 vout plate_middle1 0.11
rstrap_middle2 vout plate_middle2 0.06
rstrap_middle3 vout plate_middle3 0.02
rstrap_middle4 vout plate_middle4 0.02
rstrap_middle5 vout plate_middle5 0.06
rstrap_middle6 vout plate_middle6 0.11

rstrap_bottom1 vout plate_bottom1 0.18
rstrap_bottom2 vout plate_bottom2 0.13
rstrap_bottom3 vout plate_bottom3 0.09
rstrap_bottom4 vout plate_bottom4 0.09
rstrap_bottom5 vout plate_bottom5 0.13
rstrap_bottom6 vout plate_bottom6 0.18

* ARRAY
* Three rows of six units of 74.5 um square, 99,900 um2 and 150 pF in all at typical.
xcap_top1 plate_top1 vss cap_cmim w=74.5u l=74.5u ; 8.34 pF, inside the kit limit of 5625 um2
xcap_top2 plate_top2 vss cap_cmim w=74.5u l=74.5u ; 8.34 pF, inside the kit limit of 5625 um2
xcap_top3 plate_top3 vss cap_cmim w=74.5u l=74.5u ; 8.34 pF, inside the kit limit of 5625 um2
xcap_top4 plate_top4 vss cap_cmim w=74.5u l=74.5u ; 8.34 pF, inside the kit limit of 5625 um2
xcap_top5 plate_top5 vss cap_cmim w=74.5u l=74.5u ; 8.34 pF, inside the kit limit of 5625 um2
xcap_top6 plate_top6 vss cap_cmim w=74.5u l=74.5u ; 8.34 pF, inside the kit limit of 5625 um2
xcap_middle1 plate_middle1 vss cap_cmim w=74.5u l=74.5u ; 8.34 pF, inside the kit limit of 5625 um2
xcap_middle2 plate_middle2 vss cap_cmim w=74.5u l=74.5u ; 8.34 pF, inside the kit limit of 5625 um2
xcap_middle3 plate_middle3 vss cap_cmim w=74.5u l=74.5u ; 8.34 pF, inside the kit limit of 5625 um2
xcap_middle4 plate_middle4 vss cap_cmim w=74.5u l=74.5u ; 8.34 pF, inside the kit limit of 5625 um2
xcap_middle5 plate_middle5 vss cap_cmim w=74.5u l=74.5u ; 8.34 pF, inside the kit limit of 5625 um2
xcap_middle6 plate_middle6 vss cap_cmim w=74.5u l=74.5u ; 8.34 pF, inside the kit limit of 5625 um2
xcap_bottom1 plate_bottom1 vss cap_cmim w=74.5u l=74.5u ; 8.34 pF, inside the kit limit of 5625 um2
xcap_bottom2 plate_bottom2 vss cap_cmim w=74.5u l=74.5u ; 8.34 pF, inside the kit limit of 5625 um2
xcap_bottom3 plate_bottom3 vss cap_cmim w=74.5u l=74.5u ; 8.34 pF, inside the kit limit of 5625 um2
xcap_bottom4 plate_bottom4 vss cap_cmim w=74.5u l=74.5u ; 8.34 pF, inside the kit limit of 5625 um2
xcap_bottom5 plate_bottom5 vss cap_cmim w=74.5u l=74.5u ; 8.34 pF, inside the kit limit of 5625 um2
xcap_bottom6 plate_bottom6 vss cap_cmim w=74.5u l=74.5u ; 8.34 pF, inside the kit limit of 5625 um2

.ends cout
