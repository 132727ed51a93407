Homeward-Rail drawn amplifier, DC gain at mid swing

.include ../ip/bias.spice
.include ../ip/ea.spice

* SUPPLY, ENABLE AND REFERENCE
vsupply vin 0 {vdd}
venable en 0 {vdd}
vreference ref 0 0.6
vdifference fbin ref dc 0

* Middle of the output range, 0.5 V to VIN - 0.4 V
vmiddle middle 0 {(vdd + 0.1) / 2}

xbias vin 0 en enb pb nb bias

* BIAS SENSE
xpsense psense pb vin vin sg13_hv_pmos w=4u l=4u
vpsense psense 0 1.2

* AMPLIFIER
* The output drives the gate of a follower sized as the buffer's, fed as the buffer feeds it.
vsense vin vin_ea 0
xdut vin_ea 0 en pb nb ref fbin out ea
xfollow 0 out follow follow sg13_hv_pmos w=40u l=0.4u ng=4
ifollow vin follow 20u

.control
save v(out) v(middle) i(vpsense) i(vsense)

* OPERATING POINT
op
let ibias_ua = abs(i(vpsense)) * 1e6
let iea_ua = abs(i(vsense)) * 1e6
let middle_op = v(middle)
set ibias_value = $&ibias_ua
set middle_value = $&middle_op
echo "ibias_ua = $&ibias_ua"
echo "iea_ua = $&iea_ua"

* GAIN AT MID SWING
* A coarse sweep of fbin - ref finds the input that puts out at mid swing, and a fine one around
* it reads the slope there.
dc vdifference -20m 20m 20u
meas dc difference_middle when v(out)=$middle_value rise=1
let fine_start = difference_middle - 200u
let fine_stop = difference_middle + 200u
set fine_start_value = $&fine_start
set fine_stop_value = $&fine_stop
dc vdifference $fine_start_value $fine_stop_value 0.5u
let slope = deriv(v(out))
meas dc gain_middle find slope when out=$middle_value rise=1

* The figure rests on a live bias.
if $ibias_value gt 1
  let gain_db = db(gain_middle)
  echo "gain_db = $&gain_db"
end
.endc

.end
