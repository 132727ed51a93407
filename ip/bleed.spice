.subckt bleed vout vss nb
xsink vout nb vss vss sg13_hv_nmos w=40u l=4u ng=20 ; 20 nb units of 2u/4u, 40 uA, raises the light-load output pole for the 3.2 pF Cc
.ends bleed
