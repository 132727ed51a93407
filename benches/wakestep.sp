* Homeward-Rail load step at the PG rising edge after wake-up
.include ../ip/homeward_rail.spice
.include fixture.inc

.param ilow=0.1m ihigh=10m tedge=1u ten=2u
.param tstep=100u

* SUPPLIES AND INPUTS
vsup supply 0 {vdd}
rsup supply vin 0.5
ven enable 0 pwl(0 0 {ten} 0 {ten+10n} {vdd})
ren enable en 1k
vref reference 0 0.6
rref reference vref 1k

* MACRO AND LOADS
xdut vin 0 en vref vout pg homeward_rail
xprobe xdut.xloop.nb 0 bias_probe
cpg pg 0 50f
iset 0 set pwl(0 {ilow} {tstep} {ilow} {tstep+tedge} {ihigh})
xload vout 0 set load_sink

.include shunt.inc

.control
save v(vout) v(pg) v(vin) v(en) i(v.xprobe.vmeter)

* FIRST RUN FINDS THE PG EDGE
tran 2n 10u
meas tran vin_first avg v(vin) from=0.5u to=1.5u
meas tran t_pg_first when v(pg)=vin_first/2 rise=1
set step_at = $&t_pg_first

* SECOND RUN STEPS THE LOAD THERE
alterparam tstep = $step_at
reset
save v(vout) v(pg) v(vin) v(en) i(v.xprobe.vmeter)
tran 2n 30u
meas tran iprobe_on avg i(v.xprobe.vmeter) from=25u to=30u
let ibias_ua = abs(iprobe_on) * 1e6
echo "ibias_ua = $&ibias_ua"

* PG FALLS AFTER ITS FIRST RISE
meas tran vin_settled avg v(vin) from=25u to=30u
meas tran t_pg when v(pg)=vin_settled/2 rise=1
let pg_volts = v(pg)
let half = vin_settled / 2
let points = length(time)
let index = 1
let pg_falls = 0
while index lt points
  if time[index] gt t_pg
    if pg_volts[index - 1] ge half
      if pg_volts[index] lt half
        let pg_falls = pg_falls + 1
      end
    end
  end
  let index = index + 1
end
meas tran pg_lowest min v(pg) from=25u to=30u
let pg_drops = pg_falls + (pg_lowest lt half)

* LOWEST VOUT ONCE PG IS HIGH
let after = time gt t_pg
let vout_masked = v(vout) * after + 10 * (1 - after)
let vout_after_pg = vecmin(vout_masked)
meas tran vout_settled avg v(vout) from=25u to=30u
let step_lag_ns = (t_pg - $step_at) * 1e9
echo "step_lag_ns = $&step_lag_ns"
if ibias_ua gt 1
  echo "pg_drops = $&pg_drops"
  echo "vout_after_pg_v = $&vout_after_pg"
end
.endc

.end
