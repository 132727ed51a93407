* Homeward-Rail small fast load step at full load
.include ../ip/homeward_rail.spice
.include fixture.inc

.param ihigh=10m istep=0.5m tedge=10n
.param tstep=5u

* SUPPLIES AND INPUTS
vsup supply 0 {vdd}
rsup supply vin 0.5
ven enable 0 {vdd}
ren enable en 1k
vref reference 0 0.6
rref reference vref 1k

* MACRO AND LOADS
xdut vin 0 en vref vout pg homeward_rail
xprobe xdut.xloop.nb 0 bias_probe
cpg pg 0 50f
iset 0 set pwl(0 {ihigh} {tstep} {ihigh} {tstep+tedge} {ihigh+istep})
xload vout 0 set load_sink

.include shunt.inc

.control
save v(vout) i(v.xprobe.vmeter)
op
let ibias_ua = abs(i(v.xprobe.vmeter)) * 1e6
echo "ibias_ua = $&ibias_ua"
set ibias_op = $&ibias_ua
* The post reads 6 us after the step, several periods of the main loop, and its last 1.5 us as the settled tail.
tran 0.2n 11u 4u

* DIP
meas tran vout_final avg v(vout) from=10u to=11u
meas tran vout_lowest min v(vout) from=5u to=6u
let dip_mv = (vout_final - vout_lowest) * 1000
echo "dip_mv = $&dip_mv"
if $ibias_op gt 1
  write ring.raw v(vout)
end
.endc

.end
