* Homeward-Rail quiescent current
.include ../ip/homeward_rail.spice
.include fixture.inc

.param iload=0

* SUPPLIES AND INPUTS
vsup supply 0 {vdd}
rsup supply vin 0.5
ven enable 0 {vdd}
ren enable en 1k
vref reference 0 0.6
rref reference vref 1k

* MACRO AND LOAD
xdut vin 0 en vref vout pg homeward_rail
xprobe xdut.xloop.nb 0 bias_probe
cpg pg 0 50f
iset 0 set {iload}
xload vout 0 set load_sink

.include shunt.inc

.control
* The figure rests on the supply current and VOUT, and the guard on the bench's own nb probe, so an
* extracted macro with renumbered devices still gives it.
save v(vout) i(vsup) i(v.xprobe.vmeter)
tran 10n 20u
meas tran isupply avg i(vsup) from=10u to=20u
meas tran vout_avg avg v(vout) from=10u to=20u
meas tran iprobe avg i(v.xprobe.vmeter) from=10u to=20u
let ibias_ua = abs(iprobe) * 1e6
echo "ibias_ua = $&ibias_ua"
let iq = abs(isupply) * 1e6
if ibias_ua gt 1 & vout_avg gt 1.1 & vout_avg lt 1.3
  echo "iq_ua = $&iq"
end
.endc

.end
