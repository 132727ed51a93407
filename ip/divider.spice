.subckt divider vout fb pgr pgf vss

* END DUMMY
xdummy_bottom vss vss vss rppd w=1u l=35.6u ; matches the string end next to vss

* STRING
* 26 units of 9.23 kOhm from vss, 240 kOhm in all. The w of 1 um keeps the ratio within 0.15% (3 sigma) with the least poly capacitance on fb.
xunit1 tap1 vss vss rppd w=1u l=35.6u ; 9.23 kOhm unit
xunit2 tap2 tap1 vss rppd w=1u l=35.6u ; 9.23 kOhm unit
xunit3 tap3 tap2 vss rppd w=1u l=35.6u ; 9.23 kOhm unit
xunit4 tap4 tap3 vss rppd w=1u l=35.6u ; 9.23 kOhm unit
xunit5 tap5 tap4 vss rppd w=1u l=35.6u ; 9.23 kOhm unit
xunit6 tap6 tap5 vss rppd w=1u l=35.6u ; 9.23 kOhm unit
xunit7 tap7 tap6 vss rppd w=1u l=35.6u ; 9.23 kOhm unit
xunit8 tap8 tap7 vss rppd w=1u l=35.6u ; 9.23 kOhm unit
xunit9 tap9 tap8 vss rppd w=1u l=35.6u ; 9.23 kOhm unit
xunit10 tap10 tap9 vss rppd w=1u l=35.6u ; 9.23 kOhm unit
xunit11 tap11 tap10 vss rppd w=1u l=35.6u ; 9.23 kOhm unit
xunit12 tap12 tap11 vss rppd w=1u l=35.6u ; 9.23 kOhm unit
xunit13 fb tap12 vss rppd w=1u l=35.6u ; 9.23 kOhm unit
xunit14 pgr fb vss rppd w=1u l=35.6u ; 9.23 kOhm unit
xunit15 tap15 pgr vss rppd w=1u l=35.6u ; 9.23 kOhm unit
xunit16 pgf tap15 vss rppd w=1u l=35.6u ; 9.23 kOhm unit
xunit17 tap17 pgf vss rppd w=1u l=35.6u ; 9.23 kOhm unit
xunit18 tap18 tap17 vss rppd w=1u l=35.6u ; 9.23 kOhm unit
xunit19 tap19 tap18 vss rppd w=1u l=35.6u ; 9.23 kOhm unit
xunit20 tap20 tap19 vss rppd w=1u l=35.6u ; 9.23 kOhm unit
xunit21 tap21 tap20 vss rppd w=1u l=35.6u ; 9.23 kOhm unit
xunit22 tap22 tap21 vss rppd w=1u l=35.6u ; 9.23 kOhm unit
xunit23 tap23 tap22 vss rppd w=1u l=35.6u ; 9.23 kOhm unit
xunit24 tap24 tap23 vss rppd w=1u l=35.6u ; 9.23 kOhm unit
xunit25 tap25 tap24 vss rppd w=1u l=35.6u ; 9.23 kOhm unit
xunit26 vout tap25 vss rppd w=1u l=35.6u ; 9.23 kOhm unit

* END DUMMY
xdummy_top vss vss vss rppd w=1u l=35.6u ; matches the string end next to vout

.ends divider
