* Homeward-Rail DC regulation over load
.include ../ip/homeward_rail.spice
.include fixture.inc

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
iload vout 0 dc 0

.include shunt.inc

.control
op
let ibias_ua = abs(i(v.xprobe.vmeter)) * 1e6
let vout_op = v(vout)
echo "ibias_ua = $&ibias_ua"
set ibias_op = $&ibias_ua
echo "vout_op_v = $&vout_op"
dc iload 0 10m 0.25m
let vout_min = vecmin(v(vout))
let vout_max = vecmax(v(vout))
let vout_range_mv = (vout_max - vout_min) * 1000
echo "vout_range_mv = $&vout_range_mv"
if $ibias_op gt 1
  echo "vout_min_v = $&vout_min"
  echo "vout_max_v = $&vout_max"
end
.endc

.end
