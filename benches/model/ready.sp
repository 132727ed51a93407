Homeward-Rail model bench, pgood hold
.include {{header}}
.include {{netlist}}

vsupply vin 0 {vdd}
venable en 0 pwl(0 0 1u 0 1.01u {vdd})
xbias vin 0 en enb pb nb bias
vreference ref 0 0.6
vrise pgr 0 0.5
vfall pgf 0 0.5
cpg pg 0 50f

* GATE RAMP
* The pass gate falls from VIN at 0.05 V/us from 3 us, slow against the hold's own delay, so the
* hold releases at the gate level where the replica outruns its sink.
vgate gate 0 pwl(0 {vdd} 3u {vdd} 23u {vdd-1})
xpgood vin 0 en enb pb ref pgr pgf gate pg ready pgood

.control
save v(vin) v(gate) v(ready)
tran 5n 23u
let source_gate = v(vin) - v(gate)
meas tran ready_low max v(ready) from=1.5u to=3u
meas tran ready_vsg find source_gate when v(ready)={{half}} rise=1
echo "ready_low = $&ready_low"
echo "ready_vsg = $&ready_vsg"
.endc

.end
