Homeward-Rail model bench, lock-out delay and bias start-up
.include {{header}}
.include {{netlist}}

vsupply supply 0 {vdd}
rsupply supply vin 0.5
venable enable 0 pwl(0 0 1u 0 1.01u {vdd})
renable enable en 1k
xuvlo vin 0 en ena uvlo
xbias vin 0 ena enb pb nb bias

* PB LOAD
* The loads repeat those of benches/bias.sp: the macro's pb and nb gates, with their drains where
* the macro holds them.
xpsense psense pb vin vin sg13_hv_pmos w=4u l=4u
vpsense psense 0 1.2
xptail pload pb vin vin sg13_hv_pmos w=16u l=4u ng=4
xpsource pload pb vin vin sg13_hv_pmos w=40u l=4u ng=10
xppgood pload pb vin vin sg13_hv_pmos w=8u l=4u ng=2
xppgood_sink pload pb vin vin sg13_hv_pmos w=1u l=4u
vpload pload 0 1.2

* NB LOAD
xnsense nsense nb 0 0 sg13_hv_nmos w=2u l=4u
vnsense nsense 0 1.2
xnfold1 nfold nb 0 0 sg13_hv_nmos w=18u l=12u ng=2
xnfold2 nfold nb 0 0 sg13_hv_nmos w=18u l=12u ng=2
vnfold nfold 0 0.35
xnbleed nbleed nb 0 0 sg13_hv_nmos w=40u l=4u ng=20
vnbleed nbleed 0 1.2
cpb pb 0 100f
cnb nb 0 100f

.control
save v(vin) v(en) v(ena) i(vpsense) i(vnsense)
tran 5n {{stop}}
let source_current = abs(i(vpsense))
let sink_current = abs(i(vnsense))
write enable.raw v(vin) v(en) v(ena) source_current sink_current
.endc

.end
