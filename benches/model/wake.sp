Homeward-Rail model bench, wake-up
.include {{header}}
.include {{netlist}}
.include {{fixture}}
{{dut}}

.param iload={{load}} ten={{enable_edge}}

* SUPPLIES AND INPUTS
vsup supply 0 {vdd}
rsup supply vin 0.5
ven enable 0 pwl(0 0 {ten} 0 {ten+10n} {vdd})
ren enable en 1k
vref reference 0 0.6
rref reference vref 1k

* LOADS
cpg pg 0 50f
iset 0 set {iload}
xload vout 0 set load_sink

.include {{shunt}}

.control
save {{vectors}}
tran 2n {{stop}}
write {{raw}} {{vectors}}
.endc

.end
