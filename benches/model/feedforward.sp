Homeward-Rail model bench, line feed-forward
.include {{header}}
.include {{netlist}}

* VIN RAMPS
* VIN crosses its range up and back at each slope in turn. The amplifier output is held a fixed drop
* below VIN, so its loads see no change and the current into it is the feed-forward's.
vsupply vin 0 dc {vdd} ac 0 pwl({{ramps}})
venable en 0 {vdd}
vreference ref 0 0.6
xbias vin 0 en enb pb nb bias
xea vin 0 en pb nb ref ref out ea
vhold vin out dc {{drop}}

.control
* ADMITTANCE
* VIN moves and the output with it, so the current into the output is the feed-forward's alone.
op
alter vsupply ac = 1
ac dec 20 10k 100meg
let admittance = -i(vhold)
write feedforward_ac.raw admittance
alter vsupply ac = 0

* OUTPUT CURRENT AGAINST VIN
* The amplifier's own current into the held output moves with VIN at some corners, so the ramps'
* currents are read against this sweep.
dc vsupply {{low}} {{high}} 0.005
let current = -i(vhold)
write feedforward_dc.raw v(vin) current

* RAMPS
save v(vin) i(vhold)
tran 2n {{stop}} 0 10n
let current = -i(vhold)
write feedforward.raw v(vin) current
.endc

.end
