Homeward-Rail model bench, pass device
.include {{header}}
.include {{netlist}}

vsupply vin 0 {vdd}
vsg vin gate dc 0.6 ac 0
vsd vin vout dc {{drain}} ac 0
xpass vin gate vout pass

.control
save v(vin) v(gate) i(vsd) i(vsg)

* CURRENT AGAINST SOURCE-GATE VOLTAGE
let number = 0
foreach drain {{drains}}
  alter vsd dc = $drain
  dc vsg 0.2 1.6 0.005
  let current = -i(vsd)
  let source_gate = v(vin) - v(gate)
  write pass_{$&number}.raw source_gate current
  let number = number + 1
end

* CAPACITANCE AT THE LIGHT LOAD
alter vsd dc = {{drain}}
dc vsg 0.2 1.6 0.002
let current = -i(vsd)
meas dc vsg_light when current={{light_current}}
echo "vsg_light = $&vsg_light"
alter vsg dc = $&vsg_light
alter vsg ac = 1
ac lin 1 1meg 1meg
let c_gate = abs(imag(i(vsg))) / (2 * pi * 1e6)
let c_drain_gate = abs(imag(i(vsd))) / (2 * pi * 1e6)
echo "c_gate = $&c_gate"
echo "c_drain_gate = $&c_drain_gate"

* The gate's charge moves far less with the drain than the drain's with the gate in saturation,
* so the coupling of VOUT into the gate is read from the gate current with the drain driven.
alter vsg ac = 0
alter vsd ac = 1
ac lin 1 1meg 1meg
let c_drain = abs(imag(i(vsd))) / (2 * pi * 1e6)
let c_gate_drain = abs(imag(i(vsg))) / (2 * pi * 1e6)
echo "c_drain = $&c_drain"
echo "c_gate_drain = $&c_gate_drain"

* GATE CAPACITANCE AGAINST SOURCE-GATE VOLTAGE
alter vsd ac = 0
alter vsg ac = 1
let number = 0
foreach point {{gate_points}}
  alter vsg dc = $point
  ac lin 1 1meg 1meg
  let capacitance = abs(imag(i(vsg))) / (2 * pi * 1e6)
  echo "c_gate_$&number = $&capacitance"
  let number = number + 1
end
.endc

.end
