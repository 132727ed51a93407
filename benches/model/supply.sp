Homeward-Rail model bench, supply currents
.include {{header}}
.include {{netlist}}
.include {{macro}}

vsupply supply 0 {vdd}
rsupply supply vin 0.5
venable enable 0 {vdd}
renable enable en 1k
vreference reference 0 0.6
rreference reference vref 1k
cpg pg 0 50f

* MACRO
* The blocks of homeward_rail_loop with fb closed, as homeward_rail ties it, and a meter in the pass
* device's source lead, so the pass current parts from the rest of VIN's. A block added to the loop
* takes one line here, and the bench refuses to run while the two lists of blocks differ.
xuvlo vin 0 en ena uvlo
xcore vin 0 ena vref gate vout fb fb pgr pgf pb nb enb core
vpass vin pass_source 0
xpass pass_source gate vout pass
xbleed vout 0 nb bleed
xcout vout 0 cout
xpgood vin 0 ena enb pb vref pgr pgf gate pg pgood

.control
op
let iq_on = abs(i(vsupply)) - abs(i(vpass))
echo "iq_on = $&iq_on"
echo "vout_on = $&v(vout)"

* POWER-DOWN
alter venable dc = 0
op
let iq_off = abs(i(vsupply)) - abs(i(vpass))
echo "iq_off = $&iq_off"
echo "vout_off = $&v(vout)"
.endc

.end
