Homeward-Rail model bench, supply currents
.include {{header}}
.include {{netlist}}
.include {{macro}}

vsupply supply 0 {vdd}
rsupply supply vin 0.5
* EN falls at 1 us of the transient, after the operating point at regulation.
venable enable 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 1.01u 0)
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
xpgood vin 0 ena enb pb vref pgr pgf gate pg ready pgood
xboost vin 0 ena pb nb ready vout gate boost

.control
op
let iq_on = abs(i(vsupply)) - abs(i(vpass))
echo "iq_on = $&iq_on"
echo "vout_on = $&v(vout)"

* POWER-DOWN
* With the boost in the macro, a power-down operating point finds no solution at tt, so the current
* is read from a transient once EN has been low for 9 us.
save i(vsupply) i(vpass) v(vout)
tran 10n 20u
meas tran supply_off avg i(vsupply) from=10u to=20u
meas tran pass_off avg i(vpass) from=10u to=20u
let iq_off = abs(supply_off) - abs(pass_off)
echo "iq_off = $&iq_off"
.endc

.end
