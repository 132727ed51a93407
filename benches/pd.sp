* Homeward-Rail power-down current
.include ../ip/homeward_rail.spice
.include fixture.inc

.param iload=0

* SUPPLIES AND INPUTS
vsup supply 0 {vdd}
rsup supply vin 0.5
ven enable 0 0
ren enable en 1k
vref reference 0 0.6
rref reference vref 1k

* MACRO AND LOAD
xdut vin 0 en vref vout pg homeward_rail
xprobe xdut.xloop.nb 0 bias_probe
cpg pg 0 50f
iset 0 set {iload}
xload vout 0 set load_sink

.control
save v(vout) v(pg) i(vsup) i(v.xprobe.vmeter)
tran 10n 20u
meas tran iprobe avg i(v.xprobe.vmeter) from=10u to=20u
meas tran isupply avg i(vsup) from=10u to=20u
meas tran vout_max max v(vout) from=10u to=20u
meas tran pg_max max v(pg) from=10u to=20u
let ibias_off_ua = abs(iprobe) * 1e6
echo "ibias_off_ua = $&ibias_off_ua"
let ipd = abs(isupply) * 1e6
if ibias_off_ua lt 0.1
  echo "ipd_ua = $&ipd"
end
.endc

.end
