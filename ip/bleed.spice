.subckt bleed vout vss nb
xsink vout nb vss vss sg13_hv_nmos w=30u l=4u ng=15 ; 15 nb units of 2u/4u, 30 uA, 96% of it left at 0.3 V
.ends bleed
