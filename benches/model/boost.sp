Homeward-Rail model bench, boost
.include {{header}}
.include {{netlist}}

vsupply vin 0 {vdd}
venable en 0 {vdd}
vready ready 0 {vdd}
xbias vin 0 en enb pb nb bias

* HELD BOOST
* vcouple holds the coupling node, so the pair and both outputs read against its voltage alone. The
* gate is held at its light-load level and sense at 1.2 V.
xboost vin 0 en pb nb ready sense output boost
vgate_meter output gate 0
vgate gate 0 dc {{gate}} ac 0
vsense sense 0 dc 1.2 ac 0
vcouple xboost.couple 0 dc 1.1 ac 0

* FREE BOOST
* A second copy with its coupling node free takes VOUT's ramps of benches/boost.sp, 100 mV down
* and back at 1, 0.1, 0.3 and 3 V/us.
xboost_free vin 0 en pb nb ready ramp free_output boost
vfree_meter free_output free_gate 0
vfree_gate free_gate 0 {{gate}}
vramp ramp 0 pwl(0 1.2
+ 4u 1.2 4.1u 1.1 10u 1.1 10.1u 1.2
+ 16u 1.2 17u 1.1 22u 1.1 23u 1.2
+ 28u 1.2 28.333u 1.1 34u 1.1 34.333u 1.2
+ 40u 1.2 40.0333u 1.1 46u 1.1 46.0333u 1.2)

* ARMED BOOST
* A third copy, with ready rising at 2 us and its coupling node held above rest, gives the delay
* from ready until the release path is armed.
xboost_armed vin 0 en pb nb armed_ready armed_sense armed_output boost
varmed_meter armed_output armed_gate 0
varmed_gate armed_gate 0 {{gate}}
varmed_sense armed_sense 0 1.2
varmed_couple xboost_armed.couple 0 1.1
varmed_ready armed_ready 0 pwl(0 0 2u 0 2.01u {vdd})

.control
* PAIR AND OUTPUTS AGAINST THE COUPLING NODE
dc vcouple 0.2 {{top}} 0.005
let couple = v(xboost.couple)
let pair = i(vcouple)
let drive = i(vgate_meter)
write boost_couple.raw couple pair drive
meas dc couple_rest when pair=0
echo "couple_rest = $&couple_rest"
set rest = $&couple_rest

* CAPACITANCES AT REST
alter vcouple dc = $rest
alter vsense ac = 1
ac lin 1 1meg 1meg
let c_couple = imag(i(vcouple)) / (2 * pi * 1e6)
echo "c_couple = $&c_couple"
alter vsense ac = 0
alter vgate ac = 1
ac lin 1 1meg 1meg
let c_boost_gate = abs(imag(i(vgate_meter))) / (2 * pi * 1e6)
echo "c_boost_gate = $&c_boost_gate"
alter vgate ac = 0

* OUTPUTS AGAINST THE GATE
* Each path driven to its limit, with the gate swept from VIN down
let low = $rest - 0.5
alter vcouple dc = $&low
dc vgate {{top}} {{gate_bottom}} -0.005
let source_gate = v(vin) - v(gate)
let drive = i(vgate_meter)
write boost_droop.raw source_gate drive
let high = $rest + 0.6
set high_level = $&high
alter vcouple dc = $high_level
dc vgate {{top}} {{gate_bottom}} -0.005
let source_gate = v(vin) - v(gate)
let drive = i(vgate_meter)
write boost_release.raw source_gate drive

* RAMPS AND ARMING
alter varmed_couple dc = $high_level
tran 2n 52u 0 10n
let drive = i(vfree_meter)
let arming = i(varmed_meter)
write boost_ramps.raw drive v(ramp) arming v(armed_ready)
.endc

.end
