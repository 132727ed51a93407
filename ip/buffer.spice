.subckt buffer vin vss en pb in gate

xfollow vss in gate gate sg13_hv_pmos w=40u l=0.4u ng=4      ; 0.76 V source-gate at slow_cold, small input capacitance on the Miller node
xsource gate pb vin vin sg13_hv_pmos w=40u l=4u ng=10        ; ten pb units, 20 uA
xoff gate en vin vin sg13_hv_pmos w=4u l=0.4u                ; pulls the pass gate to vin while en is low

.ends
