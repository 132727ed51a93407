* Homeward-Rail whole-circuit function
.include ../ip/homeward_rail.spice
.include fixture.inc

.param iload=1m ten=2u
.param tstep1=20u tstep2=35u tend=55u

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
iset 0 set pwl(0 {iload} {tstep1} {iload} {tstep1+1u} 10m {tstep2} 10m {tstep2+1u} 0)
xload vout 0 set load_sink

.include shunt.inc

.control
save v(vout) v(pg) v(vin) v(en) i(v.xprobe.vmeter)
tran 5n 55u

* BIAS GUARD
meas tran iprobe_off avg i(v.xprobe.vmeter) from=0.5u to=1.5u
meas tran iprobe_on avg i(v.xprobe.vmeter) from=17u to=20u
let ibias_off_ua = abs(iprobe_off) * 1e6
let ibias_ua = abs(iprobe_on) * 1e6
echo "ibias_off_ua = $&ibias_off_ua"
echo "ibias_ua = $&ibias_ua"

* SETTLED WINDOWS
meas tran vmax1 max v(vout) from=17u to=20u
meas tran vmin1 min v(vout) from=17u to=20u
meas tran pg1 min v(pg) from=17u to=20u
meas tran vmax2 max v(vout) from=32u to=35u
meas tran vmin2 min v(vout) from=32u to=35u
meas tran pg2 min v(pg) from=32u to=35u
meas tran vmax3 max v(vout) from=50u to=55u
meas tran vmin3 min v(vout) from=50u to=55u
meas tran pg3 min v(pg) from=50u to=55u
meas tran vin_min min v(vin) from=17u to=55u

let error1 = max(abs(vmax1 - 1.2), abs(vmin1 - 1.2)) / 1.2 * 100
let error2 = max(abs(vmax2 - 1.2), abs(vmin2 - 1.2)) / 1.2 * 100
let error3 = max(abs(vmax3 - 1.2), abs(vmin3 - 1.2)) / 1.2 * 100
let pg_low = (pg1 lt vin_min / 2) + (pg2 lt vin_min / 2) + (pg3 lt vin_min / 2)
let error = max(max(error1, error2), error3)
if pg_low gt 0
  let error = 100
end
echo "error_1ma_pct = $&error1"
echo "error_10ma_pct = $&error2"
echo "error_0ma_pct = $&error3"
if ibias_off_ua lt 0.1
  if ibias_ua gt 1
    echo "vout_error_pct = $&error"
  end
end
.endc

.end
