* Homeward-Rail quick re-enable
.include ../ip/homeward_rail.spice
.include fixture.inc

.param iload=0 toff=1u
.param tdown=5u

* SUPPLIES AND INPUTS
vsup supply 0 {vdd}
rsup supply vin 0.5
ven enable 0 pwl(0 {vdd} {tdown} {vdd} {tdown+10n} 0 {tdown+toff} 0 {tdown+toff+10n} {vdd})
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
save v(vout) v(pg) v(vin) v(en) i(v.xprobe.vmeter)
op
let ibias_ua = abs(i(v.xprobe.vmeter)) * 1e6
echo "ibias_ua = $&ibias_ua"
set ibias_op = $&ibias_ua
tran 2n 40u

* PG RISING EDGES AFTER EN RISES
meas tran vin_settled avg v(vin) from=1u to=5u
meas tran t_enable when v(en)=vin_settled/2 rise=1
let pg_volts = v(pg)
let half = vin_settled / 2
let points = length(time)
let index = 1
let pg_rises = 0
let t_first = 0
while index lt points
  if time[index] gt t_enable
    if pg_volts[index - 1] lt half
      if pg_volts[index] ge half
        let pg_rises = pg_rises + 1
        if t_first eq 0
          let t_first = time[index]
        end
      end
    end
  end
  let index = index + 1
end
echo "pg_rises = $&pg_rises"

* LOWEST VOUT ONCE PG IS HIGH
let after = time gt t_first
let vout_masked = v(vout) * after + 10 * (1 - after)
let vout_after_pg = vecmin(vout_masked)
let pg_us = (t_first - t_enable) * 1e6
echo "pg_us = $&pg_us"

* HIGHEST VOUT AFTER EN RISES
let enabled = time gt t_enable
let vout_peak = vecmax(v(vout) * enabled)
if $ibias_op gt 1
  if t_first gt 0
    echo "vout_after_pg_v = $&vout_after_pg"
  end
  echo "vout_peak_v = $&vout_peak"
end
.endc

.end
