* Homeward-Rail fast load step
.include ../ip/homeward_rail.spice
.include fixture.inc

.param ilow=0.1m ihigh=10m tedge=100n cdomain=0
.param tup=10u tdown=30u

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
cdomain vout 0 {cdomain}
iset 0 set pwl(0 {ilow} {tup} {ilow} {tup+tedge} {ihigh} {tdown} {ihigh} {tdown+tedge} {ilow})
xload vout 0 set load_sink

.include shunt.inc

.control
save v(vout) v(pg) v(vin) i(v.xprobe.vmeter)
op
let ibias_ua = abs(i(v.xprobe.vmeter)) * 1e6
echo "ibias_ua = $&ibias_ua"
set ibias_op = $&ibias_ua
tran 2n 50u

* STEP UP AND DOWN
meas tran vout_before avg v(vout) from=8u to=10u
meas tran vout_lowest min v(vout) from=10u to=30u
meas tran vout_high avg v(vout) from=28u to=30u
meas tran vout_highest max v(vout) from=30u to=50u
let undershoot_mv = (vout_before - vout_lowest) * 1000
let overshoot_mv = (vout_highest - vout_high) * 1000

* PG FALLING EDGES
meas tran vin_settled avg v(vin) from=8u to=10u
let pg_volts = v(pg)
let half = vin_settled / 2
let points = length(time)
let index = 1
let pg_falls = 0
while index lt points
  if pg_volts[index - 1] ge half
    if pg_volts[index] lt half
      let pg_falls = pg_falls + 1
    end
  end
  let index = index + 1
end
meas tran pg_lowest min v(pg) from=5u to=50u
let pg_drops = pg_falls + (pg_lowest lt half)
echo "pg_drops = $&pg_drops"
if $ibias_op gt 1
  echo "undershoot_mv = $&undershoot_mv"
  echo "overshoot_mv = $&overshoot_mv"
  write faststep.raw v(vout)
end
.endc

.end
