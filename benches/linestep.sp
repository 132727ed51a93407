* Homeward-Rail line step
.include ../ip/homeward_rail.spice
.include fixture.inc

.param iload=0 vlow=2.5 vhigh=3.3 tedge=1u
.param trise=10u tfall=40u tstop=70u
.csparam trise={trise} tfall={tfall} tstop={tstop}

* SUPPLIES AND INPUTS
* The row sets both VIN levels, so the corner's vdd is not used. EN follows VIN, as a driver on the
* same rail would.
vsup supply 0 pwl(0 {vlow} {trise} {vlow} {trise+tedge} {vhigh} {tfall} {vhigh} {tfall+tedge} {vlow})
rsup supply vin 0.5
ven enable 0 pwl(0 {vlow} {trise} {vlow} {trise+tedge} {vhigh} {tfall} {vhigh} {tfall+tedge} {vlow})
ren enable en 1k
vref reference 0 0.6
rref reference vref 1k

* MACRO AND LOADS
xdut vin 0 en vref vout pg homeward_rail
xprobe xdut.xloop.nb 0 bias_probe
cpg pg 0 50f
iset 0 set {iload}
xload vout 0 set load_sink

.include shunt.inc

.control
save v(vout) v(pg) v(vin) i(v.xprobe.vmeter)
op
let ibias_ua = abs(i(v.xprobe.vmeter)) * 1e6
echo "ibias_ua = $&ibias_ua"
set ibias_op = $&ibias_ua
tran 2n $&tstop
write linestep.raw v(vout) v(pg) v(vin)

* DEVIATION ON EACH EDGE
* Each edge is measured against VOUT just before it, so the line regulation between the two levels
* does not count as deviation.
let trise_before = trise - 2u
let tfall_before = tfall - 2u
meas tran vout_before_rise avg v(vout) from=$&trise_before to=$&trise
meas tran vout_before_fall avg v(vout) from=$&tfall_before to=$&tfall
meas tran vout_rise_high max v(vout) from=$&trise to=$&tfall
meas tran vout_rise_low min v(vout) from=$&trise to=$&tfall
meas tran vout_fall_high max v(vout) from=$&tfall to=$&tstop
meas tran vout_fall_low min v(vout) from=$&tfall to=$&tstop
let rise_up_mv = (vout_rise_high - vout_before_rise) * 1000
let rise_down_mv = (vout_before_rise - vout_rise_low) * 1000
let fall_up_mv = (vout_fall_high - vout_before_fall) * 1000
let fall_down_mv = (vout_before_fall - vout_fall_low) * 1000
let rise_mv = (rise_up_mv + rise_down_mv + abs(rise_up_mv - rise_down_mv)) / 2
let fall_mv = (fall_up_mv + fall_down_mv + abs(fall_up_mv - fall_down_mv)) / 2
let deviation_mv = (rise_mv + fall_mv + abs(rise_mv - fall_mv)) / 2
echo "rise_mv = $&rise_mv"
echo "fall_mv = $&fall_mv"

* PG FALLING EDGES
* PG is high above half of VIN at the same moment, since VIN moves under it.
let pg_margin = v(pg) - 0.5 * v(vin)
let points = length(time)
let index = 1
let pg_falls = 0
while index lt points
  if pg_margin[index - 1] ge 0
    if pg_margin[index] lt 0
      let pg_falls = pg_falls + 1
    end
  end
  let index = index + 1
end
meas tran pg_margin_lowest min pg_margin from=5u to=$&tstop
let pg_drops = pg_falls + (pg_margin_lowest lt 0)
if $ibias_op gt 1
  echo "pg_drops = $&pg_drops"
  echo "deviation_mv = $&deviation_mv"
end
.endc

.end
