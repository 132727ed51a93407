Homeward-Rail pass device drive, leakage and gate capacitance
.include ../ip/pass.spice

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vin 0.5

* PIN VOLTAGES
* Both sources are referred to the VIN pin, so the 0.5 Ohm supply drop does not eat the drive.
vsg vin drive dc 1.0 ac 1
rdrive drive gate 1k
vsd vin vout 1.3

xpass vin gate vout pass

.control
* DRIVE
op
let id_ma = abs(i(vsd)) * 1e3
echo "id_ma = $&id_ma"

* LEAKAGE
let vin_v = v(supply)
let vsd_v = vin_v - 1.2
set vin_value = $&vin_v
set vsd_value = $&vsd_v
alter vsg dc = 0
alter vsd dc = $vin_value
op
let ileak_na = (abs(i(vsd)) + abs(i(vsg))) * 1e9
echo "ileak_na = $&ileak_na"

* GATE CAPACITANCE
* The drain is held at 1.2 V, so the figure holds no Miller gain.
alter vsd dc = $vsd_value
dc vsg 0.2 1.8 0.002
let id = abs(i(vsd))
meas dc vsg_light_v when id=35e-6
meas dc vsg_mid_v when id=1e-3
meas dc vsg_full_v when id=10e-3
set vsg_light_value = $&vsg_light_v
set vsg_mid_value = $&vsg_mid_v
set vsg_full_value = $&vsg_full_v

alter vsg dc = $vsg_light_value
ac lin 1 1meg 1meg
let cgate_light_pf = abs(imag(i(vsg) / (v(gate) - v(vin)))) / (2 * pi * 1e6) * 1e12
echo "cgate_light_pf = $&cgate_light_pf"

alter vsg dc = $vsg_mid_value
ac lin 1 1meg 1meg
let cgate_pf = abs(imag(i(vsg) / (v(gate) - v(vin)))) / (2 * pi * 1e6) * 1e12
echo "cgate_pf = $&cgate_pf"

alter vsg dc = $vsg_full_value
ac lin 1 1meg 1meg
let cgate_full_pf = abs(imag(i(vsg) / (v(gate) - v(vin)))) / (2 * pi * 1e6) * 1e12
echo "cgate_full_pf = $&cgate_full_pf"
.endc

.end
