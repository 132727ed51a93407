Homeward-Rail error amplifier swing and offset

.include ../ip/bias.spice
.include ../ip/ea.spice
.include ../ip/buffer.spice
.include ../ip/miller.spice

* SUPPLY, ENABLE AND REFERENCE
vsupply supply 0 {vdd}
rsupply supply vin 0.5
venable enable 0 dc {vdd} pwl(0 0 2u 0 2.01u {vdd})
renable enable en 1k
vreference reference 0 dc 0.6 ac 1
rreference reference ref 1k

xbias vin 0 en enb pb nb bias

* BIAS SENSE
xpsense psense pb vin vin sg13_hv_pmos w=4u l=4u
vpsense psense 0 1.2

* SWING
* The input difference is swept at DC with the amplifier loaded by the buffer, a pass device and
* a 1 mA load, so out covers its whole range in a few millivolts of input.
vdifference fbin_swing ref dc 0
xswing vin 0 en pb nb ref fbin_swing out_swing ea
xbuffer_swing vin 0 en pb out_swing gate_swing buffer
xpass_swing drain_swing gate_swing vin vin sg13_hv_pmos w=3000u l=0.4u ng=100
rload_swing drain_swing 0 1.2k

* OFFSET
* The loop is closed through the buffer, a pass device and an exact 1:2 divider, so out sits at
* its operating level for 1 mA and fbin minus ref is the input-referred offset.
vsense vin vin_ea 0
xea vin_ea 0 en pb nb ref fbin out ea
xbuffer vin 0 en pb out gate buffer
xpass vout gate vin vin sg13_hv_pmos w=3000u l=0.4u ng=100
xmiller out vout 0 miller
cout vout 0 150p
rload vout 0 1.2k
rtop vout fbin 120k
rbottom fbin 0 120k

.include shunt.inc

.control
save v(vin) v(ref) v(fbin) v(out) v(vout) v(out_swing) i(vpsense) i(vsense)

* OPERATING POINT AND GAIN
op
let ibias_ua = abs(i(vpsense)) * 1e6
let iea_ua = abs(i(vsense)) * 1e6
let vin_op = v(vin)
let target_op = vin_op - 0.4
set vin_value = $&vin_op
set target_value = $&target_op
echo "ibias_ua = $&ibias_ua"
echo "iea_ua = $&iea_ua"
set ibias_value = $&ibias_ua
ac lin 1 1 1
let gain = db(abs(v(out) / (v(ref) - v(fbin))))
set gain_value = $&gain

* HIGH SWING
* A coarse sweep finds the input difference that puts out at VIN - 0.4 V, and a fine one around it
* reads the loaded gain. The highest out where that gain is still 60 dB sets the headroom.
* Where out never reaches VIN - 0.4 V, no out level near VIN has the gain, and the headroom reads
* all of VIN. The measure keeps its 1 V start value when it finds no crossing.
* The coarse sweep starts with out at VIN and the pass device off, since one mismatch sample at a
* crossed corner found no operating point with out at its low rail.
dc vdifference 40m -40m -100u
let difference_at_target = 1
meas dc difference_at_target when v(out_swing)=$target_value fall=1
set headroom_value = $vin_value
if difference_at_target lt 0.5
  let fine_start = difference_at_target - 4m
  let fine_stop = difference_at_target + 1m
  set fine_start_value = $&fine_start
  set fine_stop_value = $&fine_stop
  dc vdifference $fine_start_value $fine_stop_value 2u
  let loaded_gain = deriv(v(out_swing))
  let passing = loaded_gain ge 1000
  let out_highest = vecmax(v(out_swing) * passing)
  let headroom = $vin_value - out_highest
  set headroom_value = $&headroom
  let gain_peak_db = db(vecmax(loaded_gain))
  echo "gain_peak_db = $&gain_peak_db"
end

* OFFSET AFTER EN RISES
tran 10n 30u
let offset = v(fbin) - v(ref)
let ibias_run = abs(i(vpsense))
meas tran ibias_run_avg avg ibias_run from=25u to=30u
meas tran offset_avg avg offset from=25u to=30u
let ibias_run_ua = ibias_run_avg * 1e6
echo "ibias_run_ua = $&ibias_run_ua"

* The figures rest on a live bias, in the operating point and after EN rises.
if $ibias_value gt 1 & ibias_run_ua gt 1
  let offset_mv = offset_avg * 1000
  echo "gain_db = $gain_value"
  echo "headroom_v = $headroom_value"
  echo "offset_mv = $&offset_mv"
end
.endc

.end
