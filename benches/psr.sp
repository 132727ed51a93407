* Homeward-Rail supply rejection
.include ../ip/homeward_rail.spice
.include fixture.inc

.param iload=10m

* SUPPLIES AND INPUTS
vsup supply 0 dc {vdd} ac 1
rsup supply vin 0.5
ven enable 0 {vdd}
ren enable en 1k
vref reference 0 0.6
rref reference vref 1k

* MACRO AND LOAD
* The load is a resistor, since a current sink would hide the output conductance from the supply path.
xdut vin 0 en vref vout pg homeward_rail
xprobe xdut.xloop.nb 0 bias_probe
cpg pg 0 50f
rload vout 0 {1.2/iload}


.include shunt.inc

.control
op
let ibias_ua = abs(i(v.xprobe.vmeter)) * 1e6
echo "ibias_ua = $&ibias_ua"
set ibias_op = $&ibias_ua
ac dec 20 10 100meg
write psr.raw v(vout) v(vin)
let ratio_db = db(v(vout) / v(vin))
meas ac psr_10_db find ratio_db at=10
meas ac psr_100k_db find ratio_db at=100k
meas ac psr_10m_db find ratio_db at=10meg
meas ac psr_worst_db max ratio_db from=10 to=100meg
if $ibias_op gt 1
  meas ac psr_1k_db find ratio_db at=1k
  meas ac psr_1m_db find ratio_db at=1meg
end
.endc

.end
