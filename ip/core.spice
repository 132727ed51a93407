.include bias.spice
.include ea.spice
.include buffer.spice
.include miller.spice
.include divider.spice

.subckt core vin vss en vref gate vout fb fbin pgr pgf pb nb enb
xbias vin vss en enb pb nb bias
xea vin vss en pb nb vref fbin ea ea
xbuffer vin vss en pb ea gate buffer
xmiller ea vout vss miller
xdivider vout fb pgr pgf vss divider
.ends core
