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
* fbin is held 0.3 V above ref, so out runs to its highest level.
voverdrive overdrive 0 0.9
roverdrive overdrive fbin_high 1k
xswing vin 0 en pb nb ref fbin_high out_high ea
xbuffer_high vin 0 en pb out_high gate_high buffer
xpass_high drain_high gate_high vin vin sg13_hv_pmos w=3000u l=0.4u ng=100
rload_high drain_high 0 1.2k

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

.control
save v(vin) v(ref) v(fbin) v(out) v(vout) v(out_high) i(vpsense) i(vsense)

* OPERATING POINT AND GAIN
op
let ibias_ua = abs(i(vpsense)) * 1e6
let iea_ua = abs(i(vsense)) * 1e6
echo "ibias_ua = $&ibias_ua"
echo "iea_ua = $&iea_ua"
set ibias_value = $&ibias_ua
ac lin 1 1 1
let gain = db(abs(v(out) / (v(ref) - v(fbin))))
set gain_value = $&gain

* SWING AND OFFSET AFTER EN RISES
tran 10n 30u
let offset = v(fbin) - v(ref)
let ibias_run = abs(i(vpsense))
meas tran ibias_run_avg avg ibias_run from=25u to=30u
meas tran vin_settled avg v(vin) from=25u to=30u
meas tran out_highest max v(out_high) from=20u to=30u
meas tran offset_avg avg offset from=25u to=30u
let ibias_run_ua = ibias_run_avg * 1e6
echo "ibias_run_ua = $&ibias_run_ua"

* The figures rest on a live bias, in the operating point and after EN rises.
if $ibias_value gt 1 & ibias_run_ua gt 1
  let headroom_v = vin_settled - out_highest
  let offset_mv = offset_avg * 1000
  echo "gain_db = $gain_value"
  echo "headroom_v = $&headroom_v"
  echo "offset_mv = $&offset_mv"
end
.endc

.end
