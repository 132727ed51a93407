Homeward-Rail power-good thresholds and hold

.include ../ip/bias.spice
.include ../ip/pgood.spice
.include ../ip/divider.spice

* SUPPLY
vsupply vin 0 {vdd}
vsupply_pgood vin_pgood 0 {vdd}
vsupply_pgood2 vin_pgood2 0 {vdd}

* THRESHOLD CASE
* The gate conducts throughout. VOUT crosses each threshold at about 0.35 mV/us, slow against the
* comparator's delay.
venable enable 0 pwl(0 0 2u 0 2.01u {vdd})
renable enable en 1k
vout vout 0 pwl(0 0 5u 0 25u 1.05 325u 1.16 335u 1.25 360u 1.25 380u 1.03 680u 0.93 690u 0.9)
xdivider vout fb pgr pgf 0 divider
vreference reference 0 0.6
rreference reference ref 10k
vgate gate 0 {vdd-0.9}
xbias vin 0 en enb pb nb bias
xpgood vin_pgood 0 en enb pb ref pgr pgf gate pg ready pgood
* bias sense unit
xsense sense pb vin vin sg13_hv_pmos w=4u l=4u
vsense sense 0 1.2
cpg pg 0 50f

* HOLD CASE
* VOUT already high. The gate stays at VIN, then falls slowly to find the replica trip, and after
* a 0.2 us power-down it sits at VIN again for 5 us, as the buffer would while the EA slews.
venable2 enable2 0 pwl(0 0 2u 0 2.01u {vdd} 200u {vdd} 200.01u 0 200.2u 0 200.21u {vdd})
renable2 enable2 en2 1k
vout2 vout2 0 pwl(0 0 5u 0 50u 1.19)
xdivider2 vout2 fb2 pgr2 pgf2 0 divider
vgate2 gate2 0 pwl(0 {vdd} 100u {vdd} 150u {vdd-1.0} 200u {vdd-1.0} 200.01u {vdd} 205u {vdd} 206u {vdd-0.9})
xbias2 vin 0 en2 enb2 pb2 nb2 bias
xpgood2 vin_pgood2 0 en2 enb2 pb2 ref pgr2 pgf2 gate2 pg2 ready2 pgood
cpg2 pg2 0 50f
* pass device stand-in, which reads the trip current
xpass pass_drain gate2 vin vin sg13_hv_pmos w=3000u l=0.4u ng=300
vpass pass_drain 0 1.2

.control
set noaskquit
tran 20n 700u
let half = 0.5*vecmax(v(vin))

meas tran isense avg i(vsense) from=300u to=340u
meas tran iq_low avg i(vsupply_pgood) from=20u to=25u
meas tran iq_high avg i(vsupply_pgood) from=340u to=360u
meas tran ipd avg i(vsupply_pgood2) from=1u to=1.9u
let ibias_ua = abs(isense)*1e6
let iq_low_ua = abs(iq_low)*1e6
let iq_high_ua = abs(iq_high)*1e6
let ipd_ua = abs(ipd)*1e6
echo "ibias_ua = $&ibias_ua"

meas tran pg_rise when v(pg)=half rise=1
meas tran pg_fall when v(pg)=half fall=1 from=340u
meas tran vout_rise find v(vout) at=pg_rise
meas tran vout_fall find v(vout) at=pg_fall
let rise_pct = vout_rise/1.2*100
let fall_v = vout_fall

meas tran hold_first max v(pg2) from=0 to=100u
meas tran hold_rewake max v(pg2) from=200.05u to=205u
let hold_pg_v = max(hold_first, hold_rewake)
meas tran ready_at when v(ready2)=half rise=1
meas tran pass_at_trip find i(vpass) at=ready_at
meas tran gate_at_trip find v(gate2) at=ready_at
let trip_ua = abs(pass_at_trip)*1e6
let trip_sg_v = vecmax(v(vin)) - gate_at_trip

* Rising edges of PG after the quick power-down, counted from the sampled waveform
let count = length(time)
let high = v(pg2) gt half
let edges = (high[1,count-1] gt high[0,count-2]) * (time[1,count-1] gt 200u)
let rewake_rises = mean(edges)*(count-1)

if ibias_ua gt 1
  echo "iq_low_ua = $&iq_low_ua"
  echo "iq_high_ua = $&iq_high_ua"
  echo "ipd_ua = $&ipd_ua"
  echo "rise_pct = $&rise_pct"
  echo "fall_v = $&fall_v"
  echo "trip_ua = $&trip_ua"
  echo "trip_sg_v = $&trip_sg_v"
  echo "hold_pg_v = $&hold_pg_v"
  echo "rewake_rises = $&rewake_rises"
end
.endc

.end
