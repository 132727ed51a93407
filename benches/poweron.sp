* Homeward-Rail power-on and power-off with EN tied to VIN
.include ../ip/homeward_rail.spice
.include fixture.inc

.param iload=1m tramp=10u
.param thold=30u tstart=1u
.param tfall={tstart+tramp+thold}
.param tstop={tfall+tramp+10u}
.param toff={tstart+tramp*1.5/vdd} thold_start={tfall-5u}
.csparam tstart={tstart} tfall={tfall} tstop={tstop} toff={toff} thold_start={thold_start}

* SUPPLIES AND INPUTS
* VREF stands for the chip's bandgap. It rises with VIN and is valid from VIN = 1.5 V.
vsup supply 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd} {tfall} {vdd} {tfall+tramp} 0)
rsup supply vin 0.5
ren vin en 1k
bref reference 0 v = min(0.6, 0.4 * max(v(supply), 0))
rref reference vref 1k

* A second lock-out, alone on its own supply, gives the rising threshold. Its supply climbs 0.6 V over
* the whole run, slowly enough that it reads within 40 mV of the DC threshold.
vprobe probe 0 pwl(0 0 {tstart} 1.9 {tstop} 2.5)
xprobe probe 0 probe probe_ena uvlo

* MACRO AND LOADS
xdut vin 0 en vref vout pg homeward_rail
xprobe xdut.xloop.nb 0 bias_probe
cpg pg 0 50f
iset 0 set {iload}
xload vout 0 set load_sink

.include shunt.inc

.control
save v(vout) v(pg) v(vin) v(xdut.xloop.ena) v(probe) v(probe_ena) i(v.xprobe.vmeter)

* Every node starts at 0 V, as it does when VIN has been off.
tran 5n $&tstop uic

* BIAS GUARD
meas tran iprobe_off avg i(v.xprobe.vmeter) from=$&tstart to=$&toff
meas tran iprobe_on avg i(v.xprobe.vmeter) from=$&thold_start to=$&tfall
let ibias_off_ua = abs(iprobe_off) * 1e6
let ibias_ua = abs(iprobe_on) * 1e6
echo "ibias_off_ua = $&ibias_off_ua"
echo "ibias_ua = $&ibias_ua"
set ibias_on = $&ibias_ua
set ibias_off = $&ibias_off_ua

* PG EDGES AND HONESTY
* PG counts as high above half of VIN and above 50 mV, which keeps solver noise at VIN = 0 out.
* Each entry into PG high with VOUT under 1.10 V counts once.
let points = length(time)
let high = (v(pg) gt 0.5 * v(vin)) * (v(pg) gt 0.05)
let dishonest = high * (v(vout) lt 1.10)
let pg_rises = mean(high[1,points-1] gt high[0,points-2]) * (points - 1)
let pg_dishonest = mean(dishonest[1,points-1] gt dishonest[0,points-2]) * (points - 1) + dishonest[0]
meas tran vout_peak max v(vout)
let vout_peak_v = vout_peak

* LOWEST VOUT ON THE FALL
* While VIN falls through the specified range VOUT must stay within 3%. The bench's 0.5 Ohm source
* drops VIN a little below 2.5 V at the low supply corners, so the range ends 10 mV lower.
let falling_in_range = (time ge tfall) * (v(vin) ge 2.49)
let vout_fall_low_v = vecmin(v(vout) * falling_in_range + 10 * (1 - falling_in_range))

* RISING THRESHOLD
meas tran t_probe when v(probe_ena)=1 rise=1
meas tran vth_rise find v(probe) at=t_probe
echo "vth_rise_v = $&vth_rise"

* TIME TO REGULATION
* From VIN crossing the DC threshold to the last moment before the fall that VOUT is outside 2% of
* its settled value or PG is low.
meas tran vout_settled avg v(vout) from=$&thold_start to=$&tfall
meas tran vin_settled avg v(vin) from=$&thold_start to=$&tfall
let before_fall = time lt tfall
let outside = abs(v(vout) - vout_settled) gt 0.02 * vout_settled
let pg_low = v(pg) lt 0.5 * v(vin)
let bad = before_fall * ((outside + pg_low) gt 0)
let t_last = vecmax(time * bad)
let vin_cross = v(vin) - vth_rise
let above = vin_cross gt 0
let first_above = above * before_fall
let t_cross = vecmax(time * (1 - first_above) * before_fall)
let regulate_us = (t_last - t_cross) * 1e6
let t_cross_us = t_cross * 1e6
let t_last_us = t_last * 1e6

echo "pg_rises = $&pg_rises"
echo "pg_dishonest = $&pg_dishonest"
echo "vout_peak_v = $&vout_peak_v"
echo "vout_fall_low_v = $&vout_fall_low_v"
echo "t_cross_us = $&t_cross_us"
echo "t_last_us = $&t_last_us"
if $ibias_off lt 0.1
  if $ibias_on gt 1
    if t_last lt thold_start
      if t_cross gt tstart
        echo "regulate_us = $&regulate_us"
      end
    end
  end
end
.endc

.end
