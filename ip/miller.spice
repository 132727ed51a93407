.subckt miller ea vout vss

xrz ea middle vss rppd w=1u l=61u                              ; 15.7 kOhm, beta gm1 Rz under 0.3 puts the zero at 4 times the zero-load unity gain
xcc middle vout cap_cmim w=51.6u l=51.6u                     ; 4 pF, bottom plate on vout

.ends miller
