Homeward-Rail model bench, load step
.include {{header}}
.include {{netlist}}
.include {{fixture}}
{{dut}}

.param ilow={{low_load}} ihigh={{high_load}} tedge={{edge}}
.param tup={{step_up}} tdown={{step_down}}

* SUPPLIES AND INPUTS
vsup supply 0 {vdd}
rsup supply vin 0.5
ven enable 0 {vdd}
ren enable en 1k
vref reference 0 0.6
rref reference vref 1k

* LOADS
cpg pg 0 50f
iset 0 set pwl(0 {ilow} {tup} {ilow} {tup+tedge} {ihigh} {tdown} {ihigh} {tdown+tedge} {ilow})
xload vout 0 set load_sink

.include {{shunt}}

.control
save v(vout) v(pg) v(vin)
tran 2n {{stop}}
write {{raw}} v(vout) v(pg) v(vin)
.endc

.end
