* Homeward-Rail boost alone
.include ../ip/bias.spice
.include ../ip/pass.spice
.include ../ip/boost.spice
.include fixture.inc

* SUPPLIES AND INPUTS
* The boost has a supply of its own, so its rest current parts from the bias block's.
vsupply vin 0 {vdd}
vboost_supply vin_boost 0 {vdd}
venable enable 0 {vdd}
renable enable en 1k
vready ready 0 {vdd}

* BLOCKS
xbias vin 0 en enb pb nb bias
xprobe nb 0 bias_probe
xboost vin_boost 0 en pb nb ready vout boost_out boost
vboost_meter boost_out gate 0
xpass pass_source gate vout pass
vpass_meter vin pass_source 0

* PASS GATE AND VOUT
* The gate is held at the level of a chosen pass current, so the meter reads only the boost's
* output. VOUT moves by 100 mV at 1, 0.1, 0.3 and 3 V/us, down and back up 6 us later.
vgate gate 0 {vdd-0.6}
vout vout 0 pwl(0 1.2
+ 4u 1.2 4.1u 1.1 10u 1.1 10.1u 1.2
+ 16u 1.2 17u 1.1 22u 1.1 23u 1.2
+ 28u 1.2 28.333u 1.1 34u 1.1 34.333u 1.2
+ 40u 1.2 40.0333u 1.1 46u 1.1 46.0333u 1.2)

.control
save i(vboost_meter) i(vboost_supply) i(vpass_meter) i(v.xprobe.vmeter)

* GATE LEVELS
* Gate levels for 0.1 mA and 10 mA through the pass device at VOUT = 1.2 V
dc vgate 0.5 3.3 0.002
let pass_current = abs(i(vpass_meter))
meas dc light_gate when pass_current=0.1m
meas dc heavy_gate when pass_current=10m
set light_level = $&light_gate
set heavy_level = $&heavy_gate

* LIGHT LOAD
alter vgate dc = $light_level
op
let ibias_ua = abs(i(v.xprobe.vmeter)) * 1e6
echo "ibias_ua = $&ibias_ua"
set ibias_op = $&ibias_ua
tran 1n 52u
let out_ua = i(vboost_meter) * 1e6

* REST CURRENT
meas tran rest avg i(vboost_supply) from=2u to=4u
let rest_ua = abs(rest) * 1e6

* PEAK CURRENTS
* Release pushes into the gate and reads positive, droop pulls from it and reads negative.
meas tran droop_peak_1 min out_ua from=4u to=10u
meas tran release_peak_1 max out_ua from=10u to=16u
meas tran droop_peak_0_1 min out_ua from=16u to=22u
meas tran release_peak_0_1 max out_ua from=22u to=28u
meas tran droop_peak_0_3 min out_ua from=28u to=34u
meas tran release_peak_0_3 max out_ua from=34u to=40u
meas tran droop_peak_3 min out_ua from=40u to=46u
meas tran release_peak_3 max out_ua from=46u to=52u

* RECOVERY AFTER 100 MV AT 1 V/US
* Time from the end of the ramp until the path's output is back under 0.1 uA.
let release_recovery_us = 0
let droop_recovery_us = 0
if droop_peak_1 lt -0.2
  meas tran droop_back when out_ua=-0.1 cross=last from=4.1u to=10u
  let droop_recovery_us = (droop_back - 4.1e-6) * 1e6
end
if release_peak_1 gt 0.2
  meas tran release_back when out_ua=0.1 cross=last from=10.1u to=16u
  let release_recovery_us = (release_back - 10.1e-6) * 1e6
end

if $ibias_op gt 1
  echo "rest_ua = $&rest_ua"
  echo "light_gate_v = $light_level"
  let droop_ua_0_1 = abs(droop_peak_0_1)
  let droop_ua_0_3 = abs(droop_peak_0_3)
  let droop_ua_1 = abs(droop_peak_1)
  let droop_ua_3 = abs(droop_peak_3)
  echo "droop_ua_at_0_1_v_per_us = $&droop_ua_0_1"
  echo "droop_ua_at_0_3_v_per_us = $&droop_ua_0_3"
  echo "droop_ua_at_1_v_per_us = $&droop_ua_1"
  echo "droop_ua_at_3_v_per_us = $&droop_ua_3"
  echo "release_ua_at_0_1_v_per_us = $&release_peak_0_1"
  echo "release_ua_at_0_3_v_per_us = $&release_peak_0_3"
  echo "release_ua_at_1_v_per_us = $&release_peak_1"
  echo "release_ua_at_3_v_per_us = $&release_peak_3"
  echo "droop_recovery_us = $&droop_recovery_us"
  echo "release_recovery_us = $&release_recovery_us"
end

* HEAVY LOAD
* The first pair of ramps again, with the gate at the 10 mA level
alter vgate dc = $heavy_level
tran 1n 16u
let out_ua = i(vboost_meter) * 1e6
meas tran droop_heavy min out_ua from=4u to=10u
meas tran release_heavy max out_ua from=10u to=16u
if $ibias_op gt 1
  echo "heavy_gate_v = $heavy_level"
  let droop_heavy_ua = abs(droop_heavy)
  echo "droop_heavy_ua_at_1_v_per_us = $&droop_heavy_ua"
  echo "release_heavy_ua_at_1_v_per_us = $&release_heavy"
end
.endc

.end
