Homeward-Rail drawn buffer, level shift on the pass gate with EN high

.include ../ip/bias.spice
.include ../ip/buffer.spice
.include ../ip/pass.spice

* SUPPLY AND ENABLE
vsupply supply 0 {vdd}
rsupply supply vin 0.5
venable enable 0 dc {vdd} pwl(0 0 2u 0 2.01u {vdd})
renable enable en 1k

xbias vin 0 en enb pb nb bias

* BIAS SENSE
xpsense psense pb vin vin sg13_hv_pmos w=4u l=4u
vpsense psense 0 1.2

* BUFFER
* The input sits where the amplifier holds it for a heavy load, and the pass device is the
* gate's load. Its drain feeds 1.2k, so its current stays near a milliampere.
vinput input 0 1.6
rinput input in 1k
vsense vin vin_buffer 0
xdut vin_buffer 0 en pb in gate buffer
xpass vin gate vout pass
rload vout 0 1.2k

.control
save v(in) v(gate) i(vpsense) i(vsense)
tran 10n 20u
let shift = v(gate) - v(in)
let ibias = abs(i(vpsense))
let ibuffer = abs(i(vsense))
meas tran shift_avg avg shift from=15u to=20u
meas tran ibias_avg avg ibias from=15u to=20u
meas tran ibuffer_avg avg ibuffer from=15u to=20u
let ibias_ua = ibias_avg * 1e6
let ivin_ua = ibuffer_avg * 1e6
echo "ibias_ua = $&ibias_ua"
echo "ivin_ua = $&ivin_ua"

* The figure rests on a live bias.
if ibias_ua gt 1
  let shift_v = shift_avg
  echo "shift_v = $&shift_v"
end
.endc

.end
