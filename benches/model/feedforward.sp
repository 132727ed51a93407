Homeward-Rail model bench, line feed-forward
.include {{header}}
.include {{netlist}}

* VIN RAMPS
* VIN rises and falls by {{swing}} V at each slope in turn. The amplifier output is held a fixed drop
* below VIN, so its loads see no change and the current into it is the feed-forward's.
vsupply vin 0 pwl({{ramps}})
venable en 0 {vdd}
vreference ref 0 0.6
xbias vin 0 en enb pb nb bias
xea vin 0 en pb nb ref ref out ea
vhold vin out dc {{drop}}

.control
save v(vin) i(vhold)
tran 2n {{stop}} 0 10n
let current = -i(vhold)
write feedforward.raw v(vin) current
.endc

.end
