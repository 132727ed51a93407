* Homeward-Rail wake-up from EN
.include ../ip/homeward_rail.spice
.include fixture.inc

.param iload=1m ten=2u cdomain=0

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
cdomain vout 0 {cdomain}
iset 0 set {iload}
xload vout 0 set load_sink

.include shunt.inc

.control
save v(vout) v(pg) v(vin) v(en) v(xdut.xloop.gate) i(v.xprobe.vmeter)
tran 2n 30u
write wakeup.raw v(vout) v(pg) v(en) v(xdut.xloop.gate)

* BIAS GUARD
meas tran iprobe_off avg i(v.xprobe.vmeter) from=0.5u to=1.5u
meas tran iprobe_on avg i(v.xprobe.vmeter) from=25u to=30u
let ibias_off_ua = abs(iprobe_off) * 1e6
let ibias_ua = abs(iprobe_on) * 1e6
echo "ibias_off_ua = $&ibias_off_ua"
echo "ibias_ua = $&ibias_ua"

* EN EDGE AND SETTLED LEVEL
meas tran vin_settled avg v(vin) from=25u to=30u
meas tran t_enable when v(en)=vin_settled/2 rise=1
meas tran vout_settled avg v(vout) from=25u to=30u
meas tran vout_at_enable find v(vout) at=t_enable
let vout_at_en_mv = abs(vout_at_enable) * 1000
echo "vout_at_en_mv = $&vout_at_en_mv"

* STEP TIMES
* The probe's meter reads its current as negative, so the current's rise is a fall here.
meas tran t_bias when i(v.xprobe.vmeter)=0.9*iprobe_on fall=1
meas tran t_pass when v(xdut.xloop.gate)=vin_settled-0.5 fall=1
meas tran t_vout93 when v(vout)=0.93*vout_settled rise=1
let bias_us = (t_bias - t_enable) * 1e6
let pass_us = (t_pass - t_enable) * 1e6
let vout93_us = (t_vout93 - t_enable) * 1e6
echo "bias_us = $&bias_us"
echo "pass_us = $&pass_us"
echo "vout93_us = $&vout93_us"

* LAST TIME OUT OF THE BAND OR WITH PG LOW
let outside = abs(v(vout) - vout_settled) gt 0.02 * vout_settled
let pg_low = v(pg) lt vin_settled / 2
let bad = (outside + pg_low) gt 0
let t_last = vecmax(time * bad)
let wake_us = (t_last - t_enable) * 1e6
if ibias_off_ua lt 0.1
  if ibias_ua gt 1
    if t_last lt 24u
      echo "wake_us = $&wake_us"
    end
  end
end
.endc

.end
