* Homeward-Rail quiescent current
.include ../ip/homeward_rail.spice
.include fixture.inc

.param iload=0

* SUPPLIES AND INPUTS
vsup supply 0 {vdd}
rsup supply vin 0.5
ven enable 0 {vdd}
ren enable en 1k
vref reference 0 0.6
rref reference vref 1k

* MACRO AND LOAD
xdut vin 0 en vref vout pg homeward_rail
cpg pg 0 50f
iset 0 set {iload}
xload vout 0 set load_sink

.include shunt.inc

.control
* The figure rests on the supply current, VOUT and the bleed, which stays schematic, so an
* extracted core with renumbered devices still gives it.
save v(vout) i(vsup) @n.xdut.xloop.xbleed.xsink.nsg13_hv_nmos[ids]
tran 10n 20u
meas tran isupply avg i(vsup) from=10u to=20u
meas tran vout_avg avg v(vout) from=10u to=20u
meas tran ibleed avg @n.xdut.xloop.xbleed.xsink.nsg13_hv_nmos[ids] from=10u to=20u
let ibias_ua = abs(ibleed) / 20 * 1e6
let bleed_ua = abs(ibleed) * 1e6
echo "ibias_ua = $&ibias_ua"
echo "bleed_ua = $&bleed_ua"
let iq = abs(isupply) * 1e6
if ibias_ua gt 1 & vout_avg gt 1.1 & vout_avg lt 1.3
  echo "iq_ua = $&iq"
end
.endc

.end
