.subckt miller ea vout vss

xrz ea middle vss rppd w=1u l=61u                              ; 15.7 kOhm, beta gm1 Rz under 0.3 puts the zero at 4 times the zero-load unity gain
xcc middle vout cap_cmim w=46.2u l=46.2u                     ; 3.2 pF, bottom plate on vout, small enough for the load-release overshoot

.ends miller
