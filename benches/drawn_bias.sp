Homeward-Rail drawn bias, mirror current with EN high

.include ../ip/bias.spice

* SUPPLY AND ENABLE
vsupply vin 0 dc {vdd} pwl(0 0 2u {vdd})
venable enable 0 dc {vdd} pwl(0 0 3u 0 3.01u {vdd})
renable enable en 1k

xbias vin 0 en enb pb nb bias

* SENSE UNITS
xpsense psense pb vin vin sg13_hv_pmos w=4u l=4u
vpsense psense 0 1.2
xnsense nsense nb 0 0 sg13_hv_nmos w=2u l=4u
vnsense nsense 0 1.2

.control
set noaskquit
tran 5n 20u
let ip = abs(i(vpsense))
let in = abs(i(vnsense))
meas tran ipb avg ip from=18u to=20u
meas tran inb avg in from=18u to=20u
let pb_ua = ipb*1e6
let nb_ua = inb*1e6
echo "pb_ua = $&pb_ua"
echo "nb_ua = $&nb_ua"
.endc

.end
