Homeward-Rail Miller network, series capacitance and nulling resistance
.include ../ip/miller.spice

* DRIVE
* VOUT is held at AC ground, so the bottom plate's own capacitance drops out and the source sees
* Rz in series with Cc.
vea ea 0 dc 0.8 ac 1
vout vout 0 dc 1.2

xdut ea vout 0 miller

.control
* CAPACITANCE
* At 10 kHz Cc is 5 MOhm and Rz under 0.4% of it.
ac lin 1 10k 10k
let impedance = v(ea) / (-i(vea))
let cc_pf = -1 / (2 * pi * 10e3 * imag(impedance)) * 1e12
echo "cc_pf = $&cc_pf"

* RESISTANCE
* At 10 MHz Cc is 5 kOhm, and the real part of the impedance is Rz.
ac lin 1 10meg 10meg
let impedance = v(ea) / (-i(vea))
let rz_kohm = real(impedance) / 1e3
echo "rz_kohm = $&rz_kohm"
.endc

.end
