Homeward-Rail bias start-up and restart

.include ../ip/bias.spice

* SUPPLY AND ENABLE
vsupply supply 0 dc {vdd} pwl(0 0 5u {vdd})
rsupply supply vin 0.5
venable enable 0 dc {vdd} pwl(0 0 8u 0 8.01u {vdd} 20u {vdd} 20.01u 0 21u 0 21.01u {vdd})
renable enable en 1k

xbias vin 0 en enb pb nb bias

* PB LOAD
* The macro's pb gates, 288 um2: ea tail and cascode source, buffer source, pgood tail, load and sink source,
* boost replica source and keeper.
* The sense device stands for the ea cascode source, and the other drains sit where the macro holds them saturated.
xpsense psense pb vin vin sg13_hv_pmos w=4u l=4u
vpsense psense 0 1.2
xptail pload pb vin vin sg13_hv_pmos w=16u l=4u ng=4
xpsource pload pb vin vin sg13_hv_pmos w=40u l=4u ng=10
xppgood pload pb vin vin sg13_hv_pmos w=8u l=4u ng=2
xppgood_sink pload pb vin vin sg13_hv_pmos w=1u l=4u
xpboost_replica pload pb vin vin sg13_hv_pmos w=1u l=8u
xpboost_keep pload pb vin vin sg13_hv_pmos w=1u l=4u
vpload pload 0 1.2

* NB LOAD
* The macro's nb gates, 608 um2: ea fold sinks and cascode-bias sink, bleed sink, boost droop sink.
* The sense device stands for the cascode-bias sink, and the fold sinks keep their 0.35 V drains.
xnsense nsense nb 0 0 sg13_hv_nmos w=2u l=4u
vnsense nsense 0 1.2
xnfold1 nfold nb 0 0 sg13_hv_nmos w=18u l=12u ng=2
xnfold2 nfold nb 0 0 sg13_hv_nmos w=18u l=12u ng=2
vnfold nfold 0 0.35
xnbleed nbleed nb 0 0 sg13_hv_nmos w=40u l=4u ng=20
xnboost nbleed nb 0 0 sg13_hv_nmos w=1u l=8u
vnbleed nbleed 0 1.2

* WIRES
* Estimate: 500 um of Metal2 a net across the macro, at 0.2 fF/um with its neighbours.
cpb pb 0 100f
cnb nb 0 100f

cenb enb 0 20f

.control
set noaskquit

op
let ibias_op = abs(i(vpsense))*1e6
echo "ibias_op_ua = $&ibias_op"

tran 5n 33u
let ip = abs(i(vpsense))
let in = abs(i(vnsense))
meas tran ioff avg ip from=6u to=7.9u
meas tran ifinal avg ip from=19u to=19.95u
meas tran ifinal_n avg in from=19u to=19.95u
meas tran irestart avg ip from=32u to=33u
meas tran irestart_n avg in from=32u to=33u
let half = 0.5*vecmax(v(supply))
meas tran edge1 when v(en)=half rise=1
meas tran edge2 when v(en)=half rise=2
* A branch has started once it stays within 10% of its final current, which also covers a kick overshoot.
let window1 = (time gt edge1) * (time lt 19.95u)
let window2 = (time gt edge2)
let out_p1 = window1 * (abs(ip - ifinal) gt 0.1*ifinal)
let out_n1 = window1 * (abs(in - ifinal_n) gt 0.1*ifinal_n)
let out_p2 = window2 * (abs(ip - irestart) gt 0.1*irestart)
let out_n2 = window2 * (abs(in - irestart_n) gt 0.1*irestart_n)
let settle1 = vecmax(time * (out_p1 + out_n1 gt 0))
let settle2 = vecmax(time * (out_p2 + out_n2 gt 0))
meas tran peak_p1 max ip from=8u to=19.95u
meas tran peak_p2 max ip from=21u to=33u
meas tran peak_n1 max in from=8u to=19.95u
meas tran peak_n2 max in from=21u to=33u

let ibias_off_ua = ioff*1e6
let ibias_ua = ifinal*1e6
let ibias_restart_ua = irestart*1e6
let start_first_us = (settle1 - edge1)*1e6
let start_restart_us = (settle2 - edge2)*1e6
* Each peak window holds its final window, so abs only lifts a rounding step below zero.
let overshoot_pct = abs(max(peak_p1/ifinal, peak_p2/irestart) - 1)*100
let overshoot_n_pct = abs(max(peak_n1/ifinal_n, peak_n2/irestart_n) - 1)*100
echo "ibias_off_ua = $&ibias_off_ua"
echo "ibias_ua = $&ibias_ua"
echo "ibias_restart_ua = $&ibias_restart_ua"

* The start and overshoot figures rest on both final currents, so they are printed only when the bias lives.
if ibias_ua gt 1 & ibias_restart_ua gt 1
  let start_us = max(start_first_us, start_restart_us)
  echo "start_first_us = $&start_first_us"
  echo "start_restart_us = $&start_restart_us"
  echo "start_us = $&start_us"
  echo "overshoot_pct = $&overshoot_pct"
  echo "overshoot_n_pct = $&overshoot_n_pct"
end
.endc

.end
