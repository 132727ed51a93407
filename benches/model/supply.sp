Homeward-Rail model bench, supply currents
.include {{header}}
.include {{netlist}}
.include metered_macro.spice

vsupply supply 0 {vdd}
rsupply supply vin 0.5
venable enable 0 {vdd}
renable enable en 1k
vreference reference 0 0.6
rreference reference vref 1k
xdut vin 0 en vref vout pg homeward_rail
cpg pg 0 50f

.control
op
let iq_on = abs(i(vsupply)) - abs(i(v.xdut.xloop.vpass))
echo "iq_on = $&iq_on"
echo "vout_on = $&v(vout)"

* POWER-DOWN
alter venable dc = 0
op
let iq_off = abs(i(vsupply)) - abs(i(v.xdut.xloop.vpass))
echo "iq_off = $&iq_off"
echo "vout_off = $&v(vout)"
.endc

.end
